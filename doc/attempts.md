# Attempts at rows at risk

A row that the design misses gets up to three recorded attempts. After the
third, a row that analysis shows out of reach stays printed as unmet in
`signoff/pending` with its best figure. Each attempt names the run that made
its figures.

## sndr, attempt one: the loop sizing

The first attempt is the loop that the sizing rule chose before any circuit
exists (`doc/loop.md`, written by `model/loop_sweep.py`). It is a
second-order loop with one flip-flop, a filter zero at 2 MHz, the resonance
at 0.6 MHz and an RC delay element of 9.5 ns. The rule asks for the best
worst-corner SQNR among loops whose carrier figure stays within 12 to 20 MHz
for every seed and comparator state, at a bench length whose figure settles,
whose halved-delay copy leaves the window at one corner, and which stay
stable at 0.7 of full scale. This loop was the best of the 37 points of the
sweep that meet all of these.

The `sndr` row needs 60 dB with device noise, which is about 60.4 dB from the
bitstream at slow and 60.2 dB at typical. The chosen loop's bitstream SQNR at
-6 dBFS, over 40 records of 4096 points from reset with random tone phases
and start offsets, reads:

| corner | 5th percentile, dB | mean, dB | short of the need at the 5th percentile, dB |
|---|---|---|---|
| typical | 54.4 | 56.8 | 5.8 |
| slow | 52.8 | 54.6 | 7.6 |
| fast | 55.5 | 57.7 | 4.7 |

The worst crossing is slow and cold at 51.9 dB, and the slow corner with the
probe's measured factors reads 51.6 dB.

Without the carrier condition, the best stable point that the sweep evaluated
in full reaches 63.3 dB at its worst corner (one flip-flop, fz 9 MHz, RC
delay 1 ns), but its carrier sits near 32 MHz at every corner. The SQNR is
set by the carrier condition, as the architecture foresaw: the in-band loop
gain grows with fz, and a high fz compresses the orbit lags so that orbits
of N = 2 and 3 (32 and 21.3 MHz) open at one corner or another. Every point
that meets the rule lies at fz 2 to 2.5 MHz, between 46.4 and 52.8 dB.

These figures come from the sweep of commit 233b31e with its report on
c65552b. The row stays in `signoff/pending`. Candidates for the second
attempt are the ones that shrink the corner spread of the loop's time
constants, which is what closes the window at high fz: an RC held within a
few percent of typical by a trimmed capacitor bank (the architecture's probe
passed fz 6 to 7 MHz at 60.2 dB this way), and shorter or better-tracking
transistor delays once the comparator and OTA1 are measured.

## carrier: met by the rule in the model, with listed misses

The chosen loop meets the carrier condition at the three corners in the
model (15.98, 12.84 and 16.36 MHz at its farthest), so the row has no
attempt yet. Three weaknesses of the same loop are listed in
`signoff/pending` instead:

- At slow and cold the figure reads 11.48 MHz (`velta:sizing:crossings`).
- Its timing margin is small. With the probe's measured fast factors the
  figure reads 20.89 MHz, with the transistor delays 1.25 times the model's
  or a comparator pole of 0.5 ns it reads 10.67 MHz at slow, and with them
  0.8 times it reads 21.03 MHz at fast (`velta:sizing:margin`).
- It holds the N = 3 orbit (21.33 MHz) at typical, fast and three
  crossings, and a part that has been in use can sit in it
  (`velta:sizing:orbits`).

Its figure also needs 3000 measured cycles to settle to the 0.5 MHz scatter,
where the plan budgeted 1000. The points next in SQNR settle at 768 cycles
(one flip-flop with a 2 ns feedforward pole at 52.1 dB, a falling-edge
flip-flop first at 51.9 dB), which is within the 5th percentile's own
scatter of about 0.7 dB, so the `carrier` bench's cost may decide between
them.

## int1_delay, attempts one to three

The loop model allows OTA1 0.75 ns of excess delay at 16 MHz at typical and
1.16 ns at slow (OTA1 and the first integrator, Requirements from the loop
model). Each attempt below was measured as the `int1` bench measures it,
against an ideal integrator of the same Rin and C1.

1. **Resistor loads alone.** The first stage worked into resistors to vdda
   and the CMFB added current at the outputs. In scratch schematic runs of a
   raw-device deck, not kept, the delay read 2.6 to 3.4 ns at typical and 4.2
   to 5.3 ns at slow over the compensations tried, with 31 to 37 dB of gain.
   The second stage's current then followed the first stage's resistor drop
   against a PMOS threshold and ran from 3.7 to 102 uA over the five cases
   tried, so the common mode was lost.
2. **The built OTA.** PMOS sources carry two thirds of the first stage's
   current and the CMFB sets the resistors' common node. With `signoff sim
   signoff/sosdm.toml int1 --schematic` on the working tree before ddd1869,
   the delay read 3.05 ns at typical with a pair of 8 fingers a side (and
   4.80 ns at slow in a scratch run of the same netlist), and 3.47 and
   5.48 ns at typical and slow with 16. With 24 fingers, which a faulty
   offset bench seemed to ask for (review R11-1), they read 3.89 and
   5.67 ns in the pair study on ddd1869 and 6.97 and 10.90 ns on the
   extracted netlist in the signoff run on ddd1869. The pair is back at 16.
3. **A PMOS pair with the summing nodes shifted down.** Candidate b of the
   pair study on ddd1869 read 2.90 and 4.18 ns, with 6 degrees less margin,
   and missed the offset and noise rows.

No two-stage Miller OTA within 120 uA reaches 0.75 ns with INT1's load: the
second pole needs about 2.7 mS of second-stage gm a side, three times the
budget (OTA1 and the first integrator, Why the excess delay is out of
reach). The best figure is attempt three's 2.90 ns at typical, and the one
built reads 6.36 ns extracted (signoff run on the tree of 82a54b3). The rows stay printed as missed
(`int1_delay_typical`, `int1_delay_slow`, stretch) and `velta:ota1:delay`
holds the loop's resizing with OTA1's measured pole.
