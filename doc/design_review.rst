Design review
=============

VELTA's modulator (``velta_sosdm``) is a second-order self-oscillating
sigma-delta loop for IHP SG13G2, clocked at 128 MHz with a 1 MHz band and a
zero-input carrier between 12 and 20 MHz, and built from our own matched pair,
mirror, MIM and rppd primitives. The plan went through a design review before
any design work, and a second review of the plan was filed later as an issue.
This page lists the findings of both with the test or run that covers each.

At this first issue we build the repository, the sign-off wiring and the pair
family, so most covers below are named but not built yet. Each finding whose
cover is not built holds a row ``velta:review:<id>`` in ``signoff/pending``
until the cover exists.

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
       bench, fault ``halved_delay``. Not built yet.
   * - M2
     - About 63 dB of SQNR is needed for 60 dB of SNDR. The best ideal
       second-order loop found reaches 61.3 dB at typical and 59.6 dB at
       slow, where RC is 21 % high.
     - The ``sndr`` row is at risk.
     - Optimise fz, fr and the delay split for the worst corner and record
       every attempt with its figures in ``doc/sndr_attempts.md``. Nothing
       else is weakened.
     - Sizing sweep output kept as attempt one, ``sndr`` bench. Not built
       yet.
   * - M3
     - The jitter bench placed its tone at bin 13 of 4096, which is bin 6.5
       of its 2048-point record. The leaked tone counts as noise and the loss
       reads 0 dB at any jitter.
     - The jitter stretch row cannot measure.
     - Every record gets its tone at an odd whole bin of its own length, and
       the post script fails when fin N/fs is not an odd whole number.
     - Spectrum test with a non-coherent tone, which must fail. Not built
       yet.
   * - M4
     - Both OTAs sat in the carrier path. OTA2 at 110 uA adds about 1.6 ns of
       excess delay and OTA1 about 1.4 ns, against 1.5 ns budgeted for both.
       Buying it back costs about 500 uA.
     - Risks the ``carrier`` and ``analog_current`` rows.
     - The comparator sees a resistive sum of both integrator outputs, so
       only OTA1 is in the carrier path. OTA1's delay with its real load and
       feedback factor goes into the sizing model.
     - OTA bench printing its excess delay at the three corners, sizing
       model. Not built yet.
   * - M5
     - OTA1's offset reaches the input multiplied by 1 + Rin/Rdac + Rin/Rr,
       about 1.7. With the kit's NMOS mismatch of 3.9 mV um the planned shares
       add up to 4.1 mV against 3 mV, and the DAC edge term is systematic.
     - Risks both offset rows.
     - Budget at the input of 0.5 mV for the mean and 2.5 mV for 3 sigma.
       The OTA1 pair (large NMOS, or PMOS with a shifted common mode) is
       chosen by a trade study.
     - OTA1 trade study, ``offset`` and ``offset_extremes`` rows. Not built
       yet.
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
     - ``sndr`` bench current at three corners, crossing runs. Not built
       yet.
   * - L5
     - The SNDR script counted DC as in-band noise. An offset of 1 mV alone
       caps SNDR at 49 dB, and any offset over 0.28 mV fails 60 dB.
     - Blocks the ``sndr`` row.
     - Remove the mean and leave out bins 0 to 2.
     - Spectrum test with 3 mV of DC. Not built yet.
   * - P1
     - With capacitance-only extraction the kit's device models see geometry
       only, so the A and B units extract identical and every systematic
       primitive row reads 0.000 for any placement.
     - The primitive rows could never fail.
     - Extract the primitives with resistance too (``parasitics = "rc"``)
       and plant a copy per family with one strap drawn asymmetric, which
       must break its row.
     - Fault ``pair_asymmetric_strap``, caught by ``pair_offset_large``
       at 0.70 to 0.72 mV over the three corners in the sign-off run of
       commit f4b6730, where the drawn pair reads under 0.003 mV. Mirror,
       res and cap follow.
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
     - ``velta:review:r2_1``
   * - 2
     - The loop can hold carriers outside 12 to 20 MHz, and a carrier bench
       started from reset cannot see it.
     - yes
     - The sizing script prints the admissible N at every corner and
       crossing. Either the set is 4 and 5 only, or the mean carrier stays
       within 12 to 20 MHz from every admissible orbit. The ``carrier``
       bench starts from reset and from the states of the orbits N = 3
       and N = 5.
     - ``velta:review:r2_2``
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
(3 to 16 without 12 to 14) has a standard deviation of 1.78 dB over 20,000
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
