Design review
=============

VELTA's modulator (``velta_sosdm``) is a second-order self-oscillating
sigma-delta loop for IHP SG13G2, clocked at 128 MHz with a 1 MHz band and a
zero-input carrier between 12 and 20 MHz, and built from our own matched pair,
mirror, MIM and rppd primitives. The plan went through a design review before
any design work, and a second review of the plan was filed later as an issue.
This page lists the findings of both with the test or run that covers each.

The issues so far built the repository and its sign-off wiring, the four
primitive families with the layout check, the SNDR measurement (spectrum
analysis, CIC decimator and the ``sndr`` post script), the loop sizing (the
sampled loop model and its sweep) and the first two blocks, the bias and
common-mode references, so most covers of the modulator below are still named
but not built. Each finding whose cover is
not built holds a row ``velta:review:<id>`` in ``signoff/pending`` until the
cover exists.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 13 30 20

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - M1
     - At zero input every DAC edge falls on a clock edge, so the carrier can
       only be fs/(2N). The first plan (fz 4 MHz, one clock of delay, 2.7 ns
       of analog delay) settled at N = 6 (10.7 MHz) from reset, and its copy
       with the delay halved still read 16.0 to 19.7 MHz, so the fault went
       unseen.
     - Blocks the ``carrier`` row and the halved-delay fault.
     - Size the loop in a sampled model with the real delays scaled per
       corner, started from reset and from perturbed states, and require
       N = 4 everywhere. The RC delay element is the largest analog delay, so
       halving it gives 32 MHz.
     - Sizing test from reset at every corner and crossing, ``carrier``
       bench, fault ``halved_delay``. The sizing part is built: the sweep
       requires the halved copy outside the window at one corner, and
       ``test_halved_copy_of_the_chosen_loop_leaves_the_window_at_fast``
       checks the chosen loop. The bench and the fault are not built yet.
   * - M2
     - About 63 dB of SQNR is needed for 60 dB of SNDR. The best ideal
       second-order loop found reaches 61.3 dB at typical and 59.6 dB at
       slow, where RC is 21 % high.
     - The ``sndr`` row is at risk.
     - Optimise fz, fr and the delay split for the worst corner and record
       every attempt with its figures in ``doc/sndr_attempts.md``. Nothing
       else is weakened.
     - Sizing sweep output kept as attempt one, ``sndr`` bench. Attempt one
       is in ``doc/attempts.md`` (52.8 dB at slow against 60.4 dB). The
       ``sndr`` bench is not built yet.
   * - M3
     - The jitter bench placed its tone at bin 13 of 4096, which is bin 6.5
       of its 2048-point record. The leaked tone counts as noise and the loss
       reads 0 dB at any jitter.
     - The jitter stretch row cannot measure.
     - Every record gets its tone at an odd whole bin of its own length, and
       the post script fails when fin N/fs is not an odd whole number.
     - Spectrum test with a non-coherent tone, which must fail
       (``test_incoherent_or_low_tone_fails`` in
       ``tests/cases/test_spectrum.py``, built in the sixth issue: bins 9.5,
       8, 9.0011 and 8.9989 of 4096 fail, 9.0009 and 8.9991 pass). The
       ``sndr`` post script takes k from the measured clock.
   * - M4
     - Both OTAs sat in the carrier path. OTA2 at 110 uA adds about 1.6 ns of
       excess delay and OTA1 about 1.4 ns, against 1.5 ns budgeted for both.
       Buying it back costs about 500 uA.
     - Risks the ``carrier`` and ``analog_current`` rows.
     - The comparator sees a resistive sum of both integrator outputs, so
       only OTA1 is in the carrier path. OTA1's delay with its real load and
       feedback factor goes into the sizing model.
     - OTA bench printing its excess delay at the three corners, sizing
       model. The sizing model holds OTA1 as a pole of 0.5 ns at typical
       in the carrier path, scaled with the transistors. Built in the
       sixteenth issue: the ``int1`` bench prints INT1's excess delay at
       16 MHz at the three corners, and ``model/ota1_requirements.py``
       finds that the loop tolerates at most 0.75 ns at typical. The
       extracted INT1 reads 6.97 ns (3.89 ns in schematic), and no
       two-stage OTA within 120 uA reaches the limit, so the rows are
       printed as missed and ``velta:review:m4`` and ``velta:ota1:delay``
       hold the loop's resizing with OTA1's measured pole.
   * - M5
     - OTA1's offset reaches the input multiplied by 1 + Rin/Rdac + Rin/Rr,
       about 1.7. With the kit's NMOS mismatch of 3.9 mV um the planned shares
       add up to 4.1 mV against 3 mV, and the DAC edge term is systematic.
     - Risks both offset rows.
     - Budget at the input of 0.5 mV for the mean and 2.5 mV for 3 sigma.
       The OTA1 pair (large NMOS, or PMOS with a shifted common mode) is
       chosen by a trade study.
     - OTA1 trade study, ``offset`` and ``offset_extremes`` rows. The
       study is built (``model/ota1_study.py``, sixteenth issue): the NMOS
       pair at vdda/2 reads 1.17 mV of 3 sigma at the input against 2.97 mV
       for the PMOS pair, whose level shift raises the offset gain to 2.26
       and turns resistor mismatch into offset. OTA1's share is held by the
       own rows ``int1_offset`` (2.12 mV of |mean| + 3 sigma against 2.5)
       and ``int1_offset_systematic``. The modulator's rows wait for the
       modulator (``velta:review:m5``).
   * - L2
     - The offset bench's charge balance left out the resonator current
       through Rr. Over 96 cycles the error reached 1.2 to 2.6 mV, and a true
       1.00 mV read 0.24 mV.
     - Risks both offset rows.
     - Balance every current into the summing node (input, DAC, resonator
       and C1 times the change of the INT1 output).
     - Post-script test against a 4096-cycle run. Not built yet.
   * - L3
     - A clean and a jittered run drift apart after the first shifted edge,
       so their difference correlates with dy0 j by only -0.06 to +0.10 and
       a swapped sign cannot be seen.
     - Blocks the named fault of the jitter study.
     - Correlate the jittered run's in-band residual with its own dy j at
       sigma_j = 10 % (+0.34 to +0.98 as built, -0.31 to -0.98 swapped), and
       make the 3 dB comparison at 10 %.
     - Model sign test, fault ``jitter_sign``. Not built yet.
   * - L4
     - The constant-gm current goes as 1/(mu R2). It rises by 17 % at slow
       and by 61 % at fast, hot and 1.08 V, so the planned 346 uA becomes
       394 uA at slow and about 540 uA at that crossing.
     - Risks the ``analog_current`` row, and the crossing misses.
     - 275 uA at typical, which gives 322 uA at slow. The crossing is run
       and then mended or listed.
     - ``sndr`` bench current at three corners, crossing runs. The bias
       part is built: the threshold-referenced ``velta_bias`` holds its
       current at 0.83 to 1.15 of typical over the three corners and the four
       crossings, on its extracted netlist, so 275 uA reaches at most 316 uA
       (``doc/bias.md``, rows ``bias_reference_ratio`` and
       ``bias_supply``). The ``sndr`` bench current and the modulator's
       crossings are not built yet (``velta:review:l4``).
   * - L5
     - The SNDR script counted DC as in-band noise. An offset of 1 mV alone
       caps SNDR at 49 dB, and any offset over 0.28 mV fails 60 dB.
     - Blocks the ``sndr`` row.
     - Remove the mean and leave out bins 0 to 2.
     - Spectrum test with 3 mV of DC (``test_dc_leaves_sndr_alone``: 3 mV
       and 0.3 of full scale change SNDR by under 1e-6 dB), a test that the
       mean is removed and one that a DC step's leakage into bins 1 and 2 is
       left out. Built in the sixth issue.
   * - P1
     - With capacitance-only extraction the kit's device models see geometry
       only, so the A and B units extract identical and every systematic
       primitive row reads 0.000 for any placement.
     - The primitive rows could never fail.
     - Extract the primitives with resistance too (``parasitics = "rc"``)
       and plant a copy per family with one strap drawn asymmetric, which
       must break its row.
     - Faults ``pair_asymmetric_strap``, ``mirror_asymmetric_strap`` and
       ``res_asymmetric_strap``. In ``make check`` on commit 8b0f40a they
       read 0.70 to 0.72 mV on ``pair_offset_large``, -2.04 to -3.24 % on
       ``mirror_ratio_error_medium`` and -1.12 to -1.37 % on
       ``res_ratio_error_small`` over the three corners, where the drawn
       cells read under 0.003 mV, 0.007 % and 0.015 %. Cap follows.
   * - B3
     - The spec check needs about 280 CPU minutes. In row order the long
       runs started late and the comparator bench was left out, so with
       faults and primitives CI took about 65 to 70 minutes on 8 cores, and
       two runs sat near the 30-minute limit per run.
     - Blocks the 60-minute CI rule.
     - Longest rows first in the locked limits, a shorter comparator bench,
       ``minutes = 45`` on ``sndr`` and ``jitter``, and measured costs in
       ``doc/bench_cost.md``. A 2-core machine cannot run this CI.
     - CI prints the wall time of each sign-off run, built in this issue.
       ``doc/bench_cost.md`` needs the modulator benches and is not built
       yet.

Second review
-------------

The second review raised four cases against parts that are not built yet. We
worked each with a few lines of numpy, and each keeps a row
``velta:review:r2_<n>`` until its rule is in the part.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 40 26

   * - n
     - case
     - holds
     - rule for the part
     - open row
   * - 1
     - The ``sndr`` tone at bin 13 of 4096 puts its third harmonic out of
       band.
     - yes
     - The ``sndr`` tone is bin 9 of 4096 (281.25 kHz) and the ``jitter``
       tone is bin 5 of 2048 (312.5 kHz). With k = fin N/fs, the post script
       fails when k is not an odd whole number or when 3 k + 1 exceeds
       N/(2 OSR).
     - The check is in ``model/spectrum.py`` with its tests. The row
       ``velta:review:r2_1`` stays until the ``sndr`` and ``jitter`` benches
       use the two tones.
   * - 2
     - The loop can hold carriers outside 12 to 20 MHz, and a carrier bench
       started from reset cannot see it.
     - yes
     - The sizing script prints the admissible N at every corner and
       crossing. Either the set is 4 and 5 only, or the mean carrier stays
       within 12 to 20 MHz from every admissible orbit. The ``carrier``
       bench starts from reset and from the states of the orbits N = 3
       and N = 5.
     - Built in the sizing issue. ``python3 model/sizing.py`` prints L(N),
       its window and the admissible N at the three corners and four
       crossings, with the orbits that the sampled model holds from exact
       starts (equal to the admissible set at all seven) and those it sits
       in from 300 reached states. ``doc/loop.md`` gives the bench figure
       from every admissible orbit. The chosen loop admits N = 3 to 5 at
       typical and N = 2 to 4 at fast, and from the N = 3 orbit the figure
       reads up to 21.33 MHz, so the second branch fails. That is a listed
       miss, ``velta:sizing:orbits``.
   * - 3
     - The transient bitstream holds no device noise, so ``sndr_db`` leaves
       out the planned 71 dB of noise at slow.
     - yes
     - The ``sndr`` post script adds the input-referred noise of the
       extracted first integrator, from a noise analysis at the corner
       integrated from bin 3 to the band edge, to the bitstream's noise and
       distortion before it prints ``sndr_db``.
     - ``velta:review:r2_3``
   * - 4
     - The 2048-point jitter record has 11 noise bins, too few to resolve a
       1 dB loss.
     - yes
     - ``sndr_loss_db`` is 10 log10(1 + Pj/Pn), where Pn is the clean run's
       in-band noise and Pj is the in-band power of dy0(n) j(n), averaged
       over many draws of j with the bench's statistics.
     - ``velta:review:r2_4``

Test tone
~~~~~~~~~

At 4096 points a bin is 31.25 kHz and the band ends at bin 32. Bin 13
(406.25 kHz) has its second harmonic at bin 26 and its third at bin 39, so
only the even harmonic, which the differential circuit largely cancels, is
counted. Bin 9 is odd and shares no factor with 4096, so it is coherent, and
its harmonics fall at bins 18 and 27, with the three Hann bins of the third
(26 to 28) inside the band. The 2048-point jitter record has 62.5 kHz bins and
its band ends at bin 16. Bin 5 is the only odd bin there whose signal bins
clear bins 0 to 2 and whose third harmonic (bins 14 to 16) stays in band. Bin
9 of 4096 would be bin 4.5 of 2048, so the two benches cannot share one tone.

Carrier orbits
~~~~~~~~~~~~~~

At zero input the comparator sees the triangle from INT1 plus 2 pi fz times
its integral. In a periodic orbit of half period N Ts the waveform is
antisymmetric over a half period, which fixes the constant of the integral.
Solving for the zero crossing gives 9.25, 11.37, 13.12 and 14.57 ns before the
next DAC edge for N = 3 to 6, which agrees with the case within 0.05 ns. An
orbit exists when its lag lies between the analog delay d and d + Ts. With
d = 6.7 ns (1.5 ns for comparator and OTA1, 5 ns for the delay element and an
assumed 0.2 ns clock to Q) N = 3, 4 and 5 exist at typical, while N = 6
misses by 0.06 ns and N = 2 by 0.01 ns. Scaling fz and the delays per corner
gives N = 3 to 6 at slow (fz 4.96 MHz, d 8.69 ns) and N = 2 to 5 at fast
(fz 7.41 MHz, d 5.24 ns), so 10.7 MHz and 32 MHz orbits exist as well.

A sampled model of the same loop (ideal integrators, no resonator or
hysteresis, delays as above) settles at pure N = 4 from reset at all three
corners, so the reset-only bench passes. From 400 random starts per corner it
rarely holds one orbit and hops between the admissible N instead. Its mean
carrier over 1000 clocks spans 14.2 to 20.9 MHz at typical, 12.8 to 17.7 MHz
at slow and 13.4 to 24.4 MHz at fast, where 154 of the 400 starts end above
20 MHz. Note that the lag grows by at most Ts/2 per step of N (3.9 ns, for a
pure integrator) and by 1.5 to 2.1 ns here, so a window one clock wide always
admits at least two N. A second flip-flop moves the window by one clock but
does not narrow it.

Device noise in SNDR
~~~~~~~~~~~~~~~~~~~~

ngspice adds noise to a transient only through sources given a ``trnoise``
function (a 1 MOhm and 1 pF node, which holds about 64 uV rms of kT/C noise,
stays at exactly 0 V in an ngspice 45 transient). The bitstream therefore
carries quantisation noise and distortion alone. Adding powers, 60.2 dB with
71 dB of noise gives 59.85 dB, as the case says. The first sweep's 59.6 dB at
slow becomes 59.30 dB, and 61.3 dB at typical with 73 dB becomes 61.02 dB. To
meet 60 dB the bitstream alone must reach 60.36 dB at slow and 60.22 dB at
typical. As a check on the noise budget, 60 nV/sqrt(Hz) over 1 MHz against a
-6 dBFS sine of 0.8 V full scale gives 73.5 dB. The noise analysis covers
flicker noise as well, which the 71 dB figure does not include.

Jitter bench resolution
~~~~~~~~~~~~~~~~~~~~~~~

For white noise through a Hann window, the summed power of the 11 noise bins
(3 to 16 without the three signal bins, 12 to 14 in the case as filed, 4 to 6 for a bin-5 tone) has a standard deviation of 1.78 dB over 20,000
seeds. Neighbouring bin powers correlate by 0.44, so the 11 bins act like
about six independent ones (22 degrees of freedom would give 1.31 dB).
Second-order shaped noise scatters by 2.74 dB, and the difference of two
independent runs by 2.52 dB. In the sampled loop of case 2 with a
-6 dBFS tone at bin 5 and first-order shaped jitter of 1 % of Ts at fs/1000,
100 runs gave a clean-minus-jittered loss of 0.66 dB mean with a standard
deviation of 3.16 dB (-6.5 to +7.5 dB). The estimate of Eq. (23) in
*Analyzing the effect of clock jitter on Self-Oscillating Sigma Delta
Modulators* (Section III.B) gave 0.27 dB with a standard deviation of
0.13 dB on the same runs. Pj must be averaged over draws of j, because the
power of one draw over 2048 clocks scatters by 1.61 dB. The 4096-point
``sndr`` record has 27 noise bins and scatters by 1.16 dB for white noise,
which is worth keeping in mind against the small margin of the ``sndr`` row.

Review of the adopted rules and the pair
----------------------------------------

The rules above change the plan for benches that are not built yet, and the
pair primitive is new in this issue, so both went to a reviewer who had no
part in them, with the specification. The reviewer rebuilt the behavioural
loop of the carrier-orbit case in numpy, ran ngspice probes on copies of the
extracted pair netlists, and reported the findings below. Each finding on an
unbuilt part amends its rule and keeps a row ``velta:review:r3_<n>``.

.. list-table::
   :header-rows: 1
   :widths: 6 6 40 10 38

   * - id
     - rule
     - failing case
     - severity
     - outcome
   * - R3-1
     - r2_1
     - The tone rule accepts k = 1 and k = 3. At k = 3 the signal bins are
       2 to 4, and leaving out bin 2 loses 0.79 dB of the signal.
     - minor
     - The post script also fails when k is under 5
       (``test_incoherent_or_low_tone_fails``, k = 3 and 1 fail and k = 5
       passes). Closed in the sixth issue.
   * - R3-2
     - r2_1
     - For the 2048-point tone 3k + 1 is exactly 16, the band edge. A band
       that stops at bin 15 keeps two of the third harmonic's three bins and
       leaves 10 noise bins.
     - minor
     - The band is bins 0 to N/(2 OSR) inclusive, with a test at that edge
       (``test_band_edge_bin_is_in_band``: a tone at bin 16 of 2048 reads
       54.77 dB, which counts bins 15 and 16, where a band ending at 15 would
       read 61.76 dB). Closed in the sixth issue.
   * - R3-3
     - sndr
     - One 4096-point record scatters by 1.2 to 1.7 dB over start states
       and tone phases. A bitstream at a true 60.4 dB passes all three
       corners with a probability of about 0.2 to 0.26.
     - risks a row
     - The sizing script reports the spread over starts and phases, and the
       loop is sized so that its 5th percentile is above 60 dB. Built in
       the sizing issue: every SQNR of the sweep is the 5th percentile of
       40 records from reset with random tone phases and start offsets
       (``sosdm.tone_runs``). No loop that meets the carrier condition
       reaches 60 dB (the best reads 52.8 dB), so the ``sndr`` row has its
       attempt one in ``doc/attempts.md``.
   * - R3-4
     - r2_2
     - No RC delay from 0.5 to 15 ns and no fz from 0 to 6 MHz gives the
       set {4, 5} alone at all three corners. The delay spread from slow to
       fast (about 1.5) exceeds the ratio that the lag window allows (1.33
       for a pure integrator). One more flip-flop makes it possible only for
       fz at or under 1.5 MHz.
     - risks a row
     - The loop structure is decided in the sizing issue before component
       values: a clocked delay with a lower fz (and the SQNR checked again),
       or the admissibility rule of R3-5. Decided in the sizing issue: of
       19,360 analytic points (fz 2 to 7 MHz, RC delay 0 to 10 ns,
       hysteresis, one, a falling-edge or two flip-flops, a feedforward and
       a comparator pole) none admits {4, 5} alone at the three corners,
       which confirms the case. The chosen loop (``doc/loop.md``) meets the
       rule's carrier figure with N = 3 admissible, and its orbits are a
       listed miss (R3-6).
   * - R3-5
     - r2_2
     - Started exactly on a 21.3 MHz orbit the model holds it for 1200
       clocks. With a 1 % error on the start it leaves within 31 half
       periods and the 128-cycle figure reads in window. The same loop passes
       or fails by start error alone. An orbit state needs ``.ic`` on
       extracted inner nodes and on the flip-flop's latch.
     - risks a row
     - Admissible N is computed from the lag that the ``carrier`` bench
       measures on the extracted circuit (comparator to DAC) and from fz,
       and the bench gives no figure when N of 3 or less, or 6 or more, is
       admissible. Row ``r3_5``.
   * - R3-6
     - r2_2
     - Starts from N = 3 and N = 5 miss the orbits that exist at one corner
       only: N = 6 at slow (10.7 MHz) and N = 2 at fast (32 MHz). N = 5 lies
       inside the window.
     - risks a row
     - At each corner, every admissible N outside 4 and 5 is checked.
       Built in the sizing issue (``sizing.orbit_carriers``, the Orbits
       table of ``doc/loop.md``). For the chosen loop the N = 3 orbit holds
       at 21.33 MHz for some seeds at typical, fast and three crossings,
       listed as ``velta:sizing:orbits``. Note that R3-5's bench rule would
       print no figure for this loop at any corner, since N = 3 is
       admissible at all three.
   * - R3-7
     - carrier
     - At fast, 19 of 41 small DC inputs (1e-5 to 1e-2 of full scale) read
       over 20 MHz over cycles 200 to 2200, while every 128-cycle figure from
       reset read 16.5 to 20.0 MHz. The offset budget of 0.5 mV lies in that
       range.
     - risks a row
     - The carrier is measured after at least 200 cycles over at least 1000,
       at zero and at plus and minus 0.5 mV. This costs about 7 CPU minutes
       a corner, which ``doc/bench_cost.md`` must carry. Row ``r3_7``.
   * - R3-8
     - r2_3
     - Rdac (29.7 nV/sqrt(Hz)) and Rr (6.6 nV/sqrt(Hz)) sit outside the first
       integrator's cell. Without them the noise reads 42.3 instead of
       60 nV/sqrt(Hz), and ``sndr_db`` about 0.1 dB high.
     - risks a row
     - The noise analysis holds INT1 with Rdac and its switches in each DAC
       state, and Rr driven from INT2. Row ``r3_8``.
   * - R3-9
     - r2_3
     - INT1 alone has no DC feedback, so the operating point goes to a rail;
       closing the reset switches changes the noise transfer.
     - minor
     - A resistor of 100 MOhm or more across C1 for the analysis, and an
       operating point checked against the transient mean. Row ``r3_9``.
   * - R3-10
     - r2_3
     - Integrating from bin 3 to the band edge covers 906 kHz, while the 27
       noise bins cover 844 kHz, which adds 0.31 dB of noise.
     - minor
     - The noise PSD times the bin width is added to exactly the bins that
       the SNDR sums, with the same window scaling, and tested on a
       synthetic record. Closed in the sixth issue by
       ``spectrum.device_noise`` and two tests: added white noise against
       the same noise in a 2^18-point record (within 0.2 dB), and a 4096-point
       record against the hand sum over its 27 bins of 31.25 kHz.
   * - R3-11
     - r2_4
     - Pn still comes from one 2048-point record. At a true loss of 0.9 dB
       the printed figure spans 0.47 to 2.23 dB (5 to 95 %) and fails half
       the time, and it reads about 0.2 dB high.
     - risks the stretch row
     - Pn comes from a 4096-point clean record and the figure is printed
       with its interval. Row ``r3_11``.
   * - R3-12
     - r2_4
     - With Eq. (23) alone the jittered clock never reaches the extracted
       netlist, so clock buffer, flip-flop and DAC timing cannot move the
       figure. No concrete failing case was found.
     - minor
     - One jittered transient stays. Its DAC edge shifts are measured from
       the DAC node crossings and Pj uses them, with the edge gain printed.
       Row ``r3_12``.
   * - R3-13
     - r2_4
     - Read as a noise bandwidth instead of a -3 dB corner, fs/1000 lowers
       Pj by 2/pi, and a 0.90 dB loss reads 0.59 dB.
     - minor
     - The jitter generator's corner is the -3 dB frequency (pole at
       0.99374), and a test checks its output spectrum. Row ``r3_13``.
   * - R3-14
     - pair
     - Repeated ABBA in one row put A at both row ends for the small and
       medium pairs, so edge stress and, for PMOS, the well edge fall on A
       alone (about 3.1 um from the well edge for A and 4.1 um for B at
       L 0.13 um). The models take geometry only, so no row can see it.
     - minor
     - Rows now alternate ABBA and BAAB blocks, so the medium and large
       pairs share their row ends between A and B (tests
       ``pattern-ends-*``). The small pair keeps ABBA, with A at both ends,
       because the plan fixes one row below 8 fingers. Row ``r3_14``.
   * - R3-15
     - pair
     - The fixed track order gives the two sides unequal capacitance: at
       16 MHz the small pair's drains read 3.28 against 3.01 fF and the
       medium pair's gates 35.3 against 36.4 fF. The DC row cannot see it.
     - minor
     - Open, changed by R4-9 and R5-2 below. Each row's signal tracks now
       lie between two body tracks, and the source and drain straps all
       reach the farthest track. Gates match within 0.5 %, and the drains
       of the small and medium pairs still differ by 1.3 and 0.9 % at
       16 MHz. Row ``r3_15``.
   * - R3-16
     - pair
     - The PMOS variant is checked in CI by Magic's own rules only.
     - minor
     - A probe outside CI passed signoff's drc, lvs and pex on a PMOS pair at
       W 0.3 um, L 0.13 um, 2 fingers, a two-row PMOS pair at W 2 um, L 1 um,
       8 fingers, and a two-row NMOS pair at W 0.5 um, L 0.13 um, 10 fingers.
       Closed in the second issue: these three, a minimum PMOS mirror and a
       pair at L 0.135 um are cells of signoff's list, judged by its drc,
       lvs and pex in CI, beside the PMOS ``velta_mirror_large``.
   * - R3-17
     - pair
     - The README showed ``b`` as a free port, though an NMOS pair's ring
       taps the substrate.
     - minor
     - Fixed: the README says that ``b`` must be the ground for NMOS.

Sound in the reviewer's cases: the bin-9 and bin-5 tones (odd, coprime with
their record lengths, third harmonic in band); adding input-referred noise
as power, since white noise at the loop input raised the in-band output as
much as in-band noise of the same in-band power, and noise at the comparator
input is shaped away; Eq. (23) averaged over draws of j, which agreed with
jittered runs of the behavioural loop within about one sigma at every corner;
the pair's operating point (tail 0.289 to 0.517 V, every device saturated);
dummy gates on the body; and the halved-delay fault, which still read
32 MHz from reset in the reviewer's model.

Review of the mirror, the track change and the layout check
-----------------------------------------------------------

The mirror family, the layout check with its two fault steps, and a change
to the MOS arrays (every Metal2 track now spans its whole row, so that a unit
exchanged with its neighbour stays connected) went to a reviewer who had no
part in them, with the specification. The reviewer damaged copies of the
built GDS files and built small layouts with ``klayout.db``, ran the kit's
DRC (``run_drc.py --no_density``) and ``signoff extract`` on them, simulated
the mirror and pair benches with ``signoff sim`` at the three corners and at
two crossings, and measured the track capacitance of the pairs with an AC
probe at 16 MHz. No finding blocks or risks a row.

.. list-table::
   :header-rows: 1
   :widths: 6 10 42 8 34

   * - id
     - part
     - failing case
     - severity
     - outcome
   * - R4-1
     - layout check
     - One A finger of ``velta_mirror_medium`` flipped about its gate, with
       its source on the right, passed at 0 nm, and was clean in DRC and
       LVS. A square unit turned by 90 degrees passed too.
     - minor
     - Fixed. The check records each unit's channel direction and the side
       of its gate that holds each net, and fails a unit turned against the
       others or holding the shared source on the other side (test
       ``test_mirrored_and_turned_units_fail``).
   * - R4-2
     - layout check
     - Both end dummies moved 500 nm outward passed, and so did an A and a B
       unit moved 12 nm together.
     - minor
     - Fixed. Every step between neighbouring units of a row must equal the
       row's pitch (test ``test_units_off_pitch_or_row_fail``). A single
       unit moved 8 or 10 nm now fails on its pitch although its centroid
       stays under 5 nm.
   * - R4-3
     - layout check
     - A unit moved 5 nm in y became a row of its own, and the check
       reported two missing end dummies instead.
     - minor
     - Fixed. Rows are units whose extents overlap, and a unit off its row
       is reported with its distance (tests
       ``test_units_off_pitch_or_row_fail``,
       ``test_wider_gates_differ_only_in_size``).
   * - R4-4
     - layout check
     - Correct layouts failed: ``velta_mirror_medium`` rotated by 90 degrees
       in a wrapper, and a second ptap ring outside the ring.
     - minor
     - Fixed. The guard ring is the innermost closed tap loop around every
       unit, other rings outside it are allowed, and rows run along the
       channel (tests ``test_turned_cells_and_outer_rings_pass``,
       ``test_tap_inside_the_ring_fails``). Outside the tests, all fourteen
       built cells passed in each of the eight orientations in a wrapper.
   * - R4-5
     - layout check
     - Labels on the pin or drawing layers only gave a message for every
       unit and never said that no labels were found.
     - minor
     - Fixed. The check says that no port labels are on 8/25 or 10/25
       (test ``test_labels_off_the_text_layers_fail``).
   * - R4-6
     - ``cut_ring.py``
     - The ring-gap copy of ``velta_pair_large`` failed the kit's DRC (V1.c,
       V1.c1, pSD.c1): a Via1 kept 5 nm of Metal1 end cap, and pSD was cut
       flush with Activ.
     - minor
     - Fixed. Contacts and vias within their enclosure of the gap are
       removed and pSD stops 30 nm short of the cut. The kit's DRC
       (``run_drc.py --no_density``, outside CI) reports no violation on
       the copies of ``velta_pair_large`` and ``velta_mirror_large``, and
       the test checks the enclosures.
   * - R4-7
     - mirror bench
     - The bench never judged its operating point. At slow and 40 uA the
       PMOS mirror's reference drain sat at -0.08 V, pulled below ground by
       the ideal source, and the figure still read 0.004 %.
     - minor
     - Fixed. The bench prints a figure only with 0.15 V left for the input
       source (test ``test_reference_without_headroom_prints_no_figure``).
       At slow the PMOS mirror keeps 0.18 V at 20 uA.
   * - R4-8
     - mirror note
     - Equal drains hide the output conductance. With the output drain
       0.1 V above the reference the small, medium and large mirrors read
       +2.53, +3.65 and +0.23 %.
     - minor
     - The figures are in ``doc/mirror.md``. The specification holds the
       row at equal drain voltages, so no row is added.
   * - R4-9
     - MOS arrays
     - The full-row tracks made the pair's track capacitance less even. At
       16 MHz the small pair's gates read 7.06 against 8.16 fF (0.5 % apart
       before) and its drains 4.55 against 5.12 fF, because the outer signal
       track ran beside the body track along the whole row.
     - minor
     - Each row's signal tracks now lie between two body tracks, with the
       shared net in the middle. The same probe then read small gates 8.27
       against 8.26 fF and drains 4.50 against 4.62 fF, medium gates 39.46
       against 39.65 fF and drains 13.48 against 14.02 fF, and large gates
       146.51 against 146.47 fF and drains 34.79 against 35.73 fF. The large
       pair's drains moved from 1.2 to 2.7 % apart, and the pairs grew by 12
       to 15 % in area. The drains stay on row ``r3_15``.
   * - R4-10
     - mirror note
     - The note left the large mirror's 1.3 nA residue on the schematic
       untraced. It is the gate current of the ten PMOS fingers (0.33 nA).
     - minor
     - Fixed in ``doc/mirror.md``.
   * - R4-11
     - open list
     - Rows for the mirror, the layout check, R3-15 and R3-16 were stale.
     - minor
     - Fixed. The variants that R3-16 asked for are now in signoff's cell
       list, so its row is gone.

Sound in the reviewer's cases: the mirror rows at the three corners and at
slow and cold and fast and hot at 1.08 V (worst 0.0062 %); the mirror strap
fault (-2.04 to -3.24 %, about 57 ohm extracted, caught from about 28 ohm at
slow); the mirror pattern for even fingers 2 to 20 and ratios 1 to 16; the
PMOS mirror's well and ring; the pair rows after the track change (worst
2.44 uV); the moved-unit copies, clean in the kit's DRC and in LVS; and the
check's result at other database units.

Left open after the fixes: a row of two units cannot be checked for pitch;
where a group of two holds one mirrored unit, the message may name the other
one; a dummy tied to an outer ring still counts as a dummy; and a cell that
mixes MOS and rppd units is checked along the direction of the majority.

Review of the resistor array and the shield tracks
--------------------------------------------------

The resistor array and the body tracks that R4-9 added around the signal
tracks went to a second reviewer who had no part in them. The reviewer built
variants of the array with Magic, ran the kit's DRC, ``signoff extract`` and
``signoff sim`` on them at the three corners and two crossings, varied the
res bench's current and common mode on the extracted netlists, re-extracted
with the kit's high and low wiring styles, and measured the pairs' track
capacitance at 16 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 10 42 8 34

   * - id
     - part
     - failing case
     - severity
     - outcome
   * - R5-1
     - res array
     - Arrays of short or wide units pass DRC, LVS and the layout check but
       miss the 0.2 % ratio. W 5 um, L 0.5 um, four units at 1:1 reads
       +2.73 % at typical, and W 1 um, L 1 um reads +0.125 %, while every
       schematic reads 0. A series node runs along its Metal2 track from
       one strip to the other, and in D B A A B D B's node runs three
       pitches against A's one.
     - risks a row
     - The generator estimates the ratio error of the node runs from the
       placement (Metal2 at 88 mohm/sq, the kit's typical rppd) and refuses
       an array whose estimate passes 0.1 %, half the row's limit. The
       estimate reads 0.0132, 0.0082 and -0.0028 % for the three
       acceptance arrays (signoff: 0.0131, 0.0082, -0.0027 %), 0.133 % for
       W 1 um, L 1 um and 4.0 % for W 5 um, L 0.5 um. Tests
       ``res-wiring-*``. The acceptance arrays keep their layout.
   * - R5-2
     - MOS arrays
     - After the body tracks the drains still differed at 16 MHz: small
       4.50 against 4.62 fF, medium 13.48 against 14.02 fF and large 34.79
       against 35.73 fF, because every db strap ran 1.2 um further and
       crossed the da and s tracks, and in the large pair db's jumper stood
       0.6 um further out.
     - minor
     - Every source and drain strap now runs to the farthest signal track
       below its row, with its via at its own track. Every row keeps one
       track order, and B's jumpers stand right of the array, mirroring
       A's on the left (tests ``tracks-*`` and ``jumpers-*``). The same
       probe then read small drains 4.77 against 4.71 fF and gates 8.27
       against 8.26 fF, medium 14.05 against 14.18 and 39.46 against
       39.65 fF, and large 35.66 against 35.64 and 144.88 against
       145.11 fF. Gate straps stay at their own track, because running
       them out as well spread the small pair's gates to 1.4 %. Row
       ``r3_15`` keeps the small and medium drains.
   * - R5-3
     - ``move_unit.py``
     - The res moved-unit copy failed the kit's DRC (Cnt.b, CntB): the
       column window took its height from every unit, dummies included,
       whose straps reach the ring, so ring contacts moved too.
     - minor
     - Fixed. The window's height comes from the two moving units alone.
       The kit's DRC reports no violation on the moved copies of
       ``velta_res_small``, ``velta_pair_small`` and
       ``velta_mirror_medium`` (``run_drc.py --no_density``, outside CI).
   * - R5-4
     - build
     - A generator that refused its record left Magic exiting 0, because
       ``fail`` called ``quit`` before ``exit``, and ``make`` kept the old
       GDS, so a broken fault patch would have been judged on a clean cell.
     - minor
     - Fixed. ``fail`` exits 1, and the gds rule removes the old GDS
       first (``tests/cases/test_build.py``, which fails on the old script).

Sound in the reviewer's cases: the res rows at the three corners and at slow
and cold and fast and hot at 1.08 V (worst 0.0144 %); the bench's condition,
since 1 to 300 uA and common modes of 0.1 to 1.1 V moved the figures by under
0.001 point; the high and low wiring styles (at most 0.0166 %); the hand
check, which caught a factor of 2, a halved figure, a swapped sign and an
inverted ratio; the strap fault (-1.12 to -1.37 % over the corners, and
-0.64 % at slow with low-resistance wiring); EXTBlock, the dummies and the
ring against the kit's Rppd and EXTB rules; fourteen other arrays that drew
clean with equal centroids; and the pair and mirror rows after the body
tracks.

Review of the capacitor array
-----------------------------

The MIM unit array went to a reviewer who had no part in it. The reviewer
built variants with Magic (grids from 2 x 3 to 10 x 10, units from the least
4.2 x 2.3 um to 30 um, ratios from 1:1 to 1:80), ran the kit's DRC on fifteen
of them and signoff's lvs and pex on twenty-four, ran ``signoff extract`` and
``signoff sim`` on the three cells and on variants at the three corners,
measured the figure a second way (a transient step charge) and at other
frequencies and biases, split the strap fault into its parts, and checked
every accepted placement up to 100 units for point symmetry.

.. list-table::
   :header-rows: 1
   :widths: 6 10 42 8 34

   * - id
     - part
     - failing case
     - severity
     - outcome
   * - R6-1
     - routing
     - Arrays with a large ratio broke the 0.5 % row although drc, lvs and
       pex passed: 25 units of 4.2 x 2.3 um at 1:24 read -0.83 % at typical
       and -0.92 % at fast, 81 units at 1:80 read -3.01 %. Every ``ta`` lane
       crossed every ``ba`` track below each row, about 0.01 fF a crossing,
       and the count of crossings follows the rows and columns, not A's
       units.
     - major
     - Fixed by new routing. Each column gap now holds one lane and, under
       it, the Metal4 track of the other capacitor's bottom plate, and the
       tabs run sideways, so no top-plate wire crosses its own capacitor's
       bottom-plate wiring. The same cases read +0.224 % and -0.099 % at
       fast. What is left is the neighbours' coupling, about 0.06 fF per
       unit, which reaches +0.416 % at fast for 64 units of the least size
       at 1:15 (``doc/cap.md``, Larger ratios and small units). The
       generator does not refuse such units, so their margin stays under
       0.1 point.
   * - R6-2
     - placement
     - Sparse A went to the corners: 16 units at 1:7 put A at (0, 0) and
       (3, 3), whose mean square distance from the centre is 2.29 pitch²
       off B's, where 0 was reachable.
     - minor
     - Fixed. A cost term matches A's and B's mean square distance from the
       centre, ahead of the distance terms. 16 units at 1:7 now put A at
       (0, 1) and (3, 2); the three cells keep their patterns
       (``cap.test``, ``cap-pattern-sparse`` and ``cap-cost-second-moment``,
       which holds the arithmetic).
   * - R6-3
     - placement
     - 36, 40, 48 and 64 units at 1:1 were refused by the search limit
       although the checkerboard is symmetric and best.
     - minor
     - Fixed. A 1:1 grid whose checkerboard is point symmetric takes it
       without a search (``cap-search-checkerboard``; 36 units are drawn in
       ``draw.tcl``). Other counts past 25000 placements are still refused.
   * - R6-4
     - strap fault
     - The planted copy broke its row by only 0.079 point at slow, and the
       part that broke it was an enlarged top plate, not a strap. A purely
       resistive strap cannot move a figure taken at 1 MHz.
     - minor
     - Fixed. The fault is now a Metal4 strap of A's bottom plate under the
       whole of ``ta``'s bus, and reads -1.33, -1.22 and -1.48 % at
       typical, slow and fast on the small array.
   * - R6-5
     - note
     - The top plate carries more capacitance to the substrate than the
       bottom plate (9.8 against 6.0 fF in the small array), the reverse of
       a lone MIM.
     - note
     - Written in ``doc/cap.md`` (Coupling between the capacitors), with the
       new figures (9.3 against 5.5 fF).
   * - R6-6
     - routing
     - ``ba`` to ``bb`` coupling was 13.0 fF in the small array, 17 % of A,
       mostly two Metal4 tracks side by side under every row.
     - note
     - Fixed by the new routing of R6-1: 3.6 fF in the small array, 24.5 and
       19.8 fF in the medium and large ones.
   * - R6-7
     - parameters
     - A prime count such as 5 units at 1:4 was refused, although one row
       with A in the middle is point symmetric.
     - note
     - Fixed. A prime count is drawn as one row between the dummy rows
       (``velta_cap_row``, in signoff's drc, lvs and pex and the layout
       check).

Sound in the reviewer's cases: the bench, whose figure a step-charge
transient matched to 0.0001 point on the small and large arrays and which
10 kHz to 10 MHz, a 0 V bias and 10 fF of coupling to every other net left
unchanged; the hand check of the extracted small array (77.585 against
77.543 fF, -0.0534 %); the three cells at the three corners; the spread of 40
samples; DRC on fifteen variants and lvs and pex on twenty-four, with no
``cap_rfcmim``; and point symmetry in all 140 accepted placements up to 100
units. The reviewer worked the routing that R6-1 replaced; the new routing
went to a second reviewer (R7 below).

Second review of the capacitor array
------------------------------------

The routing that answered R6-1 went to a second reviewer, who had no part in
it. The reviewer built 36 variants (single rows of 3 to 61 units, odd and
rectangular grids, the least unit, 30 um units, checkerboards of 36 and 64
units, ratios up to 1:168), ran the layout check and ``signoff extract`` on
all of them and the kit's DRC on eleven, simulated thirteen at the three
corners with ``signoff sim`` and predicted others from their extracted
netlists (the prediction matched the simulation to four digits on the
thirteen), deleted and clipped lanes and tracks in copies to find what
carried the error, and ran both faults.

.. list-table::
   :header-rows: 1
   :widths: 6 10 42 8 34

   * - id
     - part
     - failing case
     - severity
     - outcome
   * - R7-1
     - routing
     - Single rows at large ratios broke the row: 13 units of 4.2 x 2.3 um
       at 1:12 read -0.514 % at fast, 31 at 1:30 -1.527 %, 61 at 1:60
       -3.19 %, and 31 of 5 um units at 1:30 -0.606 %. Every gap had a
       lane and a track whether or not a unit joined them, so A's own
       wiring grew with the columns, not with A's units.
     - major
     - Fixed. A lane or track that no unit joins is tied to a dummy of the
       top row instead of its net. Leaving such wiring out, as first tried,
       left B's gaps emptier than A's and moved the figures to +0.45 % the
       other way, so every gap keeps a lane over a track. With the changes
       of R7-3 the same rows of the least unit, now 4.2 x 2.9 um, read
       +0.132, +0.075 and +0.145 % at fast, and 31 of 5 um units +0.078 %
       (``doc/cap.md``, Larger ratios and small units).
   * - R7-2
     - routing
     - The same cause in a square grid: 169 units at 1:168 read -0.573 % at
       fast.
     - major
     - Fixed with R7-1. The grid reads +0.228 % at fast, the worst of the
       nine arrays in the note.
   * - R7-3
     - design note
     - The note's bound of about +0.42 % was broken on the positive side too
       (63 units at 1:8 read +0.441 % at fast), and its estimate for 5 um
       units was refuted.
     - major
     - Fixed in the design and the note. The positive term is the coupling
       of a top plate to its neighbours' bottom plates. The top plate now
       stays 0.5 um inside the MIM, the rows stand 2.6 um apart and the
       bottom-plate tabs are 0.3 um high, which brought 63 units at 1:8 to
       +0.155 % at fast. The least unit grew from 2.3 to 2.9 um long so
       that the TopVia2 still fits on the smaller top plate. The note gives
       the nine arrays as measured and says that larger ones were not run
       and are not refused.
   * - R7-4
     - placement
     - The second-moment term compared A and B in half pitches, not in um,
       although the two pitches differ, so 16 units at 1:7 of 30 x 2.3 um
       units matched 341 against 1501 um².
     - major
     - Fixed. The term is taken at the real pitches, which the netlister
       and the drawing share (``velta::mim_gap``, ``velta::cap_units``).
   * - R7-5
     - design note
     - The note's figure table came from a run before the routing change.
     - minor
     - Fixed. The table is from the ``make check`` named in the note, the
       same run as ``doc/primitives.md``.
   * - R7-6
     - design note
     - A sentence said the bottom plates coupled least between the two
       capacitors, which the table contradicted.
     - minor
     - Fixed. The sentence gives the bottom plates' coupling and what it was
       before.
   * - R7-7
     - ``cap_grid``
     - 72 units at 1:1 were refused (8 x 9), although a 6 x 12 checkerboard
       is point symmetric; 26 units at 1:12 came out 2 x 13.
     - minor
     - Fixed for 1:1: the grid is chosen so that its checkerboard is point
       symmetric where the count allows (``cap-grid-checkerboard``). 26
       units have no squarer grid than 2 x 13, so that case stands.

Sound in the reviewer's cases: no crossing of a capacitor's own wiring in the
buses, bars, stacks, pads, lane ends and ties; equal own wiring per unit in
the small and medium arrays (0.4735 against 0.4740 fF and 0.7408 against
0.7408 fF); the layout check and netgen on all 36 variants; the kit's DRC on
eleven; point symmetry on thirty placements; the strap fault (-1.335,
-1.218 and -1.476 % on the small array); the moved-unit fault on five cells,
clean in the kit's DRC; and the ring-gap fault. The changes made for R7-1,
R7-3, R7-4 and R7-7 went to a third reviewer (R8 below).

Third review of the capacitor array
-----------------------------------

The changes made for R7 (ring-tied lanes and tracks, the top plate 0.5 um in,
rows 2.6 um apart, thinner tabs, the second moment at the real pitches, the
1:1 grid choice) went to a third reviewer, who had no part in them. The
reviewer built 19 variants up to 21 x 21 units, extracted all of them with
``signoff extract`` (netgen matched on the 16 checked), simulated eleven at
the three corners with ``signoff sim`` and predicted five from their
extracted netlists, ran the kit's DRC on six that hold ring-tied wiring,
ran the layout check on all, planted the moved-unit fault on four arrays and
the strap fault on the three cells, and checked 218 placements by script and
worked out the second moments of one placement in full.

.. list-table::
   :header-rows: 1
   :widths: 6 10 42 8 34

   * - id
     - part
     - failing case
     - severity
     - outcome
   * - R8-1
     - strap fault
     - The note and the patch gave -1.42, -1.30 and -1.58 % for the small
       array; the patched HEAD read -1.337, -1.220 and -1.479 %. The
       figures had been taken before the dummies' ring ties got back their
       1 um width, which shields the strap a little.
     - minor
     - Fixed. A run on HEAD read -1.3369, -1.2197 and -1.4786 % (medium
       -0.2985 %, large -0.4133 % at typical), and the note and the patch
       give these. The row still breaks by 0.72 point at slow.
   * - R8-2
     - design note
     - The note's worst of +0.228 % at fast was exceeded by grids of
       middling size: 63 units (7 x 9) at 1:62 read +0.241 % at fast, and
       the figure falls again for larger grids (+0.194 % at 21 x 21).
     - note
     - Fixed in the note, which gives these grids and +0.241 % as the worst
       measured.
   * - R8-3
     - placement
     - The least-distance term counts grid steps, not um, although the
       comment said distances were taken at the pitches. 16 units of
       30 x 2.9 um at 1:7 tie between two placements whose A units lie 36.4
       and 97.4 um apart; the figure did not move.
     - note
     - The comments now say that the least distance is in grid steps. The
       term is left as it is.
   * - R8-4
     - search
     - 445 units at 1:88 take 18.8 s to place, and come out as a 5 x 89
       grid.
     - note
     - Written in the note (Larger ratios and small units). The limit stays
       a count of placements.
   * - R8-5
     - ``draw.tcl``
     - The comment of ``mim_units`` still gave a row pitch of L + 1.7 um.
     - minor
     - Fixed.
   * - R8-6
     - repository
     - ``signoff/capfault.toml``, a scratch configuration of an earlier
       review that reads ``scratch/fault``, had been committed.
     - note
     - Removed in a commit of its own.
   * - R8-7
     - coverage
     - None of the three acceptance cells holds a ring-tied lane or track;
       only ``velta_cap_row`` did.
     - note
     - Fixed. ``velta_cap_sparse`` (16 units of 4.2 x 2.9 um at 1:7) joins
       the variants in signoff's drc, lvs and pex and in the layout check.

Sound in the reviewer's cases: no accepted array broke the row (the worst is
+0.241 % at fast); the three cells at the three corners as in the note; the
kit's DRC on six arrays with ring-tied wiring, including the moved copies of
the small cell and of a 13 x 13 grid; the layout check on all variants; the
moved-unit fault on 13 x 13, 7 x 9 and the small cell; and point symmetry on
all 218 placements. Not run by the reviewer: ``make check``, any
``signoff run``, the ring-gap fault and the mismatch spread.

Review of the SNDR measurement
------------------------------

The spectrum analysis, the CIC decimator with its Python model and VCD
reader, the stand-alone deck and the ``sndr`` post script went to a reviewer
who had no part in them, with the specification. The reviewer ran the post
script on copies of the stand-alone deck's files, numpy probes of the window,
the noise scaling and off-bin tones on the ideal MOD2, two ngspice probes of
clock and data on one time stamp through ``d_cosim``, and mutations of the
three test files. Nothing was found that blocks a row.

.. list-table::
   :header-rows: 1
   :widths: 6 12 42 10 30

   * - id
     - part
     - failing case
     - severity
     - outcome
   * - V1
     - spectrum
     - A tone 0.001 bin off its bin passed the coherence check and leaks
       74 dB under the tone. On the ideal MOD2 with the fixture's input
       noise one record fell from 67.10 to 65.93 dB, and the
       ``sample_rate`` limits allow 0.0007 bin.
     - risks a row
     - The tolerance is 1e-4 bin (94 dB of leakage), with tests at 1.1e-4
       and 7e-4 that fail and 0.9e-4 that passes. The measured clock of the
       deck is exact to the VCD's 1 fs.
   * - V2
     - post script
     - A noise file of zeros, or of squared densities as ``set sqrnoise``
       writes, gave ``sndr_db`` equal to the bitstream's and passed.
     - risks a row
     - The post script fails on a density of zero anywhere in the band and
       on under 1 uV rms over it, and prints ``inoise_uv``. Tests ``noise
       zero``, ``noise one zero`` and ``noise squared``.
   * - V3
     - post script
     - The noise was scaled by the nominal full scale, and the tone's level
       was never read, so a bench at -12 or -4 dBFS passed as the -6 dBFS
       figure.
     - risks a row
     - The script takes ``--dbfs``, fails when the bitstream's tone lies
       more than 0.5 dB from it (tests at 0.49 and 0.51 dB each side), and
       refers the noise through the loop's measured gain at the tone (test
       with a gain 0.4 dB high). It prints ``signal_dbfs``.
   * - V4
     - post script
     - With clock and data on one VCD time stamp, ``d_cosim`` takes the new
       value and the script the old one, and the failure blamed the CIC.
     - minor
     - The script fails with the race named when ``dout_d`` or ``rst_n_d``
       changes at a rising clock edge's time stamp (two tests).
   * - V5
     - tests
     - A record started one bit early passed every post-script test
       (0.0004 dB apart).
     - minor
     - The script writes the analysed bits to ``bitstream.txt``, and a test
       requires them to equal stimulus bits 128 to 4223.
   * - V6
     - tests
     - Harmonic bins not cut at the band edge passed every spectrum test.
     - minor
     - Test with bin 13 of 8192, whose fifth harmonic keeps only bin 64.
   * - V7
     - tests
     - The check that reset stays released was untested.
     - minor
     - Test with a one-period reset pulse at edge 2000.
   * - V8
     - note
     - The CIC words of an ideal MOD2 read 75.2 dB over their band where the
       bitstream reads 70.4 dB, because of the sinc³ droop and folding at the
       band edge. The note claimed that the folded noise stays low.
     - minor
     - The note and the RTL's comment now say what the third order does,
       and that the SNDR comes from the bitstream.
   * - V9
     - note
     - ``fs_mhz`` and ``osr`` measure the bench's clock and the RTL's counter.
     - minor
     - Said in the note.
   * - V10
     - note
     - A tone just above the band edge leaks into the last bins (bin 33.5
       at -40 dBFS limits the SNDR to 51.0 dB).
     - minor
     - Said in the note. It errs on the safe side.

Sound in the reviewer's cases: the window and noise scaling (A²/2 over three
bins, 2 s²/N a bin within 0.3 %); the in-band sum of the linear MOD2 within
0.05 dB of its prediction; a 1/f density against the exact window-weighted
sum within 0.04 dB; every bin rule under mutation; 19 bits for the CIC; the
VCD sampling; the clock-rate and supply-current windows; and the failures on
missing files and settings. Not checked by the reviewer: the real ``sndr``
deck, including how its noise analysis refers the noise to the differential
input, the short-word fault's rebuild, ``make check`` and ``signoff``.


Review of the loop-structure amendment
--------------------------------------

After the second review showed that the loop holds several carrier orbits,
the plan's loop-sizing rule, the carrier figure and the jitter bench's method
were amended, and the amendment went to one reviewer who had no part in it.
The reviewer reran a sampled-loop probe with input noise and a lag scan at
the three corners and the two passive-against-transistor crossings; nothing
was run in ngspice. The findings and their covers:

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - A1
     - Without noise the carrier figure (reset, 0 and +-0.5 mV) passed fz
       6 MHz with 5.5 ns of RC at 16.96, 13.76 and 18.18 MHz, while with
       60 nV/sqrt(Hz) of input noise it read 20.2 to 26.8 MHz at fast for
       20 of 60 seeds.
     - risks a row
     - The bench adds fixed-seed ``trrandom`` noise at INT1's level, and the
       sizing requires the window for 20 seeds and both comparator states.
     - The sizing part is built: ``sosdm.carrier_runs`` runs 20 seeds, both
       states and the three inputs with the corner's own noise, and the
       sweep admits only loops inside the window for all 40 figures at
       each corner. The bench is not built yet (row ``velta:review:a1``).
   * - A2
     - With a second flip-flop and an RC delay element, halving the RC
       keeps N = 4, so the fault is not caught.
     - blocks a named fault for that structure
     - The halved copy halves whichever part gives the delay (the opposite
       clock edge for a clocked stage), and the sizing checks it.
     - ``Loop.halved`` halves the RC element, or moves a two-flip-flop
       stage to the falling edge, and refuses a half-clock stage, which has
       no opposite edge that halves it
       (``test_halved_copy_halves_the_delay_element``). The chosen loop has
       one flip-flop, so its delay element is the RC element, and its
       halved copy reads 30.34 to 32.00 MHz at typical and 32.00 MHz at fast
       (``test_halved_copy_of_the_chosen_loop_leaves_the_window_at_fast``).
       The fault itself is not built yet (row ``velta:review:a2``).
   * - A3
     - Three runs of 1200 cycles cost 23.4 CPU minutes a corner, and the
       faults re-run them, so CI would need 47 minutes on 8 cores before
       the primitives and extraction.
     - risks the 60-minute CI rule
     - One run per input, ``minutes`` on ``carrier``, the length from the
       figure's scatter, and the fault re-runs counted in
       ``doc/bench_cost.md``.
     - The sizing sets the length: 3000 cycles after 200 settled for the
       chosen loop (``doc/loop.md``), three times the plan's 1000, so this
       case weighs more. The costs are not measured yet (row
       ``velta:review:a3``).
   * - A4
     - Pj over the 2048-point record's bins against Pn over the 4096-point
       record's read 0.68 dB for a true 0.85 dB, and a fixed 23 ps rise and
       fall skew added 48 % to Pj.
     - minor (stretch row)
     - Pj from Eq. (23) on the clean 4096-point record's own steps and
       bins, each edge shift measured against its own direction's mean.
     - Jitter post-script test with a planted skew. Not built yet (row
       ``velta:review:a4``).
   * - A5
     - The probe held the first integrator's gain fixed over corners and
       scaled a comparator pole with RC, so the hysteresis and that pole
       were judged at the wrong corner (14.21 against 13.25 MHz at slow).
     - minor
     - The model scales the integrator gains with RC, the hysteresis with
       its own corner and a comparator pole with the transistors.
     - Built in the sizing issue: ``Loop.at`` and the tests
       ``test_corner_scales_time_constants``,
       ``test_int1_slope_follows_the_rc_factor`` and
       ``test_hysteresis_width_follows_the_corner_factor``. The hysteresis
       factor is an estimate (an overdrive at a constant-gm current,
       1/(mu R), referred to the corner's full scale) until the comparator
       is measured.


Review of the extraction-cost amendment
---------------------------------------

A probe of the primitives' extracted netlists showed that resistance
extraction can make a transient about 1,000 times slower, and the plan's
benches were amended. One reviewer who had no part in it worked by reading
and arithmetic. None of these covers can be built before the modulator's
blocks, so each holds a row ``velta:review:e<n>``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - id
     - failing case
     - severity
     - fix and cover
   * - E1
     - 290 + 70 + 70 + 25 CPU minutes need at least 57 minutes on 8 cores
       before DRC, LVS, extraction and the primitives.
     - blocks the 60-minute CI rule
     - KLU in every bench, each fault on its own row copy at its one
       corner, and the packed wall time measured on the extracted ``c``
       run in ``doc/bench_cost.md``. Not built yet.
   * - E2
     - OTA1's inputs sit at a virtual ground while the comparator's pair
       source swings at every carrier edge, the probe's 1,000-times case.
     - wrong cost decision
     - INT1 and the comparator measured with ``rc`` and ``c`` before
       assembly, and 1 us of the assembled loop timed. INT1's records are
       in ``doc/bench_cost.md`` (sixteenth issue); the comparator's and the
       loop's are not made yet (``velta:review:e2``).
   * - E3
     - With ``c`` extraction, 10 Ohm more in one source strap of OTA1's
       pair gives 0.51 mV at the input, the whole mean budget, unseen.
     - risks the offset row
     - The systematic offset of INT1 and the comparator from a DC
       operating point on their ``rc`` netlists at three corners, as own
       rows. INT1's is built as ``int1_offset_systematic`` (at most
       0.009 mV at the input over the three corners), and the short-W fault
       moves it to 2.99 mV; the comparator's is not built yet
       (``velta:review:e3``).
   * - E4
     - The offset budget has no margin, metal is about 37 % more
       resistive at 125 C, and a typical ``rc`` difference goes stale.
     - risks the offset row
     - The ``rc`` difference scaled per corner must fit the ``c`` margin;
       the record names its GDS hash. Not built yet.
   * - E5
     - Substituting ``c`` for a body-mesh artefact drops every other
       resistance too.
     - risks the offset and carrier rows
     - A 'tool:' row naming the body net, with the ``rc`` netlist with only
       that net merged as the stand-in, and ``abstol=1e-10`` in every
       bench. Measured on INT1 in the sixteenth issue (``doc/bench_cost.md``):
       the teraohm links are exact products of signoff's folding of inner
       nodes and carry no current of note, and dropping them changed no
       figure, so no 'tool:' row is needed for them. The cost comes from
       milliohm links in ``velta_bias``'s body mesh under KLU (2,870 CPU s a
       simulated microsecond against 360 with the default solver). Merging
       the body nets moves INT1's peak output by 4 to 9 %, so it is no
       neutral stand-in; shorting the links under 1 Ohm moves no figure by
       0.01 % and costs 32. Body taps beside the devices were not tried.
       The stand-in for the modulator's ``rc`` transients stays open
       (``velta:review:e5``).



Review of the loop sizing
-------------------------

The loop model, its sizing, the sweep and the chosen loop went to a reviewer
who had no part in them, with the specification. The reviewer rebuilt
small cases by hand and in a C harness (comparator toggles, the RC element's
crossing and cancellation, flip-flop sampling for each clocked stage, the
noise scaling), reran the chosen loop over 200 seeds and moved its timing.
Nothing in the kernel, the orbit lags or the rule as coded was found wrong;
the findings concern what the model leaves out and how much margin the
chosen loop has.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - id
     - failing case
     - severity
     - outcome
   * - R9-1
     - The model had no pole at the comparator input, but Rsum1 parallel
       Rsum2 (49.9 kOhm with 200 kOhm in all) into 10 to 20 fF of comparator
       input makes one of 0.5 to 1 ns. With 0.5 ns the loop then chosen read
       10.62 to 13.62 MHz at slow and its halved copy 19.50 to 20.62 MHz at
       fast, so both conditions failed. The sweep never tried a comparator
       pole with the falling-edge stage.
     - risks a row
     - Fixed in the model: every loop now has a comparator-input pole of
       0.2 ns, the summing resistors (40 kOhm in all, about 10 kOhm in
       parallel) into about 20 fF, scaled with the transistors; the
       structures with a 1 or 2 ns pole now include the falling-edge stage;
       the whole sweep was run again on 233b31e. The rule then chose
       another loop (one flip-flop, fz 2 MHz, RC delay 9.5 ns). With a
       0.5 ns pole it reads 10.67 MHz at slow (the timing-margin table of
       ``doc/loop.md``), listed as ``velta:sizing:margin``.
   * - R9-2
     - Little timing margin: transistor delays 1.3 times the model's lost
       both the carrier at slow and the fault at fast, and so did moving the
       falling edge by 0.05 clock (a 55 % clock). The fault was caught at
       fast only, by 0.38 MHz.
     - risks a row
     - ``doc/loop.md`` gives a timing-margin table: transistor delays times
       0.8 and 1.25, a 0.5 ns comparator pole and, for a falling-edge stage,
       a 45 and 55 % clock. The rule is kept as written, so the margin does
       not enter the choice. The chosen loop catches the fault with wide
       margin (30.34 MHz at typical, 32.00 MHz at fast) but its carrier
       leaves the window at slow for delays 1.25 times the model's and at
       fast for 0.8 times, listed as ``velta:sizing:margin``. The circuit
       issues must measure the transistor delays and run the sizing again.
   * - R9-3
     - The bench-length criterion does not converge: the loop then chosen
       scattered by 0.38 MHz at 512 cycles and 1.64 MHz at 3000, and at 512
       cycles one DAC edge is 0.125 MHz, so seeds 81 to 100 gave exactly
       0.50 MHz and no length.
     - minor
     - The rule is kept as written (20 seeds, under 0.5 MHz), and
       ``doc/loop.md`` states the resolution of one edge and that a loop
       moving between two orbits scatters more over longer runs. The
       figures at the longest length are printed beside it.
   * - R9-4
     - C1 and C2 were sized at the nominal full scale, so both integrators
       swung 0.550 V at fast against the stated 0.5 V.
     - minor
     - Fixed: the peaks are referred to each corner's own full scale.
   * - R9-5
     - The first-order figures used two values of d_t, with and without the
       OTA1 pole (13.51 and 14.01 ns).
     - minor
     - Fixed: one d_t, with the OTA1 pole counted as delay.
   * - R9-6
     - With an RC element and a falling-edge flip-flop, the fault patch was
       ambiguous; moving the flip-flop to the rising edge reads 10.62 to
       11.25 MHz.
     - minor
     - ``doc/loop.md`` names the part that the fault halves (the RC
       element's resistor) and says why the falling edge is not it.
   * - R9-7
     - The main corners use 1.21, 1.55, 0.81 and 0.70 without a source,
       while the probe measured 1.230, 1.608, 0.806 and 0.653; and OTA1's
       pole and the comparator delay scale with inverter speed, while a
       constant-gm bias makes them track RC more closely.
     - minor
     - The factors are the loop rule's, as ``doc/loop.md`` now says, and
       the chosen loop is also run at the probe's slow and fast factors
       (rows ``slow_probe`` and ``fast_probe``). The transistor factors
       stay until the OTA and comparator benches measure their own (row
       ``velta:review:m4``).
   * - R9-8
     - N = 3 (21.3 MHz) is held at typical, fast and three crossings, and
       20 and 32 of 300 reached states sit in it at typical and fast.
     - minor
     - ``doc/loop.md`` says that a part in use can sit in such an orbit;
       listed as ``velta:sizing:orbits``.
   * - R9-9
     - ``doc/loop.md`` came from trees with uncommitted changes.
     - minor
     - Fixed: ``make loop`` runs with ``--fresh``, the sweep takes its
       commit before it runs, and ``doc/loop.md`` names the commit of each
       stage (screen and full evaluation on 233b31e, the report on
       c65552b, whose change from 233b31e is the chosen point in
       ``model/loops.py`` and a test).

Sound in the reviewer's cases: comparator toggle timing and the hysteresis
thresholds by hand; the first DAC edge for each clocked stage over five RC
values (15 cases); the RC element and detector against a C harness to 1 ps;
the noise scaling (variance ratio 0.94 +- 0.07); the corner scaling; L(N)
against the lag simulated on each held orbit; the carrier rule as coded,
with the then chosen loop inside at every corner over 200 seeds at 512, 768
and 1000 cycles; the component ratios, Rdelay and the offset gain by hand;
five screened points near the window that the screen left out, all rejected
in full. Not checked by the reviewer: ``spectrum.py`` and the stability
thresholds beyond reading, the linear-noise figures, a rerun of the sweep,
the crossings' halved figures, and ``tests/cases/test_loop_choice.py``.

Review of the bias and common-mode reference (R10)
--------------------------------------------------

``velta_bias`` and ``velta_cmref`` changed the plan in one place: the core is
threshold-referenced, not constant-gm, because no constant-gm core held the
budget's 1.45 ratio at fast, hot and 1.08 V (``doc/bias.md``, Choice of the
core). The change went to a reviewer who had no part in it, with the
specification, the plan's sub-block table and budgets, finding L4, the study
and the cells as of commit eb3c661. The reviewer rebuilt and extracted the
cells in a clone and simulated every case below.

.. list-table::
   :header-rows: 1
   :widths: 6 12 42 10 30

   * - id
     - part
     - failing case
     - severity
     - outcome
   * - R10-1
     - kick
     - Its turn-off margin, vbp minus ``sense``, grows with vdda and with
       temperature. At fast and hot with 40 mismatch samples the kick
       read 1.21 % of the core current as mean + 3 sigma (5 of 40 over
       1 %), and at ff, 1.32 V and 125 C, outside the crossing list, 9.1 %
       with ``bcs`` and 18.6 % with ``wcs`` passives. The share is taken
       against both branches, half as strict as against one.
     - risks a row
     - Mended in part: the kick now turns on through a diode, two
       thresholds over ``sense`` (9a17884). Fast and hot reads 0.44 %,
       and ff at 1.32 V and 125 C about 2 % (schematic). The share stays
       against the core current, both branches, as ``doc/bias.md`` states.
       Listed: ``velta:bias:kick_mismatch``,
       ``velta:bias:kick_high_supply``.
   * - R10-2
     - core headroom
     - At slow and cold the follower sat at 39 mV of V_DS and P1 at
       161 mV, the loop gain fell to 5 dB, and the legs moved by 77 %/V
       (source) and 405 %/V (sink) of vdda against 5.4 %/V at typical.
     - risks a row
     - Mended: PMOS mirror at W 2 um and follower at L 1 um; rows
       ``bias_supply_source`` and ``bias_supply_sink`` added. Slow and cold
       now reads 10.3 and 53.1 %/V. The diode under the kick slows the start
       there to 3.6 to 4.2 us. Listed: ``velta:bias:start_cold``,
       ``velta:bias:supply_cold``.
   * - R10-3
     - sink leg
     - The NMOS copy's output resistance is 2.4 MOhm (19 %/V), and the
       sink against source ratio ran from -13 % to +23 % over the cases.
     - risks the delay block
     - Listed: ``velta:bias:sink_copy``. The delay block must mirror its
       leg from a diode near 0.5 V below vdda.
   * - R10-4
     - loop model
     - The model's corner factors do not follow this bias. OTA1's gm runs
       0.69 to 1.30 of typical, so its delay scales by 1.46 at fast and hot
       where the model holds 0.998, and by 0.80 at slow and cold where it
       holds 1.597. The first-order carrier moves from 18.26 to 17.17 MHz
       and from 13.67 to 14.91 MHz, inside 12 to 20 MHz, and the admissible
       orbits narrow to {3, 4, 5} at both.
     - risks the carrier prediction
     - ``doc/bias.md`` gives the carrier with the factors set from the
       bias; ``velta:review:m4`` says that OTA1's own delay bench replaces
       them.
   * - R10-5
     - benches
     - The start-up bench judges settling against each run's own final
       current, not the operating point, so a start into a steady wrong
       state would pass (none was found). The cmref settling cannot see
       the divider's R, which the output-resistance row covers.
     - minor
     - Kept; the reviewer's starts from other states (``sense`` at vdda and
       ``vbp`` at 0, a ramp held at 0.7 V, a dip to 0.3 V) all reached the
       operating point.
   * - R10-6
     - vbp, vgs
     - No decoupling: a 0.6 V, 0.2 ns step on a leg moves vbp by 4.9 mV
       and another leg's current by 15 % for 0.9 ns.
     - minor
     - Listed: ``velta:bias:bias_decoupling``.
   * - R10-7
     - cmref
     - At 100 kOhm a DC load of 0.1 uA takes the whole 10 mV, and the
       time constant of about 100 ns is longer than a carrier period.
     - note
     - ``doc/bias.md`` tells the OTA designers that vmid feeds gates only.
   * - R10-8
     - documents
     - ``doc/bias.md`` was not committed at review; the plan still says
       constant-gm; the loop model's hysteresis comment assumes a
       constant-gm current; ``model/bias_study.py`` always writes to one
       folder; how ``spare_source`` is terminated was not stated.
     - cosmetic
     - ``doc/bias.md`` is committed and states that a leg left open carries
       no current. The plan is not the project's to edit; this page and
       ``doc/bias.md`` record the change. The loop model's hysteresis
       factor stays until the comparator bench measures its own.

Sound in the reviewer's cases: the core's loop (phase margin 88 to 141
degrees, crossover 0.8 to 3.6 MHz, at 12 cases); one operating point only, by
supply sweeps both ways and starts from three other states at 9 cases; the
start with 8 mismatch samples each at slow and cold, fast and hot, and ss at
-40 C with ``bcs``; a leg pulled to either rail moves the others by under
0.003 %; the cmref error, spread, output resistance, noise and settling; vmid
following vdda/2 at 16 and 128 MHz with half the MIM to vdda; the supply sum
after its double count was mended. Not checked by the reviewer: the version
after 9a17884, which the crossings run in ``doc/bias.md`` covers, and the
layout router beyond drc and lvs.

Review of OTA1 and the first integrator (R11)
---------------------------------------------

OTA1 and INT1 keep the plan's structure: a two-stage Miller OTA with
continuous-time CMFB, biased from a ``velta_bias`` leg, in an active-RC
integrator. They went to a reviewer who had no part in them, with the
specification, the plan's sub-blocks, budgets and benches, findings M4, M5,
E2, E3 and E5, the loop model's requirement run and the cells, benches and
rows as of commit ddd1869. The reviewer simulated every case below on
schematic and extracted netlists, with decks of their own.

.. list-table::
   :header-rows: 1
   :widths: 6 12 42 10 30

   * - id
     - part
     - failing case
     - severity
     - outcome
   * - R11-1
     - offset bench
     - The resistor equal to Rin across each C1 adds Rin/Rf to the offset
       gain, so the bench read 2.70 times OTA1's offset instead of 1.70. A
       1 mV source in series with one input read -2.709 mV, and -1.707 mV
       with Rf at 1 GOhm. At 24 fingers a side the 40 samples read 2.10 mV
       of |mean| + 3 sigma, 1.32 mV correctly referred. The row's 2.5 mV was
       also looser than OTA1's 2.2 mV share.
     - fault
     - Mended: an ideal 4 MOhm across each C1 (0.6 % high), the row's limit
       is 2.2 mV, and the pair is back to 16 fingers a side, which the
       reviewer's correct referral put at 1.56 mV.
   * - R11-2
     - CMFB bench
     - The AC on vmid also reached the outputs through the loads, the
       summing-node copy and the second OTA, so H/(1 - H) was not the loop
       gain. A break at the sense pair's gate read 55.7, 62.6 and 52.7
       degrees on the extracted netlist where the bench read 71.0, 91.1 and
       64.1.
     - fault
     - Mended: the loads and the copy sit on a quiet vdda/2, and CS grew to
       about 150 fF a side so that the sensed mean is flat.
       ``model/ota1_cm_check.py`` breaks the loop at the sense gate in the
       schematic: 69.9, 73.2 and 68.2 degrees against the bench's 72.5,
       86.4 and 69.2. The bench still reads high at slow, where the sense
       pair's tail has no headroom and the gain from vmid is no longer the
       negative of the gain from the sensed mean; both readings clear 45.
   * - R11-3
     - CMFB
     - At slow the CMFB output device has 0.2 mV and the sense tail -16 mV
       of Vds - Vdsat; with slow transistors and ``bcs`` passives -2.6 and
       -43 mV, and at fast, hot and 1.08 V the CM loop's DC gain falls to
       15 dB and the mean sits 67 mV high. No second operating point was
       found.
     - risk
     - Listed: ``velta:ota1:cmfb_headroom``. The crossing runs print the
       mean's error.
   * - R11-4
     - excess delay
     - 7.0 ns at typical and 10.9 ns at slow on the extracted netlist,
       about nine times the model's limits, which the requirement run never
       swept. Without parasitic capacitance the extracted INT1 reads
       3.65 ns; the summing nodes cost 1.15 ns, the first stage's outputs
       0.95 ns and the outputs 0.80 ns. The reviewer's own estimate for
       0.75 ns asks for 200 to 280 uA in the second stage alone.
     - fault
     - Confirmed as out of reach within 120 uA and listed:
       ``velta:ota1:delay``, ``velta:ota1:layout_parasitics``. The loop
       must be sized again with OTA1's measured transfer.
   * - R11-5
     - gain error
     - INT1's gain at 1 MHz is 9 to 15 % low, because the mid-band loop
       gain is 2 pi f_u Rp C1, only 11 to 19; the model's leak predicts
       under 0.2 %.
     - risk
     - Listed: ``velta:ota1:gain_error``. The requirement must come from
       OTA1's A(s), not its DC gain alone.
   * - R11-6
     - fault
     - The short-W patch's text was stale (fifteen other fingers, and
       figures from the bench of R11-1).
     - remark
     - Mended with the figures of the mended bench.
   * - R11-7
     - reset
     - The NMOS switches read 20.7 kOhm at typical, 57 kOhm at slow and
       1.2 MOhm at slow and cold from ``outp`` to ``outn``, where their
       V_GS is about 0.5 V, so an input during reset drives INT1 towards a
       rail.
     - risk
     - Listed: ``velta:int1:reset_switches`` (transmission gates need
       ``rst_n`` at INT1).
   * - R11-8
     - Rr
     - Rr lags 10.2 degrees at 0.6 MHz from its own capacitance, which
       moves the resonator's poles; the loop model has neither this nor
       the finite gain's damping.
     - remark
     - Listed with the loop's resizing, ``velta:ota1:delay``.
   * - R11-9
     - C1 plates
     - The bottom plates on the summing nodes carry 77 to 93 fF to vss and
       54 fF between the sides; the reviewer would put the top plates on
       the summing nodes. The extraction also shows asymmetric couplings
       (``outp`` to ``sump`` 17.0 fF against ``outn`` to ``sumn`` 3.7 fF).
     - remark
     - Kept: the other orientation read 0.26 ns more delay at slow in two
       runs made during the design (``doc/ota1.md``). The asymmetry leaves
       the systematic offset at 0.009 mV; its effect on the carrier waits
       for the modulator.
   * - R11-10
     - swing
     - ``int1_peak`` cannot fail: the bench carries only the carrier
       triangle, 0.16 V against 0.507 V.
     - fault
     - Mended: the row is dropped. The DC range row ``int1_swing`` holds
       the model's 0.507 V, and the carrier deck stays as a hand-run bench
       for the cost page.
   * - R11-11
     - swing
     - The 10 % slope criterion with a gain of -1 ends where OTA1's own gain
       is 14.5; with INT1's real load 30 dB holds to 0.62 V. The two agree
       within 3 %.
     - remark
     - Kept, stated in ``doc/ota1.md``.
   * - R11-12
     - area
     - ``velta_int1`` is 113,855 um2, above the modulator's whole limit.
     - risk
     - Listed: ``velta:int1:area``.
   * - R11-13
     - records
     - ``doc/ota1.md`` and the pending rows named in the commit were not
       committed; the pending row of M4 held placeholders; the extracted
       netlist in ``build`` predated the GDS; OTA1's current reads 105.9 uA
       extracted against 115.6 uA in schematic, 114.4 uA with the supply
       wiring merged.
     - remark
     - The documents and rows are committed with this issue. The ground
       drop between the bias diode and the sinks is listed:
       ``velta:ota1:ground_drop``.

Sound in the reviewer's cases: the ideal-integrator reference and the sign
of the delay; the loop cut with a second OTA as the gate load; the noise
referral (unit excitation, no factor of 2); the passives against their
single-device stand-ins (within 0.03 %); the pair's threshold mismatch as
the offset's main part; the systematic row on a netlist of 3,513 resistors;
one operating point from either rail at slow and cold and at fast, hot and
1.08 V. Not checked by the reviewer: the pair study and the requirement run
themselves, and the version after ddd1869.
