# Resistor array

The resistor generator `velta::resarray` places N strips of `rppd`, each W by
L, in one row. A takes N/(1+R) of them and B the rest, so that B is R times A
when both are series strings. The letters come from `velta::symmetric_row`,
which spreads A evenly over the left half of the row and mirrors it into the
right half, so A and B share one centroid. One dummy strip closes each end of
the row, and both of its ends are tied to the guard ring.

| cell | W | L | units | ratio | row |
|---|---|---|---|---|---|
| `velta_res_small` | 0.5 um | 4 um | 4 | 1:1 | D B A A B D |
| `velta_res_medium` | 1 um | 10 um | 8 | 1:1 | D B A B A A B A B D |
| `velta_res_large` | 1 um | 20 um | 8 | 1:3 | D B B A B B A B B D |

Every strip is drawn the same way. The body is W by L of unsalicided p+ poly,
and L is the length between the contact heads. A poly head of 0.43 um at each
end carries one contact row exactly 0.2 um from the body (rule Rppd.c) and a
Metal1 pad over it. The strips stand 0.48 um apart. Square contacts are used
throughout, so the heads hold one cut at W = 0.5 um and three at W = 1 um.

## Routing

A and B are series strings, each joined in its order from left to right. The
first unit of A runs from `a1` to the node `a_1`, the second from `a_1` to
`a_2`, and so on up to `a2`, and B likewise. The even nodes, `a1` included,
sit on the top ends of the strips and the odd ones on the bottom ends, so every
node joins two ends on the same side of the row. Each node and each port has
its own Metal2 track, 0.3 um wide at a 0.6 um pitch, above the row for the top
ends and below it for the bottom ends. Every track spans the whole row. Each
strip end drops a Metal1 strap as wide as its pad (W - 0.14 um) straight onto
its net's track and joins it with one Via1. A strip moved to another place in
the row, together with its straps and vias, therefore stays connected.

A strap grows with the distance of its track from the row, so the tracks are
ordered until A and B have exactly the same mean strap length per unit
(`velta::res_track_order`). For the small array the order is `a1 b1 a2 b2`
above the row and `b_1 a_1` below it, nearest the row first.

The dummies' ends go on Metal1 straight to the ring, across the tracks. The
ring is a closed `ptap` ring 0.8 um from the strips and the outer tracks, and
it is the net `sub`. Ports are labelled on their tracks, right over the via of
the strip they serve, and `sub` on the ring below the row.

| port | meaning |
|---|---|
| `a1`, `a2` | ends of A |
| `b1`, `b2` | ends of B |
| `sub` | the guard ring and both ends of each dummy, which must be the ground because the ring taps the substrate |

Magic writes `rppd` without EXTBlock (111/0), which the kit's deck needs over
every strip (Rppd.d) and which Magic itself needs to recognise the strip when
it reads the GDS back for LVS. The gds rule of the Makefile therefore runs
`lib/extblock.py` on every cell after Magic. It adds EXTBlock over the strips
and their heads with 0.18 um of margin, and closes gaps under 0.31 um (EXTB.b),
which gives one block over the row.

## Figures

The figures below come from `signoff run signoff/primitives.toml --only
drc,lvs,pex,spec,faults` in the res worktree, after `make clean` and `make`,
on commit c152334. The ratio error is 100 (R_B / (R R_A) - 1), with the same
10 uA through A and B, so every unit drops the same voltage (22, 26 and 52 mV
at typical). Both strings return to vdd/2 through their own ammeters. The
figures are taken on the netlists extracted with R and C and no mismatch. The
spread is one sigma over 40 mismatch samples at typical, and the area is that
of the ring's outer box.

| cell | typical | slow | fast | spread | area |
|---|---|---|---|---|---|
| `velta_res_small` | +0.0131 % | +0.0118 % | +0.0144 % | 1.35 % | 84.4 um2 (7.66 by 11.02 um) |
| `velta_res_medium` | +0.0082 % | +0.0073 % | +0.0091 % | 0.37 % | 322.0 um2 (16.58 by 19.42 um) |
| `velta_res_large` | -0.0027 % | -0.0024 % | -0.0031 % | 0.26 % | 487.8 um2 (16.58 by 29.42 um) |

The limit is 0.2 % at every corner. On the schematic netlists the bench reads
0 for the 1:1 arrays and 3e-5 % for the large one. The residual after
extraction is wiring that the strap order does not cover. In the small array
each strip end costs about 24.5 ohm (one contact, one via and the metal), but
B's middle node runs along its track over three strip pitches and A's over
one. In the extracted netlist A's wiring adds up to 97.9 ohm and B's to
98.5 ohm, and 0.57 ohm of a 4.34 kohm string is the 0.013 % above. The slow
corner reads a little less and the fast one a little more because the wiring
stays while the sheet resistance of `rppd` moves (286 and 234 ohm against 260).

The crossings were run outside CI with `signoff sim signoff/primitives.toml
res --samples 0` on commit 2e8695b, whose arrays are those of the table. At
slow and -40 C the arrays read +0.0120, +0.0075 and -0.0025 %, and at fast,
1.08 V and 125 C +0.0142, +0.0089 and -0.0030 %. The crossings of slow
transistors with fast passives and the reverse were not run, because
`signoff sim` takes no passive corner of its own. The figures of the table
read the same in `make check` on commits 5d1486d, 9932d0c and 8b0f40a.

The spread is far larger than the systematic error and falls with the area of
a strip. The small array, with strips of 2 um2, spreads 1.35 % at one sigma,
which is more than six times the row's limit. A user who needs a ratio to
0.2 % must choose strips well beyond the large array's 20 um2 or trim. Forty
samples leave about 11 % of statistical error on each spread.

## Strap fault

The planted fault `res_asymmetric_strap` moves the second unit of A onto a
track of its own, which reaches the node `a_1` through a single-cut via stack
from Metal2 to Metal5 and back, about 54 ohm in series with A only. In the
same run it read -1.24 %, -1.12 % and -1.37 % on `velta_res_small` at
typical, slow and fast, and was caught by the small array's row. The deck
prints all three arrays, and the medium and large ones read -0.49 to -0.61 %
under the fault.

## Wiring limit

A series node joins two strip ends along its Metal2 track, so its run is
the distance of the two strips, and A's and B's runs differ in most rows. In
the small array B's node runs three pitches and A's one. The wiring adds
about 0.29 ohm per um of run, which is nothing against long strips but a
large share of short or wide ones: an array of W 5 um and L 0.5 um read
+2.73 % in the design review (R5-1). `velta::resarray` therefore estimates
the ratio error of the runs from the placement (Metal2 at 88 mohm/sq, the
kit's typical `rppd`) and refuses an array whose estimate passes 0.1 %, half
the row's limit. The estimate reads 0.0132, 0.0082 and -0.0028 % for the
three acceptance arrays, 0.073 % at W and L of 0.5 um, and 0.133 % at W and L
of 1 um, which is refused.

## Using the array

The ring taps the substrate, so `sub` must go to the ground, and the dummies
are held there too. W and L must be at least the kit's 0.5 um and lie on the
5 nm grid. N must be a multiple of 1 + R, and A and B cannot both have an odd
count, because the row would then have no symmetric middle (N = 6 at 1:1 is
refused, for example). The current may flow either way through a string.

A GDS written straight from Magic, for instance after calling the generator in
an interactive session, lacks EXTBlock and fails both DRC and LVS. Run
`python3 lib/extblock.py CELL.gds` on it, as `make` does.

Every node has its own track, so the array grows by 0.6 um in height for each
extra unit. The track order is found by a search whose time grows quickly
with N. It takes well under a second for the acceptance cells and about 3 s
for 32 units at 1:3.
