VELTA INT1 carrier bench: the output's peak with the DAC at 16 MHz and 0.7 of full scale at the input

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
* the DAC's duty that balances the input; switches across C1 open in the
* middle of a high phase at 5 ns, so the triangle is centred on zero
.param duty = {(1 - 0.7) / 2}
.param start = 5n

Vsupply vdd 0 {vdd}
Vstart vdd vstart 0
Xbias vdd vstart 0 ibias ota2 comparator delay spare velta_bias
Vota2 ota2 0 0.5
Vcomparator comparator 0 0.5
Vspare spare 0 0.5
Vdelay vdd delay 0.5
Vmid vmid 0 {vdd/2}

Vrst rst 0 0
Vinp vinp 0 {vdd/2 + level/2}
Vinn vinn 0 {vdd/2 - level/2}
Vdacp dacp 0 pulse(0 {vdd} {start - duty * period / 2} 0.2n 0.2n {duty * period - 0.2n} {period})
Vdacn dacn 0 pulse({vdd} 0 {start - duty * period / 2} 0.2n 0.2n {duty * period - 0.2n} {period})
Xint1 vdd 0 ibias vmid rst vinp vinn sump sumn vmid vmid outp outn velta_int1
Xdacp sump dacp rdac
Xdacn sumn dacn rdac
Xloadp outp vmid int1_load
Xloadn outn vmid int1_load

* The bench's own switches hold each C1 empty until the start. INT1's reset
* switches are left open, because their resistance puts the input current's
* drop across OTA1's inputs.
Vhold hold 0 pwl(0 1 {start} 1 {start + 0.1n} 0)
Sholdp sump outn hold 0 hold_switch
Sholdn sumn outp hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
* ngspice's default solver: KLU needs many more Newton iterations on the
* extracted body mesh of velta_bias (see the bench cost page)
.options abstol=1e-10
.control
set num_threads=1
* four carrier periods from the start at 5 ns
tran 0.4n 255n 0 0.4n
let out = v(outp) - v(outn)
meas tran top max out from=5n to=255n
meas tran bottom min out from=5n to=255n
let peak_v = max(abs(top), abs(bottom))
print peak_v
.endc
.end
