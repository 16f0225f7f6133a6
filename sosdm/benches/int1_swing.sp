VELTA INT1 swing bench: the differential output range over which the DC gain holds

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

Vsupply vdd 0 {vdd}
Vstart vdd vstart 0
Xbias vdd vstart 0 ibias ota2 comparator delay spare velta_bias
Vota2 ota2 0 0.5
Vcomparator comparator 0 0.5
Vspare spare 0 0.5
Vdelay vdd delay 0.5
Vmid vmid 0 {vdd/2}

* a resistor equal to Rin across each C1, input swept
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
.endc
.end
