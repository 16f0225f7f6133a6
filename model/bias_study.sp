VELTA bias study: threshold-referenced core (a) and constant-gm core (b) at one corner

* bias_study.py fills the braced names in this line group
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {mos}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib {res}
.temp {temp}
.options klu

* The dc value holds for op and ac, the ramp for the start-up run.
Va_supply vdd_a 0 dc {vdd} pwl(0 0 10n {vdd})
Vb_supply vdd_b 0 dc {vdd} pwl(0 0 10n {vdd})

* core a: threshold-referenced, as drawn in velta_bias
Va_core vdd_a core_a 0
Va_kick core_a kick_a 0
Xa_p1 sense_a vbp_a core_a core_a sg13_lv_pmos w=2u l=2u ng=1 m=2
Xa_p2 vbp_a vbp_a core_a core_a sg13_lv_pmos w=2u l=2u ng=1 m=2
Xa_m1 sense_a vgs_a 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=2
Xa_m2 vbp_a sense_a vgs_a 0 sg13_lv_nmos w=1u l=1u ng=1 m=4
Xa_c 0 sense_a 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=4
Xa_kick kick_a vbp_a kmid_a 0 sg13_lv_nmos w=0.3u l=12u ng=1 m=2
Xa_diode kmid_a kmid_a sense_a 0 sg13_lv_nmos w=0.3u l=12u ng=1 m=2
* 32 strips in series, as in velta_bias_r
Xa_r01 vgs_a ra_1 0 rppd w=0.5u l=10u b=0
Xa_r02 ra_1 ra_2 0 rppd w=0.5u l=10u b=0
Xa_r03 ra_2 ra_3 0 rppd w=0.5u l=10u b=0
Xa_r04 ra_3 ra_4 0 rppd w=0.5u l=10u b=0
Xa_r05 ra_4 ra_5 0 rppd w=0.5u l=10u b=0
Xa_r06 ra_5 ra_6 0 rppd w=0.5u l=10u b=0
Xa_r07 ra_6 ra_7 0 rppd w=0.5u l=10u b=0
Xa_r08 ra_7 ra_8 0 rppd w=0.5u l=10u b=0
Xa_r09 ra_8 ra_9 0 rppd w=0.5u l=10u b=0
Xa_r10 ra_9 ra_10 0 rppd w=0.5u l=10u b=0
Xa_r11 ra_10 ra_11 0 rppd w=0.5u l=10u b=0
Xa_r12 ra_11 ra_12 0 rppd w=0.5u l=10u b=0
Xa_r13 ra_12 ra_13 0 rppd w=0.5u l=10u b=0
Xa_r14 ra_13 ra_14 0 rppd w=0.5u l=10u b=0
Xa_r15 ra_14 ra_15 0 rppd w=0.5u l=10u b=0
Xa_r16 ra_15 ra_16 0 rppd w=0.5u l=10u b=0
Xa_r17 ra_16 ra_17 0 rppd w=0.5u l=10u b=0
Xa_r18 ra_17 ra_18 0 rppd w=0.5u l=10u b=0
Xa_r19 ra_18 ra_19 0 rppd w=0.5u l=10u b=0
Xa_r20 ra_19 ra_20 0 rppd w=0.5u l=10u b=0
Xa_r21 ra_20 ra_21 0 rppd w=0.5u l=10u b=0
Xa_r22 ra_21 ra_22 0 rppd w=0.5u l=10u b=0
Xa_r23 ra_22 ra_23 0 rppd w=0.5u l=10u b=0
Xa_r24 ra_23 ra_24 0 rppd w=0.5u l=10u b=0
Xa_r25 ra_24 ra_25 0 rppd w=0.5u l=10u b=0
Xa_r26 ra_25 ra_26 0 rppd w=0.5u l=10u b=0
Xa_r27 ra_26 ra_27 0 rppd w=0.5u l=10u b=0
Xa_r28 ra_27 ra_28 0 rppd w=0.5u l=10u b=0
Xa_r29 ra_28 ra_29 0 rppd w=0.5u l=10u b=0
Xa_r30 ra_29 ra_30 0 rppd w=0.5u l=10u b=0
Xa_r31 ra_30 ra_31 0 rppd w=0.5u l=10u b=0
Xa_r32 ra_31 0 0 rppd w=0.5u l=10u b=0

* core b: beta multiplier, K = 8, its rppd length set for core a's typical 2.2 uA
Vb_core vdd_b core_b 0
Vb_kick core_b kick_b 0
Xb_p1 vbn_b vbp_b core_b core_b sg13_lv_pmos w=1u l=2u ng=1 m=2
Xb_p2 vbp_b vbp_b core_b core_b sg13_lv_pmos w=1u l=2u ng=1 m=2
Xb_n1 vbn_b vbn_b 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=2
Xb_n2 vbp_b vbn_b nr_b 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=16
* A kick gated by vbp alone stays on here, because vbp sits about 0.37 V
* over vbn. A weak inverter senses vbn instead and pulls vbp down, and its
* long PMOS pull-up is the start-up branch's standing current.
Xb_pullup su_b 0 kick_b kick_b sg13_lv_pmos w=0.3u l=60u ng=1 m=1
Xb_sense su_b vbn_b 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
Xb_kick vbp_b su_b 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1
Xb_r nr_b 0 0 rppd w=1u l=150u b=0

* output legs, 0.5 V from the far rail
Xlegp_a legp_a vbp_a vdd_a vdd_a sg13_lv_pmos w=2u l=2u ng=1 m=2
Va_legp legp_a 0 0.5
Xlegn_a legn_a vgs_a 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=2
Va_legn vdd_a legn_a 0.5
Xlegp_b legp_b vbp_b vdd_b vdd_b sg13_lv_pmos w=1u l=2u ng=1 m=2
Vb_legp legp_b 0 0.5
Xlegn_b legn_b vbn_b 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=2
Vb_legn vdd_b legn_b 0.5

* gm probes, a diode of the core's nmos size on a pmos copy of the reference
Xgmp_a gm_a vbp_a vdd_a vdd_a sg13_lv_pmos w=2u l=2u ng=1 m=2
Xgmn_a gm_a gm_a 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=2
Igm_a 0 gm_a dc 0 ac 1
Xgmp_b gm_b vbp_b vdd_b vdd_b sg13_lv_pmos w=1u l=2u ng=1 m=2
Xgmn_b gm_b gm_b 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=2
Igm_b 0 gm_b dc 0 ac 1

* the loop's 40 kohm rppd, at 1 V
Vr40 r40 0 1
Xr40 r40 0 0 rppd w=1u l=155u b=0

.control
set num_threads=1

op
let a_iref_ua = 1e6 * i(va_legp)
let b_iref_ua = 1e6 * i(vb_legp)
let a_sink_ua = 1e6 * i(va_legn)
let b_sink_ua = 1e6 * i(vb_legn)
let a_supply_ua = 1e6 * i(va_core)
let b_supply_ua = 1e6 * i(vb_core)
* the core carries twice the reference
let a_kick_pct = 100 * i(va_kick) / (2 * i(va_legp))
let b_kick_pct = 100 * i(vb_kick) / (2 * i(vb_legp))
let r40_kohm = -1e-3 / i(vr40)
print a_iref_ua b_iref_ua a_sink_ua b_sink_ua a_supply_ua b_supply_ua a_kick_pct b_kick_pct r40_kohm

ac lin 1 1 1
let a_gm_us = 1e6 / mag(v(gm_a))
let b_gm_us = 1e6 / mag(v(gm_b))
print a_gm_us b_gm_us

* The start-up time runs from the end of the ramp to the last sample more
* than 2 % away from the final leg current.
tran 2n 20u 0 2n
let a_leg = i(va_legp)
let a_end = a_leg[length(a_leg) - 1]
let a_out = abs(a_leg - a_end) gt 0.02 * abs(a_end)
let a_start_us = 1e6 * (vecmax(a_out * time) - 10n)
let a_end_ua = 1e6 * a_end
let b_leg = i(vb_legp)
let b_end = b_leg[length(b_leg) - 1]
let b_out = abs(b_leg - b_end) gt 0.02 * abs(b_end)
let b_start_us = 1e6 * (vecmax(b_out * time) - 10n)
let b_end_ua = 1e6 * b_end
print a_start_us a_end_ua b_start_us b_end_ua
.endc
.end
