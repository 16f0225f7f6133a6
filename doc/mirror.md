# Ratioed current mirror

The mirror generator `velta::mirror` places a reference device A of N
fingers and an output device B of R times as many fingers in one row, so
that B carries R times A's current. The row is mirror-symmetric about its
centre. A's fingers are spread evenly over the left half and the right half
is the mirror image, so both centroids fall on the centre of the row. A
dummy finger closes each end of the row with its gate, source and drain on
the guard ring. Every finger is its own active island, as in the pair, so
that all fingers see the same surroundings.

| cell | type | W | L | A fingers | ratio | row |
|---|---|---|---|---|---|---|
| `velta_mirror_small` | NMOS | 1 um | 1 um | 2 | 1:1 | D B A A B D |
| `velta_mirror_medium` | NMOS | 2 um | 1 um | 2 | 1:2 | D B A B B A B D |
| `velta_mirror_large` | PMOS | 2 um | 2 um | 2 | 1:4 | D B B A B B B B A B B D |

The gate is a port of its own, so the cell serves a plain mirror (g tied to
da in the level above), a cascoded one, or a bias line shared by several
cells. The tracks follow the pair's: below the row a body track, da, s, db
and a second body track, above it a body track, g and a second body track,
every one across the whole row.

| port | meaning |
|---|---|
| `da` | drain of the reference A |
| `db` | drain of the output B |
| `g` | common gate |
| `s` | common source |
| `b` | body, the guard ring and every dummy terminal: the ground for NMOS, the most positive supply for PMOS |

## Figures

The mirror bench (`cells/benches/mirror.sp`) forces 20 uA into the
reference with its gate on its drain, holds the output drain at the
reference drain's voltage with a controlled source, and prints
100 (I(db) / (R I(da)) - 1). The figures below come from `make check` on
commit 8b0f40a, which runs `signoff run signoff/primitives.toml`, on the
netlists extracted with R and C and no mismatch. The spread is one sigma
over 40 mismatch samples at typical, and the area is that of the ring's
outer box.

| cell | typical | slow | fast | spread | area |
|---|---|---|---|---|---|
| `velta_mirror_small` | -0.0050 % | -0.0037 % | -0.0061 % | 2.70 % | 116.0 um2 |
| `velta_mirror_medium` | 0.0034 % | 0.0026 % | 0.0041 % | 2.11 % | 165.9 um2 |
| `velta_mirror_large` | 0.0034 % | 0.0033 % | 0.0037 % | 0.35 % | 381.1 um2 |

The limit is 1 %. On the netlister's schematic cells, run through the
bench test's runner at commit bd4c787, the deck reads -0.0001, -0.0001 and
-0.0016 % at typical, so most of the residue on the small and medium mirrors
comes from the extracted wiring. The large mirror's schematic residue of
1.3 nA in 80 uA is gate current. The ten PMOS gates draw 0.33 nA from the
diode node at typical, so A carries that much less than the forced 20 uA
(probe R4-10 of the design review). In the signoff run of commit bd4c787
the reference drain sat between 0.39 and 0.55 V for the NMOS mirrors and
between 0.18 and 0.57 V for the PMOS mirror over the three corners, the
lowest at slow, where the PMOS mirror needs 0.90 V of source-gate voltage at
1.08 V. The bench prints a figure only where 0.15 V is left for its input
source, so at slow the PMOS mirror passes that test by 26 mV at 20 uA.

The spread follows from the kit's threshold mismatch. For the small mirror,
3.9 mV um over the square root of A's 2 um2 is 2.8 mV for A and the same for
B, and at a gm/I of about 7.7 per volt (0.26 V of overdrive at 20 uA) that is
about 3.0 % for the two together. The PMOS mirror has 2.2 mV um, 8 um2 for A
and 32 um2 for B, and about 5 per volt, which gives about 0.4 %.

The bench's hand check in `tests/cases/test_mirror_bench.py` gives every B
finger a multiplier of 1.01 on the schematic cells and reads +1.00 %, and
on A reads -0.99 %. Drawing the fingers 1 % wider instead reads 0.92 to
1.12 %, because the kit's model moves threshold and mobility with W, so a
mirror with unequal finger widths is not ratioed by W alone.

The planted fault `mirror_asymmetric_strap` joins B's sources to the source
net through a single-cut via stack from Metal2 to Metal5 and back, about
54 ohm. In the same run it read -2.04 to -3.24 % on the medium mirror over
the three corners and was caught by its row.

The crossings were run outside CI with `signoff sim signoff/primitives.toml
mirror --samples 0` on the cells of the table. At slow and -40 C the mirrors read
-0.0058, 0.0040 and 0.0052 %, and at fast, 1.08 V and 125 C -0.0041, 0.0024
and -0.0011 %.

## Using the mirror

The reference finger count must be even, so that A can be split evenly
about the centre. R is a whole number from 1 up. W must be at least 0.3 um
per finger. The mirror ratio holds at equal drain voltages. At unequal drain
voltages the output conductance adds its own error. A probe of the design
review (R4-8) held the output drain away from the reference drain on the
extracted cells at typical and 20 uA:

| cell | db 0.1 V below da | db 0.1 V above da | db 0.3 V above da |
|---|---|---|---|
| `velta_mirror_small` | -2.83 % | +2.53 % | +6.97 % |
| `velta_mirror_medium` | -4.02 % | +3.65 % | +10.08 % |
| `velta_mirror_large` | -0.28 % | +0.23 % | +0.58 % |

The NMOS mirrors at L 1 um reach 1 % at 30 to 40 mV of drain difference, so
a mirror that must hold 1 % over a swing needs a cascode or a longer L. The
PMOS mirror at L 2 um stays under 0.6 % at 0.3 V.
