# Common-centroid pair

The pair generator `velta::pair` places two devices, A and B, finger by
finger in a common-centroid pattern. Every finger is its own active island
with a source contact row on its left and a drain contact row on its right,
so that no two fingers share a diffusion and every finger sees the same
surroundings. A row is built of the blocks ABBA and BAAB in turn. Below 8
fingers per side there is one row, and from 8 there are two, with the second
row's A and B swapped. With an even count of blocks in a row, or with two
rows, A and B hold equally many row ends. The small pair (ABBA) and any pair
of 6 fingers per side have A at both ends of their one row. A dummy finger
closes each end of every row, and its gate, source and drain are all tied to
the guard ring.

Each row has its Metal2 tracks beside it. Below the row, nearest it first,
lie a body track, `da`, the common source `s`, `db` and a second body track.
Above it lie a body track, `ga`, `gb` and a second body track. So every drain
and gate track has one body track and one signal track beside it, and the
two sides of the pair see the same kind of neighbours. Every finger drops a
Metal1 strap onto its own track with one via, and the dummies strap onto the
body track next to the row. The source and drain straps all run out to the
`db` track, whichever track holds their via, so that they have the same
length and cross the same tracks. Every track spans the whole row, so that
the nets of a row see tracks of the same length and a finger could change
places with its neighbour without new wiring. The `s` label sits in the
middle of the source vias, so that the outer and inner fingers see nearly
the same wiring resistance.

With two rows, each net has one track per row in the same order, and the
tracks of a net are joined by a Metal1 jumper beside the array: `da`, `ga`
and `s` on the left, `db` and `gb` on the right, so that A's and B's jumpers
mirror each other. The body tracks end on the ring. At 16 MHz, on the
extracted cells at the bench's bias, the drains of the small, medium and
large pairs differ by 1.3, 0.9 and 0.07 % and the gates by 0.1, 0.5 and
0.16 % (the probe of R5-2 in the design review, on commit 8b0f40a).

## Figures

The figures below come from `make check` on commit 8b0f40a, which runs
`signoff run signoff/primitives.toml`. The offset is V(ga) - V(gb) at equal
drain currents, at a 20 uA tail, with both drains and gates at vdd/2 + 0.2 V,
on the netlist extracted with R and C and no mismatch. The spread is one
sigma over 40 mismatch samples at typical.

| cell | typical | slow | fast | spread | area |
|---|---|---|---|---|---|
| `velta_pair_small` | 2.32 uV | 2.35 uV | 2.29 uV | 6.64 mV | 96.2 um2 |
| `velta_pair_medium` | -0.068 uV | -0.081 uV | -0.059 uV | 1.61 mV | 214.9 um2 |
| `velta_pair_large` | 0.096 uV | 0.115 uV | 0.084 uV | 1.13 mV | 663.9 um2 |

The limit is 0.3 mV. The residual offset of the small pair is wiring. In the
extraction of commit b3ef7c0 its outer A fingers had about 0.4 ohm more
source resistance than the inner B fingers, which at 5 uA per finger is
2 uV. The
kit's NMOS mismatch of 3.9 mV um predicts a spread of 5.5, 1.95 and 0.98 mV
for the gate areas of 1, 8 and 32 um2 per side. Forty samples leave about
11 % of statistical error on each figure.

The planted fault `pair_asymmetric_strap` adds a single-cut via stack (about
54 ohm) in series with side A's sources. In the same run it read 0.70 to
0.72 mV on `velta_pair_large` over the three corners and was caught by the
large pair's offset row. In an ngspice probe of the design review, on copies
of the extracted small pair at typical, 10, 20 and 40 ohm added to each A
finger's source read 0.060, 0.118 and 0.235 mV, and A fingers drawn 5 nm
wider read -0.42 mV.

Two crossings were run outside CI with `signoff sim signoff/primitives.toml
pair --samples 0` on the cells of the table: slow transistors and passives
at -40 C (`--corner slow --at temp=-40`) and fast at 1.08 V and 125 C
(`--corner fast --at vdd=1.08 --at temp=125`). They read 2.31 and 2.34 uV on
the small pair, -0.055 and -0.086 uV on the medium and 0.079 and 0.122 uV on
the large. In the design review of commit b3ef7c0 the small pair left its
tail 0.23 V at slow and cold, the least of all the runs. The crossings of
slow transistors with fast passives and the reverse were not run, because
`signoff sim` takes no passive corner of its own.

## Using the pair

The body `b` must go to the most negative supply for NMOS and the most
positive for PMOS, because the dummies are held off through it. W must be at
least 0.3 um per finger, which leaves room for one contact row, and the
finger count per side must be even.
