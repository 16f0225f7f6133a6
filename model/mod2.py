#!/usr/bin/env python3
"""Ideal second-order discrete-time modulator (MOD2), NTF (1 - 1/z)^2, one bit."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402


def tone(length, k, points, dbfs, phase=0.0):
    """length samples of a sine at bin k of a points-long record, dbfs under a full scale of 1."""
    amplitude = 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * k * np.arange(length) / points + phase)


def modulate(u, states=(0.0, 0.0)):
    """Bits (0 or 1) of MOD2 for the input u, full scale 1.

    The first integrator delays and the second does not, so that
    V = U/z + (1 - 1/z)^2 E. A bit of 1 is an output of +1.
    """
    if np.max(np.abs(u)) >= 1:
        raise ValueError("the input reaches full scale")
    first, second = states
    bits = np.empty(len(u), dtype=np.int8)
    for n, value in enumerate(u):
        bit = second >= 0
        bits[n] = bit
        feedback = 1.0 if bit else -1.0
        first += value - feedback
        second += first - feedback
    return bits


def predicted_noise(points, k, osr):
    """In-band quantisation noise of the linear model over the bins that the SNDR sums.

    The quantiser's error is white with the variance 1/3 of a step of 2, and
    the record's spectrum gives white noise 2 s^2/N a bin.
    """
    signal, harmonics, noise = spectrum.bins(points, k, osr)
    summed = np.array(harmonics + noise)
    ntf = np.abs(1 - np.exp(-2j * np.pi * summed / points)) ** 4
    return float(np.sum(ntf) * (1 / 3) * 2 / points)


def write_source(path, bits, period, delay):
    """A d_source file that sets each bit `delay` after its clock's rising edge."""
    if not 100e-12 < delay < period:
        raise ValueError(f"the bit delay {delay:g} s must lie over 100 ps and under the clock period")
    with open(path, "w") as out:
        out.write(f"* MOD2 bitstream written by model/mod2.py, {len(bits)} bits, "
                  f"clock period {period:g} s, {delay:g} s after each rising edge\n")
        out.write("0 0s\n")
        for n, bit in enumerate(bits):
            out.write(f"{n * period + delay:.9e} {bit}s\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=4096, help="record length")
    parser.add_argument("--settle", type=int, default=128, help="bits before the record")
    parser.add_argument("--bin", type=int, default=9, help="tone bin of the record")
    parser.add_argument("--dbfs", type=float, default=-6.0)
    parser.add_argument("--fs", type=float, default=128e6, help="clock frequency in Hz")
    # ngspice 45's d_source stays silent when its first change lies at or under 100 ps
    parser.add_argument("--delay", type=float, default=1e-9, help="clock to bit in s, over 100 ps")
    parser.add_argument("--source", help="write a d_source file here")
    parser.add_argument("--bits", help="write the bits here, one a line")
    args = parser.parse_args(argv)

    u = tone(args.settle + args.points, args.bin, args.points, args.dbfs)
    bits = modulate(u)
    if args.source:
        write_source(args.source, bits, 1 / args.fs, args.delay)
    if args.bits:
        np.savetxt(args.bits, bits, fmt="%d")
    figures = spectrum.analyse(2.0 * bits[-args.points:] - 1, args.bin, 64)
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
