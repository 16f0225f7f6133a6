# SNDR measurement and the CIC decimator

The modulator's `sndr` row is read from its bitstream. The deck records the
flip-flop output at every clock edge, runs it through a CIC decimator written
in Verilog inside ngspice (`d_cosim` with Verilator), and writes the supply
current and the input-referred noise of the first integrator beside it. A
post script (`sosdm/benches/sndr.py`) turns these files into `sndr_db`,
`fs_mhz`, `osr` and `ianalog_ua`. The spectrum itself is computed by
`model/spectrum.py`, which the sizing and the jitter study use as well.

## Spectrum

The record is the bitstream as +1 and -1 after its settling cycles. We remove
its mean, apply a periodic Hann window and take the one-sided power of each
bin, scaled by N times the window's power. With that scaling a sine of
amplitude A sums to A²/2 over its three bins, and white noise of variance s²
gives 2 s²/N in every bin, so device noise of density S (V²/Hz) adds
S fs/N / FS² to a bin, where FS is the full scale.

The band is bins 0 to N/(2 OSR), both ends included. Bins 0 to 2 hold the
mean and its window leakage and are left out. The signal is bins k - 1 to
k + 1. Every harmonic of k whose lowest bin lies in the band counts as
distortion over its three bins (cut at the band edge). All other band bins
are noise.

| figure | definition |
|---|---|
| `sndr_db` | signal over noise plus distortion plus the added device noise |
| `snr_db` | signal over noise plus the added device noise |
| `thd_db` | distortion over signal |
| `bitstream_sndr_db` | `sndr_db` without the device noise, the loop's own figure |

For the `sndr` bench's tone at bin 9 of 4096 (281.25 kHz at 128 MHz) the band
ends at bin 32 (1 MHz). The SNDR sums 27 bins, 21 of noise and the harmonics
at 17 to 19 and 26 to 28. The `jitter` bench's tone is bin 5 of 2048, whose
third harmonic fills bins 14 to 16 up to the band edge.

The analysis refuses a record it cannot measure:

| refused | reason |
|---|---|
| k = fin N/fs more than 0.0001 from an odd whole number | a leaking tone would read as noise (0.001 bin off leaks only 74 dB under the tone, 0.0001 bin 94 dB) |
| k under 5 | bin 2 would cut the signal's bins |
| 3k + 1 above N/(2 OSR) | the third harmonic would leave the band |
| N/(2 OSR) not a whole number | the band edge would fall between bins |
| a bitstream file with a line other than 0 or 1, or none | the file is not a clean bitstream |
| added noise that does not cover bins 3 to N/(2 OSR) | part of the band would go without device noise |

k is computed from the clock rate measured in the deck, not from the deck's
own parameters, so a wrong clock or tone fails as well.

## CIC decimator

`sosdm/rtl/cic.v` is a third-order CIC (three integrators at fs, three combs
at fs/64, differential delay 1).

| parameter | value | reason |
|---|---|---|
| order | 3 | one more than the modulator's order, the usual choice, so that the sinc³ nulls at multiples of 2 MHz remove the shaped noise that would fold onto the low band |
| decimation R | 64 | the words come at 2 MHz, the Nyquist rate of the 1 MHz band, so the clock count per word is the OSR |
| register width | 19 bits | 1 + 3 log2 64: the output spans 0 to 2^18 for a 0/1 input, and every register wraps |
| reset | synchronous, active low | rst_n is low from time 0, so an asynchronous reset edge would never be seen |

| port | direction | function |
|---|---|---|
| `clk` | input | the modulator's clock |
| `rst_n` | input | low clears every register |
| `din` | input | the bitstream, 1 for positive feedback |
| `valid` | output | high for one clock with each new word |
| `word[18:0]` | output | the decimated word, unsigned |

The ngspice shim orders a model's ports as Verilator's generated header does,
with one-byte ports ahead of wider ones, so `valid` is declared before `word`
and the deck lists `cic_valid` first. `make build/cic/cic.so` builds the
shared library with `ngspice vlnggen`. `model/cic.py` holds the same register
updates in Python, and the post script requires every word of the run to
equal it.

The words are a view of the decimator, not the measurement. At 2 MHz the
band edge lies 11.8 dB down the sinc³ droop and noise folded from above 1 MHz
fills it, so the words of an ideal MOD2 read about 75 dB over their band where
its bitstream reads 70 dB. The SNDR is therefore taken from the bitstream.

## Files of the sndr bench

The deck writes these into its run folder, which the post script finds in
`$SIGNOFF_DIR`.

| file | written by | contents |
|---|---|---|
| `sndr.vcd` | `eprvcd` | digital nodes `clk_d`, `rst_n_d`, `dout_d`, `cic_valid` and `cic18` to `cic0` |
| `supply.txt` | `wrdata` | time and the current of the analog supply source |
| `noise.txt` | `wrdata` | frequency and `inoise_spectrum` of the first integrator's noise analysis, referred to the differential input |

The post script is called with the deck's tone frequency and level
(`--fin 281250 --dbfs -6`). It takes the bit just before each rising clock
edge with `rst_n_d` high, drops the settling cycles (128 by default), writes
the next N (4096 by default) to `bitstream.txt` beside the deck's files and
analyses them. The input noise is referred to the bitstream through the
loop's own gain at the tone, the bitstream's tone amplitude over the input
amplitude in volts (the level applied times 0.8 V times vdd/1.2 V), so a full
scale that differs a little from its nominal value does not scale the noise
wrongly. It prints:

| figure | how |
|---|---|
| `sndr_db` | the spectrum above, with the noise density added |
| `snr_db`, `thd_db`, `bitstream_sndr_db` | as in the table of the spectrum |
| `signal_dbfs` | the tone's level in the bitstream |
| `inoise_uv` | the input noise over the bins that the SNDR sums, in uV rms |
| `fs_mhz` | (N - 1) over the time from the record's first to its last rising edge |
| `osr` | clock edges between successive CIC words |
| `ianalog_ua` | mean current from the supply from the record's first to its last rising edge, trapezoid rule |

It fails, and prints no figure, in these cases:

- a file is missing, its header is not the one above, or it holds a line it cannot read;
- a bit is neither 0 nor 1, or `dout_d` or `rst_n_d` changes at the same time stamp as a rising clock edge (the CIC would take the new value and the script the old one);
- reset is asserted again after its release, or the record is shorter than the settling and record cycles;
- a CIC word differs from the Python CIC, or the words are not evenly spaced;
- the tone lies more than 0.5 dB from the level applied;
- the noise density is zero anywhere in the band or under 1 uV rms over it, as no first integrator gives (a density squared by `set sqrnoise` reads like this);
- the supply file does not cover the record, or the supply delivers no current over it.

`fs_mhz` and `osr` measure the bench's clock source and the RTL's counter, so
those rows can fail only through an error in the bench or the RTL. A spur or
idle tone just above the band edge leaks into the last bins through the Hann
window (a -40 dBFS tone at bin 33.5 of 4096 alone limits the SNDR to about
51 dB), which errs on the safe side.

## Hand checks

Each figure that the post script prints is compared with a hand value in the
tests (`tests/cases/test_spectrum.py`, `test_cic.py`, `test_sndr_post.py`).

| check | hand value | measured |
|---|---|---|
| sine of -6 dBFS with white noise, 2^18 points at OSR 4 | SNR from s² 2/N over 32670 noise bins | within 0.2 dB |
| the same with 3 mV or 0.3 of full scale of DC | unchanged SNDR | within 1e-6 dB |
| a tone at bin 16 of 2048, the band edge | 54.77 dB (bins 15 and 16 counted) | within 0.01 dB |
| MOD2 at -20 dBFS, bin 37 of 16384, mean of four phases (the case of `test_mod2_bitstream_lies_near_its_linear_prediction`) | 59.09 dB from its linear model | 58.35 dB |
| stand-alone deck: SNDR with 560 kOhm of input noise at 1.2 V and at 1.08 V, and with a loop gain 0.4 dB high | from the record's own spectrum plus 4 k T R over 27 bins, referred through the input amplitude | within 0.01 dB |
| stand-alone deck: analysed bits | the stimulus bits 128 to 4223 | equal |
| stand-alone deck: supply current | 100 uA times the share of zeros | within 0.1 % |
| stand-alone deck: clock and OSR | 128 MHz and 64 | exactly |
| CIC words through `d_cosim` | `model/cic.py` on the same bits | equal, 66 of 66 |

A one-bit MOD2 at -6 dBFS reads about 3 dB under its linear model, because
the quantiser's effective gain falls at large inputs, so the model is
compared at -20 dBFS. On the committed fixture `python3 model/mod2.py`
prints 70.11 dB, against 72.83 dB from the linear model.

`make cic` and the post script with `--fin 281250 --dbfs -6` on commit
054b1e9 gave `sndr_db = 67.100`, `bitstream_sndr_db = 70.109`,
`signal_dbfs = -5.999`, `inoise_uv = 88.500`, `fs_mhz = 128.000000`,
`osr = 64` and `ianalog_ua = 50.012` from the fixture. The 560 kOhm resistor
adds about as much noise as the bitstream holds (4 k T R alone gives
70.11 dB).

A planted bug (`tests/faults/cic_short_word.patch`, every register one bit
short) is built into a copy and must make the words differ. The MOD2 fixture
at -6 dBFS never reaches a word of 2^18, so the short registers give the
same 66 words on it. The fault test therefore feeds runs of ones, zeros and
alternating bits, whose words are 2^18, 0 and 2^17.
