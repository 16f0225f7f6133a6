VELTA pair bench: input offset of the three pairs at a 20 uA tail

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../build/spice/velta_pair_small.spice
.include ../../build/spice/velta_pair_medium.spice
.include ../../build/spice/velta_pair_large.spice

* gates and drains 0.2 V over mid-supply, so the small pair leaves its tail about 0.3 V at slow
.param vcm = {vdd/2 + 0.2}

Vsupply vdd 0 {vdd}
Vcm cm 0 {vcm}

* small pair
Vga_small ga_small cm 0
Vgb_small gb_small cm 0
Vda_small vdd da_small {vdd - vcm}
Vdb_small vdd db_small {vdd - vcm}
Itail_small s_small 0 20u
Xsmall da_small db_small ga_small gb_small s_small 0 velta_pair_small

* medium pair
Vga_medium ga_medium cm 0
Vgb_medium gb_medium cm 0
Vda_medium vdd da_medium {vdd - vcm}
Vdb_medium vdd db_medium {vdd - vcm}
Itail_medium s_medium 0 20u
Xmedium da_medium db_medium ga_medium gb_medium s_medium 0 velta_pair_medium

* large pair
Vga_large ga_large cm 0
Vgb_large gb_large cm 0
Vda_large vdd da_large {vdd - vcm}
Vdb_large vdd db_large {vdd - vcm}
Itail_large s_large 0 20u
Xlarge da_large db_large ga_large gb_large s_large 0 velta_pair_large

.control
set num_threads=1

* Secant search on x = v(ga) - v(gb) for equal drain currents, the three pairs side by side.
* The state is made before the first op so it stays in the constant plot.
foreach cell small medium large
  let x_$cell = 0
  let f_$cell = 0
  let xlast_$cell = 0
  let flast_$cell = 0
  let slope_$cell = 0
end

* start at 0 and 1 mV
op
foreach cell small medium large
  let flast_$cell = i(vda_$cell) - i(vdb_$cell)
  let x_$cell = 1m
  alter vga_$cell dc = 0.5m
  alter vgb_$cell dc = -0.5m
end

* The slope is only refreshed over a step of at least 0.1 uV, because closer
* points differ by rounding alone and the next step would jump.
repeat 10
  op
  foreach cell small medium large
    let f_$cell = i(vda_$cell) - i(vdb_$cell)
    if abs(x_$cell - xlast_$cell) gt 100n
      let slope_$cell = (f_$cell - flast_$cell) / (x_$cell - xlast_$cell)
    end
    let xlast_$cell = x_$cell
    let flast_$cell = f_$cell
    if slope_$cell ne 0
      let x_$cell = x_$cell - f_$cell / slope_$cell
    end
    alter vga_$cell dc = x_$cell / 2
    alter vgb_$cell dc = -x_$cell / 2
  end
end

* A figure is printed only when its residual is worth less than 0.1 uV of input,
* so a pair that does not respond leaves its row unmeasured.
op
foreach cell small medium large
  let residual = i(vda_$cell) - i(vdb_$cell)
  let tail = v(s_$cell)
  echo "search $cell: residual $&residual A, tail at $&tail V"
  if abs(residual) lt 100n * abs(slope_$cell)
    let offset_{$cell}_mv = 1000 * (v(ga_$cell) - v(gb_$cell))
    print offset_{$cell}_mv
  else
    echo "search $cell did not converge, no figure"
  end
end
.endc
.end
