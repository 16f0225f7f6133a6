#!/usr/bin/env python3
"""Sweep of the loop structures in the sampled model; writes doc/loop.md."""

import os

# one thread a worker: the workers share the cores
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import itertools  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import multiprocessing  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
from dataclasses import asdict  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loops  # noqa: E402
import sizing  # noqa: E402
import sosdm  # noqa: E402

ROOT = HERE.parent
RESULTS = ROOT / "build" / "loop"
MAIN = sosdm.MAIN_CORNERS

# structures: hysteresis, clocked delay, feedforward pole, comparator pole
STRUCTURES = (
    [dict(hysteresis=h, clocked=c) for c in (0, 0.5, 1) for h in (0, 0.25, 0.5, 1.0)]
    + [dict(hysteresis=h, clocked=c, feedforward_pole=p) for p in (2e-9, 5e-9) for c in (0, 1) for h in (0, 0.5)]
    + [dict(hysteresis=h, clocked=c, comparator_pole=p) for p in (1e-9, 2e-9) for c in (0, 1) for h in (0, 0.5)]
)
FZ = [2e6, 2.5e6, 3e6, 3.5e6, 4e6, 4.5e6, 5e6, 5.5e6, 6e6, 6.5e6, 7e6]
FR = [0.45e6, 0.6e6]
RC = [x * 0.5e-9 for x in range(0, 21)]

SCREEN_SEEDS = 4
SCREEN_LENGTH = 800
SCREEN_SQNR_RUNS = 8
FULL_SQNR_RUNS = 40
FINALISTS = 40


def structure_name(structure):
    parts = []
    clocked = structure.get("clocked", 0)
    parts.append({0: "one flip-flop", 0.5: "falling-edge stage", 1: "two flip-flops"}[clocked])
    if structure.get("hysteresis"):
        parts.append(f"hysteresis {structure['hysteresis']:g}")
    if structure.get("feedforward_pole"):
        parts.append(f"feedforward pole {structure['feedforward_pole'] * 1e9:g} ns")
    if structure.get("comparator_pole"):
        parts.append(f"comparator pole {structure['comparator_pole'] * 1e9:g} ns")
    return ", ".join(parts)


def make_loop(point):
    settings = dict(point)
    if settings.get("clocked") == 1:
        # with two flip-flops the clocked stage is the delay element (review case A2)
        settings["delay_element"] = "clocked"
    return sosdm.Loop(**settings)


def points():
    for structure in STRUCTURES:
        for fz, fr, rc in itertools.product(FZ, FR, RC):
            point = dict(structure, fz=fz, fr=fr, rc_delay=rc)
            try:
                make_loop(point)
            except sosdm.ModelError:
                continue
            yield point


def distance(values):
    """How far the carriers lie outside 12 to 20 MHz, in Hz; 0 when all are inside."""
    values = np.asarray(values, dtype=float)
    low, high = sosdm.WINDOW
    return float(np.max(np.maximum(low - values, 0) + np.maximum(values - high, 0)))


def screen(point):
    loop = make_loop(point)
    row = dict(point=point)
    carriers = []
    sqnrs = []
    for name in MAIN:
        corner = sosdm.CORNERS[name]
        figure = sosdm.farthest(sosdm.carrier_runs(loop, corner, SCREEN_LENGTH, seeds=SCREEN_SEEDS))
        carriers.append(figure.ravel())
        sqnrs.append(float(np.min(sosdm.sqnr(loop, corner, SCREEN_SQNR_RUNS))))
    row["carrier_distance"] = max(distance(c) for c in carriers)
    row["carrier_range"] = [float(min(c.min() for c in carriers)), float(max(c.max() for c in carriers))]
    row["sqnr_least"] = sqnrs
    row["admissible"] = {name: [n for n, *_, ok in sizing.admissible(loop, sosdm.CORNERS[name]) if ok]
                         for name in MAIN}
    return row


def evaluate(point, length):
    """Every figure of the loop rule at the three corners, and the carrier at the crossings."""
    loop = make_loop(point)
    row = dict(point=point, corners={})
    for name in sosdm.CORNERS:
        corner = sosdm.CORNERS[name]
        figure = sosdm.farthest(sosdm.carrier_runs(loop, corner, length))
        halved = sosdm.farthest(sosdm.carrier_runs(loop.halved(), corner, length))
        entry = dict(
            carrier=sosdm.farthest(figure.ravel()).item(),
            carrier_low=float(figure.min()), carrier_high=float(figure.max()),
            carrier_inside=bool(np.all(sosdm.inside(figure))),
            halved=sosdm.farthest(halved.ravel()).item(),
            halved_low=float(halved.min()), halved_high=float(halved.max()),
            halved_outside=bool(not np.any(sosdm.inside(halved))),
            admissible=[n for n, *_, ok in sizing.admissible(loop, corner) if ok],
        )
        if name in MAIN:
            values = sosdm.sqnr(loop, corner, FULL_SQNR_RUNS)
            ok, least, slowest, ratio = sosdm.stability(loop, corner)
            entry.update(sqnr_p5=sosdm.percentile5(values), sqnr_mean=float(values.mean()),
                         stable=bool(ok), stable_sndr=least, stable_carrier=slowest, stable_ratio=ratio)
        row["corners"][name] = entry
    main = [row["corners"][name] for name in MAIN]
    row["carrier_ok"] = all(e["carrier_inside"] for e in main)
    row["fault_caught"] = any(e["halved_outside"] for e in main)
    row["stable"] = all(e["stable"] for e in main)
    row["sqnr_worst"] = min(e["sqnr_p5"] for e in main)
    row["carrier_distance"] = max(distance([e["carrier_low"], e["carrier_high"]]) for e in main)
    row["admitted"] = row["carrier_ok"] and row["fault_caught"] and row["stable"]
    return row


LENGTHS = [128, 256, 512, 768, 1000, 1500, 2000, 3000]


def report_corner(args):
    """Figures of the chosen loop at one corner."""
    name, point, length = args
    loop = make_loop(point)
    corner = sosdm.CORNERS[name]
    figure = sosdm.farthest(sosdm.carrier_runs(loop, corner, length))
    halved = sosdm.farthest(sosdm.carrier_runs(loop.halved(), corner, length))
    rows = sizing.admissible(loop, corner)
    orbits = {}
    for n, _, _, _, ok in rows:
        if ok:
            values = sizing.orbit_carriers(loop, corner, n, length)
            orbits[n] = [float(values.min()), float(values.max())]
    starts, inputs = margin(loop, corner, length)
    values = sosdm.sqnr(loop, corner, FULL_SQNR_RUNS)
    ok, least, slowest, ratio = sosdm.stability(loop, corner)
    return name, dict(
        carrier=sosdm.farthest(figure.ravel()).item(), carrier_low=float(figure.min()),
        carrier_high=float(figure.max()),
        halved=sosdm.farthest(halved.ravel()).item(), halved_low=float(halved.min()),
        halved_high=float(halved.max()),
        lags=[[n, value, low, high, bool(admitted)] for n, value, low, high, admitted in rows],
        held=sizing.held_orbits(loop, corner), orbit_carriers=orbits,
        starts=[float(starts.min()), float(starts.max())], inputs=[float(inputs.min()), float(inputs.max())],
        sqnr_p5=sosdm.percentile5(values), sqnr_mean=float(values.mean()), sqnr_least=float(values.min()),
        stable=bool(ok), stable_sndr=least, stable_carrier=slowest, stable_ratio=ratio,
    )


def margin(loop, corner, length, count=300, seed=7, dc_points=13):
    """Mean carriers from 300 states reached in use, and from reset over DC inputs of 1e-5 to 1e-2
    of full scale in both signs, all with input noise."""
    size = len(sosdm.loop_filter(loop.at(corner)).a)
    starts = sosdm.reached_starts(loop, corner, count, seed)
    runs = sosdm.simulate(loop, corner, sosdm.SETTLE + length, starts, seeds=np.arange(count) + 50000,
                          noise=True)
    from_starts = sosdm.carrier(runs.bits[:, sosdm.SETTLE:], loop.fs)
    levels = np.logspace(-5, -2, dc_points) * corner.full_scale
    levels = np.concatenate([levels, -levels])
    resets = sosdm.simulate(loop, corner, sosdm.SETTLE + length,
                            np.array([sosdm.reset_start(size, 1)] * len(levels)), dc=levels,
                            seeds=np.arange(len(levels)) + 60000, noise=True)
    return from_starts, sosdm.carrier(resets.bits[:, sosdm.SETTLE:], loop.fs)


def report(point, workers):
    loop = make_loop(point)
    best, spread = sosdm.scatter_length(loop, MAIN, LENGTHS)
    length = best or LENGTHS[-1]
    with multiprocessing.Pool(workers) as pool:
        corners = dict(pool.map(report_corner, [(name, point, length) for name in sosdm.CORNERS]))
    typical = loop.at(sosdm.CORNERS["typical"])
    records, _ = sosdm.tone_runs(loop, sosdm.CORNERS["typical"], 0.1, 16, 5)
    import spectrum
    signal, harmonics, noise = spectrum.bins(sosdm.SQNR_POINTS, sosdm.SQNR_BIN, 64)
    measured = float(np.mean([spectrum.power_spectrum(r)[harmonics + noise].sum() for r in records]))
    fc = float(sosdm.carrier(records, loop.fs).mean())
    predicted = sizing.predicted_noise(typical, fc, sosdm.SQNR_POINTS, sosdm.SQNR_BIN, 64)
    peaks = []
    for name in MAIN:
        _, peak = sosdm.tone_runs(loop, sosdm.CORNERS[name], sosdm.STABLE_LEVEL, 8, 3)
        peaks.append(peak.max(axis=0))
    peak = np.max(peaks, axis=0)
    names = sosdm.loop_filter(loop).names
    parts = sizing.components(loop, float(peak[names.index("int1")]), float(peak[names.index("int2")]))
    d_t = sizing.total_delay(sizing.loop_delay(typical), 1 / loop.fs)
    return dict(
        point=point, length=length, lengths=LENGTHS, spread=[float(x) for x in spread], corners=corners,
        noise_measured=measured, noise_predicted=predicted, noise_carrier=fc,
        components=asdict(parts), offset_gain=sizing.offset_gain(parts),
        peaks={name: float(value) for name, value in zip(names, peak)},
        first_order=dict(d_t=d_t, amplitude=sizing.amplitude(d_t, loop.tau1, loop.hysteresis / (loop.tau1 * loop.fs)),
                         f0=sosdm.first_order_carrier(typical), gain=sizing.comparator_gain(d_t, loop.tau1, loop.hysteresis / (loop.tau1 * loop.fs))),
    )


def run_pool(function, items, workers):
    with multiprocessing.Pool(workers) as pool:
        return pool.map(function, items, chunksize=4)


def _evaluate(args):
    return evaluate(*args)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--stage", choices=["screen", "full", "doc", "all"], default="all")
    parser.add_argument("--length", type=int, default=None, help="carrier measurement length in cycles")
    args = parser.parse_args(argv)
    RESULTS.mkdir(parents=True, exist_ok=True)
    screened = RESULTS / "screen.json"
    full = RESULTS / "full.json"

    if args.stage in ("screen", "all"):
        rows = run_pool(screen, list(points()), args.workers)
        screened.write_text(json.dumps(rows))
        print(f"screened {len(rows)} points")

    if args.stage in ("full", "all"):
        rows = json.loads(screened.read_text())
        length = args.length or loops.CARRIER_LENGTH
        chosen = finalists(rows)
        print(f"full evaluation of {len(chosen)} points at {length} cycles")
        results = run_pool(_evaluate, [(row["point"], length) for row in chosen], args.workers)
        full.write_text(json.dumps(results))

    if args.stage in ("doc", "all"):
        print("doc/loop.md is written by model/loop_doc.py")
    return 0


def finalists(rows):
    """For each structure, the screened points with the carrier inside by best least SQNR, and
    the points nearest the window; the best overall SQNR point too."""
    picked = {}
    by_structure = {}
    for row in rows:
        key = structure_name(row["point"])
        by_structure.setdefault(key, []).append(row)
    for key, group in by_structure.items():
        inside = [r for r in group if r["carrier_distance"] == 0]
        inside.sort(key=lambda r: -min(r["sqnr_least"]))
        near = sorted(group, key=lambda r: (r["carrier_distance"], -min(r["sqnr_least"])))
        for row in inside[:FINALISTS // 8] + near[:2]:
            picked[json.dumps(row["point"], sort_keys=True)] = row
    best = max(rows, key=lambda r: min(r["sqnr_least"]))
    picked[json.dumps(best["point"], sort_keys=True)] = best
    return list(picked.values())


if __name__ == "__main__":
    sys.exit(main())
