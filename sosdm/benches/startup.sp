VELTA start-up bench: velta_bias after a 10 ns and a 10 us supply ramp and from a core held at zero current

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../build/spice/velta_bias.spice

* No KLU here: with it the held case stopped at slow on a time step too
* small, 5 us after it had settled, and the default solver runs through.


* fast ramp, slow ramp and a supply that is already up
Vfast vdd_fast 0 pwl(0 0 100n 0 110n {vdd})
Vslow vdd_slow 0 pwl(0 0 100n 0 10.1u {vdd})
Vheld vdd_held 0 {vdd}

.subckt velta_startup_load vdda vss ota1 ota2 comparator delay spare
Vota1 ota1 vss 0.5
Vota2 ota2 vss 0.5
Vcomparator comparator vss 0.5
Vspare spare vss 0.5
Vdelay vdda delay 0.5
.ends

.subckt velta_startup_case vdda vss
Vcore vdda core 0
Vstart vdda start 0
Xbias core start vss ota1 ota2 comparator delay spare velta_bias
Xload vdda vss ota1 ota2 comparator delay spare velta_startup_load
.ends

Xfast vdd_fast 0 velta_startup_case
Xslow vdd_slow 0 velta_startup_case
Xheld vdd_held 0 velta_startup_case

* The held case starts from an operating point with M1's drain and gate at
* 0 V, which is the core's zero-current state.
.ic v(xheld.xbias.sense)=0 v(xheld.xbias.vgs)=0

.control
set num_threads=1
tran 10n 20u

* each leg current settles in a 2 % band; times count from the start of the ramp
let leg = i(v.xfast.xload.vota1)
meas tran final_fast avg leg from=18u to=20u
let error = abs(leg / final_fast - 1)
meas tran last_fast when error=0.02 fall=last
let settle_fast_us = 1e6 * (last_fast - 100n)
let core = i(v.xfast.vcore) - i(v.xfast.xload.vota1) - i(v.xfast.xload.vota2) - i(v.xfast.xload.vcomparator) - i(v.xfast.xload.vspare)
meas tran core_fast avg core from=18u to=20u
meas tran start_fast avg i(v.xfast.vstart) from=18u to=20u
let start_fast_pct = 100 * start_fast / core_fast
print settle_fast_us start_fast_pct

let leg = i(v.xslow.xload.vota1)
meas tran final_slow avg leg from=18u to=20u
let error = abs(leg / final_slow - 1)
meas tran last_slow when error=0.02 fall=last
let settle_slow_us = 1e6 * (last_slow - 100n)
let core = i(v.xslow.vcore) - i(v.xslow.xload.vota1) - i(v.xslow.xload.vota2) - i(v.xslow.xload.vcomparator) - i(v.xslow.xload.vspare)
meas tran core_slow avg core from=18u to=20u
meas tran start_slow avg i(v.xslow.vstart) from=18u to=20u
let start_slow_pct = 100 * start_slow / core_slow
print settle_slow_us start_slow_pct

let leg = i(v.xheld.xload.vota1)
meas tran final_held avg leg from=18u to=20u
let error = abs(leg / final_held - 1)
meas tran last_held when error=0.02 fall=last
let settle_held_us = 1e6 * (last_held - 0)
let core = i(v.xheld.vcore) - i(v.xheld.xload.vota1) - i(v.xheld.xload.vota2) - i(v.xheld.xload.vcomparator) - i(v.xheld.xload.vspare)
meas tran core_held avg core from=18u to=20u
meas tran start_held avg i(v.xheld.vstart) from=18u to=20u
let start_held_pct = 100 * start_held / core_held
print settle_held_us start_held_pct

.endc
.end
