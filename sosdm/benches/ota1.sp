VELTA OTA1 bench: supply, output common mode, open-loop gain and the loop gains in INT1's place

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/velta_bias.spice
.include ../../build/spice/velta_ota1.spice

* INT1's passives at one summing node: Rin, Rdac and Rr to vdda/2, and C1
* from the opposite output, as single kit devices of the same value
.subckt int1_side out sum vmid
XRin sum vmid vmid rppd w=0.5u l=78.5u b=0 m=1
XRdac sum vmid vmid rppd w=0.5u l=117.9u b=0 m=1
XRr sum vmid vmid rppd w=0.5u l=2418u b=0 m=1
XC1a sum out cap_cmim w=9.985u l=9.985u
XC1b sum out cap_cmim w=9.985u l=9.985u
XC1c sum out cap_cmim w=9.985u l=9.985u
XC1d sum out cap_cmim w=9.985u l=9.985u
XC1e sum out cap_cmim w=9.985u l=9.985u
XC1f sum out cap_cmim w=9.985u l=9.985u
XC1g sum out cap_cmim w=9.985u l=9.985u
XC1h sum out cap_cmim w=9.985u l=9.985u
.ends

* R2 and the comparator's summing resistors, about 20 kohm to vdda/2
.subckt int1_load out vmid
XR out vmid vmid rppd w=0.5u l=39.1u b=0 m=1
.ends

Vsupply vdd 0 {vdd}
Vota vdd vdd_ota 0
Vstart vdd vstart 0
Xbias vdd vstart 0 ibias ibias_load comparator delay spare velta_bias
Vcomparator comparator 0 0.5
Vspare spare 0 0.5
Vdelay vdd delay 0.5

* vmid drives OTA1's CMFB alone; the loads sit on a quiet copy, so that the
* CMFB loop is the only path from vmid to the outputs
Vmid vmid 0 dc {vdd/2} ac 0
Vquiet quiet 0 {vdd/2}
Vinp inp 0 dc {vdd/2} ac 0.5
Vinn inn 0 dc {vdd/2} ac -0.5
Xota vdd_ota 0 ibias vmid inp inn outp outn velta_ota1
Xloadp outp quiet int1_load
Xloadn outn quiet int1_load

* The loop is cut at OTA1's inputs: C1 feeds a copy of the summing nodes,
* whose gate load is a second OTA1 biased by its own leg.
Xsidep outn sump quiet int1_side
Xsiden outp sumn quiet int1_side
Xcopy vdd 0 ibias_load quiet sump sumn copyp copyn velta_ota1
Xcopyp copyp quiet int1_load
Xcopyn copyn quiet int1_load

.control
set num_threads=1
op
let supply_ua = 1e6 * i(vota)
let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vmid))
print supply_ua cm_mv

ac dec 40 1k 1g
let gain = v(outp) - v(outn)
let gain_db_curve = db(gain)
meas ac gain_db find gain_db_curve at=1k
meas ac ugf when gain_db_curve=0 fall=last
let ugf_mhz = ugf / 1e6
* loop gain of INT1: the summing nodes' copy against the inputs, inverted
let loop = -(v(sump) - v(sumn)) / (v(inp) - v(inn))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossing when loop_db=0 fall=last
meas ac phase_at find loop_phase when loop_db=0 fall=last
let loop_mhz = crossing / 1e6
let pm_deg = 180 + phase_at
print ugf_mhz loop_mhz pm_deg

* CMFB loop: with the sensed mean flat (CS is several times the sense
* pair's gate), the outputs' mean against vmid is G/(1+G), so the loop
* gain G is that ratio over one minus it
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vmid[acmag] = 1
ac dec 40 1k 1g
let mean = (v(outp) + v(outn)) / 2
let cm_loop = mean / (1 - mean)
let cm_db = db(cm_loop)
let cm_phase = 180 / pi * cph(cm_loop)
meas ac cm_crossing when cm_db=0 fall=last
meas ac cm_phase_at find cm_phase when cm_db=0 fall=last
let cm_loop_mhz = cm_crossing / 1e6
let cm_pm_deg = 180 + cm_phase_at
print cm_loop_mhz cm_pm_deg
.endc
.end
