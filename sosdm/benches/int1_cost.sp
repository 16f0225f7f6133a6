VELTA INT1 cost bench: the swing bench's transient alone, with its CPU time

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/velta_bias.spice
.include ../../build/spice/velta_int1.spice

.subckt rdac sum dac
XR sum dac dac rppd w=0.5u l=117.9u b=0 m=1
.ends
.subckt int1_load out vmid
XR out vmid vmid rppd w=0.5u l=39.1u b=0 m=1
.ends

.param fs = {0.8 * vdd / 1.2}
.param level = {0.7 * fs}
.param period = 62.5n
.param duty = {(1 - 0.7) / 2}
.param release = 20n
.param tstep = 0.4n

Vsupply vdd 0 {vdd}
Vstart vdd vstart 0
Xbias vdd vstart 0 ota1 ibias comparator delay spare velta_bias
Vota1 ota1 0 0.5
Vcomparator comparator 0 0.5
Vspare spare 0 0.5
Vdelay vdd delay 0.5
Vmid vmid 0 {vdd/2}

* 0.7 of full scale held at the input, the DAC pulsing at 16 MHz
Vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
Vinp vinp 0 {vdd/2 + level/2}
Vinn vinn 0 {vdd/2 - level/2}
Vdacp dacp 0 pulse(0 {vdd} {release - duty * period / 2} 0.2n 0.2n {duty * period - 0.2n} {period})
Vdacn dacn 0 pulse({vdd} 0 {release - duty * period / 2} 0.2n 0.2n {duty * period - 0.2n} {period})
Xint1 vdd 0 ibias vmid rst vinp vinn sump sumn vmid vmid outp outn velta_int1
Xdacp sump dacp rdac
Xdacn sumn dacn rdac
Xloadp outp vmid int1_load
Xloadn outn vmid int1_load

* The step is a parameter so that one deck serves the convergence runs
* (--at tstep=...). rusage prints the CPU seconds of the whole run and of
* the transient alone, which the cost table reads from the log.
* We keep ngspice's default solver, because with KLU the milliohm links in
* the extracted body mesh of velta_bias cost 85 times the Newton iterations.
.options abstol=1e-10
.tran {tstep} 645n 0 {tstep}

.control
set num_threads=1
run
let out = v(outp) - v(outn)
meas tran top max out from=20n to=645n
meas tran bottom min out from=20n to=645n
let peak_v = max(abs(top), abs(bottom))
meas tran out_100n_v find out at=100n
meas tran out_300n_v find out at=300n
meas tran out_600n_v find out at=600n
print peak_v
rusage time trantime tranpoints accept rejected traniter equations
.endc
.end
