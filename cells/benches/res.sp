VELTA res bench: ratio error of the three resistor arrays at equal current per unit

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../build/spice/velta_res_small.spice
.include ../../build/spice/velta_res_medium.spice
.include ../../build/spice/velta_res_large.spice

* The same current (set below) runs through A and B, so every unit of either
* string drops the same voltage. Each string returns to mid-supply through its
* own ammeter, so the strips sit about vdd/2 above the substrate. The 1 Gohm
* keepers give an open string a defined voltage instead of a floating node.
Vmid mid 0 {vdd/2}

* small array, 1:1
Ia_small 0 a1_small 0
Ib_small 0 b1_small 0
Rkeep_a_small a1_small mid 1G
Rkeep_b_small b1_small mid 1G
Va_small a2_small mid 0
Vb_small b2_small mid 0
Xsmall a1_small a2_small b1_small b2_small 0 velta_res_small

* medium array, 1:1
Ia_medium 0 a1_medium 0
Ib_medium 0 b1_medium 0
Rkeep_a_medium a1_medium mid 1G
Rkeep_b_medium b1_medium mid 1G
Va_medium a2_medium mid 0
Vb_medium b2_medium mid 0
Xmedium a1_medium a2_medium b1_medium b2_medium 0 velta_res_medium

* large array, 1:3
Ia_large 0 a1_large 0
Ib_large 0 b1_large 0
Rkeep_a_large a1_large mid 1G
Rkeep_b_large b1_large mid 1G
Va_large a2_large mid 0
Vb_large b2_large mid 0
Xlarge a1_large a2_large b1_large b2_large 0 velta_res_large

.control
set num_threads=1
let ratio_small = 1
let ratio_medium = 1
let ratio_large = 3

* 10 uA, about 22, 26 and 52 mV per unit at typical
let iforced = 10u
foreach cell small medium large
  alter ia_$cell dc = iforced
  alter ib_$cell dc = iforced
end
op

* Each resistance is its ports' voltage over the current that its ammeter
* returns. A figure is printed only when both strings return the forced
* current within 0.1 %, so an open string leaves its row unmeasured.
foreach cell small medium large
  let ia = i(va_$cell)
  let ib = i(vb_$cell)
  echo "strings $cell: A returns $&ia A, B returns $&ib A"
  if abs(ia / iforced - 1) lt 1m & abs(ib / iforced - 1) lt 1m
    let ra = (v(a1_$cell) - v(a2_$cell)) / ia
    let rb = (v(b1_$cell) - v(b2_$cell)) / ib
    let ratio_error_{$cell}_pct = 100 * (rb / (ratio_$cell * ra) - 1)
    print ratio_error_{$cell}_pct
  else
    echo "strings $cell do not carry the forced current, no figure"
  end
end
.endc
.end
