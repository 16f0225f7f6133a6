VELTA cap bench: ratio error of the three MIM arrays from their AC currents

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/velta_cap_small.spice
.include ../../build/spice/velta_cap_medium.spice
.include ../../build/spice/velta_cap_large.spice

* Each array is placed twice. The first copy drives A's top plate and the
* second B's, each with 1 V of AC, and the current into the same capacitor's
* bottom plate gives its capacitance alone: every other plate sits at AC
* ground, so coupling to the other capacitor, the dummies and the substrate
* carries no current through that ammeter. Plates rest at mid-supply.
Vmid mid 0 {vdd/2}

* small array, 1:1
Vta_small_a ta_small_a 0 dc {vdd/2} ac 1
Vba_small_a ba_small_a mid 0
Xsmall_a ta_small_a ba_small_a mid mid 0 velta_cap_small
Vtb_small_b tb_small_b 0 dc {vdd/2} ac 1
Vbb_small_b bb_small_b mid 0
Xsmall_b mid mid tb_small_b bb_small_b 0 velta_cap_small

* medium array, 1:1
Vta_medium_a ta_medium_a 0 dc {vdd/2} ac 1
Vba_medium_a ba_medium_a mid 0
Xmedium_a ta_medium_a ba_medium_a mid mid 0 velta_cap_medium
Vtb_medium_b tb_medium_b 0 dc {vdd/2} ac 1
Vbb_medium_b bb_medium_b mid 0
Xmedium_b mid mid tb_medium_b bb_medium_b 0 velta_cap_medium

* large array, 1:3
Vta_large_a ta_large_a 0 dc {vdd/2} ac 1
Vba_large_a ba_large_a mid 0
Xlarge_a ta_large_a ba_large_a mid mid 0 velta_cap_large
Vtb_large_b tb_large_b 0 dc {vdd/2} ac 1
Vbb_large_b bb_large_b mid 0
Xlarge_b mid mid tb_large_b bb_large_b 0 velta_cap_large

.control
set num_threads=1
let ratio_small = 1
let ratio_medium = 1
let ratio_large = 3

* 1 MHz keeps the plates' wiring resistance out of the figure (omega R C under 1e-4)
ac lin 1 1meg 1meg

* A capacitance under 1 fF means an open plate, and leaves its row unmeasured
foreach cell small medium large
  let ca = imag(i(vba_{$cell}_a)) / (2 * pi * 1e6)
  let cb = imag(i(vbb_{$cell}_b)) / (2 * pi * 1e6)
  let ca_ff = ca * 1e15
  let cb_ff = cb * 1e15
  echo "capacitance $cell: A $&ca_ff fF, B $&cb_ff fF"
  if ca_ff gt 1 & cb_ff gt 1
    let ratio_error_{$cell}_pct = 100 * (cb_ff / (ratio_$cell * ca_ff) - 1)
    print ratio_error_{$cell}_pct
  else
    echo "array $cell has an open plate, no figure"
  end
end
.endc
.end
