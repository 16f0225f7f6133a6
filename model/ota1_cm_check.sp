VELTA OTA1 CMFB loop gain by a break at the sense pair's gate

* Filled in by model/ota1_cm_check.py, which also writes ota1_break.spice:
* velta_ota1 with the sense pair's gate on its own node, fed from the sensed
* mean through 1 MH and from the AC source through 1 MF.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {mos}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib {res}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {cap}
.include velta_bias.spice
.include ota1_break.spice
.temp {temp}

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
.subckt int1_load out vmid
XR out vmid vmid rppd w=0.5u l=39.1u b=0 m=1
.ends

Vsupply vdd 0 {vdd}
Vstart vdd vstart 0
Xbias vdd vstart 0 ibias ibias_load comparator delay spare velta_bias
Vcomparator comparator 0 0.5
Vspare spare 0 0.5
Vdelay vdd delay 0.5
Vmid vmid 0 {{vdd}/2}
Vinp inp 0 {{vdd}/2}
Vinn inn 0 {{vdd}/2}
Xota vdd 0 ibias vmid inp inn outp outn velta_ota1
Xloadp outp vmid int1_load
Xloadn outn vmid int1_load
Xsidep outn sump vmid int1_side
Xsiden outp sumn vmid int1_side
Xcopy vdd 0 ibias_load vmid sump sumn copyp copyn velta_ota1_copy
Xcopyp copyp vmid int1_load
Xcopyn copyn vmid int1_load

.control
set num_threads=1
op
ac dec 40 1k 1g
let loop = -v(xota.vcm) / v(xota.vcmg)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossing when loop_db=0 fall=last
meas ac phase_at find loop_phase when loop_db=0 fall=last
let cm_loop_mhz = crossing / 1e6
let cm_pm_deg = 180 + phase_at
print cm_loop_mhz cm_pm_deg
.endc
.end
