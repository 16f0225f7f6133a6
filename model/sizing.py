#!/usr/bin/env python3
"""Loop sizing of velta_sosdm: first-order relations, orbit lags, component values."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sosdm  # noqa: E402
from sosdm import ModelError  # noqa: E402

# Eqs. (8) to (12) of the jitter paper, first-order ASDM with H = 1/(s tau)


def slopes(x, tau):
    """Rising and falling slopes of the comparator's triangle, Eq. (8)."""
    if not -1 < x < 1:
        raise ModelError(f"input {x} is not inside full scale")
    return (x + 1) / tau, (x - 1) / tau


def total_delay(delay, ts):
    """d_t = d + Ts/2, Eq. (1)."""
    if delay < 0:
        raise ModelError(f"delay {delay} s is negative")
    return delay + ts / 2


def amplitude(d_t, tau, hysteresis=0.0):
    """C = d_t/tau, Eq. (9), plus half the hysteresis, which the triangle overshoots too."""
    if d_t < 0 or hysteresis < 0 or tau <= 0:
        raise ModelError("delay and hysteresis must be at least 0 and tau positive")
    return d_t / tau + hysteresis / 2


def carrier(d_t, tau=1.0, hysteresis=0.0):
    """f0 = 1/(4 d_t), Eq. (10); a hysteresis H adds H tau to each half period."""
    return 1 / (4 * tau * amplitude(d_t, tau, hysteresis))


def mean_level(d_t, tau, y_mean, hysteresis=0.0):
    """u = C y_x, Eq. (11)."""
    return amplitude(d_t, tau, hysteresis) * y_mean


def comparator_gain(d_t, tau, hysteresis=0.0):
    """G_u = 1/C = tau/d_t, Eq. (12)."""
    return 1 / amplitude(d_t, tau, hysteresis)


# orbit lags


def orbit_start(filt, n):
    """Filter state at the DAC edge to +1 on the zero-input orbit of half period n clocks."""
    size = len(filt.a)
    stepped = expm(sosdm.driven(filt, filt.by) * n)
    phi, gamma = stepped[:size, :size], stepped[:size, size]
    return -np.linalg.solve(np.eye(size) + phi, gamma)


def lag(loop, n, corner=None):
    """L(N): time from the comparator's toggle to the next DAC edge on the orbit of half period N clocks."""
    if n < 1 or int(n) != n:
        raise ModelError(f"half period {n} is not a whole number of clocks")
    scaled = loop.at(corner) if corner else loop
    filt = sosdm.loop_filter(scaled)
    size = len(filt.a)
    start = orbit_start(filt, n)
    threshold = -scaled.hysteresis * sosdm.change_per_clock(scaled) / 2
    block = sosdm.driven(filt, filt.by)

    def level(t):
        stepped = expm(block * t)
        return filt.cvec @ (stepped[:size, :size] @ start + stepped[:size, size]) - threshold

    grid = np.linspace(0, n, 64 * n + 1)
    step = expm(block * (grid[1] - grid[0]))
    state = np.append(start, 1.0)
    values = []
    for _ in grid:
        values.append(filt.cvec @ state[:size] - threshold)
        state = step @ state
    values = np.array(values)
    below = np.flatnonzero(values < 0)
    if len(below) == 0 or below[0] == 0:
        raise ModelError(f"the orbit of half period {n} does not cross the comparator's threshold once")
    i = below[0]
    crossing = brentq(level, grid[i - 1], grid[i], xtol=1e-9)
    return (n - crossing) / scaled.fs


def orbit_state(loop, corner, n):
    """A full start of the sampled model on the orbit of half period n: the filter state at the DAC
    edge to +1, the comparator already at +1, the delay element part way to +1 and the
    flip-flops holding +1."""
    scaled = loop.at(corner)
    filt = sosdm.loop_filter(scaled)
    start = orbit_start(filt, n)
    value = 1.0
    if scaled.rc_delay > 0:
        tau = scaled.rc_delay / math.log(2)
        ts = 1 / scaled.fs
        since = lag(loop, n, corner) - scaled.comparator_delay
        before = -math.tanh(n * ts / (2 * tau))
        value = 1 - (1 - before) * math.exp(-max(since, 0) / tau)
    return np.concatenate([start, [1.0, value, 1.0, 1.0, 1.0]])


def held_orbits(loop, corner, span=range(2, 9), cycles=600, tail=300):
    """Half periods whose orbit the sampled model holds from an exact start in either polarity,
    without noise: every half period of the last `tail` cycles equals N."""
    held = []
    for n in span:
        try:
            state = orbit_state(loop, corner, n)
        except ModelError:
            continue
        runs = sosdm.simulate(loop, corner, cycles, np.array([state, -state]))
        if all(np.all(sosdm.half_periods(bits[-tail:]) == n) for bits in runs.bits):
            held.append(n)
    return held


def sustained(bits, repeats=10):
    """Half periods that repeat at least `repeats` times in a row: orbits the loop sits in."""
    periods = sosdm.half_periods(bits)
    found = set()
    run = 1
    for i in range(1, len(periods)):
        run = run + 1 if periods[i] == periods[i - 1] else 1
        if run >= repeats:
            found.add(int(periods[i]))
    return found


def sampled_orbits(loop, corner, count=300, cycles=1200, seed=7):
    """Orbits that the sampled model sits in from `count` states reached in use, at zero input with
    input noise, with how many runs showed each."""
    starts = sosdm.reached_starts(loop, corner, count, seed)
    runs = sosdm.simulate(loop, corner, cycles, starts, seeds=np.arange(count) + 70000, noise=True)
    counts = {}
    for bits in runs.bits:
        for n in sustained(bits):
            counts[n] = counts.get(n, 0) + 1
    return dict(sorted(counts.items()))


def orbit_carriers(loop, corner, n, length, seeds=20, settle=sosdm.SETTLE):
    """Bench figures (farthest of 0 and +-0.5 mV) from the exact orbit of half period n in either
    polarity, with input noise: array [polarity, seed]."""
    state = orbit_state(loop, corner, n)
    values = sosdm.carrier_runs(loop, corner, length, seeds=seeds, settle=settle,
                                start=lambda polarity: polarity * state)
    return sosdm.farthest(values)


def element_delay(loop, n):
    """The RC element's delay on an orbit of half period n: its input is a square wave, not a settled step."""
    if loop.rc_delay == 0:
        return 0.0
    tau = loop.rc_delay / math.log(2)
    return tau * math.log(1 + math.tanh(n / loop.fs / (2 * tau)))


def window(loop, n):
    """Lags that let the orbit of half period n close: [d, d + Ts) after the comparator toggles."""
    ts = 1 / loop.fs
    low = (loop.comparator_delay + element_delay(loop, n) + loop.detector_delay + loop.clock_to_dac
           + sosdm.clocked_delay(loop) * ts)
    return low, low + ts


def admissible(loop, corner=None, span=range(2, 9)):
    """Half periods N whose orbit exists at a corner, with their lags and windows."""
    scaled = loop.at(corner) if corner else loop
    rows = []
    for n in span:
        try:
            value = lag(loop, n, corner)
        except ModelError:
            rows.append((n, math.nan, math.nan, math.nan, False))
            continue
        low, high = window(scaled, n)
        rows.append((n, value, low, high, low <= value < high))
    return rows


# linear model of Section II.C


def loop_delay(loop):
    """d of Eq. (18): from the instant at which the flip-flop in effect samples the comparator input
    to the DAC edge, with the RC element taken as settled."""
    return (loop.comparator_delay + loop.rc_delay + loop.detector_delay + loop.clock_to_dac
            + sosdm.clocked_delay(loop) / loop.fs)


def loop_gain(loop, frequencies, gain):
    """LG(z) = {G_u H(s) DAC(s) e^{-sd}}*, Eq. (18), at z = exp(j 2 pi f Ts), for an NRZ pulse
    of one clock. H is the loop filter from the DAC to the comparator input with the sign of
    the feedback taken out."""
    filt = sosdm.loop_filter(loop)
    size = len(filt.a)
    d = loop_delay(loop) * loop.fs
    block = sosdm.driven(filt, -filt.by)

    def response(t):
        """c at time t after the start of a unit pulse of one clock, zero state before it."""
        if t <= 0:
            return 0.0
        if t <= 1:
            return filt.cvec @ expm(block * t)[:size, size]
        after = expm(block)[:size, size]
        return filt.cvec @ expm(filt.a * (t - 1)) @ after

    first_tail = int(math.floor(d + 1)) + 1
    heads = [(k, response(k - d)) for k in range(1, first_tail)]
    phi = expm(filt.a)
    # c at k Ts - d for k >= first_tail is c phi^(k - first_tail) w
    w = expm(filt.a * (first_tail - d - 1)) @ expm(block)[:size, size]
    values = []
    for f in np.atleast_1d(frequencies):
        z = np.exp(2j * math.pi * f / loop.fs)
        total = sum(value * z ** -k for k, value in heads)
        tail = np.linalg.solve(np.eye(size) - phi / z, w)
        total += filt.cvec @ tail * z ** -first_tail
        values.append(gain * total)
    return np.array(values)


def predicted_noise(loop, carrier, points, k, osr):
    """In-band quantisation noise of the linear model over the bins that the SNDR sums: Eq. (13)
    for the variance, NTF = 1/(1 + LG) of Eq. (16), and G_u = 1/C with C = 1/(4 f_c tau), which
    is Eqs. (9), (10) and (12) with the hysteresis term, at the measured carrier."""
    import spectrum
    signal, harmonics, noise = spectrum.bins(points, k, osr)
    summed = np.array(harmonics + noise)
    gain = 4 * carrier * loop.tau1
    ntf = 1 / (1 + loop_gain(loop, summed * loop.fs / points, gain))
    variance = 2 / 3 * carrier / loop.fs
    return float(np.sum(np.abs(ntf) ** 2) * variance * 2 / points)


# component values


@dataclass(frozen=True)
class Components:
    rin: float
    rdac: float
    c1: float
    r2: float
    c2: float
    rr: float
    rsum1: float
    rsum2: float
    rdelay: float
    cdelay: float
    flip_flops: int
    clocked_edge: str


RIN = 40e3
RSUM_TOTAL = 40e3
CDELAY = 200e-15


def components(loop, int1_peak, int2_peak, swing=0.5):
    """Per-side values for the chosen loop.

    int1_peak and int2_peak are the largest normalised states of the model
    (INT1, and INT2 with its time constant equal to tau1) at 0.7 of full
    scale. C1 and C2 are chosen so that each output swings at most `swing` V
    differential. The model's INT1 output s1 is v1 = FS s1 tau1/(Rin C1),
    and its INT2 output s2 is v2 = FS s2 tau1^2/(Rin C1 R2 C2).
    """
    if int1_peak <= 0 or int2_peak <= 0:
        raise ModelError("the integrator peaks must be positive")
    rdac = 1.5 * RIN
    tau1 = loop.tau1 * sosdm.FULL_SCALE * int1_peak / swing
    c1 = tau1 / RIN
    tau2 = loop.tau1 * int2_peak / int1_peak
    r2 = RIN
    c2 = tau2 / r2
    wz = 2 * math.pi * loop.fz
    wr = 2 * math.pi * loop.fr
    rr = 1 / (wr ** 2 * tau2) / c1
    # c = a1 v1 + a2 v2 with a2/a1 = wz R2 C2 puts the zero at fz
    a1 = 1 / (1 + wz * tau2)
    rsum2 = a1 * RSUM_TOTAL
    rsum1 = RSUM_TOTAL - rsum2
    rdelay = loop.rc_delay / math.log(2) / CDELAY if loop.rc_delay else 0.0
    flip_flops = 2 if loop.clocked else 1
    edge = {0: "rising", 0.5: "falling, then rising", 1: "rising, then rising"}[loop.clocked]
    return Components(RIN, rdac, c1, r2, c2, rr, rsum1, rsum2, rdelay, CDELAY if rdelay else 0.0,
                      flip_flops, edge)


def offset_gain(parts):
    """OTA1's offset at the modulator input, 1 + Rin/Rdac + Rin/Rr."""
    return 1 + parts.rin / parts.rdac + parts.rin / parts.rr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", default="chosen", help="a named loop of model/loops.py")
    args = parser.parse_args(argv)
    import loops
    try:
        loop = loops.named(args.loop)
    except ModelError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    status = 0
    for name in sosdm.CORNERS:
        corner = sosdm.CORNERS[name]
        rows = admissible(loop, corner)
        orbits = [n for n, *_, ok in rows if ok]
        held = held_orbits(loop, corner)
        seen = sampled_orbits(loop, corner)
        agree = held == orbits and set(seen) <= set(orbits)
        status |= not agree
        print(f"{name}: admissible N = {orbits}, held from exact starts {held}, "
              f"sustained from 300 reached states {seen}{'' if agree else '  DISAGREE'}")
        for n, value, low, high, ok in rows:
            if math.isfinite(value):
                print(f"  N = {n}: lag {value * 1e9:6.2f} ns, window {low * 1e9:5.2f} to {high * 1e9:5.2f} ns"
                      f"{'  admissible' if ok else ''}")
    return status


if __name__ == "__main__":
    sys.exit(main())
