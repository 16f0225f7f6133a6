# Capacitor array

The capacitor generator `velta::caparray` places N `cap_cmim` units of W by L
on a grid of rows and columns, the most nearly square one that holds N with
no more rows than columns. A takes N/(1+R) of the units and B the rest, each
group in parallel, so that B is R times A. A complete ring of dummy units
closes the grid on all four sides, and a `ptap` guard ring surrounds it all.

| cell | grid | W and L | ratio | A | B | dummies | size |
|---|---|---|---|---|---|---|---|
| `velta_cap_small` | 2 x 2 | 5 um | 1:1 | 2 | 2 | 12 | 33.8 x 41.7 um |
| `velta_cap_medium` | 4 x 4 | 8 um | 1:1 | 8 | 8 | 20 | 66.6 x 74.9 um |
| `velta_cap_large` | 4 x 4 | 10 um | 1:3 | 4 | 12 | 20 | 78.6 x 86.9 um |

## Placement

A and B are placed point symmetric: the unit opposite each A unit through
the array's centre is an A unit too, so both centroids fall exactly on the
centre. `velta::cap_pattern` tries every such placement of A, taking the
cells in mirrored pairs, and keeps the best by five figures in turn: A spread
as evenly as its count allows over the rows, then over the columns, then A
and B at the same mean square distance from the centre, taken at the real
pitches in x and y, so that a gradient growing with the square of the
distance cancels as well, then the largest least distance between two A
units, then the fewest A units at that distance. Ties keep the first
placement found, so the pattern never changes between runs. At 1:1 the grid
is chosen, where the count allows, so that its checkerboard is point
symmetric (rows plus columns even, 6 by 12 rather than 8 by 9 for 72 units),
and the checkerboard is taken without a search. An odd count of A needs the
centre unit of an odd grid, and a prime count of units is drawn as one row
between the dummy rows.

The three cells come out as below, top row first.

    small      medium      large
    B A        B A B A     B B A B
    A B        A B A B     A B B B
               B A B A     B B B A
               A B A B     B A B B

The medium array is a checkerboard, and the large one puts exactly one A unit
in every row and every column with no two A units side by side, which also
gives A and B the same second moments in x and in y at any pitch. The search
grows quickly with N, so the generator refuses a count with more than 25000
placements to try (48 units at 1:3 has 134596). Up to 45 units at 1:4 it
takes about a second.

## The unit

Every unit, dummies included, is drawn the same way. The MIM is W by L. The
Metal5 bottom plate reaches 0.6 um beyond it (MIM.c), and the Vmim field with
its TopMetal1 top plate stays 0.5 um inside it. Units stand 2.4 um apart side
by side and 2.6 um apart from row to row. Those distances, and the top plate
kept 0.5 um in, hold down how much a unit's top plate sees of its neighbours'
bottom plates, which is what the figure is left with (Larger ratios and small
units, below). The unit is at least 4.2 um wide so that a top-plate via at
one side of the unit keeps 2 um of TopMetal2 clear of the lane at the other
side, and at least 2.9 um long so that the 1.9 um TopVia2 fits on the top
plate. We stop at 30 um, the largest unit the kit's own generator draws.

## Routing

The capacitance that the row judges is only what flows from a top plate to
the bottom plate of the same capacitor. Coupling from A to B, or to the
substrate, adds nothing to that current. The wiring is therefore laid out so
that every matched unit sees the same top-to-bottom wiring of its own, and so
that no top-plate wire of a capacitor ever crosses that capacitor's
bottom-plate wiring. A crossing adds about 0.01 fF, and the count of
crossings grows with the rows and columns rather than with the units of A,
so crossings would weigh most on the smaller side of a large ratio.

Each gap between two columns holds one TopMetal2 lane and, under it, one
Metal4 track 0.83 um wide. The lanes take `ta` and `tb` in turn from the
left, and under a `ta` lane runs the `bb` track, under a `tb` lane the `ba`
track. A matched unit has one lane of its own net on one side and one track
of its own net on the other. A lane or track that no unit joins is still
drawn, so that every unit sees a lane over a track in both its gaps, but it
is tied to a dummy of the top row and so to the ring. On its own net it
would only add to that capacitor's wiring, which in a long row at a large
ratio weighs on A alone: a 61-unit row at 1:60 read -2.9 % at typical
on the routing that design review R7 worked. Left out, it would leave B's gaps emptier than A's,
and the same row read +0.45 % at fast.

Top plates go up. A matched unit drops a TopVia2 at the side of its top plate
nearest its lane and joins the lane with a TopMetal2 stub, 2 um high. The
lanes end on TopMetal1 buses beyond the dummy rows, `ta`'s above the array and
`tb`'s below it, each joined by one TopVia2 a lane. At its other end a lane
stops at the outer edge of the dummy row. A stack of vias at the outer end of
each bus brings the net down to a Metal2 pad for its port.

Bottom plates go sideways. A matched unit runs a Metal5 tab, 0.3 um high,
from its plate into the gap on the side away from its lane, at its own
height, and joins the track there with one Via4, 0.27 um off the gap's
centre on its own side. Two units that face each other across a gap
therefore keep their tabs 0.25 um apart, and every Via4 keeps 0.81 um from
every MIM (MIM.i). The tracks end on Metal3 bars beyond the dummy rows,
`ba`'s below the array and `bb`'s above it, with a Metal2 pad at the bar's
outer end for the port.

A dummy joins its top plate to its bottom plate through a TopVia1 just
outside the unit, 1.117 um clear of the Vmim field, and a Metal5 tab runs on
outwards to a stack of vias down to the guard ring's Metal1. Dummies of the
side columns tie sideways, the others upwards or downwards, so that nothing
of the dummies lies between two matched units.

| port | label | meaning |
|---|---|---|
| `ta` | Metal2, top left | top plate of A |
| `ba` | Metal2, bottom left | bottom plate of A |
| `tb` | Metal2, bottom right | top plate of B |
| `bb` | Metal2, top right | bottom plate of B |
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
`make check` on commit fe27e0f and again on 799a1a0, both ending in SIGNOFF
PASS with the same figures. They are taken on the netlists extracted with R
and C and no mismatch, and `doc/primitives.md` holds the second run's
datasheet of all twelve cells.

| cell | typical | slow | fast | spread | area |
|---|---|---|---|---|---|
| `velta_cap_small` | +0.0022 % | +0.0020 % | +0.0025 % | 0.210 % | 1412 um2 |
| `velta_cap_medium` | +0.0002 % | +0.0002 % | +0.0002 % | 0.0628 % | 4993 um2 |
| `velta_cap_large` | +0.0421 % | +0.0383 % | +0.0467 % | 0.0677 % | 6835 um2 |

Every figure is at least ten times inside the 0.5 % row. What remains is the
wiring's own top-to-bottom capacitance, 0.384 fF per matched unit of the
small array and 0.608 fF of the medium one, the same for A and B to within
0.001 fF, and in the large array the neighbours' share described below
(0.760 fF per A unit against 0.824 fF per B unit). The planted copy
`cap_asymmetric_strap` runs a Metal4 strap of A's bottom plate under the
whole of `ta`'s TopMetal1 bus, 1.05 fF more on A, and reads -1.34 % at
typical, -1.22 % at slow and -1.48 % at fast on the small array (`signoff sim`
on the patched cells; the medium and large arrays read -0.30 % and -0.41 % at
typical).

The spread is one sigma over 40 mismatch samples at typical. The kit gives
each unit a capacitance spread of 1 % over the square root of its area in
um2, so a ratio of n_A and n_B units of area a spreads
(1 / sqrt(a)) sqrt(1/n_A + 1/n_B) %. That is 0.200 % for the small array,
0.0625 % for the medium one and 0.0577 % for the large one. The three read
0.210, 0.0628 and 0.0677 %, within 17 %, and a sigma from 40 samples
carries about 11 % of statistical error. On an earlier routing the same 40
seeds drew 0.0419 % for the large array, while 200 samples of it alone on its
schematic netlist, each with its own random draw, read 0.0540 %, so the
sample-to-sample scatter of this figure is as wide as the statistics say.

## Larger ratios and small units

What is left in the figure comes from the neighbours. A unit's top plate
couples a little to the bottom plate of the unit next to it, across a row gap
or a column gap, and that counts only where the neighbour belongs to the same
capacitor. At a large ratio B's units mostly have B neighbours and A's have
none, so B gains a little per unit over A, and the figure moves by that over
the unit's capacitance. Nine arrays of the least unit (4.2 by 2.9 um, 18.8 fF)
and of 5 um units at ratios from 1:8 to 1:168 read as below (our own copy of
the cap bench on `signoff extract` netlists, with the `cap_typ`, `cap_wcs` and
`cap_bcs` models, on the routing of this note).

| units | grid | unit | ratio | typical | slow | fast |
|---|---|---|---|---|---|---|
| 13 | 1 x 13 | 4.2 x 2.9 um | 1:12 | +0.119 % | +0.109 % | +0.132 % |
| 17 | 1 x 17 | 4.2 x 2.9 um | 1:16 | +0.123 % | +0.112 % | +0.136 % |
| 31 | 1 x 31 | 5 x 5 um | 1:30 | +0.070 % | +0.064 % | +0.078 % |
| 31 | 1 x 31 | 4.2 x 2.9 um | 1:30 | +0.068 % | +0.062 % | +0.075 % |
| 61 | 1 x 61 | 4.2 x 2.9 um | 1:60 | +0.131 % | +0.120 % | +0.145 % |
| 169 | 13 x 13 | 4.2 x 2.9 um | 1:168 | +0.206 % | +0.188 % | +0.228 % |
| 63 | 7 x 9 | 4.2 x 2.9 um | 1:8 | +0.140 % | +0.128 % | +0.155 % |
| 64 | 8 x 8 | 4.2 x 2.9 um | 1:15 | +0.156 % | +0.142 % | +0.172 % |
| 100 | 10 x 10 | 4.2 x 2.9 um | 1:24 | +0.166 % | +0.152 % | +0.184 % |

A third review (design review R8) simulated more grids of the least unit
the same way. The figure peaks at grids of middling size: 63 units (7 x 9)
at 1:62 read +0.218, +0.199 and +0.241 % at typical, slow and fast, 81 units
(9 x 9) at 1:80 +0.237 % at fast and 143 units (11 x 13) at 1:142 +0.235 %,
while 441 units (21 x 21) at 1:440 fell back to +0.194 %. Per unit, B gains
about 0.04 fF over A from its neighbours, against 18.8 fF of unit, so the
least unit settles near +0.24 % at fast and larger units lower. The worst
figure measured is therefore +0.241 % at fast, about half the row. Arrays
beyond these were not run, and the generator refuses none for this reason.
With the rows 1.7 um apart and the top plate 0.2 um in, a 13 x 13 grid read
+0.44 %, and before the unused lanes and tracks were tied to the ring a
61-unit row read +0.45 % (design review R7).

The search itself is limited by its count of placements, not by time. The
slowest accepted searches took about 19 s (445 units at 1:88 and 448 at
1:111, just under the 25000 placements), and a prime-rich count gives a long
grid, such as 5 x 89 for 445 units. Arrays with two A units have few
placements and are never refused by the search: 2500 units took 3.3 s.

## Coupling between the capacitors

The extracted netlists show how much each capacitor couples to the other and
to the substrate. These are not part of any row, and a circuit that uses A and
B as two separate capacitors must allow for them (`signoff extract` of the
three cells, capacitance summed over each pair of nets).

| cell | ta to ba wiring | tb to bb wiring | ta to tb | ba to bb | ta to sub | ba to sub |
|---|---|---|---|---|---|---|
| `velta_cap_small` | 0.77 fF | 0.77 fF | 3.1 fF | 2.8 fF | 8.9 fF | 4.7 fF |
| `velta_cap_medium` | 4.9 fF | 4.9 fF | 12.2 fF | 17.1 fF | 27.2 fF | 23.5 fF |
| `velta_cap_large` | 3.0 fF | 9.9 fF | 10.7 fF | 15.3 fF | 29.5 fF | 23.6 fF |

Note that the top plate carries more capacitance to the substrate than the
bottom plate does, because the TopMetal2 lanes and the TopMetal1 bus run
over the dummies and the ring-tied lanes and tracks, which are all on the
substrate. That is the reverse of a lone MIM, where the bottom plate is the
one near the substrate, so the usual choice of putting the top plate on the
sensitive node must be checked against this table. The bottom plates of A
and B couple by 2.8 fF in the small array; when both tracks ran side by side
under every row, as first drawn, that was 13.0 fF.
