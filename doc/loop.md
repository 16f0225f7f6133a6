# Loop sizing

Written by `model/loop_sweep.py` (`make loop`) from its screen on 333201f with model/ changed, full evaluation on a22ba9a with model/ changed and report on a22ba9a with model/ changed. Edit the generator, not this page.

## The chosen loop

The chosen structure is: falling-edge flip-flop first; at fz 2.5 MHz, fr 0.6 MHz, RC delay 4.5 ns. It meets the carrier condition, catches the halved-delay fault and stays stable at 0.7 of full scale at the three corners. Its worst-corner SQNR at -6 dBFS (5th percentile of 40 records) is 53.0 dB against the 60.4 dB that the `sndr` row needs from the bitstream at slow.

Carrier figures are the `carrier` bench's (reset, 0 and +-0.5 mV, input noise, 200 cycles settled, 512 measured), over 20 noise seeds and both comparator states at reset release. The figure column is the one farthest from 16 MHz, the range column spans all 40.

| corner | carrier figure, MHz | range, MHz | halved copy, MHz | halved range, MHz | SQNR 5th percentile, dB | SQNR mean, dB | stable at 0.7 |
|---|---|---|---|---|---|---|---|
| typical | 15.88 | 15.88 to 16.00 | 19.50 | 17.75 to 19.50 | 54.4 | 56.7 | yes |
| slow | 13.38 | 13.38 to 13.88 | 15.88 | 15.88 to 16.00 | 53.0 | 55.5 | yes |
| fast | 15.88 | 15.88 to 15.88 | 20.88 | 20.50 to 20.88 | 56.8 | 58.4 | yes |
| slow_cold | 13.25 | 13.25 to 13.75 | 15.88 | 15.88 to 16.00 | 53.4 | 55.8 | yes |
| fast_hot | 15.88 | 15.88 to 16.00 | 20.38 | 19.12 to 20.38 | 56.3 | 58.2 | yes |
| slow_bcs | 14.00 | 14.00 to 15.88 | 15.88 | 15.88 to 15.88 | 56.9 | 58.4 | yes |
| fast_wcs | 15.88 | 15.88 to 16.00 | 19.75 | 19.00 to 19.75 | 51.5 | 53.9 | yes |
| slow_probe | 13.12 | 13.12 to 13.75 | 15.88 | 15.88 to 16.00 | 52.6 | 55.2 | yes |
| fast_probe | 15.88 | 15.88 to 15.88 | 21.00 | 20.62 to 21.00 | 55.7 | 57.8 | yes |

## Component values

Values are per side of the differential circuit. C1 and C2 keep each integrator within 0.5 V differential at 0.7 of full scale, at the largest peak of the three corners.

| part | value | note |
|---|---|---|
| Rin | 40.0 kOhm | input resistor, sets the noise |
| Rdac | 60.0 kOhm | 1.5 Rin, full scale 0.8 V at 1.2 V |
| C1 | 1.166 pF | INT1 |
| R2 | 40.0 kOhm | INT1 to INT2 |
| C2 | 1.464 pF | INT2 |
| Rr | 1.030 MOhm | resonator, fr 0.6 MHz |
| Rsum1 | 95.8 kOhm | INT1 to the comparator |
| Rsum2 | 104.2 kOhm | INT2 to the comparator, zero at 2.5 MHz |
| Rdelay | 32.46 kOhm | RC element, 4.5 ns to half swing |
| Cdelay | 200 fF | RC element |
| flip-flops | 2 | clock edges: falling, then rising |

OTA1's offset reaches the input multiplied by 1 + Rin/Rdac + Rin/Rr = 1.705. The model's transistor delays at typical are: OTA1 pole 0.5 ns, comparator 0.8 ns, crossing detector 0.2 ns, clock to DAC 0.2 ns. The circuit issues must hold these or run the sizing again with their measured values.

The first-order relations at typical give d_t = 13.51 ns, C = 0.338 of full scale at the comparator (for tau = tau1), f0 = 17.84 MHz and G_u = 2.96. f0 takes the RC element as settled; the sampled loop's carrier is set by the orbits below.

## Orbits

An orbit of half period N clocks exists when its lag L(N), from the comparator's toggle to the next DAC edge, lies in the window [d, d + Ts) that the delays after the comparator allow. `held` is the set of N that the sampled model keeps for 600 cycles from an exact start in either polarity, without noise. The last column is the range of bench figures started on each admissible orbit (20 seeds, both polarities).

| corner | admissible N | held N | L(N) in its window, ns | figure from each orbit, MHz |
|---|---|---|---|---|
| typical | [3, 4, 5] | [3, 4, 5] | 3: 10.15 in [9.43, 17.25), 4: 13.24 in [9.55, 17.37), 5: 16.10 in [9.59, 17.40) | N 3: 16.75 to 21.38, N 4: 15.88 to 15.88, N 5: 12.75 to 12.75 |
| slow | [4, 5] | [4, 5] | 4: 13.28 in [11.07, 18.88), 5: 16.32 in [11.16, 18.97) | N 4: 13.75 to 15.88, N 5: 12.75 to 12.75 |
| fast | [3, 4, 5] | [3, 4, 5] | 3: 10.05 in [8.33, 16.14), 4: 12.96 in [8.38, 16.19), 5: 15.61 in [8.39, 16.20) | N 3: 21.38 to 21.38, N 4: 15.88 to 15.88, N 5: 12.75 to 15.38 |
| slow_cold | [4, 5] | [4, 5] | 4: 13.24 in [11.06, 18.87), 5: 16.27 in [11.15, 18.96) | N 4: 13.88 to 15.88, N 5: 12.75 to 12.75 |
| fast_hot | [3, 4, 5] | [3, 4, 5] | 3: 9.94 in [8.77, 16.58), 4: 12.87 in [8.82, 16.64), 5: 15.54 in [8.84, 16.65) | N 3: 19.75 to 21.38, N 4: 15.88 to 15.88, N 5: 12.75 to 15.25 |
| slow_bcs | [3, 4, 5] | [3, 4, 5] | 3: 9.66 in [9.43, 17.24), 4: 12.59 in [9.48, 17.30), 5: 15.27 in [9.50, 17.31) | N 3: 12.75 to 15.25, N 4: 15.88 to 15.88, N 5: 12.75 to 12.75 |
| fast_wcs | [3, 4, 5] | [3, 4, 5] | 3: 10.47 in [9.75, 17.56), 4: 13.69 in [9.98, 17.80), 5: 16.71 in [10.07, 17.88) | N 3: 14.88 to 21.38, N 4: 15.88 to 15.88, N 5: 12.75 to 12.75 |
| slow_probe | [4, 5] | [4, 5] | 4: 13.28 in [11.21, 19.03), 5: 16.33 in [11.31, 19.12) | N 4: 13.50 to 15.88, N 5: 12.75 to 12.75 |
| fast_probe | [3, 4, 5] | [3, 4, 5] | 3: 10.07 in [8.26, 16.07), 4: 12.97 in [8.30, 16.12), 5: 15.62 in [8.31, 16.13) | N 3: 21.38 to 21.38, N 4: 15.88 to 15.88, N 5: 12.75 to 18.00 |

## Carrier measurement length

The scatter is the largest spread of the bench figure over 20 noise seeds at any of the three corners and either comparator state. The bench uses the shortest length under 0.5 MHz.

| cycles measured | scatter, MHz |
|---|---|
| 128 | 0.500 |
| 256 | 0.750 |
| 512 | 0.375 |
| 768 | 0.583 |
| 1000 | 0.896 |
| 1500 | 1.365 |
| 2000 | 1.344 |
| 3000 | 1.643 |

Chosen: 512 cycles after 200 settled, 712 a run. Measured over 3000 cycles instead, the figures span 15.98 to 16.00 MHz at typical, 12.91 to 14.66 MHz at slow, 15.98 to 16.00 MHz at fast.

## Margin

Mean carriers over the same length from 300 states that the loop reaches in use (reset, a DC input within 1 % of full scale and noise, 64 to 1087 cycles), and from reset over DC inputs of 1e-5 to 1e-2 of full scale in both signs, all with input noise. They are a design margin, not a row.

| corner | from reached states, MHz | over DC inputs, MHz |
|---|---|---|
| typical | 12.50 to 20.62 | 14.75 to 15.88 |
| slow | 11.38 to 16.00 | 13.62 to 15.88 |
| fast | 12.88 to 21.38 | 15.88 to 18.50 |
| slow_cold | 11.50 to 16.00 | 13.62 to 15.88 |
| fast_hot | 12.75 to 21.38 | 15.38 to 16.88 |
| slow_bcs | 12.75 to 16.00 | 14.12 to 15.88 |
| fast_wcs | 11.50 to 20.62 | 15.12 to 15.88 |
| slow_probe | 11.25 to 16.00 | 13.62 to 15.88 |
| fast_probe | 15.88 to 21.38 | 15.88 to 18.50 |

## Trade between SQNR and the carrier window

The sweep screened 16016 points (28 structures, fz 2 to 9 MHz, fr 0.45, 0.6 MHz, RC delay 0 to 10 ns) with 4 seeds, 800 cycles and 8 SQNR records a corner, and evaluated 323 of them in full. Each row is the best point of one structure by the rule, or its point nearest the window. Carrier figures are listed typical, slow, fast; the halved copy's figure is the one nearest the window at the corner where it lies outside, or its farthest where none does.

| structure | point | worst SQNR, dB | carrier, MHz | bench length | halved copy, MHz | rule | stable |
|---|---|---|---|---|---|---|---|
| one flip-flop | fz 2 MHz, fr 0.45 MHz, RC delay 10 ns | 49.8 | 16.02 / 13.74 / 20.52 | none (spread 1.00 MHz) | 27.67 at typical | 0.52 MHz out | yes |
| one flip-flop, hysteresis 0.25 | fz 2 MHz, fr 0.6 MHz, RC delay 8 ns | 50.9 | 16.00 / 12.84 / 21.18 | 3000 | 22.17 at typical | 1.18 MHz out | yes |
| one flip-flop, hysteresis 0.5 | fz 6 MHz, fr 0.6 MHz, RC delay 4.5 ns | 54.3 | 12.86 / 10.67 / 27.54 | none (spread 3.50 MHz) | 20.05 at typical | 7.54 MHz out | yes |
| one flip-flop, hysteresis 1 | fz 4 MHz, fr 0.6 MHz, RC delay 4.5 ns | 52.2 | 14.10 / 10.62 / 19.07 | none (spread 1.00 MHz) | 24.64 at fast | 1.38 MHz out | yes |
| falling-edge flip-flop first | fz 2.5 MHz, fr 0.6 MHz, RC delay 4.5 ns | 53.0 | 15.88 / 13.38 / 15.88 | 512 | 20.50 at fast | meets | yes |
| falling-edge flip-flop first, hysteresis 0.25 | fz 2.5 MHz, fr 0.6 MHz, RC delay 3.5 ns | 50.6 | 15.92 / 12.92 / 15.92 | 768 | 20.50 at fast | meets | yes |
| falling-edge flip-flop first, hysteresis 0.5 | fz 2 MHz, fr 0.6 MHz, RC delay 2.5 ns | 48.4 | 15.88 / 12.88 / 15.88 | 512 | 20.75 at fast | meets | yes |
| falling-edge flip-flop first, hysteresis 1 | fz 4.5 MHz, fr 0.6 MHz, RC delay 0.5 ns | 52.2 | 13.89 / 10.67 / 16.66 | none (spread 0.68 MHz) | 10.71 at slow | 1.33 MHz out | yes |
| two flip-flops | fz 2 MHz, fr 0.6 MHz, RC delay 1 ns | 50.9 | 15.75 / 15.50 / 15.75 | 256 | 32.00 at typical | meets | yes |
| two flip-flops, hysteresis 0.25 | fz 2.5 MHz, fr 0.6 MHz, RC delay 0 ns | 51.6 | 15.94 / 12.90 / 15.97 | 2000 | 21.86 at typical | meets | yes |
| two flip-flops, hysteresis 0.5 | fz 3.5 MHz, fr 0.6 MHz, RC delay 0.5 ns | 51.8 | 10.67 / 10.67 / 10.67 | none (spread 2.00 MHz) | 24.92, not caught | 1.33 MHz out | yes |
| two flip-flops, hysteresis 1 | fz 2 MHz, fr 0.6 MHz, RC delay 0 ns | 47.6 | 10.67 / 10.65 / 13.16 | none (spread 1.00 MHz) | 21.21 at fast | 1.35 MHz out | yes |
| one flip-flop, feedforward pole 2 ns | fz 2 MHz, fr 0.6 MHz, RC delay 7 ns | 51.7 | 16.00 / 12.92 / 15.92 | 768 | 21.17 at typical | meets | yes |
| one flip-flop, hysteresis 0.5, feedforward pole 2 ns | fz 2 MHz, fr 0.45 MHz, RC delay 7 ns | 47.0 | 13.38 / 10.62 / 15.88 | 512 | 22.12 at fast | 1.38 MHz out | yes |
| two flip-flops, feedforward pole 2 ns | fz 2 MHz, fr 0.6 MHz, RC delay 0 ns | 49.4 | 15.75 / 12.92 / 15.92 | 768 | 20.67 at typical | meets | yes |
| two flip-flops, hysteresis 0.5, feedforward pole 2 ns | fz 2.5 MHz, fr 0.6 MHz, RC delay 0 ns | 50.5 | 10.67 / 10.67 / 10.67 | none (spread 1.95 MHz) | 20.67, not caught | 1.33 MHz out | yes |
| one flip-flop, feedforward pole 5 ns | fz 2 MHz, fr 0.6 MHz, RC delay 4 ns | 49.1 | 15.88 / 13.00 / 15.88 | 512 | 32.00 at fast | meets | yes |
| one flip-flop, hysteresis 0.5, feedforward pole 5 ns | fz 7 MHz, fr 0.6 MHz, RC delay 1 ns | 53.0 | 11.61 / 10.67 / 18.03 | none (spread 1.50 MHz) | 11.52 at slow | 1.33 MHz out | yes |
| two flip-flops, feedforward pole 5 ns | fz 2.5 MHz, fr 0.6 MHz, RC delay 0 ns | 50.1 | 10.50 / 10.50 / 10.50 | 128 | 14.50, not caught | 1.50 MHz out | yes |
| two flip-flops, hysteresis 0.5, feedforward pole 5 ns | fz 3.5 MHz, fr 0.6 MHz, RC delay 0 ns | 50.0 | 8.00 / 8.00 / 10.24 | none (spread 0.50 MHz) | 10.67 at slow | 4.00 MHz out | yes |
| one flip-flop, comparator pole 1 ns | fz 2.5 MHz, fr 0.45 MHz, RC delay 7.5 ns | 51.0 | 16.06 / 11.11 / 20.89 | none (spread 3.00 MHz) | 22.27 at typical | 0.89 MHz out | yes |
| one flip-flop, hysteresis 0.5, comparator pole 1 ns | fz 4.5 MHz, fr 0.6 MHz, RC delay 5 ns | 53.3 | 13.23 / 10.67 / 18.45 | none (spread 1.00 MHz) | 24.62 at fast | 1.33 MHz out | yes |
| two flip-flops, comparator pole 1 ns | fz 2 MHz, fr 0.6 MHz, RC delay 0.5 ns | 50.7 | 15.92 / 13.00 / 15.92 | 768 | 21.08 at typical | meets | yes |
| two flip-flops, hysteresis 0.5, comparator pole 1 ns | fz 3 MHz, fr 0.6 MHz, RC delay 0 ns | 51.2 | 10.67 / 10.67 / 10.67 | none (spread 2.14 MHz) | 20.82 at fast | 1.33 MHz out | yes |
| one flip-flop, comparator pole 2 ns | fz 2 MHz, fr 0.45 MHz, RC delay 6.5 ns | 49.3 | 15.98 / 12.80 / 21.03 | 3000 | 21.38 at typical | 1.03 MHz out | yes |
| one flip-flop, hysteresis 0.5, comparator pole 2 ns | fz 3.5 MHz, fr 0.6 MHz, RC delay 4.5 ns | 51.3 | 13.08 / 10.67 / 18.90 | none (spread 2.00 MHz) | 23.85 at fast | 1.33 MHz out | yes |
| two flip-flops, comparator pole 2 ns | fz 3.5 MHz, fr 0.6 MHz, RC delay 0.5 ns | 52.2 | 10.67 / 10.67 / 10.67 | none (spread 1.50 MHz) | 19.56, not caught | 1.33 MHz out | yes |
| two flip-flops, hysteresis 0.5, comparator pole 2 ns | fz 4 MHz, fr 0.6 MHz, RC delay 1 ns | 49.2 | 8.00 / 8.00 / 10.05 | none (spread 1.00 MHz) | 10.67 at slow | 4.00 MHz out | yes |

Without the carrier condition the best stable point evaluated in full is one flip-flop, fz 9 MHz, fr 0.6 MHz, RC delay 1 ns, at 63.5 dB worst-corner SQNR; its carriers read 32.00 / 32.00 / 33.88 MHz.

## Linear check

The model's in-band noise at -20 dBFS at typical (16 records, carrier 15.60 MHz) is -66.3 dB, against -68.2 dB from Eq. (13) with the NTF of Eqs. (16) and (18).

## Corner factors

The crossings' RC and transistor factors were measured by `model/corner_probe.py` (an rppd and cap_cmim RC and an inverter chain at each case). Every passive time constant is multiplied by the RC factor, every transistor delay and pole by the transistor factor, and the hysteresis width, referred to the corner's own full scale, by the hysteresis factor (an overdrive at a constant-gm current, 1/(mu R), times 1.2 V/vdda). The input noise goes as sqrt(k T R) from 60 nV/sqrt(Hz) at typical.

| corner | RC | transistor | hysteresis | vdda, V | temperature, C | full scale, V | noise, nV/sqrt(Hz) |
|---|---|---|---|---|---|---|---|
| typical | 1 | 1 | 1 | 1.2 | 27 | 0.800 | 60.0 |
| slow | 1.21 | 1.55 | 1.512 | 1.08 | 125 | 0.720 | 73.2 |
| fast | 0.81 | 0.7 | 0.698 | 1.32 | -40 | 0.880 | 49.9 |
| slow_cold | 1.194 | 1.597 | 0.698 | 1.08 | -40 | 0.720 | 55.2 |
| fast_hot | 0.83 | 0.998 | 1.848 | 1.08 | 125 | 0.720 | 66.2 |
| slow_bcs | 0.83 | 1.55 | 1.848 | 1.08 | 125 | 0.720 | 66.2 |
| fast_wcs | 1.194 | 0.7 | 0.571 | 1.32 | -40 | 0.880 | 55.2 |
| slow_probe | 1.23 | 1.608 | 1.512 | 1.08 | 125 | 0.720 | 73.2 |
| fast_probe | 0.806 | 0.653 | 0.698 | 1.32 | -40 | 0.880 | 49.9 |
