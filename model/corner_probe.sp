VELTA corner probe: rppd-cmim delay, inverter delay and diode V_GS at one corner

* corner_probe.py fills the braced names in this line group
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {mos}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib {res}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {cap}
.param vdd = {vdd}
.temp {temp}
.options klu

Vsupply vdd 0 {vdd}

* rppd into cmim, about 20 kohm and 200 fF
Vstep step 0 pulse(0 1 0.1n 1p 1p 20n 40n)
Xres step rc 0 rppd w=1u l=77u
Xcap rc 0 cap_cmim w=11.5u l=11.5u

* inverter chain, 10 fF on every output
Vin n0 0 pulse(0 {vdd} 1n 50p 50p 2n 10n)
.subckt velta_probe_inverter in out vdd
Xn out in 0 0 sg13_lv_nmos w=1u l=0.13u
Xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
Cload out 0 10f
.ends
X1 n0 n1 vdd velta_probe_inverter
X2 n1 n2 vdd velta_probe_inverter
X3 n2 n3 vdd velta_probe_inverter
X4 n3 n4 vdd velta_probe_inverter
X5 n4 n5 vdd velta_probe_inverter
X6 n5 n6 vdd velta_probe_inverter
X7 n6 n7 vdd velta_probe_inverter

* diode-connected nmos at 10 uA
Ibias 0 gate 10u
Xdiode gate gate 0 0 sg13_lv_nmos w=10u l=1u

.control
set num_threads=1

op
let vgs_mv = 1000 * v(gate)
print vgs_mv

tran 1p 10n 0 2p
let half = {vdd} / 2
meas tran rc_delay trig v(step) val=0.5 rise=1 targ v(rc) val=0.5 rise=1
let rc_delay_ns = 1e9 * rc_delay
print rc_delay_ns

* Stages 3 to 6 run from n2 to n6. Each edge crosses two rising and two
* falling outputs on the way, so the two edges together hold eight stage delays.
meas tran chain_rise trig v(n2) val=$&half rise=1 targ v(n6) val=$&half rise=1
meas tran chain_fall trig v(n2) val=$&half fall=1 targ v(n6) val=$&half fall=1
let inverter_delay_ps = 1e12 * (chain_rise + chain_fall) / 8
print inverter_delay_ps
.endc
.end
