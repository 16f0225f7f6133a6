# Loop sizing

Written by `model/loop_sweep.py` (`make loop`) from its screen on 233b31e, full evaluation on 233b31e and report on c65552b. Edit the generator, not this page.

## The chosen loop

The chosen structure is: one flip-flop; at fz 2 MHz, fr 0.6 MHz, RC delay 9.5 ns. It meets the carrier condition, catches the halved-delay fault and stays stable at 0.7 of full scale at the three corners. Its worst-corner SQNR at -6 dBFS (5th percentile of 40 records) is 52.8 dB against the 60.4 dB that the `sndr` row needs from the bitstream at slow.

Carrier figures are the `carrier` bench's (reset, 0 and +-0.5 mV, input noise, 200 cycles settled, 3000 measured), over 20 noise seeds and both comparator states at reset release. The figure column is the one farthest from 16 MHz, the range column spans all 40.

| corner | carrier figure, MHz | range, MHz | halved copy, MHz | halved range, MHz | SQNR 5th percentile, dB | SQNR mean, dB | stable at 0.7 |
|---|---|---|---|---|---|---|---|
| typical | 15.98 | 15.98 to 16.00 | 32.00 | 30.34 to 32.00 | 54.4 | 56.8 | yes |
| slow | 12.84 | 12.84 to 13.03 | 20.82 | 15.98 to 20.82 | 52.8 | 54.6 | yes |
| fast | 16.36 | 15.98 to 16.36 | 32.00 | 32.00 to 32.00 | 55.5 | 57.7 | yes |
| slow_cold | 11.48 | 11.48 to 12.95 | 20.80 | 15.98 to 20.80 | 51.9 | 54.8 | yes |
| fast_hot | 15.98 | 15.98 to 16.02 | 32.00 | 31.96 to 32.00 | 55.5 | 57.6 | yes |
| slow_bcs | 15.96 | 15.96 to 16.02 | 31.64 | 21.38 to 31.64 | 55.6 | 57.7 | yes |
| fast_wcs | 15.98 | 15.98 to 16.00 | 32.00 | 31.94 to 32.00 | 52.9 | 54.7 | yes |
| slow_probe | 12.22 | 12.22 to 12.95 | 20.33 | 15.98 to 20.33 | 51.6 | 54.1 | yes |
| fast_probe | 20.89 | 16.02 to 20.89 | 32.00 | 32.00 to 32.00 | 56.0 | 58.1 | yes |

The `halved_delay` fault halves the RC element's resistor (Rdelay to 34.26 kOhm) and leaves the flip-flops as they are.

Timing margin: the same figures with the loop's timing moved, each cell the carrier range and then the halved copy's range over 20 seeds and both states, in MHz.

| change | typical | slow | fast |
|---|---|---|---|
| transistor delays x0.8 | 15.98 to 16.02; 31.98 to 32.00 | 12.95 to 14.89; 21.10 to 24.26 | 16.77 to 21.03; 32.00 to 32.00 |
| transistor delays x1.25 | 15.98 to 16.00; 21.53 to 32.00 | 10.67 to 12.82; 15.98 to 16.02 | 15.98 to 16.02; 32.00 to 32.00 |
| comparator pole x2.5 (0.5 ns) | 16.00 to 16.00; 23.57 to 32.00 | 10.67 to 12.91; 15.98 to 16.04 | 15.98 to 16.02; 32.00 to 32.00 |

## Component values

Values are per side of the differential circuit. C1 and C2 keep each integrator within 0.5 V differential at 0.7 of each corner's own full scale, at the largest peak of the three corners. The summing resistors into about 20 fF of comparator input make the model's comparator pole of 0.2 ns, and OTA1 drives Rsum1 beside R2.

| part | value | note |
|---|---|---|
| Rin | 40.0 kOhm | input resistor, sets the noise |
| Rdac | 60.0 kOhm | 1.5 Rin, full scale 0.8 V at 1.2 V |
| C1 | 1.209 pF | INT1 |
| R2 | 40.0 kOhm | INT1 to INT2 |
| C2 | 1.185 pF | INT2 |
| Rr | 1.228 MOhm | resonator, fr 0.6 MHz |
| Rsum1 | 14.9 kOhm | INT1 to the comparator |
| Rsum2 | 25.1 kOhm | INT2 to the comparator, zero at 2 MHz |
| Rdelay | 68.53 kOhm | RC element, 9.5 ns to half swing |
| Cdelay | 200 fF | RC element |
| flip-flops | 1 | clock edges: rising |

OTA1's offset reaches the input multiplied by 1 + Rin/Rdac + Rin/Rr = 1.699. The model's transistor delays at typical are: OTA1 pole 0.5 ns, comparator 0.8 ns, crossing detector 0.2 ns, clock to DAC 0.2 ns. The circuit issues must hold these or run the sizing again with their measured values.

The first-order relations at typical give d_t = 15.31 ns, C = 0.383 of full scale at the comparator (for tau = tau1), f0 = 16.33 MHz and G_u = 2.61. f0 takes the RC element as settled; the sampled loop's carrier is set by the orbits below.

## Orbits

An orbit of half period N clocks exists when its lag L(N), from the comparator's toggle to the next DAC edge, lies in the window [d, d + Ts) that the delays after the comparator allow. `held` is the set of N that the sampled model keeps for 600 cycles from an exact start in either polarity, without noise. The last column is the range of bench figures started on each admissible orbit (20 seeds, both polarities).

| corner | admissible N | held N | L(N) in its window, ns | figure from each orbit, MHz |
|---|---|---|---|---|
| typical | [3, 4, 5] | [3, 4, 5] | 3: 10.16 in [8.42, 16.23), 4: 13.41 in [9.37, 17.18), 5: 16.47 in [9.93, 17.74) | N 3: 18.77 to 21.33, N 4: 15.98 to 15.98, N 5: 12.78 to 15.64 |
| slow | [3, 4, 5, 6] | [3, 4, 5, 6] | 3: 9.93 in [9.74, 17.56), 4: 13.28 in [11.01, 18.82), 5: 16.49 in [11.85, 19.66), 6: 19.54 in [12.40, 20.21) | N 3: 12.78 to 12.80, N 4: 12.54 to 14.31, N 5: 12.78 to 12.78, N 6: 12.46 to 13.01 |
| fast | [2, 3, 4] | [2, 3, 4] | 2: 6.85 in [6.10, 13.92), 3: 10.17 in [7.27, 15.08), 4: 13.27 in [7.89, 15.70) | N 2: 17.81 to 31.98, N 3: 21.33 to 21.33, N 4: 15.98 to 15.98 |
| slow_cold | [3, 4, 5, 6] | [3, 4, 5, 6] | 3: 9.88 in [9.76, 17.57), 4: 13.23 in [11.00, 18.81), 5: 16.43 in [11.82, 19.63), 6: 19.47 in [12.35, 20.16) | N 3: 12.78 to 12.80, N 4: 12.97 to 14.91, N 5: 12.78 to 12.78, N 6: 10.67 to 12.97 |
| fast_hot | [2, 3, 4, 5] | [2, 3, 4, 5] | 2: 6.66 in [6.52, 14.33), 3: 9.99 in [7.72, 15.53), 4: 13.11 in [8.38, 16.19), 5: 16.01 in [8.72, 16.53) | N 2: 16.00 to 16.34, N 3: 21.33 to 21.33, N 4: 15.98 to 15.98, N 5: 14.76 to 21.33 |
| slow_bcs | [3, 4, 5] | [3, 4, 5] | 3: 9.61 in [8.38, 16.19), 4: 12.72 in [9.04, 16.85), 5: 15.62 in [9.38, 17.20) | N 3: 14.06 to 21.33, N 4: 15.98 to 15.98, N 5: 12.78 to 14.89 |
| fast_wcs | [2, 3, 4, 5] | [2, 3, 4, 5] | 2: 7.00 in [6.85, 14.67), 3: 10.51 in [8.68, 16.49), 4: 13.86 in [9.92, 17.73), 5: 17.06 in [10.74, 18.56) | N 2: 16.00 to 16.32, N 3: 17.24 to 21.33, N 4: 15.98 to 15.98, N 5: 12.78 to 16.58 |
| slow_probe | [3, 4, 5, 6] | [3, 4, 5, 6] | 3: 9.90 in [9.87, 17.68), 4: 13.26 in [11.16, 18.97), 5: 16.48 in [12.03, 19.84), 6: 19.55 in [12.60, 20.41) | N 3: 12.78 to 12.80, N 4: 12.91 to 14.21, N 5: 12.78 to 12.78, N 6: 11.24 to 12.95 |
| fast_probe | [2, 3, 4] | [2, 3, 4] | 2: 6.88 in [6.04, 13.85), 3: 10.20 in [7.19, 15.00), 4: 13.29 in [7.81, 15.62) | N 2: 17.83 to 31.98, N 3: 21.33 to 21.33, N 4: 15.98 to 15.98 |

The bench starts from reset, so an orbit outside the window that the loop can hold is not seen by the `carrier` row, but a part that has been in use can sit in it.

## Carrier measurement length

The scatter is the largest spread of the bench figure over 20 noise seeds at any of the three corners and either comparator state. The bench uses the shortest length under 0.5 MHz. Note that one DAC edge moves the figure by fs/(2 length), 0.125 MHz at 512 cycles, and that a loop which moves between two orbits scatters more over longer runs.

| cycles measured | scatter, MHz |
|---|---|
| 128 | 1.500 |
| 256 | 1.000 |
| 512 | 1.000 |
| 768 | 0.917 |
| 1000 | 0.896 |
| 1500 | 0.725 |
| 2000 | 0.576 |
| 3000 | 0.384 |

Chosen: 3000 cycles after 200 settled, 3200 a run. Measured over 3000 cycles instead, the figures span 15.98 to 16.00 MHz at typical, 12.84 to 13.03 MHz at slow, 15.98 to 16.36 MHz at fast.

## Margin

Mean carriers over the same length from 300 states that the loop reaches in use (reset, a DC input within 1 % of full scale and noise, 64 to 1087 cycles), and from reset over DC inputs of 1e-5 to 1e-2 of full scale in both signs, all with input noise. They are a design margin, not a row.

| corner | from reached states, MHz | over DC inputs, MHz |
|---|---|---|
| typical | 12.76 to 21.31 | 15.77 to 17.41 |
| slow | 10.67 to 16.00 | 12.93 to 16.00 |
| fast | 15.98 to 21.33 | 16.00 to 21.12 |
| slow_cold | 12.57 to 16.00 | 12.95 to 16.00 |
| fast_hot | 15.98 to 21.33 | 16.00 to 18.67 |
| slow_bcs | 12.80 to 21.03 | 15.38 to 16.15 |
| fast_wcs | 12.59 to 21.33 | 15.98 to 16.70 |
| slow_probe | 10.65 to 16.00 | 11.22 to 16.00 |
| fast_probe | 15.98 to 21.33 | 15.98 to 20.25 |

## Trade between SQNR and the carrier window

The sweep screened 20496 points (36 structures, fz 2 to 9 MHz, fr 0.45, 0.6 MHz, RC delay 0 to 10 ns) with 4 seeds, 800 cycles and 8 SQNR records a corner, and evaluated 504 of them in full. Each row is the best point of one structure by the rule, or its point nearest the window. Carrier figures are listed typical, slow, fast; the halved copy's figure is the one nearest the window at the corner where it lies outside, or its farthest where none does.

| structure | point | worst SQNR, dB | carrier, MHz | bench length | halved copy, MHz | rule | stable |
|---|---|---|---|---|---|---|---|
| one flip-flop | fz 2 MHz, fr 0.6 MHz, RC delay 9.5 ns | 52.8 | 15.98 / 12.84 / 16.36 | 3000 | 30.34 at typical | meets | yes |
| one flip-flop, hysteresis 0.25 | fz 4.5 MHz, fr 0.6 MHz, RC delay 7.5 ns | 53.0 | 10.67 / 10.67 / 19.16 | none (spread 2.50 MHz) | 25.34 at fast | 1.33 MHz out | yes |
| one flip-flop, hysteresis 0.5 | fz 6 MHz, fr 0.6 MHz, RC delay 4.5 ns | 52.9 | 10.67 / 10.67 / 24.00 | none (spread 4.00 MHz) | 26.97 at fast | 4.00 MHz out | yes |
| one flip-flop, hysteresis 1 | fz 2 MHz, fr 0.45 MHz, RC delay 5.5 ns | 46.3 | 15.94 / 10.67 / 21.08 | none (spread 0.58 MHz) | 32.00 at fast | 1.33 MHz out | yes |
| falling-edge flip-flop first | fz 2.5 MHz, fr 0.6 MHz, RC delay 4.5 ns | 51.9 | 15.92 / 13.00 / 15.92 | 768 | 20.50 at fast | meets | yes |
| falling-edge flip-flop first, hysteresis 0.25 | fz 2.5 MHz, fr 0.6 MHz, RC delay 3 ns | 51.7 | 15.94 / 12.99 / 15.94 | 1000 | 20.74 at fast | meets | yes |
| falling-edge flip-flop first, hysteresis 0.5 | fz 2.5 MHz, fr 0.6 MHz, RC delay 2 ns | 49.5 | 15.98 / 12.42 / 16.36 | 3000 | 21.12 at fast | meets | yes |
| falling-edge flip-flop first, hysteresis 1 | fz 4 MHz, fr 0.6 MHz, RC delay 0.5 ns | 51.7 | 13.74 / 10.67 / 16.15 | none (spread 0.98 MHz) | 10.71 at slow | 1.33 MHz out | yes |
| two flip-flops | fz 2 MHz, fr 0.6 MHz, RC delay 1.5 ns | 51.4 | 15.92 / 13.00 / 15.92 | 768 | 20.92 at typical | meets | yes |
| two flip-flops, hysteresis 0.25 | fz 2.5 MHz, fr 0.6 MHz, RC delay 0 ns | 50.8 | 15.50 / 12.92 / 15.92 | 768 | 21.33 at typical | meets | yes |
| two flip-flops, hysteresis 0.5 | fz 4 MHz, fr 0.6 MHz, RC delay 0 ns | 53.0 | 10.67 / 10.67 / 10.67 | none (spread 1.62 MHz) | 21.06, not caught | 1.33 MHz out | yes |
| two flip-flops, hysteresis 1 | fz 2 MHz, fr 0.6 MHz, RC delay 0 ns | 47.6 | 10.67 / 10.50 / 12.99 | none (spread 1.50 MHz) | 21.16 at fast | 1.50 MHz out | yes |
| one flip-flop, feedforward pole 2 ns | fz 2 MHz, fr 0.6 MHz, RC delay 6.5 ns | 52.1 | 15.92 / 12.92 / 15.92 | 768 | 21.17 at typical | meets | yes |
| one flip-flop, hysteresis 0.5, feedforward pole 2 ns | fz 2.5 MHz, fr 0.45 MHz, RC delay 3.5 ns | 48.5 | 16.02 / 12.84 / 22.02 | none (spread 0.87 MHz) | 20.76 at typical | 2.02 MHz out | yes |
| falling-edge flip-flop first, feedforward pole 2 ns | fz 2 MHz, fr 0.45 MHz, RC delay 2 ns | 48.9 | 15.98 / 14.25 / 15.98 | none (spread 0.50 MHz) | 20.97 at fast | inside, but the figure does not settle | yes |
| falling-edge flip-flop first, hysteresis 0.5, feedforward pole 2 ns | fz 5.5 MHz, fr 0.6 MHz, RC delay 0.5 ns | 53.0 | 10.67 / 10.65 / 10.67 | none (spread 1.00 MHz) | 10.77 at slow | 1.35 MHz out | yes |
| two flip-flops, feedforward pole 2 ns | fz 2 MHz, fr 0.6 MHz, RC delay 0 ns | 48.1 | 13.14 / 12.82 / 15.98 | none (spread 1.00 MHz) | 21.03 at typical | inside, but the figure does not settle | yes |
| two flip-flops, hysteresis 0.5, feedforward pole 2 ns | fz 3.5 MHz, fr 0.6 MHz, RC delay 0.5 ns | 49.0 | 10.67 / 8.00 / 10.67 | none (spread 1.38 MHz) | 11.90 at slow | 4.00 MHz out | yes |
| one flip-flop, feedforward pole 5 ns | fz 2.5 MHz, fr 0.6 MHz, RC delay 3.5 ns | 51.2 | 15.92 / 12.92 / 15.92 | 768 | 30.75 at fast | meets | yes |
| one flip-flop, hysteresis 0.5, feedforward pole 5 ns | fz 5.5 MHz, fr 0.6 MHz, RC delay 1 ns | 53.8 | 14.46 / 10.67 / 18.13 | none (spread 0.79 MHz) | 11.99 at slow | 1.33 MHz out | yes |
| falling-edge flip-flop first, feedforward pole 5 ns | fz 5 MHz, fr 0.6 MHz, RC delay 1 ns | 52.6 | 10.67 / 10.58 / 10.97 | none (spread 1.62 MHz) | 10.75 at slow | 1.42 MHz out | yes |
| falling-edge flip-flop first, hysteresis 0.5, feedforward pole 5 ns | fz 2 MHz, fr 0.6 MHz, RC delay 0.5 ns | 48.0 | 11.11 / 10.67 / 15.98 | none (spread 1.71 MHz) | 10.67 at slow | 1.33 MHz out | yes |
| two flip-flops, feedforward pole 5 ns | fz 2 MHz, fr 0.6 MHz, RC delay 0 ns | 48.3 | 10.67 / 10.67 / 10.67 | none (spread 0.92 MHz) | 12.93, not caught | 1.33 MHz out | yes |
| two flip-flops, hysteresis 0.5, feedforward pole 5 ns | fz 3.5 MHz, fr 0.6 MHz, RC delay 0 ns | 48.9 | 8.00 / 8.00 / 10.07 | none (spread 1.25 MHz) | 10.67 at slow | 4.00 MHz out | yes |
| one flip-flop, comparator pole 1 ns | fz 2.5 MHz, fr 0.45 MHz, RC delay 7.5 ns | 51.0 | 16.06 / 11.11 / 20.89 | none (spread 3.00 MHz) | 22.27 at typical | 0.89 MHz out | yes |
| one flip-flop, hysteresis 0.5, comparator pole 1 ns | fz 4.5 MHz, fr 0.6 MHz, RC delay 5 ns | 53.3 | 13.23 / 10.67 / 18.45 | none (spread 1.00 MHz) | 24.62 at fast | 1.33 MHz out | yes |
| falling-edge flip-flop first, comparator pole 1 ns | fz 2.5 MHz, fr 0.6 MHz, RC delay 3.5 ns | 51.5 | 15.94 / 12.93 / 15.94 | 1000 | 20.42 at fast | meets | yes |
| falling-edge flip-flop first, hysteresis 0.5, comparator pole 1 ns | fz 5.5 MHz, fr 0.6 MHz, RC delay 0.5 ns | 54.0 | 10.67 / 10.67 / 13.93 | none (spread 3.33 MHz) | 11.80 at slow | 1.33 MHz out | yes |
| two flip-flops, comparator pole 1 ns | fz 2 MHz, fr 0.6 MHz, RC delay 0.5 ns | 50.7 | 15.92 / 13.00 / 15.92 | 768 | 21.08 at typical | meets | yes |
| two flip-flops, hysteresis 0.5, comparator pole 1 ns | fz 3 MHz, fr 0.6 MHz, RC delay 0 ns | 51.2 | 10.67 / 10.67 / 10.67 | none (spread 2.14 MHz) | 20.82 at fast | 1.33 MHz out | yes |
| one flip-flop, comparator pole 2 ns | fz 2 MHz, fr 0.45 MHz, RC delay 6.5 ns | 49.3 | 15.98 / 12.80 / 21.03 | 3000 | 21.38 at typical | 1.03 MHz out | yes |
| one flip-flop, hysteresis 0.5, comparator pole 2 ns | fz 3.5 MHz, fr 0.6 MHz, RC delay 4.5 ns | 51.3 | 13.08 / 10.67 / 18.90 | none (spread 2.00 MHz) | 23.85 at fast | 1.33 MHz out | yes |
| falling-edge flip-flop first, comparator pole 2 ns | fz 2 MHz, fr 0.6 MHz, RC delay 2.5 ns | 50.5 | 15.92 / 13.00 / 15.92 | 768 | 20.42 at fast | meets | yes |
| falling-edge flip-flop first, hysteresis 0.5, comparator pole 2 ns | fz 4 MHz, fr 0.6 MHz, RC delay 1 ns | 52.8 | 10.67 / 10.67 / 18.65 | none (spread 2.83 MHz) | 10.71 at slow | 1.33 MHz out | yes |
| two flip-flops, comparator pole 2 ns | fz 3.5 MHz, fr 0.6 MHz, RC delay 0.5 ns | 52.2 | 10.67 / 10.67 / 10.67 | none (spread 1.50 MHz) | 19.56, not caught | 1.33 MHz out | yes |
| two flip-flops, hysteresis 0.5, comparator pole 2 ns | fz 4 MHz, fr 0.6 MHz, RC delay 1 ns | 49.2 | 8.00 / 8.00 / 10.05 | none (spread 1.00 MHz) | 10.67 at slow | 4.00 MHz out | yes |

Without the carrier condition the best stable point evaluated in full is one flip-flop, fz 9 MHz, fr 0.6 MHz, RC delay 1 ns, at 63.3 dB worst-corner SQNR; its carriers read 32.00 / 31.02 / 32.58 MHz.

## Linear check

The model's in-band noise at -20 dBFS at typical (16 records, carrier 16.26 MHz) is -67.0 dB, against -66.6 dB from Eq. (13) with the NTF of Eqs. (16) and (18).

## Corner factors

The three corners take the factors that the loop rule gives (RC 1.21 and 0.81, transistors 1.55 and 0.70). The crossings' RC and transistor factors were measured by `model/corner_probe.py` (an rppd and cap_cmim RC and an inverter chain at each case). Every passive time constant is multiplied by the RC factor, every transistor delay and pole by the transistor factor, and the hysteresis width, referred to the corner's own full scale, by the hysteresis factor (an overdrive at a constant-gm current, 1/(mu R), times 1.2 V/vdda). The input noise goes as sqrt(k T R) from 60 nV/sqrt(Hz) at typical.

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
