#!/usr/bin/env python3
"""SNDR, SNR and harmonic distortion of a bitstream over its signal band."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# how far fin N/fs may lie from a whole bin; 1e-4 leaks 94 dB under the tone, 1e-3 only 74 dB
BIN_TOLERANCE = 1e-4
LOWEST_BIN = 5


class SpectrumError(Exception):
    pass


def tone_bin(fin, fs, points):
    """k = fin N/fs, which must be an odd whole number of at least 5."""
    if not (fin > 0 and fs > 0 and points > 0):
        raise SpectrumError(f"tone {fin} Hz, clock {fs} Hz and {points} points must all be positive")
    k = fin * points / fs
    whole = round(k)
    if abs(k - whole) > BIN_TOLERANCE or whole % 2 == 0:
        raise SpectrumError(
            f"the tone is not coherent: fin N/fs = {k:.6f} is not an odd whole number "
            f"(fin {fin} Hz, fs {fs} Hz, N {points})")
    if whole < LOWEST_BIN:
        raise SpectrumError(f"the tone at bin {whole} is under bin {LOWEST_BIN}, so bin 2 would cut its signal bins")
    return whole


def band_edge(points, osr):
    """The last bin of the band fs/(2 OSR), counted in band."""
    if osr < 1 or points % (2 * osr):
        raise SpectrumError(f"the band fs/(2 OSR) of OSR {osr} is not a whole bin of a {points}-point record")
    return points // (2 * osr)


def bins(points, k, osr):
    """The band's signal, harmonic and noise bins for a tone at bin k."""
    edge = band_edge(points, osr)
    if 3 * k + 1 > edge:
        raise SpectrumError(
            f"a {points}-point record is too short for a tone at bin {k} with OSR {osr}: "
            f"the third harmonic's bins {3 * k - 1} to {3 * k + 1} leave the band, which ends at bin {edge}")
    band = set(range(3, edge + 1))
    signal = {k - 1, k, k + 1}
    harmonics = set()
    order = 2
    while order * k - 1 <= edge:
        harmonics |= {order * k - 1, order * k, order * k + 1} & band
        order += 1
    noise = band - signal - harmonics
    return sorted(signal), sorted(harmonics), sorted(noise)


def power_spectrum(record):
    """One-sided power per bin, Hann window, mean removed.

    Scaled by N times the window's power, so that a sine of amplitude A sums
    to A^2/2 over its three bins and white noise of variance s^2 gives
    2 s^2/N a bin.
    """
    x = np.asarray(record, dtype=float)
    x = x - x.mean()
    points = len(x)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft(x * window)) ** 2
    return 2 * spectrum / (points * np.sum(window ** 2))


def analyse(record, k, osr, added=None):
    """Figures of a record with its tone at bin k.

    `added` is an extra noise power for each bin of the record (device noise
    that the record does not hold). It counts as noise in every bin that the
    SNDR sums.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) == 0 or not np.all(np.isfinite(record)):
        raise SpectrumError("the record is empty or holds a value that is not a finite number")
    signal, harmonics, noise = bins(len(record), k, osr)
    power = power_spectrum(record)
    ps = power[signal].sum()
    pd = power[harmonics].sum()
    pn = power[noise].sum()
    if added is not None:
        added = np.asarray(added, dtype=float)
        if added.shape != power.shape or np.any(added < 0) or not np.all(np.isfinite(added)):
            raise SpectrumError(f"the added noise needs one power of at least 0 for each of the {len(power)} bins")
        pn += added[harmonics].sum() + added[noise].sum()
    if ps <= 0:
        raise SpectrumError(f"the record holds no tone at bin {k}")
    figures = {
        "sndr_db": 10 * math.log10(ps / (pn + pd)) if pn + pd > 0 else math.inf,
        "snr_db": 10 * math.log10(ps / pn) if pn > 0 else math.inf,
        "thd_db": 10 * math.log10(pd / ps) if pd > 0 else -math.inf,
        "signal_dbfs": 10 * math.log10(2 * ps),
    }
    return figures


def device_noise(frequencies, density, fs, points, full_scale, last_bin):
    """Power in each bin of an input-referred noise density (V/sqrt(Hz)).

    In the units of a bitstream of +-1 for +-full_scale, and from bin 3 to
    last_bin only, the bins that the SNDR can sum.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if (frequencies.ndim != 1 or len(frequencies) < 2 or frequencies.shape != density.shape
            or np.any(np.diff(frequencies) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density))):
        raise SpectrumError("the noise density needs rising frequencies with one finite value of at least 0 each")
    if not full_scale > 0:
        raise SpectrumError(f"full scale {full_scale} V is not positive")
    centres = np.arange(points // 2 + 1) * fs / points
    if frequencies[0] > centres[3] or frequencies[-1] < centres[last_bin]:
        raise SpectrumError(
            f"the noise density covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
            f"not bins 3 to {last_bin} ({centres[3]:g} to {centres[last_bin]:g} Hz)")
    power = np.zeros(len(centres))
    summed = slice(3, last_bin + 1)
    power[summed] = np.interp(centres[summed], frequencies, density ** 2) * fs / points / full_scale ** 2
    return power


def read_bitstream(path):
    """One bit a line, 0 or 1 and nothing else, returned as +-1."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: cannot be read: {error}") from None
    lines = text.rstrip("\n").split("\n") if text.strip() else []
    if not lines:
        raise SpectrumError(f"{path}: holds no bits")
    wrong = [number for number, line in enumerate(lines, 1) if line.strip() not in ("0", "1")]
    if wrong:
        raise SpectrumError(
            f"{path}: line {wrong[0]} ('{lines[wrong[0] - 1][:20]}') is not a bit; "
            f"{len(wrong)} lines are not 0 or 1")
    return 2 * np.array([int(line) for line in lines], dtype=float) - 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bitstream", help="text file, one bit (0 or 1) a line")
    parser.add_argument("--fin", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--fs", type=float, required=True, help="clock frequency in Hz")
    parser.add_argument("--osr", type=int, required=True)
    parser.add_argument("--points", type=int, help="analyse the last POINTS bits (default: all)")
    args = parser.parse_args(argv)
    try:
        bits = read_bitstream(args.bitstream)
        points = args.points or len(bits)
        if points > len(bits):
            raise SpectrumError(f"{args.bitstream}: {len(bits)} bits, fewer than the {points} asked for")
        k = tone_bin(args.fin, args.fs, points)
        figures = analyse(bits[-points:], k, args.osr)
    except SpectrumError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
