# Bench cost of the extracted INT1

The modulator's benches run transients of blocks extracted with `rc`, and
their cost decides what CI can afford. We timed the transient of the INT1
swing bench on `velta_int1` and chose its time step and solver options, which
the modulator benches will reuse. The bench for this is `int1_cost` (deck
`sosdm/benches/int1_cost.sp`). It is the swing bench's transient alone: one
`velta_int1` fed from a leg of `velta_bias`, 0.7 of full scale held at the
input, the DAC pulsing at 16 MHz through Rdac, reset released at 20 ns and
645 ns simulated. Both cells are extracted in every run, so each cost below is
that of INT1 and the bias together. The deck prints `peak_v` (the largest
differential output), the differential output at 100, 300 and 600 ns, and
ngspice's `rusage`.

Every figure comes from commit 23e276c with the files of this change, on an
8-core Intel Xeon at 2.0 GHz with 24 GB, ngspice-45 (built with KLU) and
signoff 1.6c. Each ngspice run had one thread. The machine was shared with
other simulations, and that shows in the CPU times. The `c` run with KLU at
typical took 13.5, 9.9 and 11.4 CPU s in three runs, at load averages of
about 7, 2 and 3, and the `c` run with Sparse 59.4 and 64.8 s. We therefore
read the costs below to about 30 %.

## The benches as they stand

The figures below were made on INT1 as commit 23e276c drew it (a pair of 16
fingers a side, as now, but before CS grew and the block router changed). Since
then the swing bench has been split: `int1_swing` keeps the DC sweep, which
runs in CI, and `int1_tran` is the transient alone, run by hand, with the
0.4 ns step chosen here and ngspice's default solver. Before that change, on
commit ddd1869 with a pair of 24 fingers, `int1_tran` with KLU took 316 s for
255 ns at slow on the `rc` netlist, about 1,240 CPU s a simulated
microsecond, in line with the `rc` and KLU row of the cost table.

## Time step

We ran the transient on the `rc` netlist at typical with the maximum step and
the `tran` step argument both set to 0.05, 0.1, 0.2 and 0.4 ns, and once at
0.8 ns to see the margin. The options were `abstol=1e-10` and ngspice's
default solver (Sparse 1.3), for the reason given under Solver. The CPU time
is ngspice's "Transient analysis time" from `rusage`, which leaves out the
netlist parsing and the first operating point (4 s or less here).

| max step | peak_v | out at 100 ns | out at 300 ns | out at 600 ns | time points | Newton iterations | transient CPU s |
|---|---|---|---|---|---|---|---|
| 0.8 ns | 0.528068 V | -0.260608 V | -0.360376 V | -0.254301 V | 1008 | 2456 | 127.9 |
| 0.4 ns | 0.527551 V | -0.260934 V | -0.360505 V | -0.254776 V | 1816 | 4289 | 233.8 |
| 0.2 ns | 0.527390 V | -0.261173 V | -0.360675 V | -0.255156 V | 3372 | 7565 | 431.1 |
| 0.1 ns | 0.527573 V | -0.261208 V | -0.360725 V | -0.255229 V | 6590 | 14071 | 788.3 |
| 0.05 ns | 0.527680 V | -0.261352 V | -0.361149 V | -0.256180 V | 13031 | 26549 | 1579.5 |

Halving the step moves every figure by much less than 1 %:

| step halved | peak_v | out at 100 ns | out at 300 ns | out at 600 ns |
|---|---|---|---|---|
| 0.8 to 0.4 ns | 0.10 % | 0.13 % | 0.04 % | 0.19 % |
| 0.4 to 0.2 ns | 0.03 % | 0.09 % | 0.05 % | 0.15 % |
| 0.2 to 0.1 ns | 0.03 % | 0.01 % | 0.01 % | 0.03 % |
| 0.1 to 0.05 ns | 0.02 % | 0.06 % | 0.12 % | 0.37 % |

We chose 0.4 ns, the largest step of the planned set, written as
`tran 0.4n 645n 0 0.4n` with `.options abstol=1e-10`. It costs 3.4 times less
than the 0.1 ns step that the swing bench used before. The 0.8 ns step passes
as well, but a 128 MHz clock period holds only ten such steps, so we do not
propose it for the modulator. The cost is close to proportional to the number
of time points, at 2.0 to 2.4 Newton iterations a point. The output at 600 ns
moves more from 0.1 to 0.05 ns than from 0.4 to 0.2 ns, because the
integrator accumulates small differences over the 580 ns after reset. It still
moves by under 1 mV. Note that `peak_v` is reached 4.7 ns after the reset's
release, so the step study covers the fastest part of the waveform.

## Solver

With `.options klu`, the `rc` netlist needed 85 times the Newton iterations
of the default solver over the first 60 ns (31 a time point against 2.4), and
a quarter of its time points were rejected. ngspice's KLU has no absolute
pivot tolerance, and the extracted body nets hold links of a few milliohms.
These runs used a copy of the 0.4 ns run's deck and cells, stopped at 60 ns
and run directly with ngspice, with the cells changed as listed:

| change to the rc netlists of both cells | solver | accepted points | rejected | Newton iterations | transient CPU s |
|---|---|---|---|---|---|
| none | Sparse | 184 | 0 | 445 | 25.7 |
| none | KLU | 925 | 297 | 37868 | 171.6 |
| none | KLU with `method=gear` | 1064 | 343 | 45568 | 248.4 |
| links over 1 GOhm dropped | KLU | 1250 | 406 | 48641 | 230.7 |
| vss and vdda of `velta_int1` merged | KLU | stopped after 580 s | | | |
| vss and vdda of `velta_bias` merged | KLU | 184 | 0 | 446 | 2.7 |
| vss and vdda of both merged | KLU | 184 | 0 | 443 | 2.0 |
| the 4 links under 0.1 Ohm in `velta_bias` shorted | KLU | stopped after 108 s | | | |
| the 10 links under 1 Ohm in `velta_bias` shorted | KLU | 184 | 0 | 445 | 2.4 |
| every link under 1 Ohm shorted | KLU | 184 | 0 | 444 | 2.8 |

Over the whole 645 ns at typical, KLU took 13,292 time points (3278 of them
rejected) and 408,908 Newton iterations on the `rc` netlists, against 1816
and 4289 with Sparse, and 7.9 times the CPU time.

The trouble comes from the links under 1 Ohm in the body mesh of
`velta_bias`, not from INT1 and not from the teraohm links. We have not found
which of the ten links matters. Shorting every link under 1 Ohm changes no
figure. At 55 ns, `v(outp)` reads 353.428 mV with the links shorted and KLU,
as on the full netlist with Sparse. Over the whole 645 ns the shorted netlists
with KLU give a `peak_v` of 0.527533 V against 0.527551 V at typical, and
0.640531 V against 0.640552 V at slow. On the `c` netlist and the schematic
KLU gives the same figures as Sparse, and on `c` it is 4.4 times faster at
typical and 5.5 times at slow (runs of the same command).

## Cost

CPU seconds of the transient per simulated microsecond, step 0.4 ns:

| netlist | solver | typical | slow | peak_v, typical | peak_v, slow |
|---|---|---|---|---|---|
| schematic | KLU | 16.3 | 15.9 | 0.5423 V | 0.6841 V |
| schematic | Sparse | 16.2 | 17.0 | 0.5423 V | 0.6841 V |
| `c` | KLU | 17.7 | 16.3 | 0.5524 V | 0.6649 V |
| `c` | Sparse | 92.1 | 120.9 | 0.5524 V | 0.6649 V |
| `rc` | Sparse | 362.4 | 325.6 | 0.5276 V | 0.6406 V |
| `rc` | KLU | 2870 | not run | 0.5276 V | |
| `rc`, links under 1 Ohm shorted | KLU | 31.7 | 32.9 | 0.5275 V | 0.6405 V |
| `rc`, vss and vdda of `velta_int1` merged | Sparse | 255.9 | 247.4 | 0.5736 V | 0.6671 V |
| `rc`, vss and vdda of both cells merged | Sparse | 271.8 | 240.1 | 0.5804 V | 0.6689 V |
| `rc`, vss and vdda of both cells merged | KLU | 25.4 | 23.8 | 0.5804 V | 0.6689 V |

The deck has no DC sweep. The rest of each run, its operating point and
setup, took 1 to 14 CPU s, the most at slow on `rc`.

The swing bench as committed (two INT1 copies, an operating point, a
361-point DC sweep and the transient at 0.1 ns with Sparse) did not finish on
the `rc` netlists within signoff's 30-minute limit at typical. Its last line
fails as well, on the schematic too, because `swing_v` belongs to the DC plot
and is out of reach once `tran` has run, and any ngspice error voids the run. With
the step of 0.4 ns, `abstol=1e-10` and that line fixed, the bench gives:

| netlists, solver | corner | swing_v | peak_v | margin_v | CPU s of the whole command |
|---|---|---|---|---|---|
| schematic, Sparse | slow | 0.6552 V | 0.6841 V | -0.0289 V | 27 |
| `rc` with links under 1 Ohm shorted, KLU | typical | 0.6957 V | 0.5275 V | 0.1681 V | 127 for both corners |
| `rc` with links under 1 Ohm shorted, KLU | slow | 0.6051 V | 0.6405 V | -0.0354 V | |
| `rc`, Sparse | slow | 0.6051 V | 0.6405 V | no value | 1022 |

The last run used the new step before the fix of the last line, so it gave
`swing_v` and `peak_v` but no `margin_v`. It agrees with the shorted netlists
to 4 uV. Note that the margin row is negative at slow on both the schematic
and the `rc` netlists.

## The body-net mesh

In the extracted `velta_int1` the pieces of `vss` are joined by 2080
resistors, from 0.0124 Ohm to 6.7e14 Ohm. Twenty of them are over 1 TOhm and
361 over 1 MOhm. `vdda` has 226, from 0.248 Ohm to 27 MOhm. `velta_bias` has
433 links on `vss` (0.008 Ohm to 5.4e14 Ohm, eight over 1 TOhm) and 141 on
`vdda`. Magic's own network for INT1 holds 10,594 resistors of 0.0005 Ohm to
58 kOhm and nothing larger. The teraohm links appear when signoff folds the
inner nodes into the kept ones, because a star becomes a mesh whose links are
the product of two arms divided by the parallel value of all arms. Two 50 kOhm
arms of a star with a 0.01 Ohm arm give a link of 2.5e11 Ohm, and later folds
multiply again. The folding is exact, and every such link lies in parallel
with a path of a few hundred ohms, so it is an artefact that carries no
current of note. Dropping the links over 1 GOhm changed no figure and did not
help KLU.

The mesh does model a real resistance. Every active NMOS source on `vss` is
within 147 Ohm of the port (median 90 Ohm), the PMOS sources on `vdda` within
176 Ohm, and the bodies within 149 and 174 Ohm. Merging the pieces into one
node removes that resistance, and `peak_v` rises by 8.7 % at typical and 4.1 %
at slow. So merging the body nets is no neutral stand-in for INT1, even
though its inputs sit at a virtual ground. INT1's mesh costs about 40 % with
Sparse (362 against 256 CPU s per us), and the meshes of both cells cost
about 25 % with KLU once the small links are shorted (31.7 against 25.4). We
did not try body taps beside the devices. Each array already has a guard ring
that ties its bodies within about 150 Ohm of the port, and the costly links
are milliohm links in the wiring, which taps would not remove.

## What this means for the modulator benches

The `sndr` bench simulates 4224 clocks at 128 MHz, 33 us. At the rates above,
INT1 and the bias alone would take:

| netlist and solver | INT1 and bias over 33 us |
|---|---|
| schematic, KLU | 540 CPU s |
| `c`, KLU | 580 CPU s |
| `rc` with links under 1 Ohm shorted, KLU | 1050 CPU s |
| `rc`, Sparse | 12,000 CPU s |
| `rc`, KLU | 95,000 CPU s |

On the unmodified `rc` netlists the bench costs 22 times the schematic with
Sparse and 176 times with KLU, which is the kind of slowdown that the
extraction-cost probe reported.

The modulator has about 110 transistors, while this bench holds 164 MOS
instances, 148 rppd segments and 88 MIM units (dummies included), and its
comparator may need a finer step than 0.4 ns around its edges. These figures
are therefore a guide to the modulator's cost, not a bound. They show that
`rc` with Sparse is out of reach for CI's 120 minutes, while `rc` with the
links under 1 Ohm shorted and KLU costs about twice the schematic. The short
is made by `python3 sosdm/merge_body.py NETLIST OUT --below 1`, and the result
can be named as the cell's `extracted` netlist. The plan of KLU in every
bench (finding E1 in the design review's "Review of the extraction-cost
amendment") fails on the unmodified `rc` netlist of `velta_bias`, and the
merged stand-in of finding E5 moves `peak_v` by several percent.

## How the figures were made

The configurations were copies of `signoff/sosdm.toml`, run from the
project's root. Each adds the bench

    [[bench]]
    name = "int1_cost"
    deck = "sosdm/benches/int1_cost.sp"
    minutes = 240

and `int1_cost_klu`, a copy of the deck whose options line reads
`.options klu abstol=1e-10`. The `c` copy sets `parasitics = "c"`. The merged
and shorted copies add, for each changed cell,

    [[cell]]
    name = "velta_int1"
    extracted = "/tmp/cost/merged/velta_int1.spice"

with netlists written from the output of
`signoff extract signoff/sosdm.toml velta_int1 velta_bias` by

    python3 sosdm/merge_body.py build/extracted/velta_int1.spice merged/velta_int1.spice --net vss --net vdda
    python3 sosdm/merge_body.py build/extracted/velta_int1.spice short1/velta_int1.spice --below 1

and the same for `velta_bias`. The runs were:

| figures | command |
|---|---|
| step table | `signoff sim rc.toml int1_cost --corner typical --at tstep=0.05n,0.1n,0.2n,0.4n -j 3`, and `--at tstep=0.8n` |
| `rc`, slow | `signoff sim rc.toml int1_cost --corner slow --at tstep=0.4n` |
| `rc`, KLU | `signoff sim rc.toml int1_cost_klu --corner typical --at tstep=0.4n` |
| schematic | `signoff sim rc.toml int1_cost int1_cost_klu --schematic --corner typical,slow --at tstep=0.4n` |
| `c` | `signoff sim c.toml int1_cost int1_cost_klu --corner typical,slow --at tstep=0.4n` |
| merged and shorted | `signoff sim merged.toml` (INT1 merged), `merged_both.toml` or `short1.toml`, with the same arguments |
| solver table | `ngspice -b` on a copy of the 0.4 ns run's `run.sp`, with `.tran` stopped at 60 ns, and its `cells.spice` changed as named |
| swing bench as committed | `signoff sim signoff/sosdm.toml int1_swing --corner typical`, and a copy of the committed deck with `--schematic --corner slow` |
| mesh counts and resistances to the port | a count of the `Rw` links between pieces of one net in `build/extracted/velta_int1.spice` and `velta_bias.spice`, the resistances from the inverse of each net's conductance matrix with its port grounded, and Magic's network from the `flat.res.ext` of a `signoff sim` run's extraction |
| swing bench with the changes | `signoff sim signoff/sosdm.toml int1_swing --corner slow`, `--schematic`, and a KLU copy with `short1.toml` |

Every run used `-j 1` unless stated and `OMP_NUM_THREADS=1`. The CPU seconds
per microsecond are read from the `rusage` lines of each run's `run.log`, and
those of whole commands from `time`.
