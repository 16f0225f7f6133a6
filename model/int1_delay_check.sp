VELTA INT1 delay check: a one-pole behavioural OTA in INT1's network against 1/(2 pi beta GBW)

* Run by hand: ngspice -b model/int1_delay_check.sp. The excess delay at
* 16 MHz, taken as the INT1 bench takes it, is printed beside the one-pole
* estimate with beta = C1/(C1 + Cin) for three unity-gain frequencies.
.param gbw = 300e6
.param cin = 1p
.param rin = 40k rdac = 60k rr = 1.228meg c1 = 1.209p

.subckt ota inp inn outp outn vmid
G1 0 n1 inp inn {2 * 3.14159265 * gbw * 1e-12}
R1 n1 0 1e9
C1 n1 0 1p
Eoutp outp vmid n1 0 0.5
Eoutn outn vmid n1 0 -0.5
.ends

Vmid vmid 0 0.6
Vinp vinp 0 dc 0.6 ac 0.5
Vinn vinn 0 dc 0.6 ac -0.5
X1 sump sumn outp outn vmid ota
Rinp vinp sump {rin}
Rinn vinn sumn {rin}
Rdp sump vmid {rdac}
Rdn sumn vmid {rdac}
Rrp sump vmid {rr}
Rrn sumn vmid {rr}
C1p sump outn {c1}
C1n sumn outp {c1}
Cgp sump vmid {cin}
Cgn sumn vmid {cin}

.control
foreach unity 80e6 300e6 1e9
  alterparam gbw = $unity
  reset
  ac dec 40 10k 100meg
  let ratio = (v(outp) - v(outn)) * j(2 * pi * frequency * 40e3 * 1.209e-12)
  let ratio_phase = cph(ratio)
  meas ac phase_16m find ratio_phase at=16meg
  let delay_ns = -1e9 * phase_16m / (2 * pi * 16e6)
  let estimate_ns = 1e9 / (2 * pi * $unity * 1.209 / 2.209)
  print delay_ns estimate_ns
  destroy
end
.endc
.end
