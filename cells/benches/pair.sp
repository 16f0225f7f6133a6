VELTA pair bench: input offset of the three pairs at a 20 uA tail

* standalone models and cells, which signoff replaces with its own
.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/velta_pair_small.spice
.include ../../build/spice/velta_pair_medium.spice
.include ../../build/spice/velta_pair_large.spice

* gates 0.2 V over mid-supply so the tail keeps about 0.2 V even for the small pair at slow
.param vcm = {vdd/2 + 0.2}
.param vdrain = {vdd/2}

Vsupply vdd 0 {vdd}
Vcm cm 0 {vcm}

* per cell: split input around cm, drains held by sources that read the currents
Vga_small ga_small cm 0
Vgb_small gb_small cm 0
Vda_small vdd da_small {vdd - vdrain}
Vdb_small vdd db_small {vdd - vdrain}
Itail_small s_small 0 20u
Xsmall da_small db_small ga_small gb_small s_small 0 velta_pair_small

Vga_medium ga_medium cm 0
Vgb_medium gb_medium cm 0
Vda_medium vdd da_medium {vdd - vdrain}
Vdb_medium vdd db_medium {vdd - vdrain}
Itail_medium s_medium 0 20u
Xmedium da_medium db_medium ga_medium gb_medium s_medium 0 velta_pair_medium

Vga_large ga_large cm 0
Vgb_large gb_large cm 0
Vda_large vdd da_large {vdd - vdrain}
Vdb_large vdd db_large {vdd - vdrain}
Itail_large s_large 0 20u
Xlarge da_large db_large ga_large gb_large s_large 0 velta_pair_large

.control
set num_threads=1
op
print v(s_small) v(s_medium) v(s_large) i(vda_small) i(vdb_small)
.endc
.end
