# Capacitor array

The capacitor generator `velta::caparray` places N `cap_cmim` units of W by L
on a grid of rows and columns, the most nearly square one that holds N with
no more rows than columns. A takes N/(1+R) of the units and B the rest, each
group in parallel, so that B is R times A. A complete ring of dummy units
closes the grid on all four sides, and a `ptap` guard ring surrounds it all.

| cell | grid | W and L | ratio | A | B | dummies | size |
|---|---|---|---|---|---|---|---|
| `velta_cap_small` | 2 x 2 | 5 um | 1:1 | 2 | 2 | 12 | 33.2 x 41.7 um |
| `velta_cap_medium` | 4 x 4 | 8 um | 1:1 | 8 | 8 | 20 | 65.2 x 74.9 um |
| `velta_cap_large` | 4 x 4 | 10 um | 1:3 | 4 | 12 | 20 | 77.2 x 86.9 um |

## Placement

A and B are placed point symmetric: the unit opposite each A unit through
the array's centre is an A unit too, so both centroids fall exactly on the
centre. `velta::cap_pattern` tries every such placement of A, taking the
cells in mirrored pairs, and keeps the best by four figures in turn: A spread
as evenly as its count allows over the rows, then over the columns, then the
largest least distance between two A units, then the fewest A units at that
distance. Ties keep the first placement found, so the pattern never changes
between runs. An odd count of A needs the centre unit of an odd grid.

The three cells come out as below, top row first.

    small      medium      large
    B A        B A B A     B B A B
    A B        A B A B     A B B B
               B A B A     B B B A
               A B A B     B A B B

The medium array is a checkerboard, and the large one puts exactly one A unit
in every row and every column with no two A units side by side. The search
grows quickly with N, so the generator refuses a count with more than 25000
placements to try (36 units at 1:1 has 48620); up to 24 units at 1:1 and 32
at 1:3 it takes well under a second.

## The unit

Every unit, dummies included, is drawn the same way. The MIM is W by L. The
Metal5 bottom plate reaches 0.6 um beyond it (MIM.c), and the Vmim field with
its TopMetal1 top plate stays 0.2 um inside it. Units stand 2 um apart side
by side and 2.6 um apart from row to row. The unit is at least 4.2 um wide so
that a top-plate via at one side of the unit keeps 2 um of TopMetal2 clear of
the lane at the other side, and at least 2.3 um long so that the via fits on
the top plate. We stop at 30 um, the largest unit the kit's own generator
draws.

## Routing

The capacitance that the row judges is only what flows from a top plate to
the bottom plate of the same capacitor. Coupling from A to B, or to the
substrate, adds nothing to that current. The wiring is therefore laid out so
that each matched unit sees the same share of its own top-to-bottom wiring
capacitance.

Top plates go up. A TopMetal2 lane runs the full height of the array in each
gap between two columns, and the lanes take `ta` and `tb` in turn from the
left. Each column has one lane of each net beside it. A matched unit drops a
TopVia2 at the side of its top plate nearest its own net's lane and joins the
lane with a TopMetal2 stub, 2 um high. Every unit therefore has exactly one
lane of its own net along one side, over the border of its bottom plate. The
lanes end on TopMetal1 buses beyond the dummy rows, `ta`'s above the array and
`tb`'s below it, each joined by one TopVia2 a lane. A stack of vias at the
outer end of each bus brings the net down to a Metal2 pad for its port.

Bottom plates go down. Every matched unit has a Metal5 tab, 1 um wide, into
the gap below it, over two Metal4 tracks, `ba` 1 um below the MIM and `bb`
1.6 um below it. One Via4 joins the tab to its own net's track, and every tab
reaches the farther track, so all tabs are alike. The Via4 keeps 0.81 um from
every MIM (MIM.i). The tracks span the whole array and end on Metal3
jumpers, `ba`'s left of the array and `bb`'s right of it, each with a Metal2
pad for its port.

A dummy joins its top plate to its bottom plate through a TopVia1 just
outside the unit, 1.117 um clear of the Vmim field, and a Metal5 tab runs on
outwards to a stack of vias down to the guard ring's Metal1. Dummies of the
side columns tie sideways, the others upwards or downwards, so that nothing
of the dummies lies between two matched units.

| port | layer of the label | meaning |
|---|---|---|
| `ta` | Metal2, top left | top plate of A |
| `ba` | Metal2, left | bottom plate of A |
| `tb` | Metal2, bottom right | top plate of B |
| `bb` | Metal2, right | bottom plate of B |
| `sub` | Metal1, on the ring | substrate, dummies and guard ring |

## The bench

The cap bench (`cells/benches/cap.sp`) holds each array twice. The first copy
drives A's top plate with 1 V of AC and the second drives B's, and an ammeter
in series with the driven capacitor's bottom plate reads its current. All
other plates rest at mid-supply and at AC ground, so coupling to the other
capacitor, the dummies or the substrate carries no current through that
ammeter. The capacitance is Im(I) / (2 pi f) at 1 MHz, where the plates'
wiring resistance of about 25 ohm changes the reading by under 1e-8. The
figure is C_B / (R C_A) - 1 in %. A capacitance under 1 fF means an open
plate and leaves the row unmeasured.

The kit models a unit at typical as 1.5 fF/um2 of area and 0.04 fF/um of
perimeter (`cmim_core`, CJ and CJSW). For 5 by 5 um that is 37.5 + 0.8 =
38.3 fF, so the small array's A reads 76.6 fF on the schematic. The bench
reads 76.6, 778.24 and 606.4 fF for A of the three cells, exactly as the area
figure gives, and `tests/cases/test_cap_bench.py` holds that comparison. It
also adds 1 % of a unit across one unit, which reads +0.5 % on a B unit of the
small array and -0.2494 % on an A unit of the large one, as the arithmetic in
the test gives.

## Figures

The figures below come from `signoff run signoff/primitives.toml` in
`make check` on commit a52bd36, which ended in SIGNOFF PASS. They are taken
on the netlists extracted with R and C and no mismatch, and `doc/primitives.md`
holds the same run's datasheet of all twelve cells.

| cell | typical | slow | fast | spread | area |
|---|---|---|---|---|---|
| `velta_cap_small` | -0.0537 % | -0.0490 % | -0.0595 % | 0.199 % | 1386 um2 |
| `velta_cap_medium` | -0.0102 % | -0.0093 % | -0.0113 % | 0.0665 % | 4886 um2 |
| `velta_cap_large` | +0.0423 % | +0.0385 % | +0.0469 % | 0.0419 % | 6712 um2 |

Every figure is at least ten times inside the 0.5 % row. What remains is the
wiring's own top-to-bottom capacitance, about 0.49 fF per matched unit of the
small array, which differs between A and B by 0.04 fF in all. The planted
copy `cap_asymmetric_strap` draws the top plate of one A unit out over its own
bottom plate's border and a widened tab, about 0.5 fF more on A, and reads
-0.64 % at typical, -0.58 % at slow and -0.70 % at fast on the small array
(`signoff sim` on the patched cell).

The spread is one sigma over 40 mismatch samples at typical. The kit gives
each unit a capacitance spread of 1 % over the square root of its area in
um2, so a ratio of n_A and n_B units of area a spreads
(1 / sqrt(a)) sqrt(1/n_A + 1/n_B) %. That is 0.200 % for the small array,
0.0625 % for the medium one and 0.0577 % for the large one. The small and
medium arrays read within 7 % of it. The large array's 40 samples read
0.0419 %, 27 % low. 200 samples of the large array alone on its schematic
netlist, each with its own random draw, read 0.0540 %, and 200 of the whole
bench read 0.0513 %, so the 40 samples of signoff's fixed seeds are a low
draw (40 samples leave about 11 % of statistical error on a sigma).

## Coupling between the capacitors

The extracted netlists show how much each capacitor couples to the other and
to the substrate. These are not part of any row, and a circuit that uses A and
B as two separate capacitors must allow for them.

| cell | ta to ba wiring | tb to bb wiring | ta to tb | ba to bb | ta to sub | ba to sub |
|---|---|---|---|---|---|---|
| `velta_cap_small` | 0.98 fF | 0.94 fF | 4.7 fF | 13.0 fF | 9.8 fF | 6.0 fF |
| `velta_cap_medium` | 6.0 fF | 5.9 fF | 16.6 fF | 61.2 fF | 29.8 fF | 25.3 fF |
| `velta_cap_large` | 3.8 fF | 12.1 fF | 14.1 fF | 65.4 fF | 32.2 fF | 24.8 fF |

The bottom plates couple most, about half of it between the two Metal4 tracks
that run side by side, 0.3 um apart, under every matched row. Spacing them
0.9 um apart brought the small array's `ba` to `bb` down from 13.0 to 6.2 fF
for 0.6 um more per row; that change is not made here.
