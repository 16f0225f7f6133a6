VELTA INT1 offset bench: the differential input that holds INT1's outputs together at DC

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/velta_bias.spice
.include ../../build/spice/velta_int1.spice

.subckt rdac sum vmid
XR sum vmid vmid rppd w=0.5u l=117.9u b=0 m=1
.ends
.subckt int1_load out vmid
XR out vmid vmid rppd w=0.5u l=39.1u b=0 m=1
.ends

Vsupply vdd 0 {vdd}
Vstart vdd vstart 0
Xbias vdd vstart 0 ibias ota2 comparator delay spare velta_bias
Vota2 ota2 0 0.5
Vcomparator comparator 0 0.5
Vspare spare 0 0.5
Vdelay vdd delay 0.5

* The DAC sits at its mean and INT2 at vdda/2, as in the loop at zero input.
* An ideal 4 Mohm across each C1 gives the integrator a DC gain of about -100,
* so the input that nulls the output is the offset at the modulator's input
* with Rdac and Rr in the balance. The feedback resistor's own conductance
* reads 0.6 % high (1 + Rin/Rdac + Rin/Rr + Rin/Rf against 1.699); a resistor
* equal to Rin would read 1.59 times high.
Vmid vmid 0 {vdd/2}
Vrst rst 0 0
Vdiff diff 0 0
Einp vinp vmid diff 0 0.5
Einn vinn vmid diff 0 -0.5
Xint1 vdd 0 ibias vmid rst vinp vinn sump sumn vmid vmid outp outn velta_int1
Xdacp sump vmid rdac
Xdacn sumn vmid rdac
Xloadp outp vmid int1_load
Xloadn outn vmid int1_load
Rfp sump outn 4meg
Rfn sumn outp 4meg

.control
set num_threads=1
op
let out_first = v(outp) - v(outn)
set out_first = "$&out_first"
* the output is linear in the input near the null, so a second point 1 mV
* away finds it
alter vdiff dc = 1m
op
let out_second = v(outp) - v(outn)
let vos_mv = -1e-3 * $out_first / (out_second - $out_first) * 1000
print vos_mv
.endc
.end
