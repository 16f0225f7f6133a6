VELTA bias bench: leg currents, their headroom and the supply current of velta_bias and velta_cmref

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/velta_bias.spice
.include ../../build/spice/velta_cmref.spice

* Each leg works into the diode of its block, about 0.5 V from the far rail.
.param vdiode = 0.5

Vsupply vdd 0 {vdd}
Vbias vdd vdd_bias 0
Vstart vdd vstart 0
Vcmref vdd vdd_cmref 0

Xbias vdd_bias vstart 0 ota1 ota2 comparator delay spare_source velta_bias
Xcmref vdd_cmref 0 vmid velta_cmref

Vota1 ota1 0 {vdiode}
Vota2 ota2 0 {vdiode}
Vcomparator comparator 0 {vdiode}
Vspare spare_source 0 {vdiode}
Vdelay vdd delay {vdiode}

.control
set num_threads=1
op

* leg currents, out of the source legs and into the sink leg
let ota1_ua = 1e6 * i(vota1)
let ota2_ua = 1e6 * i(vota2)
let comparator_ua = 1e6 * i(vcomparator)
let spare_source_ua = 1e6 * i(vspare)
let delay_ua = 1e6 * i(vdelay)
print ota1_ua ota2_ua comparator_ua spare_source_ua delay_ua
* reference current at typical on the extracted netlist, in uA (doc/bias.md)
let iref_typical = 2.17
let iref_ratio = (ota1_ua + ota2_ua + comparator_ua + spare_source_ua + delay_ua) / (5 * iref_typical)
print iref_ratio

* The sink leg's load hangs from vdd as its block's diode would, so its
* current is part of the supply current.
let supply_ua = -1e6 * i(vsupply)
let start_pct = 100 * i(vstart) / (i(vbias) - 1e-6 * (ota1_ua + ota2_ua + comparator_ua + spare_source_ua))
print supply_ua start_pct
let vsupply = v(vdd)
set vsupply = "$&vsupply"

* supply sensitivity of the legs, from a second operating point 10 mV higher
let source_low = i(vota1)
let sink_low = i(vdelay)
set source_low = "$&source_low"
set sink_low = "$&sink_low"
let raised = vsupply + 0.01
alter vsupply dc = $&raised
op
let ota1_supply_pct_per_v = 100 * (i(vota1) / $source_low - 1) / 0.01
let delay_supply_pct_per_v = 100 * (i(vdelay) / $sink_low - 1) / 0.01
print ota1_supply_pct_per_v delay_supply_pct_per_v
alter vsupply dc = $vsupply
op

* headroom: the voltage across a leg at which it still gives 90 % of its current at the nominal load
foreach leg ota1 ota2 comparator spare
  let keep = 0.9 * i(v$leg)
  set keep = "$&keep"
  dc v$leg 0 $vsupply 5m
  meas dc knee_$leg when i(v$leg)=$keep fall=1
  let headroom_{$leg}_mv = 1000 * ($vsupply - knee_$leg)
  print headroom_{$leg}_mv
  destroy
end
let keep = 0.9 * i(vdelay)
set keep = "$&keep"
dc vdelay $vsupply 0 -5m
meas dc knee_delay when i(vdelay)=$keep rise=1
let headroom_delay_mv = 1000 * ($vsupply - knee_delay)
print headroom_delay_mv
.endc
.end
