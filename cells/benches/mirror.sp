VELTA mirror bench: output current against ratio times input, drain voltages equal

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../build/spice/velta_mirror_small.spice
.include ../../build/spice/velta_mirror_medium.spice
.include ../../build/spice/velta_mirror_large.spice

.param iin = 20u

Vsupply vdd 0 {vdd}

* small mirror, NMOS 1:1
Iin_small vdd in_small {iin}
Vin_small in_small da_small 0
Xsmall da_small db_small da_small 0 0 velta_mirror_small
Ehold_small hold_small 0 da_small 0 1
Vout_small hold_small db_small 0

* medium mirror, NMOS 1:2
Iin_medium vdd in_medium {iin}
Vin_medium in_medium da_medium 0
Xmedium da_medium db_medium da_medium 0 0 velta_mirror_medium
Ehold_medium hold_medium 0 da_medium 0 1
Vout_medium hold_medium db_medium 0

* large mirror, PMOS 1:4, sourcing into the bench
Iin_large in_large 0 {iin}
Vin_large da_large in_large 0
Xlarge da_large db_large da_large vdd vdd velta_mirror_large
Ehold_large hold_large 0 da_large 0 1
Vout_large db_large hold_large 0

.control
set num_threads=1
op
let ratio_small = 1
let ratio_medium = 2
let ratio_large = 4

* The ideal input source would pull the reference drain past a rail where no
* real source could, so a figure is printed only with 0.15 V left for it.
let headroom_small = v(vdd) - v(da_small)
let headroom_medium = v(vdd) - v(da_medium)
let headroom_large = v(da_large)
foreach cell small medium large
  let diode = v(da_$cell)
  let room = headroom_$cell
  echo "$cell: reference drain and gate at $&diode V, $&room V left for the input source"
  if room ge 0.15
    let ratio_error_{$cell}_pct = 100 * (i(vout_$cell) / (ratio_$cell * i(vin_$cell)) - 1)
    print ratio_error_{$cell}_pct
  else
    echo "$cell: under 0.15 V left for the input source, no figure"
  end
end
.endc
.end
