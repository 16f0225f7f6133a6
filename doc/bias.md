# Bias and common-mode reference

Every analog block of the modulator takes its current from `velta_bias` and
its common mode from `velta_cmref`. Both are drawn from the primitive
generators, listed in `signoff/sosdm.toml`, clean in its drc, lvs and pex, and
measured on their extracted netlists (`parasitics = "rc"`).

## velta_bias

The core is a threshold-referenced source. M1 holds its own V_GS across the
resistor R through the follower M2, and the PMOS mirror P1/P2 returns the
current through R to M1's drain. The loop around M1 and M2 has a large gain at
M1's drain (`sense`), so the gate capacitance of an NMOS array on that node
sets its dominant pole. Without it the core oscillated in schematic runs at
typical, slow, fast and hot, and fast with `wcs` passives.

| device | drawn as | W / L | role |
|---|---|---|---|
| P1, P2 | `velta_bias_mirror`, PMOS mirror 1:1 | 2 / 2 um, 2 + 2 fingers | P2 is the diode at `vbp`, P1 feeds `sense` |
| M1 | `velta_bias_m1`, NMOS mirror 1:1, side A | 1 / 4 um, 2 fingers | reference device, gate `vgs` |
| first sink leg | `velta_bias_m1`, side B | 1 / 4 um, 2 fingers | copy of M1 |
| M2 | `velta_bias_follower`, both sides in parallel | 1 / 1 um, 4 fingers | drives `vgs` from `sense` |
| R | `velta_bias_r`, rppd array, A and B in series | 32 strips of 0.5 by 10 um | about 169 kOhm from `vgs` to `vss` |
| C | `velta_bias_c`, NMOS array, gates on `sense` | 4 / 4 um, 4 fingers | compensation |
| kick | `velta_bias_kick`, pair, side A | 0.3 / 12 um, 2 fingers | start-up, from `vstart` to `kmid`, gate `vbp` |
| kick diode | `velta_bias_kick`, pair, side B | 0.3 / 12 um, 2 fingers | from `kmid` into `sense`, gate `kmid` |
| source legs | `velta_bias_source1`, ... PMOS mirrors 1:1 | 2 / 2 um, 2 fingers a leg | copies of P1 |
| further sink legs | `velta_bias_sink1`, ... NMOS mirrors 1:1 | 1 / 4 um, 2 fingers a leg | copies of M1 |

While the core carries no current, `vbp` sits near vdda and `sense` near vss,
so the kick and the diode under it conduct and pull `sense` up until M2
conducts. Once the core runs, `vbp` falls to vdda minus a PMOS V_GS and
`sense` rises to about 0.7 V. The kick's turn-off margin, vbp minus `sense`,
grows with vdda, so the diode adds a threshold to the path, and both devices
are long (12 um), which keeps the leakage at fast and hot under 0.5 % of the
core current. Its drain has its own pin, `vstart`, which the modulator ties to
vdda, so that a bench can measure it.

### Legs

Each block gets its own leg and mirrors it locally. The record names the legs
and their polarity, and the generator, the netlister and the ports follow it:

    # velta_bias
    family  bias
    legs    {ota1 source ota2 source comparator source delay sink}

A source leg is a PMOS copy of P1 and feeds the block's NMOS diode. A sink leg
is an NMOS copy of M1 and pulls from the block's PMOS diode. Legs come in 1:1
mirrors of two. The first sink leg shares M1's mirror, so an even count of sink
legs or an odd count of source legs leaves one device over, and that device
becomes a spare leg with a port of its own (`spare_sink`, `spare_source`).

| port | function |
|---|---|
| `vdda`, `vss` | supply and ground, `vss` also the substrate |
| `vstart` | the kick's drain, tied to vdda |
| `ota1`, `ota2`, `comparator` | source legs, 2.18 uA at typical |
| `delay` | sink leg |
| `spare_source` | spare source leg |

A leg left open carries no current. The NMOS copies have an output resistance
of about 2.4 MOhm, so a block should mirror a sink leg from a diode near 0.5 V
below vdda, where the rows measure it.

## Choice of the core

The modulator's 275 uA budget at typical meets the 400 uA limit only while the
reference stays within 1.45 of its typical current at every corner and
crossing. We compared the drawn core (A) with a constant-gm beta multiplier
(B, K = 8, N1 of 4 by 0.5 um, R of 1 by 150 um for the same typical current)
at schematic level.
`python3 model/bias_study.py --markdown` on commit 9a17884 gave:

| case | A: I / I(typ) | A: gm R / typ | A: kick % | B: I / I(typ) | B: gm R / typ | B: start-up branch % |
|---|---|---|---|---|---|---|
| typical | 1.000 | 1.000 | 0.00006 | 1.000 | 1.000 | 4.49 |
| slow | 0.899 | 0.783 | 0.0002 | 1.077 | 0.934 | 2.25 |
| fast | 1.065 | 1.159 | 0.0005 | 1.197 | 1.284 | 6.27 |
| slow_cold | 1.063 | 1.367 | 0.0000001 | 0.637 | 0.919 | 5.48 |
| fast_hot | 0.833 | 0.631 | 0.42 | **1.475** | 1.019 | 2.26 |
| slow_bcs | 1.190 | 0.759 | 0.00002 | 1.306 | 0.903 | 1.85 |
| fast_wcs | 0.836 | 1.220 | 0.002 | 1.162 | 1.530 | 6.45 |

gm R is the gm of an M1-sized NMOS diode fed with the reference, times a
40 kOhm rppd resistor at the same case. Core A's devices add up to 266 um2 of
gate and strip, core B's to 213 um2, and both draw about 4.4 uA at typical.
Start-up takes 0.43 to 2.3 us for A, longest at slow and cold, and under
0.11 us for B.

B rises to 1.475 at fast, hot and 1.08 V, where its 1/(mu R^2) current follows
the mobility. Across the scratch runs that preceded the study, every beta
multiplier between 1.5 and 6 uA read 1.44 to 1.63 there. B also cannot use A's
kick: its `vbp` sits about 0.37 V over `vbn`, so a kick gated by `vbp` stays
on, and its start-up needs a weak inverter whose pull-up draws 2 to 6 % of the
core current. A holds 0.83 to 1.19, so we keep A.

The price is the spread of gm R, 0.63 to 1.37 of typical against B's 0.90 to
1.53 in this study (B's copies at L = 0.5 um follow its reference poorly). With
OTA1 biased from A, its gm at slow is about 0.70 of typical and at fast about
1.03. The loop model assumes transistor delays of 1.55 and 0.70 times typical.
We ran the chosen loop in `model/sosdm.py` on commit eb3c661, whose gm R
spread was the same within 0.01, with the transistor factor set from A's gm
(1.43 at slow, 0.97 at fast, 1.46 at fast and hot):

    import dataclasses, sosdm, loops
    loop = loops.named("chosen")
    corner = dataclasses.replace(sosdm.CORNERS["fast"], transistor=0.97)
    sosdm.farthest(sosdm.carrier_runs(loop, corner, loops.CARRIER_LENGTH).reshape(-1))

The carrier figure read 12.86, 15.98 and 16.02 MHz, against 12.84 and
16.36 MHz with the loop rule's factors, all inside 12 to 20 MHz. OTA1's own
delay bench will replace these factors.

## Hand calculation

The core current is V_GS1 / R. R is 32 strips of 260 Ohm/sq times 10 / 0.506
squares plus two 70 Ohm heads, 168.9 kOhm. M1's square law fitted through its
V_GS at 1 and 4 uA at typical (312.0 and 433.4 mV, two operating points of one
M1-sized diode) gives beta = 136 uA/V^2 and an intercept of 0.191 V. Solving
I = (0.191 + sqrt(2 I / beta)) / R gives 2.19 uA. The extracted netlist's legs
carry 2.18 uA at typical, 0.5 % lower.

## velta_cmref

An rppd divider of vdda gives `vmid`. It is 24 strips of 0.5 by 32 um, 12 in
each half, about 200 kOhm a half, so it draws 3.0 uA at typical and its output
resistance is about 100 kOhm. A MIM array decouples `vmid`. Half of its eight
9 by 9 um units go to vss and half to vdda, about 0.5 pF each, so that `vmid`
follows vdda/2 at high frequency as it does at DC.

| port | function |
|---|---|
| `vdda`, `vss` | supply and ground |
| `vmid` | vdda/2 for the integrators' CMFB |

`vmid` must feed gates only. At 100 kOhm a DC load of 0.1 uA takes the whole
10 mV error budget, and its time constant of about 100 ns is longer than a
carrier period, so the charge that one CMFB kicks into it reaches the other.

The noise at `vmid` is the divider's 4kTR filtered by R and C. With R =
98.6 kOhm and C = 1.0 pF the pole sits at 1.61 MHz, and the integral from
100 Hz to 1 MHz is 38.2 uV rms. The bench reads 37.8 uV at typical.

## Limits

Each own row of `signoff/sosdm.toml` takes its limit from the budget as
follows.

| figure | limit | reason |
|---|---|---|
| each leg current | 1.52 to 3.15 uA | 0.7 to 1.45 of 2.17 uA; 1.45 is the budget's current ratio, and at 0.7 an OTA's gm stays above the 1/1.55 of typical that the loop model's slow transistor factor allows |
| reference ratio | 0.7 to 1.45 | the same, for the mean of the legs |
| reference ratio at typical | 0.98 to 1.02 | keeps the bench's 2.17 uA at the extracted netlist's value |
| supply current of both cells | 25 uA at typical | the budget's bias and CM share; every leg loaded, the sink leg's current from vdda |
| start-up branch | 1 % of the core current | the issue's limit, after each start and at the operating point |
| source leg supply sensitivity | 15 %/V | a 50 mV droop of vdda moves a block's current by under 0.75 % |
| sink leg supply sensitivity | 50 %/V | the same, with the sink's own load following vdda through its output conductance |
| leg headroom | 450 mV | the voltage across a leg at which it keeps 90 % of its current at the nominal load; a block's diode leaves at least 0.58 V at slow |
| start-up time | 2 us after a 10 ns ramp or from zero current, 12 us from the start of a 10 us ramp | within the reset that follows power-up; a leg within 2 % of its final current |
| vmid error | 10 mV, also as \|mean\| + 3 sigma of 40 samples | 5 % of the 0.18 V that an NMOS pair's tail keeps at slow (budget, headroom) |
| vmid output resistance | 150 kOhm at 1 kHz | a 20 nA load, such as CMFB input leakage, moves vmid by 3 mV at most |
| vmid noise | 100 uV rms, 100 Hz to 1 MHz | common-mode noise reaches the output through 1 % of mismatch at most, 1 uV against the 60 uV of input-referred thermal noise |
| vmid settling | 2 us to within 1 mV | as the start-up time |

## Results

`signoff run signoff/sosdm.toml` on commit 9a17884, extracted with resistance
and capacitance, met every own row. Each line gives the range over typical,
slow and fast.

| row | figure | range | limit |
|---|---|---|---|
| `bias_ota1`, `_ota2`, `_comparator`, `_spare_source` | source leg | 1.961 to 2.318 uA | 1.52 to 3.15 uA |
| `bias_delay` | sink leg | 1.921 to 2.400 uA | 1.52 to 3.15 uA |
| `bias_reference_ratio` | mean leg over 2.17 uA | 0.900 to 1.075 | 0.7 to 1.45 |
| `bias_reference_typical` | the same at typical | 1.004 | 0.98 to 1.02 |
| `bias_supply` | both cells at typical | 18.28 uA | 25 uA |
| `bias_start_share` and the three after each start | start-up branch | 0.00007 to 0.0044 % | 1 % |
| `bias_supply_source` | source leg against vdda | 5.2 to 7.2 %/V | 15 %/V |
| `bias_supply_sink` | sink leg against vdda | 26.0 to 29.6 %/V | 50 %/V |
| `bias_headroom_ota1`, ... `_spare` | source leg headroom | 122 to 145 mV | 450 mV |
| `bias_headroom_delay` | sink leg headroom | 205 to 386 mV | 450 mV |
| `bias_settle_fast_ramp` | after a 10 ns ramp | 0.41 to 0.81 us | 2 us |
| `bias_settle_slow_ramp` | from the start of a 10 us ramp | 7.24 to 8.19 us | 12 us |
| `bias_settle_from_zero` | from zero current | 0.55 to 1.11 us | 2 us |
| `cmref_error` | vmid minus vdda/2 | 0.0001 to 0.0002 mV | 10 mV |
| `cmref_spread` | \|mean\| + 3 sigma, 40 samples at typical | 1.98 mV (sigma 0.63 mV) | 10 mV |
| `cmref_output_resistance` | at 1 kHz | 88.0 to 110.4 kOhm | 150 kOhm |
| `cmref_noise` | 100 Hz to 1 MHz | 32.1 to 44.9 uV | 100 uV |
| `cmref_settle` | within 1 mV after a 10 ns ramp | 0.38 to 0.51 us | 2 us |

The sink leg's supply sensitivity is mostly its own: its load follows vdda, and
the NMOS copy's output conductance is about 20 % per volt (2.4 MOhm at
2.2 uA).

## Crossings

`python3 sosdm/crossings.py --bench bias,startup,cmref --cases
typical,slow,fast,slow_cold,fast_hot,slow_bcs,fast_wcs` ran the three benches
on the extracted netlists of commit 9a17884.

| figure | typical | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| ota1 leg, uA | 2.179 | 1.962 | 2.318 | 2.317 | 1.813 | 2.589 | 1.824 |
| delay leg, uA | 2.179 | 1.921 | 2.400 | 2.119 | 1.886 | 2.507 | 1.907 |
| reference ratio | 1.004 | 0.900 | 1.075 | 1.049 | 0.842 | 1.185 | 0.848 |
| supply of both cells, uA | 18.28 | 16.13 | 20.03 | 18.49 | 15.76 | 21.01 | 15.90 |
| start-up branch, % | 0.00007 | 0.0002 | 0.0005 | 0.0000001 | 0.44 | 0.00002 | 0.002 |
| ota1 leg against vdda, %/V | 5.8 | 7.2 | 5.2 | 10.3 | 11.9 | 8.6 | 5.2 |
| delay leg against vdda, %/V | 27.5 | 29.6 | 26.0 | **53.1** | 39.1 | 32.0 | 27.5 |
| ota1 headroom, mV | 130 | 145 | 122 | 118 | 139 | 158 | 115 |
| delay headroom, mV | 277 | 205 | 386 | 241 | 201 | 208 | 412 |
| settling after 10 ns ramp, us | 0.56 | 0.81 | 0.41 | **4.22** | 0.67 | 0.71 | 0.44 |
| settling from 10 us ramp start, us | 7.31 | 8.19 | 7.24 | **13.0** | 7.57 | 8.81 | 7.11 |
| settling from zero current, us | 0.85 | 1.11 | 0.55 | **3.59** | 0.72 | 1.04 | 0.59 |
| vmid error, mV | 0.0001 | 0.0001 | 0.0002 | 0.0001 | 0.0002 | 0.0002 | 0.00002 |
| vmid output resistance, kOhm | 98.6 | 110.5 | 88.0 | 107.3 | 90.5 | 90.5 | 107.3 |
| vmid noise, uV | 37.8 | 44.9 | 32.1 | 34.0 | 42.4 | 42.4 | 34.0 |
| vmid settling, us | 0.44 | 0.51 | 0.38 | 0.49 | 0.37 | 0.37 | 0.52 |

The reference spreads from 0.84 to 1.19 of its typical value over all seven
cases, so the modulator's 275 uA at typical becomes at most 326 uA, under the
400 uA limit with room.

Commit 0f06bc9 then moved `velta_cmref`'s Metal3 riser out past its MIM
array. `signoff sim signoff/sosdm.toml cmref` at the three corners read the
same to four digits after it.

Slow and cold misses four rows, each listed in `signoff/pending`. The kick
turns on only when `vbp` is two thresholds over `sense`, and at ss and -40 C
with 1.08 V the off-state `vbp` barely reaches that, so the start takes 3.6 to
4.2 us where the rows allow 2 us (13 us from the start of the slow ramp, 12
allowed). The sink leg's supply sensitivity reads 53 %/V against 50.

The design got here in three steps, each run through the crossings.

| version | kick at fast and hot | source legs against vdda at slow and cold | what missed |
|---|---|---|---|
| follower L 1 um, kick L 8 um, PMOS W 1 um | 2.84 % | not measured | kick at fast and hot |
| follower L 4 um, kick L 12 um, PMOS W 1 um | 0.78 % | 51 %/V (sink 298 %/V) | supply sensitivity at three crossings, and in review R10 the kick under mismatch and at 1.32 V and 125 C |
| follower L 1 um, kick L 12 um over a diode, PMOS W 2 um | 0.44 % | 10.3 %/V (sink 53 %/V) | start-up time and sink sensitivity at slow and cold |

In the second version the follower sat at 36 mV of V_DS at slow and cold, so
the loop had almost no gain there. A wider PMOS mirror and a shorter follower
gave it 87 mV (schematic), and the diode took over the turn-off margin that
the longer follower had given the kick.

## Layout

`velta::block` draws each part with its primitive generator and places the
cells in one row, each in its own guard ring. Every port label gets a Via2, a
Metal3 jog to a column of its own and the column up to its net's Metal4 bus
in a channel above the row. The MIM array's bottom ports (`tb`, `ba` and its
ring) go down to a second channel below the row, and nets with buses in both
channels are joined by Metal3 risers at the end of the row. The block's ports
are labelled on their buses.

| cell | area | parts |
|---|---|---|
| `velta_bias` | 12,351 um2 | 8 primitives |
| `velta_cmref` | 6,740 um2 | 2 primitives |

The row leaves most of the space above the short MOS cells empty, and the
kick's 12 um fingers make its cell about 80 um wide. Together the two cells
take 19,100 um2, 28 % of the modulator's 68,000 um2 budget, which is more than
a bias block should. Packing the MOS cells in a second row beside the
resistor array would save much of it; the router draws one row only.

## Simulation cost

`signoff sim signoff/sosdm.toml BENCH --corner typical` ran each bench once,
with the netlist extracted with resistance and capacitance and again with
capacitance alone (a copy of the configuration with `parasitics = "c"`): the
bias and start-up benches on commit 9a17884, the cmref bench, whose cell has
not changed since, on eb3c661. The CPU seconds are those of the whole command,
whose extraction takes under a second.

| bench | what it simulates | rc, CPU s | c, CPU s | figures, rc against c |
|---|---|---|---|---|
| bias | two operating points and five DC sweeps | 17.9 | 9.0 | legs 2.179 against 2.213 uA |
| startup | three copies of velta_bias over 20 us | 40.4 | 23.5 | settling after the fast ramp 0.56 against 0.55 us |
| cmref | op, ac, noise and 10 us of two copies | 18.2 a run | 8.9 a run | noise 37.8 against 37.7 uV |

The start-up bench costs about 0.7 CPU s per simulated microsecond of one
extracted `velta_bias` with `rc` and 0.4 s with `c`. The `cmref_spread` row
runs the cmref bench 40 more times, 747 CPU s with `rc`. With resistance the
legs carry 1.6 % less current. The rows stay on `rc`, which includes the
wiring.
