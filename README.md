# VELTA

VELTA is a Tcl library of matched layout primitives for IHP SG13G2 and a
self-oscillating sigma-delta modulator (`velta_sosdm`) built from them. The
primitives are a common-centroid differential pair, a ratioed current mirror,
a `cap_cmim` unit array and an `rppd` resistor array, each drawn with end
dummies and a closed guard ring. The modulator is signed off after extraction
so that its clock-jitter sensitivity can be studied on a real netlist. Only
`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim` and `rppd` at 1.2 V are used, plus
two `sg13g2_stdcell` flip-flops.

Each generator is a proc in the Tcl package `velta` (in `lib/velta`) that runs
inside Magic in batch mode. It draws the cell with Magic paint commands and a
separate netlister writes the matching SPICE subcircuit from the same
parameters, never from the layout.

## Status

The four primitive families are built and pass signoff's drc, lvs, pex and
their rows at three corners: `velta_pair_small`, `_medium`, `_large`,
`velta_mirror_small`, `_medium`, `_large`, `velta_cap_small`, `_medium`,
`_large` and `velta_res_small`, `_medium`, `_large`. `doc/primitives.md` is
their datasheet. The layout check passes all of them. The modulator is not
built yet, but the measurement of its `sndr` row is (the spectrum analysis,
the CIC decimator inside ngspice and the bench's post script), and so is the
sizing of its loop (`doc/loop.md`). Its first two blocks, the bias reference
`velta_bias` and the common-mode reference `velta_cmref`, are drawn from the
primitives and pass drc, lvs, pex and their own rows at three corners
(`doc/bias.md`). So do OTA1 and the first integrator, `velta_ota1` and
`velta_int1`, except for INT1's excess delay, gain error and area, which are
printed as missed (`doc/ota1.md`). Everything that is not built or not met stands
in `signoff/pending`, which `make check` prints.

## Tools

| tool | version used here | job |
|---|---|---|
| Magic | 8.3.629 | layout generators, extraction for LVS |
| KLayout | 0.30.8, with the kit's DRC and LVS decks | DRC through signoff |
| Netgen | 1.5.321 | LVS |
| ngspice | 45 | benches |
| Verilator | 5.046 | the CIC decimator through `d_cosim` |
| OpenVAF | OpenVAF-reloaded | the Verilog-A handover model |
| Python 3 | 3.11, with numpy, scipy, pytest and the klayout module 0.30.12 | models, spectra, tests, the layout check, the EXTBlock step |
| Tcl | 8.6 with tcltest | generator tests |
| IHP SG13G2 kit | 0.3.0 under `$PDK_ROOT` (default `/opt/pdk`) | devices, rules, models |
| `signoff` | 1.6c | the project's sign-off |

`signoff` is the tool that signs the project off. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list.

## Use

Two commands, from the repository's root:

    make          # builds every layout (build/gds) and netlist (build/spice) from source
    make check    # unit tests, then signoff run on each configuration, then prints signoff/pending

`.ci/run` installs what the tests need and calls `make check`.

A cell is described by a parameter record in `cells/`, one `key value` pair a
line:

    family  pair
    type    nmos
    w       1
    l       0.5
    fingers 2

Inside Magic (with the kit's `ihp-sg13g2.magicrc`) the generator can also be
called directly:

    lappend auto_path lib
    package require velta
    velta::pair -name my_pair -w 1 -l 0.5 -fingers 2 -type nmos

## The pair

`velta::pair -w W -l L -fingers N -type nmos|pmos` draws two devices A and B
of N fingers each, W and L per finger in um. Below 8 fingers per side the
fingers sit in one row of blocks ABBA and BAAB in turn; from 8 they sit in two
rows, the second with A and B swapped, so that both devices share one
centroid and, where the block count allows, A and B hold equally many row
ends. A dummy finger with all
terminals on the body closes each end of every row. The ring is a `ptap` ring
for NMOS and an `ntap` ring in the n-well for PMOS.

| port | meaning |
|---|---|
| `da`, `db` | drains of A and B |
| `ga`, `gb` | gates of A and B |
| `s` | common source |
| `b` | body, the guard ring and every dummy terminal; for NMOS the ring taps the substrate, so `b` must be the ground (vss) |

Ports are labelled on Metal2 tracks, the body on the ring's Metal1. W must be
at least 0.3 um per finger so that it holds a contact row (the kit's minimum
is 0.15 um), L at least the kit's 0.13 um, both on the 5 nm grid, and N even.

| cell | W | L | fingers per side |
|---|---|---|---|
| `velta_pair_small` | 1 um | 0.5 um | 2 |
| `velta_pair_medium` | 2 um | 1 um | 4 |
| `velta_pair_large` | 2 um | 2 um | 8, two rows |

The pair bench (`cells/benches/pair.sp`) prints each cell's input offset at a
20 uA tail, V(ga) - V(gb) at equal drain currents, on the extracted netlist.

## The mirror

`velta::mirror -w W -l L -fingers N -ratio 1:R -type nmos|pmos` draws a
reference A of N fingers and an output B of R N fingers in one
mirror-symmetric row between two dummies, so that both centroids fall on the
row's centre. N must be even. The gate is a port of its own, so the level
above ties it to `da` for a plain mirror.

| port | meaning |
|---|---|
| `da`, `db` | drains of the reference A and the output B |
| `g` | common gate |
| `s` | common source |
| `b` | body, the guard ring and every dummy terminal |

| cell | type | W | L | A fingers | ratio |
|---|---|---|---|---|---|
| `velta_mirror_small` | NMOS | 1 um | 1 um | 2 | 1:1 |
| `velta_mirror_medium` | NMOS | 2 um | 1 um | 2 | 1:2 |
| `velta_mirror_large` | PMOS | 2 um | 2 um | 2 | 1:4 |

The mirror bench (`cells/benches/mirror.sp`) prints each cell's ratio error,
I(db) / (R I(da)) - 1 in %, at 20 uA into the reference with both drains at
the same voltage, on the extracted netlist.

Cell records whose names end in `_minimum`, `_two_rows`, `_odd_length`,
`_centre`, `_row` or `_sparse` are variants that no row of the specification names. They
are built and judged by signoff's drc, lvs and pex and by the layout check, so
that PMOS, minimum sizes and odd grids stay covered.

## The resistor array

`velta::resarray -w W -l L -units N -ratio 1:R` draws N `rppd` strips of W by
L um in one mirror-symmetric row between two dummy strips. A takes N/(1+R)
strips and B the rest, each a series string, so that B is R times A. Both
counts cannot be odd. The generator refuses short or wide units whose series
wiring would add more than 0.1 % to the ratio (`doc/res.md`). The Makefile adds EXTBlock over the strips after Magic
(`lib/extblock.py`), which the kit's DRC and LVS need.

| port | meaning |
|---|---|
| `a1`, `a2` | ends of A |
| `b1`, `b2` | ends of B |
| `sub` | the guard ring and both ends of each dummy; it taps the substrate, so it must be the ground |

| cell | W | L | units | ratio |
|---|---|---|---|---|
| `velta_res_small` | 0.5 um | 4 um | 4 | 1:1 |
| `velta_res_medium` | 1 um | 10 um | 8 | 1:1 |
| `velta_res_large` | 1 um | 20 um | 8 | 1:3 |

The res bench (`cells/benches/res.sp`) prints each cell's ratio error,
R_B / (R R_A) - 1 in %, at 10 uA through each string, on the extracted
netlist.

## The capacitor array

`velta::caparray -w W -l L -units N -ratio 1:R` draws N `cap_cmim` units of W
by L um on the most nearly square grid that holds them, inside a complete
ring of dummy units. A takes N/(1+R) units and B the rest, each all in
parallel, so that B is R times A. A and B are placed point symmetric about
the array's centre, so both centroids fall on it. Units run from 4.2 to 30 um
wide and from 2.9 to 30 um long (`doc/cap.md`).

| port | meaning |
|---|---|
| `ta`, `ba` | top and bottom plate of A |
| `tb`, `bb` | top and bottom plate of B |
| `sub` | the guard ring and both plates of each dummy; it taps the substrate, so it must be the ground |

| cell | units | W and L | ratio |
|---|---|---|---|
| `velta_cap_small` | 2 x 2 | 5 um | 1:1 |
| `velta_cap_medium` | 4 x 4 | 8 um | 1:1 |
| `velta_cap_large` | 4 x 4 | 10 um | 1:3 |

The cap bench (`cells/benches/cap.sp`) prints each cell's ratio error,
C_B / (R C_A) - 1 in %, from the AC currents into the bottom plates at 1 MHz,
on the extracted netlist.

## The layout check

`python3 check/layout.py CELL.gds ...` (`make layout`, part of `make check`)
prints one line per cell and exits 1 when a cell fails. It finds the units
from the layers (gates as Activ under GatPoly, `rppd` bodies, MIM shapes) and
sorts them into A, B and dummies by tracing their terminals through the drawn
metal up to TopMetal2 to the port labels on the Metal1, Metal2 and Metal3 text
layers, so it reads nothing from the generator. A cell fails when the
centroids of A and B lie more than 5 nm apart, when a row lacks a dummy at
either end, or when the tap ring is not one closed loop around every unit.

    velta_pair_small: pass, centroids of da/ga and db/gb differ by 0 nm, 0 in x and 0 in y, 6 units in 1 row, ring closed

A MIM unit is traced from its top plate through Vmim to TopMetal1 and from
its bottom plate on the Metal5 under it. The check never joins the MIM to
that Metal5, since they are the two plates of the capacitor. A MIM array has a
complete ring of dummies in place of the end dummies. Its units must fill one
rectangular grid of a single pitch in x and a single pitch in y, with no
empty place and no unit beside the grid, and a unit must be a dummy (both
plates on the guard ring) exactly when it lies on the grid's border.

    velta_cap_small: pass, centroids of ba/ta and bb/tb differ by 0 nm, 0 in x and 0 in y, 16 units in 4 rows, ring closed

## The SNDR measurement

`model/spectrum.py` computes SNDR, SNR and harmonic distortion of a bitstream
over the band fs/(2 OSR). It removes the mean, applies a Hann window, leaves
out bins 0 to 2, takes the tone as its three bins and counts every harmonic
in band as distortion. It refuses a tone that is not at an odd whole bin of at
least 5, a record whose band does not hold the third harmonic, and a file
that is not one 0 or 1 a line:

    python3 model/spectrum.py bits.txt --fin 281250 --fs 128e6 --osr 64 --points 4096

The decimator is a third-order CIC with R = 64 and 19-bit registers
(`sosdm/rtl/cic.v`). It runs inside ngspice through `d_cosim`, built by
`ngspice vlnggen` into `build/cic/cic.so`. The stand-alone deck
`sosdm/benches/cic.sp` feeds it a fixed bitstream of the ideal second-order
modulator in `model/mod2.py`, and `make cic` runs it in `build/cic/run`. The
post script of the coming `sndr` bench reads what such a deck writes and
prints `sndr_db`, `fs_mhz`, `osr` and `ianalog_ua`:

    make cic
    SIGNOFF_DIR=build/cic/run SIGNOFF_VDD=1.2 python3 sosdm/benches/sndr.py --fin 281250 --dbfs -6

`doc/sndr.md` describes the method, the files and the hand checks.

## The loop model

The loop is sized in a sampled behavioural model before any transistor.
`model/sosdm.py` steps the loop filter (INT1 with the resonator from INT2, the
OTA1 pole, INT2, the resistive sum and any pole before the comparator)
exactly between DAC edges, times each comparator toggle inside a step, and
passes it through the comparator delay, the RC delay element with its
crossing detector and the flip-flops to an NRZ DAC that switches a fixed time
after each clock edge. The stepping is a small C kernel (`model/sosdm_kernel.c`),
which the model compiles with `cc -O2` into `build/model` on first use.
Signals are in units of the corner's own full scale, and each corner scales
the passive time constants, the transistor delays, the hysteresis and the
input noise by its own factors.

`model/sizing.py` holds the first-order relations of the jitter paper
(Eqs. (8) to (12)), the lag L(N) of every zero-input orbit of half period N
clocks and the window of lags that lets it close, the linear noise model of
Eqs. (13) to (18), and the component values. Run on its own, it prints the
admissible N of the chosen loop at every corner and crossing, beside the
orbits that the sampled model holds:

    python3 model/sizing.py

`make loop` runs the sweep of every loop structure (`model/loop_sweep.py`,
about 40 minutes on 8 cores) and writes `doc/loop.md`: the chosen loop, its
component values, its orbits, the `carrier` bench's measurement length and
the trade between SQNR and the carrier window. `doc/attempts.md` records the
rows that the chosen loop misses.

## Blocks of the modulator

A block is a parameter record in `sosdm/cells/`, drawn by `velta::block`
(`lib/velta/block.tcl`). The block's own proc turns the record into a list of
parts, each a primitive generator call with the block net on every port, and
`velta::block` draws every part, places the cells in one row, each in its own
guard ring, and joins the ports on Metal3 columns and Metal4 buses in channels
above and below the row. A net that leaves a cell downwards rises again just
right of that cell. The netlister writes the parts' subcircuits and the
block's from the same list. `make` builds the blocks with the primitives.

`velta_bias` is a threshold-referenced current source with one mirrored leg
for each block. Its record names the legs and their polarity:

    family  bias
    legs    {ota1 source ota2 source comparator source delay sink}

`velta_cmref` gives vdda/2 from an rppd divider decoupled by a MIM array.
`doc/bias.md` holds both circuits, the choice of the core, the limits of
their rows and their results at the three corners and the four crossings.
The crossings run outside CI, on the extracted netlists:

    python3 sosdm/crossings.py --bench bias,startup,cmref

`velta_ota1` is the first integrator's two-stage Miller OTA with an NMOS pair
and continuous-time CMFB, and `velta_int1` holds the same OTA with Rin, Rr, C1
and the reset switches; both records take no option. `doc/ota1.md` holds the
requirements that the loop model sets (`model/ota1_requirements.py`), the pair
study (`model/ota1_study.py`), the circuits, their rows and results, and why
the excess delay that the loop model asks for is out of reach. The planted
fault `ota1_short_w` narrows one input finger and must fail INT1's systematic
offset row. `doc/bench_cost.md` holds what an extracted INT1 costs to
simulate, and `sosdm/merge_body.py` writes the stand-in netlists that it
compares (body nets merged, or links under 1 Ohm shorted).

## Layout of the repository

| folder | contents |
|---|---|
| `lib/` | Tcl package `velta`, the Magic build script, the netlister and the EXTBlock step |
| `cells/` | parameter records of the acceptance cells, and their benches |
| `model/` | spectrum analysis, the ideal second-order modulator, the Python CIC and the VCD reader, the loop model, its sizing and sweep, the corner probe and the bias core study |
| `sosdm/` | the modulator's block records, RTL (the CIC), benches and the crossings runner |
| `signoff/` | sign-off configurations, the locked specification, the open list |
| `check/` | the layout check |
| `tests/` | `cases/` tests, `faults/` planted bugs and the build steps that damage a built GDS |
| `doc/` | design notes and the design review |
