VELTA INT1 swing bench: the output's linear range and its peak with the carrier and 0.7 of full scale

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/velta_bias.spice
.include ../../build/spice/velta_int1.spice

.subckt rdac sum dac
XR sum dac dac rppd w=0.5u l=117.9u b=0 m=1
.ends
.subckt int1_load out vmid
XR out vmid vmid rppd w=0.5u l=39.1u b=0 m=1
.ends

.param fs = {0.8 * vdd / 1.2}
.param level = {0.7 * fs}
.param period = 62.5n
* the DAC's duty that balances the input, and the start of its pulse that
* puts reset's release in the middle of a high phase
.param duty = {(1 - 0.7) / 2}
.param release = 20n

Vsupply vdd 0 {vdd}
Vstart vdd vstart 0
Xbias vdd vstart 0 ibias ibias_tran comparator delay spare velta_bias
Vcomparator comparator 0 0.5
Vspare spare 0 0.5
Vdelay vdd delay 0.5
Vmid vmid 0 {vdd/2}

* DC: a resistor equal to Rin across each C1, input swept
Vrst rst 0 0
Vdiff diff 0 0
Einp vinp vmid diff 0 0.5
Einn vinn vmid diff 0 -0.5
Xdc vdd 0 ibias vmid rst vinp vinn sump sumn vmid vmid outp outn velta_int1
Xdacp sump vmid rdac
Xdacn sumn vmid rdac
Xloadp outp vmid int1_load
Xloadn outn vmid int1_load
XRfp sump outn vmid rppd w=0.5u l=78.5u b=0 m=1
XRfn sumn outp vmid rppd w=0.5u l=78.5u b=0 m=1

* transient: 0.7 of full scale held at the input, the DAC pulsing at 16 MHz
* for ten periods after reset (20 ns and 645 ns below)
Vrst_tran rst_tran 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
Vtp tinp 0 {vdd/2 + level/2}
Vtn tinn 0 {vdd/2 - level/2}
Vdacp dacp 0 pulse(0 {vdd} {release - duty * period / 2} 0.2n 0.2n {duty * period - 0.2n} {period})
Vdacn dacn 0 pulse({vdd} 0 {release - duty * period / 2} 0.2n 0.2n {duty * period - 0.2n} {period})
Xtran vdd 0 ibias_tran vmid rst_tran tinp tinn tsump tsumn vmid vmid toutp toutn velta_int1
Xtdacp tsump dacp rdac
Xtdacn tsumn dacn rdac
Xtloadp toutp vmid int1_load
Xtloadn toutn vmid int1_load

.control
set num_threads=1
op
dc vdiff -0.9 0.9 5m
let out = v(outp) - v(outn)
let slope = abs(deriv(out))
meas dc slope_mid find slope at=0
let kept = slope / slope_mid
meas dc low_end when kept=0.9 rise=1
meas dc high_end when kept=0.9 fall=last
meas dc out_low find out at=low_end
meas dc out_high find out at=high_end
let swing_v = min(abs(out_low), abs(out_high))
print swing_v

tran 0.1n 645n
let tout = v(toutp) - v(toutn)
meas tran top max tout from=20n to=645n
meas tran bottom min tout from=20n to=645n
let peak_v = max(abs(top), abs(bottom))
let margin_v = swing_v - peak_v
print peak_v margin_v
.endc
.end
