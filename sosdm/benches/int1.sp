VELTA INT1 bench: transfer against an ideal integrator of the same Rin and C1, and input noise

* standalone models and cells, which signoff replaces with its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/velta_bias.spice
.include ../../build/spice/velta_int1.spice

* Rdac at the DAC's mean, and R2 with the comparator's summing resistors
.subckt rdac sum vmid
XR sum vmid vmid rppd w=0.5u l=117.9u b=0 m=1
.ends
.subckt int1_load out vmid
XR out vmid vmid rppd w=0.5u l=39.1u b=0 m=1
.ends

Vsupply vdd 0 {vdd}
Vstart vdd vstart 0
Xbias vdd vstart 0 ibias ota2 comparator delay spare velta_bias
Vota2 ota2 0 0.5
Vcomparator comparator 0 0.5
Vspare spare 0 0.5
Vdelay vdd delay 0.5

Vmid vmid 0 {vdd/2}
Vrst rst 0 0
Vinp vinp 0 dc {vdd/2} ac 0.5
Vinn vinn 0 dc {vdd/2} ac -0.5
Xint1 vdd 0 ibias vmid rst vinp vinn sump sumn vmid vmid outp outn velta_int1
Xdacp sump vmid rdac
Xdacn sumn vmid rdac
Xloadp outp vmid int1_load
Xloadn outn vmid int1_load

* The reference integrator uses the kit's own Rin and C1 around an ideal
* amplifier, so it moves with the passives at each corner.
XRref vinp sumref vmid rppd w=0.5u l=78.5u b=0 m=1
XC1a sumref outref cap_cmim w=9.985u l=9.985u
XC1b sumref outref cap_cmim w=9.985u l=9.985u
XC1c sumref outref cap_cmim w=9.985u l=9.985u
XC1d sumref outref cap_cmim w=9.985u l=9.985u
XC1e sumref outref cap_cmim w=9.985u l=9.985u
XC1f sumref outref cap_cmim w=9.985u l=9.985u
XC1g sumref outref cap_cmim w=9.985u l=9.985u
XC1h sumref outref cap_cmim w=9.985u l=9.985u
Eref outref vmid vmid sumref 1e6

.control
set num_threads=1
op
ac dec 40 10k 100meg
* the reference sees vinp's half of the input and inverts it
let ratio = (v(outp) - v(outn)) / (-2 * (v(outref) - v(vmid)))
let ratio_mag = mag(ratio)
let ratio_phase = cph(ratio)
meas ac mag_1m find ratio_mag at=1meg
meas ac phase_16m find ratio_phase at=16meg
let gain_error_pct = 100 * (mag_1m - 1)
let delay_ns = -1e9 * phase_16m / (2 * pi * 16e6)
print gain_error_pct delay_ns

* input-referred noise of the integrator with Rdac, 1 kHz to 1 MHz
noise v(outp, outn) vinp dec 20 1k 1meg
setplot noise2
let noise_uv = 1e6 * inoise_total
print noise_uv
.endc
.end
