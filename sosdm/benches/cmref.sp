VELTA common-mode reference bench: vmid against vdda/2, its output resistance, noise and settling

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/velta_cmref.spice


Vsupply vdd 0 {vdd}
Itest 0 vmid dc 0 ac 1
Xcmref vdd 0 vmid velta_cmref

* a second copy for the settling after a 10 ns supply ramp
Vramp vdd_ramp 0 pwl(0 0 100n 0 110n {vdd})
Xramp vdd_ramp 0 vmid_ramp velta_cmref

.control
set num_threads=1
op
let vmid_error_mv = 1000 * (v(vmid) - v(vdd) / 2)
print vmid_error_mv

ac lin 1 1k 1k
let rout_kohm = abs(v(vmid)) / 1000
print rout_kohm

* the in-band noise, 100 Hz to 1 MHz
noise v(vmid) itest dec 20 100 1meg
setplot noise2
let noise_uv = 1e6 * onoise_total
print noise_uv

tran 2n 10u
meas tran final_mid avg v(vmid_ramp) from=9u to=10u
let error = abs(v(vmid_ramp) - final_mid)
meas tran last_mid when error=1m fall=last
let settle_us = 1e6 * (last_mid - 100n)
print settle_us
.endc
.end
