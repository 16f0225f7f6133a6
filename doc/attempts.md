# Attempts at rows at risk

A row that the design misses gets up to three recorded attempts. After the
third, a row that analysis shows out of reach stays printed as unmet in
`signoff/pending` with its best figure. Each attempt names the run that made
its figures.

## sndr, attempt one: the loop sizing

The first attempt is the loop that the sizing rule chose before any circuit
exists (`doc/loop.md`, written by `model/loop_sweep.py`). It is a second-order
loop with a falling-edge flip-flop ahead of the sampling flip-flop, a filter
zero at 2.5 MHz, the resonance at 0.6 MHz and an RC delay element of 4.5 ns.
The rule asks for the best worst-corner SQNR among loops whose carrier figure
stays within 12 to 20 MHz for every seed and comparator state, whose
halved-delay copy leaves the window at one corner, and which stay stable at
0.7 of full scale. This loop was the best of 37 points of the sweep that
meet all three.

The `sndr` row needs 60 dB with device noise, which is about 60.4 dB from the
bitstream at slow and 60.2 dB at typical. The chosen loop's bitstream SQNR at
-6 dBFS, over 40 records of 4096 points from reset with random tone phases
and start offsets, reads:

| corner | 5th percentile, dB | mean, dB | short of the need at the 5th percentile, dB |
|---|---|---|---|
| typical | 54.4 | 56.7 | 5.8 |
| slow | 53.0 | 55.5 | 7.4 |
| fast | 56.8 | 58.4 | 3.4 |

The worst crossing is fast transistors with `wcs` passives at 51.5 dB.

Without the carrier condition, the best stable point that the sweep evaluated
in full reaches 63.5 dB at its worst corner (one flip-flop, fz 9 MHz, RC
delay 1 ns), but its carrier sits at 32 MHz at every corner. Between the two,
the points that hold the carrier inside the window at the three corners but
whose figure never settles to a 0.5 MHz scatter reach up to 57.6 dB (a
falling-edge flip-flop first, fz 7.5 MHz, RC delay 0.5 ns). The SQNR is
therefore set by the carrier condition, as the architecture foresaw: the
in-band loop gain grows with fz, and a high fz compresses the orbit lags so
that orbits of N = 2 and 3 (32 and 21.3 MHz) open at one corner or another.

These figures come from the sweep of commit 7674db2 with its report. The
row stays in `signoff/pending`. Candidates for the second attempt are the
ones that shrink the corner spread of the loop's time constants, which is
what closes the window at high fz: an RC held within a few percent of typical
by a trimmed capacitor bank (the architecture's probe passed fz 6 to 7 MHz at
60.2 dB this way), and shorter or better-tracking transistor delays once the
comparator and OTA1 are measured.
