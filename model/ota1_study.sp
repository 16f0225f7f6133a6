VELTA OTA1 input pair study: INT1 around candidate {candidate} at one case

* ota1_study.py fills the braced names in these lines and in the control section
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {mos}{mismatch}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib {res}{mismatch}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {cap}
.include {netlists}/velta_ota1.spice
.temp {temp}
.options seed={seed}
.param vdd={vdd}

* candidate b: PMOS pair, NMOS first-stage sinks and second stage
.subckt velta_ota1_b vdda vss ibias vmid inp inn outp outn
* bias
Xreference ibias ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2
Xcopy vbp ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2
Xpbias vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=2

* tail and pair, the pair's wells at its sources
Xtail tail vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=22
Xpair_a o1a inp tail tail sg13_lv_pmos w=10u l=1u ng=1 m=25
Xpair_b o1b inn tail tail sg13_lv_pmos w=10u l=1u ng=1 m=25

* first-stage loads: NMOS sinks, and resistors to the node that the CMFB feeds
Xload_a o1a ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 m=18
Xload_b o1b ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 m=18
Xrl_a o1a r vss rppd w=0.5u l=118u b=0 m=1
Xrl_b o1b r vss rppd w=0.5u l=118u b=0 m=1

* CMFB: sense resistors and caps, NMOS sense pair, PMOS mirror into r
Xsense_ra outp vcm vss rppd w=0.5u l=194u b=0 m=1
Xsense_rb outn vcm vss rppd w=0.5u l=194u b=0 m=1
Xsense_ca vcm outp cap_cmim w=4.2u l=5.8u
Xsense_cb vcm outn cap_cmim w=4.2u l=5.8u
Xsense_tail cmtail ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4
Xsense_a vy vcm cmtail vss sg13_lv_nmos w=2u l=1u ng=1 m=2
Xsense_b vdda vmid cmtail vss sg13_lv_nmos w=2u l=1u ng=1 m=2
Xcmfb_diode vy vy vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=2
Xcmfb r vy vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=10

* second stage
Xdrive_a outp o1a vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=2
Xdrive_b outn o1b vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=2
Xsource_a outp vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=28
Xsource_b outn vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=28

* Miller caps with series resistors
Xzero_a o1a za vss rppd w=0.5u l=12u b=0 m=1
Xzero_b o1b zb vss rppd w=0.5u l=12u b=0 m=1
Xmiller_a za outp cap_cmim w=13.3u l=13.3u
Xmiller_b zb outn cap_cmim w=13.3u l=13.3u
.ends velta_ota1_b

* INT1's passives, series units as in its rppd arrays
.subckt units10 a b sub w=0.5u l=7.6u
XR1 a n1 sub rppd w={w} l={l} b=0 m=1
XR2 n1 n2 sub rppd w={w} l={l} b=0 m=1
XR3 n2 n3 sub rppd w={w} l={l} b=0 m=1
XR4 n3 n4 sub rppd w={w} l={l} b=0 m=1
XR5 n4 n5 sub rppd w={w} l={l} b=0 m=1
XR6 n5 n6 sub rppd w={w} l={l} b=0 m=1
XR7 n6 n7 sub rppd w={w} l={l} b=0 m=1
XR8 n7 n8 sub rppd w={w} l={l} b=0 m=1
XR9 n8 n9 sub rppd w={w} l={l} b=0 m=1
XR10 n9 b sub rppd w={w} l={l} b=0 m=1
.ends units10

.subckt units15 a b sub w=0.5u l=7.6u
XR1 a n1 sub rppd w={w} l={l} b=0 m=1
XR2 n1 n2 sub rppd w={w} l={l} b=0 m=1
XR3 n2 n3 sub rppd w={w} l={l} b=0 m=1
XR4 n3 n4 sub rppd w={w} l={l} b=0 m=1
XR5 n4 n5 sub rppd w={w} l={l} b=0 m=1
XR6 n5 n6 sub rppd w={w} l={l} b=0 m=1
XR7 n6 n7 sub rppd w={w} l={l} b=0 m=1
XR8 n7 n8 sub rppd w={w} l={l} b=0 m=1
XR9 n8 n9 sub rppd w={w} l={l} b=0 m=1
XR10 n9 n10 sub rppd w={w} l={l} b=0 m=1
XR11 n10 n11 sub rppd w={w} l={l} b=0 m=1
XR12 n11 n12 sub rppd w={w} l={l} b=0 m=1
XR13 n12 n13 sub rppd w={w} l={l} b=0 m=1
XR14 n13 n14 sub rppd w={w} l={l} b=0 m=1
XR15 n14 b sub rppd w={w} l={l} b=0 m=1
.ends units15

.subckt units18 a b sub w=0.5u l=7.6u
XR1 a n1 sub rppd w={w} l={l} b=0 m=1
XR2 n1 n2 sub rppd w={w} l={l} b=0 m=1
XR3 n2 n3 sub rppd w={w} l={l} b=0 m=1
XR4 n3 n4 sub rppd w={w} l={l} b=0 m=1
XR5 n4 n5 sub rppd w={w} l={l} b=0 m=1
XR6 n5 n6 sub rppd w={w} l={l} b=0 m=1
XR7 n6 n7 sub rppd w={w} l={l} b=0 m=1
XR8 n7 n8 sub rppd w={w} l={l} b=0 m=1
XR9 n8 n9 sub rppd w={w} l={l} b=0 m=1
XR10 n9 n10 sub rppd w={w} l={l} b=0 m=1
XR11 n10 n11 sub rppd w={w} l={l} b=0 m=1
XR12 n11 n12 sub rppd w={w} l={l} b=0 m=1
XR13 n12 n13 sub rppd w={w} l={l} b=0 m=1
XR14 n13 n14 sub rppd w={w} l={l} b=0 m=1
XR15 n14 n15 sub rppd w={w} l={l} b=0 m=1
XR16 n15 n16 sub rppd w={w} l={l} b=0 m=1
XR17 n16 n17 sub rppd w={w} l={l} b=0 m=1
XR18 n17 b sub rppd w={w} l={l} b=0 m=1
.ends units18

.subckt units24 a b sub w=0.5u l=100.5u
XR1 a n1 sub rppd w={w} l={l} b=0 m=1
XR2 n1 n2 sub rppd w={w} l={l} b=0 m=1
XR3 n2 n3 sub rppd w={w} l={l} b=0 m=1
XR4 n3 n4 sub rppd w={w} l={l} b=0 m=1
XR5 n4 n5 sub rppd w={w} l={l} b=0 m=1
XR6 n5 n6 sub rppd w={w} l={l} b=0 m=1
XR7 n6 n7 sub rppd w={w} l={l} b=0 m=1
XR8 n7 n8 sub rppd w={w} l={l} b=0 m=1
XR9 n8 n9 sub rppd w={w} l={l} b=0 m=1
XR10 n9 n10 sub rppd w={w} l={l} b=0 m=1
XR11 n10 n11 sub rppd w={w} l={l} b=0 m=1
XR12 n11 n12 sub rppd w={w} l={l} b=0 m=1
XR13 n12 n13 sub rppd w={w} l={l} b=0 m=1
XR14 n13 n14 sub rppd w={w} l={l} b=0 m=1
XR15 n14 n15 sub rppd w={w} l={l} b=0 m=1
XR16 n15 n16 sub rppd w={w} l={l} b=0 m=1
XR17 n16 n17 sub rppd w={w} l={l} b=0 m=1
XR18 n17 n18 sub rppd w={w} l={l} b=0 m=1
XR19 n18 n19 sub rppd w={w} l={l} b=0 m=1
XR20 n19 n20 sub rppd w={w} l={l} b=0 m=1
XR21 n20 n21 sub rppd w={w} l={l} b=0 m=1
XR22 n21 n22 sub rppd w={w} l={l} b=0 m=1
XR23 n22 n23 sub rppd w={w} l={l} b=0 m=1
XR24 n23 b sub rppd w={w} l={l} b=0 m=1
.ends units24

.subckt c1 top bottom
XC1 top bottom cap_cmim w=9.985u l=9.985u
XC2 top bottom cap_cmim w=9.985u l=9.985u
XC3 top bottom cap_cmim w=9.985u l=9.985u
XC4 top bottom cap_cmim w=9.985u l=9.985u
XC5 top bottom cap_cmim w=9.985u l=9.985u
XC6 top bottom cap_cmim w=9.985u l=9.985u
XC7 top bottom cap_cmim w=9.985u l=9.985u
XC8 top bottom cap_cmim w=9.985u l=9.985u
.ends c1

* INT1 per side: Rin 40k, Rdac 60k, Rr 1.228M, C1 1.209p to the opposite
* output, 20k of load to vdda/2. The OTA's inputs g are apart from the
* summing nodes s for the loop probe.
.subckt int1_a vdd ibias mid dacp dacn inp inn gp gn sp sn outp outn shift
Xota vdd 0 ibias mid gp gn outp outn velta_ota1
Xin_p inp sp 0 units10
Xin_n inn sn 0 units10
Xdac_p dacp sp 0 units15
Xdac_n dacn sn 0 units15
Xreturn_p mid sp 0 units24
Xreturn_n mid sn 0 units24
Xc1_p sp outn c1
Xc1_n sn outp c1
Xload_p outp mid 0 units10 l=3.8u
Xload_n outn mid 0 units10 l=3.8u
.ends int1_a

* Candidate b has Rls of 72k from each summing node to vss, which puts the
* virtual grounds at 0.45 V (0.41 V at 1.08 V). The tail's headroom at slow
* and cold needs no deeper shift, which would cost offset and noise through
* Rin/Rls. Rin, Rdac and Rls carry DC, so their mismatch is an
* offset too, and their units are wider than candidate a's.
.subckt int1_b vdd ibias mid dacp dacn inp inn gp gn sp sn outp outn shift
Xota vdd 0 ibias mid gp gn outp outn velta_ota1_b
Xin_p inp sp 0 units10 w=1.3u l=19.91u
Xin_n inn sn 0 units10 w=1.3u l=19.91u
Xdac_p dacp sp 0 units15 w=0.9u l=13.76u
Xdac_n dacn sn 0 units15 w=0.9u l=13.76u
Xreturn_p mid sp 0 units24
Xreturn_n mid sn 0 units24
Xc1_p sp outn c1
Xc1_n sn outp c1
Xload_p outp mid 0 units10 l=3.8u
Xload_n outn mid 0 units10 l=3.8u
Xshift_p sp shift 0 units18 w=1.3u l=19.91u
Xshift_n sn shift 0 units18 w=1.3u l=19.91u
.ends int1_b

* stimulus: the input, the DAC at its mean and INT2's output at vdda/2
* The input drives the p side alone, so its common mode moves by half of it.
Vsupply vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Ibias vdd ibias 2.18u
Vin inp mid dc 0 ac 1
Vdac_p dacp mid dc 0 ac 0
Vdac_n dacn mid dc 0 ac 0 180
Vshift shift 0 0
Xint1 vdd ibias mid dacp dacn inp mid gp gn sp sn outp outn shift int1_{candidate}

* loop probe: a series voltage and a shunt current at each OTA input
Vprobe_p gp sp dc 0 ac 0
Vprobe_n gn sn dc 0 ac 0 180
Iprobe_p 0 gp dc 0 ac 0
Iprobe_n 0 gn dc 0 ac 0 180

.control
set num_threads=1

op
let supply_ua = -1e6 * i(vsupply)
let shift_ua = 1e6 * i(vshift)
let sum_v = v(sp)
let cm_mv = 500 * (v(outp) + v(outn) - 2 * v(mid))
print supply_ua shift_ua sum_v cm_mv

* headroom, Vds - Vdsat of one device of each group
let tail_mv = 1000 * (abs(@n.xint1.xota.{tail}[vds]) - abs(@n.xint1.xota.{tail}[vdss]))
let pair_mv = 1000 * (abs(@n.xint1.xota.{pair}[vds]) - abs(@n.xint1.xota.{pair}[vdss]))
let load_mv = 1000 * (abs(@n.xint1.xota.{load}[vds]) - abs(@n.xint1.xota.{load}[vdss]))
let drive_mv = 1000 * (abs(@n.xint1.xota.{drive}[vds]) - abs(@n.xint1.xota.{drive}[vdss]))
let source_mv = 1000 * (abs(@n.xint1.xota.{source}[vds]) - abs(@n.xint1.xota.{source}[vdss]))
print tail_mv pair_mv load_mv drive_mv source_mv

* Offset at the modulator input: the input at which INT1's output is zero.
* C1 is open at DC, so the OTA runs open loop with its inputs on the
* resistors, and the swept input finds the zero crossing directly.
dc vin -8m 8m 0.1m
let out = v(outp) - v(outn)
meas dc crossing when out=0
let offset_mv = 1000 * crossing
print offset_mv

* the mismatch samples need the offset only
if {sampling}
  quit
end

* transfer from the input against the ideal 1/(j w Rin C1)
ac dec 20 100k 1g
let ratio = (v(outp) - v(outn)) * j(2 * pi * frequency * 40e3 * 1.209e-12)
let phase = 180 / pi * cph(ratio)
meas ac phase16 find phase at=16e6
let delay_ns = -1e9 * phase16 / 360 / 16e6
print delay_ns

* the same from the DAC, against 1/(j w Rdac C1)
alter @vin[acmag]=0
alter @vdac_p[acmag]=0.5
alter @vdac_n[acmag]=0.5
ac dec 20 100k 1g
let ratio = (v(outp) - v(outn)) * j(2 * pi * frequency * 60e3 * 1.209e-12)
let phase = 180 / pi * cph(ratio)
meas ac dac_phase16 find phase at=16e6
let dac_delay_ns = -1e9 * dac_phase16 / 360 / 16e6
print dac_delay_ns

* loop gain by Middlebrook's double injection at the OTA inputs
alter @vdac_p[acmag]=0
alter @vdac_n[acmag]=0
alter @vprobe_p[acmag]=0.5
alter @vprobe_n[acmag]=0.5
ac dec 20 100k 2g
let voltage_ratio = -(v(sp) - v(sn)) / (v(gp) - v(gn))
set voltage_run = $curplot
alter @vprobe_p[acmag]=0
alter @vprobe_n[acmag]=0
alter @iprobe_p[acmag]=0.5
alter @iprobe_n[acmag]=0.5
ac dec 20 100k 2g
let returned = i(vprobe_p) - i(vprobe_n)
let current_ratio = returned / (1 - returned)
let tv = {$voltage_run}.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=last
meas ac unity_phase find loop_phase when loop_db=0 fall=last
let margin_deg = 180 + unity_phase
let unity_mhz = unity / 1e6
print margin_deg unity_mhz
alter @iprobe_p[acmag]=0
alter @iprobe_n[acmag]=0

* noise at the modulator input, 1 kHz to 1 MHz, and its density at 100 kHz
alter @vin[acmag]=1
noise v(outp, outn) vin dec 20 1k 1meg
let noise_uv = 1e6 * inoise_total
print noise_uv
setplot previous
let density_nv = 1e9 * vecmax(inoise_spectrum * (abs(frequency - 100e3) lt 1))
print density_nv
.endc
.end
