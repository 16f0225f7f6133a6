# OTA1 and the first integrator

The first integrator sums the input and the DAC and integrates them onto C1.
It sets the modulator's offset and noise floor, and the carrier passes through
its OTA on every edge. `velta_int1` holds OTA1, Rin, Rr, C1 and the reset
switches. Rdac belongs to the DAC, which reaches the summing nodes through the
pins `sump` and `sumn`. `velta_ota1` is the same OTA as a cell of its own, for
its open-loop benches. Both are drawn from the primitive generators, listed in
`signoff/sosdm.toml`, clean in its drc, lvs and pex, and measured on their
extracted netlists (`parasitics = "rc"`).

## INT1

Rin takes `vinp` to `sump` and `vinn` to `sumn`, Rr takes INT2's outputs
`resp` and `resn` to the same nodes, and C1 joins `sump` to `outn` and `sumn`
to `outp`. So `outp - outn` integrates `vinp - vinn` with the time constant
Rin C1, and the DAC and the resonator add their currents at the summing
nodes. The values are those of the loop sizing (Loop sizing, Component
values).

| part | drawn as | value |
|---|---|---|
| Rin | `velta_int1_rin`, rppd array 1:1, 10 strips of 0.5 by 7.6 um a side | 40.0 kOhm |
| Rr | `velta_int1_rr`, rppd array 1:1, 24 strips of 0.5 by 100.5 um a side | 1.228 MOhm |
| C1 | `velta_int1_c1`, MIM array 1:1, 8 units of 9.985 by 9.985 um a side | 1.209 pF |
| reset | `velta_int1_reset_out` and `_reset_in`, NMOS pairs of W 1 L 0.13 um | joins the outputs and the summing nodes |

C1's top plates sit on the outputs and its bottom plates on the summing
nodes. In the extraction each bottom plate carries about 120 fF to vss and
100 fF to the other side. With the plates the other way round the extracted
INT1 read 9.34 ns of excess delay at slow, and 9.08 ns as drawn, in two
`signoff sim` runs of the `int1` bench made while the pair had 16 fingers. While `rst` is high, one switch pair joins `outp` to `outn` and
the other `sump` to `sumn`.

| pin | direction | function |
|---|---|---|
| `vinp`, `vinn` | input | modulator input, common mode vdda/2 |
| `sump`, `sumn` | inout | summing nodes, for Rdac |
| `resp`, `resn` | input | INT2's outputs, through Rr |
| `outp`, `outn` | output | integrator outputs, common mode vmid |
| `rst` | input | high joins the outputs and the summing nodes, which holds the integrator empty only while the DAC sits at its mean |
| `ibias` | input | OTA1's bias, a source leg of `velta_bias` (2.18 uA at typical) |
| `vmid` | input | common-mode reference, from `velta_cmref` |
| `vdda`, `vss` | supply | |

## OTA1

OTA1 is a two-stage Miller OTA. The NMOS pair at vdda/2 works into PMOS
sources, which carry about two thirds of the pair's current, and into
resistors RL from each first-stage output to node `r`. The CMFB sets the
level of `r` through a PMOS copy of its own diode, and with it the first
stage's common mode. That level sets the current of the PMOS second stage, so
the CMFB holds the outputs' mean at vmid by making the second stage carry the
current of its NMOS sinks. The sense resistors RS with small MIM capacitors
across them take the outputs' mean to the CMFB pair, whose other gate is
vmid. Rz and Cc compensate the second stage.

| device | drawn as | W / L, fingers | current at typical |
|---|---|---|---|
| bias diode, PMOS bias sink | `_bias`, NMOS mirror 1:1 | 2 / 2 um, 2 + 2 | 2.18 uA each |
| CMFB tail, first-stage tail | `_tails`, NMOS mirror 1:5 | 4 / 2 um, 2 + 10 | 4.4 and 27 uA |
| input pair | `_input`, NMOS pair | 10 / 2.5 um, 16 a side | 13.5 uA a side |
| PMOS sources | `_load`, PMOS mirror 1:1, gates on `vbp` | 8 / 4 um, 2 + 2 | 8.5 uA each |
| PMOS bias diode | `_pbias`, both sides in parallel | 0.5 / 2 um, 4 | 2.18 uA |
| RL | `_rl`, rppd array 1:1 | 8 strips of 1 by 29 um a side, 58 kOhm | about 5 uA |
| CMFB diode and its copy into `r` | `_cmfb`, PMOS mirror 1:4 | 2 / 0.5 um, 2 + 8 | 2.2 and 9 uA |
| CMFB pair | `_sense`, NMOS pair | 1 / 4 um, 2 a side | 2.2 uA a side |
| RS | `_rs`, rppd array 1:1 | 8 strips of 0.5 by 24.3 um a side, 100 kOhm | |
| CS | `_cs`, MIM array 1:1 | 2 units of 7 by 7 um a side, 150 fF | |
| second stage | `_drive`, PMOS pair | 6 / 0.5 um, 4 a side | about 35 uA a side |
| sinks | `_sink`, NMOS mirror 1:1, gates on `ibias` | 10 / 4 um, 6 + 6 | about 35 uA each |
| Rz | `_rz`, rppd array 1:1 | 2 strips of 0.5 by 8 um a side, 8.4 kOhm | |
| Cc | `_cc`, MIM array 1:1 | 8 units of 5.35 by 5.35 um a side, 0.35 pF | |

The cells stand in one row, ordered so that the first stage's outputs, the
outputs and the summing nodes each run over neighbouring cells. OTA1's netlist holds 110 transistors, 20 of them
dummies, and INT1's 122, 24 of them dummies. The input pair alone is 32 of
them, for its 400 um2 a side, and every finger is a PSP instance that the
modulator benches must solve.

Two sizing facts are worth knowing. The kit's PMOS model loses current as
the finger width grows past about 16 um at L = 1 um (at the same bias a
24 um finger carried 6.2 uA against 7.2 uA for a 12 um one, and a 40 um
finger 1.1 uA, in a scratch deck of one device at V_SG 0.45 V that was not
kept), so every finger here is at most 10 um wide. And a
first stage loaded by resistors alone has a gain of only (gm/I) times the
drop across them, about 7 here, while PMOS sources alone leave the common
mode to a current difference; carrying two thirds of the current in the
sources triples the resistors and the gain while the CMFB keeps the level.

## Requirements from the loop model

`model/ota1_requirements.py` runs the loop model with OTA1's finite gain as a
leak on INT1, (1 + Rin/Rdac + Rin/Rr)/(A Rin C1), and its excess delay as the
pole that the model already holds, at the three corners. The figures below
come from its run on commit d9cd934 with the code that commit 23e276c holds
(16.3 minutes with four workers). The worst-corner SQNR is the 5th percentile
over 400 records, because the sizing's 40 records scatter by 2.6 dB from seed
to seed at slow, more than the 0.5 dB that a requirement may cost.

| requirement | limit | set by |
|---|---|---|
| DC gain | at least 30 dB | 25 dB loses 0.55 dB of SQNR at slow |
| excess delay at 16 MHz | at most 0.75 ns at typical, 1.16 ns at slow | with the RC delay element shortened to 9.1 ns; at 1 ns the best RC delay (8.8 ns) loses 0.57 dB at slow |
| output swing | 0.507 V differential | INT1's largest output at 0.7 of full scale, at fast |
| offset at the modulator input | 3 sigma at most 2.2 mV and mean at most 0.3 mV | the specification's 3 mV, less the DAC's edge skew and the comparator |
| noise at the modulator input | at most 80.7 uV from 1 kHz to 1 MHz | 70 dB of SNR at -6 dBFS of slow's full scale, 10 dB under the 60 dB total |

The offset reaches the input multiplied by 1 + Rin/Rdac + Rin/Rr = 1.699, so
OTA1's own share is 1.29 mV of 3 sigma and 0.18 mV of mean at its inputs. The
noise limit includes Rin, Rdac and Rr (47.5 nV/sqrt(Hz) at typical, 57.9 at
slow), which leaves OTA1 33.1 nV/sqrt(Hz) at its inputs at slow.

The excess delay is the hard one. Transistor delays spread by 1.55 and 0.70
over the corners while RC delays spread by 1.21 and 0.81, so the more of the
loop's delay sits in OTA1, the wider the carrier spreads. From an OTA1 pole
of 1.5 ns up, no RC delay between 5.5 and 9.5 ns keeps the carrier within
12 to 20 MHz at all three corners: slow falls to 10.67 MHz while fast jumps
to about 21 MHz. The run also showed that the chosen loop meets its own rule
only for RC delays of about 9.45 to 9.6 ns, and that with 400 records its
worst-corner SQNR is 51.6 dB, not the 52.8 dB that the sizing's 40 records
gave.

## The input pair

`model/ota1_study.py` compares the NMOS pair at vdda/2 (candidate a, the cell
as built) with a PMOS pair whose summing nodes are shifted down by rppd
resistors to vss (candidate b), both in INT1 with kit passives at the kit's
seven cases. Its run on commit 82a54b3 read:

| figure | a: NMOS pair at vdda/2 | b: PMOS pair, summing nodes shifted down |
|---|---|---|
| gate area of one input device | 400 um2 | 250 um2 |
| summing nodes at typical | 0.600 V | 0.452 V |
| offset at the input, 40 samples at typical | mean 0.034 mV, 3 sigma 1.55 mV | mean 0.177 mV, 3 sigma 2.97 mV |
| excess delay at 16 MHz, typical and slow | 3.49 and 5.13 ns | 2.90 and 4.18 ns |
| least phase margin of INT1's loop | 50.5 deg | 46.6 deg |
| noise at the input, 1 kHz to 1 MHz, typical and slow | 53.4 and 66.2 uV | 66.8 and 83.5 uV |
| supply at typical | 114.9 uA | 114.6 uA |
| least Vds - Vdsat at slow and at slow and cold | 88 mV (pair) | 28 mV (load) |
| largest error of the outputs' mean | 93 mV (fast, hot, 1.08 V) | 58 mV (slow and cold) |

We keep a. The PMOS pair's lower mismatch does not survive the level shift.
Rls raises the offset gain to 1 + Rin/Rdac + Rin/Rr + Rin/Rls (2.26 with the
summing nodes at 0.45 V, 2.9 at 0.35 V), the DC current through Rin, Rdac and
Rls turns their mismatch into offset, and the NMOS loads that carry the
pair's and the CMFB's current add more offset than the pair. Rls also adds
its own noise, so b misses both the offset and the slow noise limit. Its
0.6 ns less delay comes with 4 degrees less margin and is nowhere near the
0.75 ns that the loop needs either.

## Results

The figures come from `signoff run signoff/sosdm.toml` on the tree of commit
82a54b3, on the netlists extracted with R and C.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| `ota1_supply` | at most 120 uA | 105.1 | | | met |
| `ota1_gain` | at least 30 dB | 37.5 | 33.7 | 40.4 | met |
| `ota1_phase_margin` | at least 45 deg | 56.1 | 63.1 | 50.4 | met |
| `ota1_cm_phase_margin` | at least 45 deg | 58.5 | 72.5 | 54.5 | met in the `ota1` bench; fails on the extracted `velta_int1` at typical and fast |
| `int1_offset_systematic` | within 0.3 mV | 0.0060 | 0.0062 | 0.0055 | met |
| `int1_offset` | within 2.2 mV, \|mean\| + 3 sigma | 1.90 (mean -0.13) | | | met |
| `int1_noise` | at most 80.7 uV | 54.3 | 67.6 | 44.7 | met |
| `int1_swing` | at least 0.507 V | | 0.603 | | met |
| `int1_delay_typical`, `_slow` | at most 0.75 and 1.16 ns | 6.36 | 9.93 | (4.60) | missed, stretch |
| `int1_gain_error` | within 1.5 % | -11.6 | -14.2 | -10.6 | missed, stretch |
| `int1_area` | at most 13,600 um2 | 111,299 | | | missed, stretch |

The OTA's open-loop unity-gain frequency with INT1's load reads 65, 41 and
92 MHz at typical, slow and fast, INT1's loop crosses unity at 34, 22 and
47 MHz, and the CMFB loop at 5.8, 3.6 and 7.7 MHz. These loop figures come
from the `ota1` bench, with single-device passives around `velta_ota1`. On
the extracted `velta_int1` both loops cross unity lower, and the CMFB loop's
margin falls below 45 degrees at typical and at fast. The outputs' mean sits 37
to 44 mV above vmid. The planted fault `ota1_short_w` (one of the 16 fingers
on side A drawn and netlisted 30 % narrow) reads 1.87 mV at typical and
2.32 mV at slow on the extracted INT1 (`signoff sim` on a patched copy of
82a54b3) and is caught by `int1_offset_systematic` in the same signoff run.

### How the benches measure

- `ota1` cuts INT1's loop at OTA1's inputs: the outputs drive C1 into a copy
  of the summing nodes (Rin, Rdac and Rr to vdda/2), whose gate load is a
  second OTA1 on its own bias leg. The phase margin is that of the copy's
  voltage against the input. The CMFB loop gain G is read from vmid to the
  outputs' mean, which is G/(1 + G) while the sensed mean is flat with
  frequency, which CS makes it.
- `int1` compares INT1's transfer with an ideal amplifier around the kit's
  own Rin and C1, so the reference moves with the passives at each corner.
  The gain error is at 1 MHz and the excess delay is the phase lag at 16 MHz
  over 2 pi 16 MHz. The noise is referred to the input from 1 kHz to 1 MHz,
  with Rdac and the output loads in place.
- `int1_dc` places an ideal 4 MOhm across each C1 and finds the input that
  nulls the output from two operating points 1 mV apart. With the DAC at its
  mean and INT2 at vdda/2 this is the offset at the modulator's input, Rdac
  and Rr included. The feedback resistor adds Rin/Rf to the offset gain, so
  the figure reads 0.6 % high. A first version used a resistor equal to Rin
  and read 1.59 times high (review R11-1). The row holds |mean| + 3 sigma,
  which covers the 2.2 mV of 3 sigma with the mean included, and
  `int1_offset_systematic` holds the mean's share on the `rc` netlist.
- `int1_swing` puts a resistor equal to Rin across each C1, sweeps the input
  and reports the differential output at which the DC gain has fallen by
  10 %, the smaller of both sides. There OTA1's own gain is about 23 dB; with
  INT1's real load 30 dB holds to within 3 % of the same range (review
  R11-11).
- `sosdm/benches/int1_tran.sp`, run by hand, holds 0.7 of slow's full scale
  at the input and drives the DAC at 16 MHz with the duty that balances it,
  for four carrier periods. Bench switches across C1 open at 5 ns, in the
  middle of a high phase. The triangle reads 0.146 V at its peak on the
  extracted INT1 at slow (`signoff sim`, before the pair went back to 16
  fingers), well inside the 0.59 V range; it has no row, because the
  triangle alone cannot reach the model's 0.507 V (review R11-10). A first
  version started from `.ic` on the summing nodes and outputs, which set
  only one piece of each extracted net and left OTA1's first stage
  collapsed at 0.11 V, so its output never moved.

### Checks by hand and by a second simulation

- Noise: Rin, Rdac and Rr give 36.4, 29.7 and 6.6 nV/sqrt(Hz) differential
  at the input at 27 C (4kTR of both Rin, and the current noise of Rdac and
  Rr times Rin), 47.4 nV/sqrt(Hz) together, or 47.4 uV over the band. The
  bench reads 54.0 uV at typical, which leaves OTA1 about 26 uV, or
  15 nV/sqrt(Hz) at its own inputs. The pair's channel noise alone,
  4kT (2/3)/gm for each device at a gm of about 0.38 mS, is 7.6 nV/sqrt(Hz);
  the sources, RL and the pair's flicker noise make up the rest.
- Offset referral: the study put 1 mV in series with one input of each OTA
  and read -1.699 mV for a and -2.255 mV for b at the input, the two offset
  gains above. The review did the same on the offset bench (R11-1).
- CMFB phase margin: `model/ota1_cm_check.py` cuts the loop at the sense
  pair's gate in the schematic (1 MH from the sensed mean, 1 MF from the AC
  source). On the working tree after ddd1869 it read 69.9, 73.2 and
  68.2 degrees at typical, slow and fast, where the bench's schematic reading
  was 72.5, 86.4 and 69.2. The bench reads high at slow, where the sense
  pair's tail has no headroom (`velta:ota1:cmfb_headroom`).
- Excess delay: `model/int1_delay_check.sp` puts a one-pole behavioural OTA
  with 1 pF of input capacitance into the same network and measures it as
  the bench does. At unity-gain frequencies of 80 MHz, 300 MHz and 1 GHz it
  reads 3.27, 0.949 and 0.289 ns, against 1/(2 pi beta GBW) with beta =
  C1/(C1 + Cin) of 3.63, 0.969 and 0.291 ns.

## Why the excess delay is out of reach

For 0.75 ns the loop around OTA1 must cross unity near 1/(2 pi 0.75 ns) =
212 MHz with a good margin, so with beta of about 0.5 at 16 MHz OTA1 needs a
unity-gain frequency of about 400 MHz. A two-stage Miller OTA needs its
second pole at about twice the crossing for 60 degrees, and that pole is
gm2 over the output's load: C1 in series with the summing node (about
0.6 pF), Cc, the 20 kOhm loads' wiring and the drains, about 1 pF. That asks
for gm2 of about 2.7 mS a side, roughly 180 uA a side at the gm/I of 15 that
the second stage reaches, three times the whole 120 uA budget before the
first stage. At 120 uA the second stage's 0.6 mS puts that pole near
95 MHz, the crossing near 50 MHz and the delay near 3 ns, which is what the
schematic reads. The review's own estimate (R11-4) asks for 200 to 280 uA in
the second stage alone. The three attempts are in Attempts at rows at risk
(int1_delay). The extraction then adds about 3 ns more at typical (6.36
against 3.49 ns), because the one-row layout's buses and the MIM arrays'
lanes add 240 to 360 fF to the first stage's outputs, the outputs and the
summing nodes.

The nearest design that serves the specification is the one built: it meets
the offset, noise, swing, gain and current rows, and its delay is known at
each corner. The loop must be sized again with OTA1's measured pole, and with
a corner factor for it, before the modulator is assembled
(`velta:ota1:delay`). The gain error at 1 MHz follows from the same limited
loop gain, because INT1's feedback factor at 1 MHz is only about 0.15.

## Crossings

`python3 sosdm/crossings.py --bench ota1 int1 int1_dc int1_swing` ran once
outside CI on commit 82a54b3, on the netlists extracted with R and C at slow
and cold, fast and hot at 1.08 V, and slow transistors with `bcs` passives
and the reverse. The runner judges no sample rows, so the 40-sample offset
row is not among them. Every row with a limit at these cases is met, but two
by little.

| figure | slow, cold | fast, hot, 1.08 V | slow MOS, `bcs` | fast MOS, `wcs` |
|---|---|---|---|---|
| supply, uA | 122.9 | 85.3 | 116.1 | 96.2 |
| outputs' mean above vmid, mV | 47 | 66 | 58 | 42 |
| DC gain, dB | 41.4 | 31.1 | 33.2 | 41.3 |
| INT1 loop's phase margin, deg | 48.5 | 66.3 | 61.1 | 51.3 |
| CMFB phase margin, deg | 60.3 | 81.3 | 78.6 | 59.8 |
| systematic offset at the input, mV | 0.012 | 0.006 | 0.007 | 0.005 |
| noise at the input, uV | 49.1 | 62.2 | 61.2 | 49.2 |
| linear output range, V | 0.745 | 0.507 | 0.553 | 0.730 |
| excess delay at 16 MHz, ns | 4.87 | 10.26 | 8.21 | 5.29 |
| gain at 1 MHz against the ideal, % | -8.1 | -20.4 | -17.0 | -8.4 |

At fast, hot and 1.08 V the linear range clears the model's 0.507 V by
0.4 mV, because the CMFB holds the outputs' mean 66 mV high there and the
gain is 31 dB, 1 dB over its limit (`velta:ota1:cmfb_headroom`). The supply
at slow and cold reads 122.9 uA, over the 120 uA budget, which is stated at
typical only.

## Area

`velta_int1` takes 111,299 um2 as a bounding box and `velta_ota1` 40,194 um2,
against a fifth of the modulator's 68,000 um2 budget for INT1. The cells
themselves cover 27,200 um2 of it. The row is 693 um wide, the sum of its
cells, and 161 um tall, its tallest cell (Rr, 134 um) with the channels, so most of
the box is empty. Packing the MOS cells and the small arrays into rows of
similar height beside Rr and C1 would bring it near the cells' own area.

C1 is the largest single cost after Rr. Its 16 units hold 1,600 um2 of MIM in
an array of about 6,800 um2 (24 %), because every unit sits in a ring of
dummies and keeps 2.4 to 2.6 um from its neighbours, and the plate bars and
lanes need room. Fewer, larger units (four of 20 by 20 um) put 1,600 um2 of
MIM in 9,500 um2, because the dummy ring then costs a whole unit row. A ring
of narrow dummy strips instead of whole units, or dummies shared with the
next array, would shrink it further; neither is drawn yet.

## Simulation cost

The bench cost page (Bench cost of the extracted INT1) holds the measured
cost. At the chosen 0.4 ns step the transient of INT1 with its bias costs
about 16 CPU s a simulated microsecond on the schematic, 18 with `c` and KLU,
and 360 with `rc` and ngspice's default solver. KLU on the `rc` netlist is
slower still (2,870), because of milliohm links in `velta_bias`'s body mesh;
with the links under 1 Ohm shorted it costs 32 and every figure moves by
under 0.01 %.
