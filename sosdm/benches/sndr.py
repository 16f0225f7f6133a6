#!/usr/bin/env python3
"""Post script of the sndr bench: SNDR, clock rate, OSR and supply current from the files the deck wrote."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import cic  # noqa: E402
import spectrum  # noqa: E402
import vcd  # noqa: E402

# full scale is 0.8 V peak differential at 1.2 V and follows the analog supply
FULL_SCALE_PER_VOLT = 0.8 / 1.2
BUS = [f"cic{bit}" for bit in range(cic.WIDTH - 1, -1, -1)]

# the bitstream's tone must lie this close to the level applied, in dB
LEVEL_TOLERANCE = 0.5

# input noise over the band, in V rms, under which no first integrator lies
NOISE_FLOOR = 1e-6

FORMATS = {"fs_mhz": ".6f", "osr": "d"}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the sign-off tool sets it for each run")
    return value


def columns(path, names):
    """The numbers of a wrdata file written with wr_vecnames, whose header must be `names`."""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read: {error}") from None
    if lines[0].split() != names:
        raise BenchError(f"{path}: the header is '{lines[0][:60]}', not '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}: line {number} is not {len(names)} finite numbers: '{line[:60]}'")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: holds fewer than two rows")
    return np.array(rows)


def mean_current(path, start, stop):
    """Mean current drawn from the supply between start and stop, by the trapezoid rule."""
    data = columns(path, ["time", "idd"])
    time, current = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path}: time runs backwards")
    if time[0] > start or time[-1] < stop:
        raise BenchError(f"{path}: covers {time[0]:.4g} to {time[-1]:.4g} s, not the record from {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    mean = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start)
    if mean <= 0:
        raise BenchError(f"{path}: the supply delivers no current ({mean:.4g} A) over the record")
    return mean


def record(folder):
    """Bits, their clock edges and the CIC words, as the deck's VCD holds them after reset release."""
    path = folder / "sndr.vcd"
    try:
        waves = vcd.read(path)
        edges, values = vcd.sample(waves, "clk_d", ["rst_n_d", "dout_d"])
        word_times, words = vcd.words(waves, "cic_valid", BUS)
    except ValueError as error:
        raise BenchError(str(error)) from None
    for name in ("rst_n_d", "dout_d"):
        same = sorted(set(edges) & set(waves[name].times))
        if same:
            raise BenchError(
                f"{path}: {name} changes at the same time as a rising edge of clk_d ({same[0]:.6g} s), "
                f"where the CIC takes the new value and this script the old one")
    running = [n for n, level in enumerate(values["rst_n_d"]) if level == "1"]
    if not running or running != list(range(running[0], len(edges))):
        raise BenchError(f"{path}: rst_n_d is not high from one clock edge to the end")
    bits = [values["dout_d"][n] for n in running]
    if any(bit not in ("0", "1") for bit in bits):
        first = next(n for n, bit in enumerate(bits) if bit not in ("0", "1"))
        raise BenchError(f"{path}: dout_d is '{bits[first]}' at clock edge {first} after reset release")
    return np.array(edges)[running], np.array([int(bit) for bit in bits]), np.array(word_times), words


def decimation(edges, word_times, words, bits):
    """Clock edges for each CIC word, checked against a Python CIC of the same bits."""
    expected = cic.decimate(list(bits))
    if len(words) != len(expected):
        raise BenchError(f"the CIC wrote {len(words)} words, the Python CIC {len(expected)} for the same {len(bits)} bits")
    differ = [n for n, (got, want) in enumerate(zip(words, expected)) if got != want]
    if differ:
        n = differ[0]
        raise BenchError(f"CIC word {n} is {words[n]}, the Python CIC gives {expected[n]}; {len(differ)} of {len(words)} words differ")
    if len(words) < 2:
        raise BenchError(f"the CIC wrote {len(words)} words, too few to give the OSR")
    counts = set(np.diff(np.searchsorted(edges, word_times)))
    if len(counts) != 1:
        raise BenchError(f"the CIC words are {sorted(counts)} clock edges apart, not one fixed decimation")
    return counts.pop()


def measure(folder, vdd, fin, dbfs, points, settle):
    """Figures of one run; writes the analysed bits to bitstream.txt beside the deck's files."""
    edges, bits, word_times, words = record(folder)
    osr = decimation(edges, word_times, words, bits)
    if len(bits) < settle + points:
        raise BenchError(
            f"{len(bits)} clock edges after reset release, fewer than the {settle} settling "
            f"and {points} record cycles")
    taken = slice(settle, settle + points)
    record_edges = edges[taken]
    np.savetxt(folder / "bitstream.txt", bits[taken], fmt="%d")
    record_bits = 2.0 * bits[taken] - 1
    fs = (points - 1) / (record_edges[-1] - record_edges[0])
    k = spectrum.tone_bin(fin, fs, points)
    quantisation = spectrum.analyse(record_bits, k, osr)
    if abs(quantisation["signal_dbfs"] - dbfs) > LEVEL_TOLERANCE:
        raise BenchError(
            f"the bitstream's tone is at {quantisation['signal_dbfs']:.2f} dBFS, "
            f"not within {LEVEL_TOLERANCE} dB of the {dbfs} dBFS applied")

    # input noise referred through the loop's measured gain at the tone
    noise = columns(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    edge = spectrum.band_edge(points, osr)
    input_volts = FULL_SCALE_PER_VOLT * vdd * 10 ** (dbfs / 20)
    gain = 10 ** (quantisation["signal_dbfs"] / 20) / input_volts
    input_noise = spectrum.device_noise(noise[:, 0], noise[:, 1], fs, points, 1.0, edge)
    _, harmonics, noise_bins = spectrum.bins(points, k, osr)
    summed = harmonics + noise_bins
    band_noise = math.sqrt(input_noise[summed].sum())
    if np.min(input_noise[summed]) <= 0 or band_noise < NOISE_FLOOR:
        raise BenchError(
            f"{folder / 'noise.txt'}: {band_noise * 1e6:.3g} uV rms over the band, "
            f"under {NOISE_FLOOR * 1e6:g} uV or zero somewhere, as no first integrator gives "
            "(a squared density from set sqrnoise reads like this)")
    figures = spectrum.analyse(record_bits, k, osr, input_noise * gain ** 2)

    current = mean_current(folder / "supply.txt", record_edges[0], record_edges[-1])
    return {
        "sndr_db": figures["sndr_db"],
        "snr_db": figures["snr_db"],
        "thd_db": figures["thd_db"],
        "bitstream_sndr_db": quantisation["sndr_db"],
        "signal_dbfs": quantisation["signal_dbfs"],
        "inoise_uv": band_noise * 1e6,
        "fs_mhz": fs / 1e6,
        "osr": osr,
        "ianalog_ua": current * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fin", type=float, required=True, help="the deck's tone frequency in Hz")
    parser.add_argument("--dbfs", type=float, required=True, help="the deck's tone level in dBFS of the corner's full scale")
    parser.add_argument("--points", type=int, default=4096, help="record length in clock cycles")
    parser.add_argument("--settle", type=int, default=128, help="cycles after reset release before the record")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
        figures = measure(folder, vdd, args.fin, args.dbfs, args.points, args.settle)
    except (BenchError, spectrum.SpectrumError) as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.3f')}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
