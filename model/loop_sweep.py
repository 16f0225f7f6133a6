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
from dataclasses import asdict, replace  # noqa: E402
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
    + [dict(hysteresis=h, clocked=c, feedforward_pole=p) for p in (2e-9, 5e-9) for c in (0, 0.5, 1)
       for h in (0, 0.5)]
    + [dict(hysteresis=h, clocked=c, comparator_pole=p) for p in (1e-9, 2e-9) for c in (0, 0.5, 1)
       for h in (0, 0.5)]
)
FZ = [2e6, 2.5e6, 3e6, 3.5e6, 4e6, 4.5e6, 5e6, 5.5e6, 6e6, 6.5e6, 7e6, 7.5e6, 8e6, 9e6]
FR = [0.45e6, 0.6e6]
RC = [x * 0.5e-9 for x in range(0, 21)]

SCREEN_SEEDS = 4
SCREEN_LENGTH = 800
SCREEN_SQNR_RUNS = 8
FULL_SQNR_RUNS = 40
# carrier measurement lengths tried, in cycles after the 200 settled
LENGTHS = [128, 256, 512, 768, 1000, 1500, 2000, 3000]


def structure_name(structure):
    parts = []
    clocked = structure.get("clocked", 0)
    parts.append({0: "one flip-flop", 0.5: "falling-edge flip-flop first", 1: "two flip-flops"}[clocked])
    if structure.get("hysteresis"):
        parts.append(f"hysteresis {structure['hysteresis']:g}")
    if structure.get("feedforward_pole"):
        parts.append(f"feedforward pole {structure['feedforward_pole'] * 1e9:g} ns")
    if structure.get("comparator_pole"):
        parts.append(f"comparator pole {structure['comparator_pole'] * 1e9:g} ns")
    return ", ".join(parts)


make_loop = loops.build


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


def evaluate(point):
    """Every figure of the loop rule at the three corners. The carrier is measured at the shortest
    length whose figure scatters by under 0.5 MHz over the seeds, or at the longest tried when
    none does, and such a loop is not admitted."""
    loop = make_loop(point)
    length, spreads, figures = sosdm.scatter_length(loop, MAIN, LENGTHS)
    at = LENGTHS.index(length) if length else len(LENGTHS) - 1
    row = dict(point=point, corners={}, length=length, spreads=[float(x) for x in spreads])
    for name in MAIN:
        corner = sosdm.CORNERS[name]
        row["corners"][name] = dict(
            carrier_figures(loop, corner, LENGTHS[at], figures[name][at]),
            admissible=[n for n, *_, ok in sizing.admissible(loop, corner) if ok],
            **converting(loop, corner),
        )
    main = list(row["corners"].values())
    row["settles"] = length is not None
    row["carrier_ok"] = row["settles"] and all(e["carrier_inside"] for e in main)
    row["fault_caught"] = any(e["halved_outside"] for e in main)
    row["stable"] = all(e["stable"] for e in main)
    row["sqnr_worst"] = min(e["sqnr_p5"] for e in main)
    row["carrier_distance"] = max(distance([e["carrier_low"], e["carrier_high"]]) for e in main)
    row["admitted"] = row["carrier_ok"] and row["fault_caught"] and row["stable"]
    return row


def carrier_figures(loop, corner, length, figure=None):
    """Bench figures [state, seed] of a loop, or the ones given, and of its halved copy at one
    corner, with their ranges."""
    if figure is None:
        figure = sosdm.farthest(sosdm.carrier_runs(loop, corner, length))
    halved = sosdm.farthest(sosdm.carrier_runs(loop.halved(), corner, length))
    return dict(
        carrier=sosdm.farthest(figure.ravel()).item(),
        carrier_low=float(figure.min()), carrier_high=float(figure.max()),
        carrier_inside=bool(np.all(sosdm.inside(figure))),
        halved=sosdm.farthest(halved.ravel()).item(),
        halved_low=float(halved.min()), halved_high=float(halved.max()),
        halved_outside=bool(not np.any(sosdm.inside(halved))),
    )


def converting(loop, corner):
    """SQNR over FULL_SQNR_RUNS records and the stability figures at one corner."""
    values = sosdm.sqnr(loop, corner, FULL_SQNR_RUNS)
    steady, least, slowest, ratio = sosdm.stability(loop, corner)
    return dict(sqnr_p5=sosdm.percentile5(values), sqnr_mean=float(values.mean()),
                sqnr_least=float(values.min()),
                stable=bool(steady), stable_sndr=least, stable_carrier=slowest, stable_ratio=ratio)


def report_corner(args):
    """Figures of the chosen loop at one corner."""
    name, point, length = args
    loop = make_loop(point)
    corner = sosdm.CORNERS[name]
    rows = sizing.admissible(loop, corner)
    orbits = {}
    for n, _, _, _, ok in rows:
        if ok:
            values = sizing.orbit_carriers(loop, corner, n, length)
            orbits[n] = [float(values.min()), float(values.max())]
    starts, inputs = margin(loop, corner, length)
    return name, dict(
        carrier_figures(loop, corner, length),
        lags=[[n, value, low, high, bool(admitted)] for n, value, low, high, admitted in rows],
        held=sizing.held_orbits(loop, corner), orbit_carriers=orbits,
        starts=[float(starts.min()), float(starts.max())], inputs=[float(inputs.min()), float(inputs.max())],
        **converting(loop, corner),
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


VARIANTS = [
    ("transistor delays x0.8", dict(scale=0.8)),
    ("transistor delays x1.25", dict(scale=1.25)),
    ("comparator pole x2.5 (0.5 ns)", dict(comparator_pole=2.5)),
    ("clock high 45 %", dict(duty=0.45)),
    ("clock high 55 %", dict(duty=0.55)),
]


def variant(loop, change):
    """The loop with one of VARIANTS applied."""
    if "scale" in change:
        k = change["scale"]
        return replace(loop, ota_pole=loop.ota_pole * k, comparator_delay=loop.comparator_delay * k,
                       detector_delay=loop.detector_delay * k, clock_to_dac=loop.clock_to_dac * k,
                       comparator_pole=loop.comparator_pole * k)
    if "comparator_pole" in change:
        return replace(loop, comparator_pole=loop.comparator_pole * change["comparator_pole"])
    return replace(loop, **change)


def _sensitivity(args):
    label, change, name, point, length = args
    entry = carrier_figures(variant(make_loop(point), change), sosdm.CORNERS[name], length)
    return label, name, [entry[key] for key in ("carrier_low", "carrier_high", "halved_low", "halved_high")]


def sensitivity(point, length, workers):
    """Carrier and halved-copy ranges of a loop with its timing moved, at the three corners."""
    loop = make_loop(point)
    jobs = [(label, change, name, point, length) for label, change in VARIANTS
            if "duty" not in change or loop.clocked == 0.5 for name in MAIN]
    with multiprocessing.Pool(workers) as pool:
        results = pool.map(_sensitivity, jobs)
    table = {}
    for label, name, values in results:
        table.setdefault(label, {})[name] = values
    return table


def report(point, workers):
    loop = make_loop(point)
    length, spread, figures = sosdm.scatter_length(loop, MAIN, LENGTHS)
    length = length or LENGTHS[-1]
    longest = {name: [float(figures[name][-1].min()), float(figures[name][-1].max())] for name in MAIN}
    with multiprocessing.Pool(workers) as pool:
        corners = dict(pool.map(report_corner, [(name, point, length) for name in sosdm.CORNERS]))
    typical = loop.at(sosdm.CORNERS["typical"])
    records, _ = sosdm.tone_runs(loop, sosdm.CORNERS["typical"], 0.1, 16, 5)
    import spectrum
    signal, harmonics, noise = spectrum.bins(sosdm.SQNR_POINTS, sosdm.SQNR_BIN, 64)
    measured = float(np.mean([spectrum.power_spectrum(r)[harmonics + noise].sum() for r in records]))
    fc = float(sosdm.carrier(records, loop.fs).mean())
    predicted = sizing.predicted_noise(typical, fc, sosdm.SQNR_POINTS, sosdm.SQNR_BIN, 64)
    # peaks referred to the nominal full scale, so that each corner's own full scale counts
    peaks = []
    for name in MAIN:
        corner = sosdm.CORNERS[name]
        _, peak = sosdm.tone_runs(loop, corner, sosdm.STABLE_LEVEL, 8, 3)
        peaks.append(peak.max(axis=0) * corner.full_scale / sosdm.FULL_SCALE)
    peak = np.max(peaks, axis=0)
    names = sosdm.loop_filter(loop).names
    parts = sizing.components(loop, float(peak[names.index("int1")]), float(peak[names.index("int2")]))
    # the OTA1 pole counts as delay here, as in sosdm.first_order_carrier
    d_t = 1 / (4 * sosdm.first_order_carrier(typical)) - loop.hysteresis / loop.fs / 2
    return dict(
        sensitivity=sensitivity(point, length, workers),
        point=point, length=length, lengths=LENGTHS, spread=[float(x) for x in spread], corners=corners,
        longest=longest,
        noise_measured=measured, noise_predicted=predicted, noise_carrier=fc,
        components=asdict(parts), offset_gain=sizing.offset_gain(parts),
        peaks={name: float(value) for name, value in zip(names, peak)},
        first_order=dict(d_t=d_t, amplitude=sizing.amplitude(d_t, loop.tau1, loop.hysteresis / (loop.tau1 * loop.fs)),
                         f0=sosdm.first_order_carrier(typical), gain=sizing.comparator_gain(d_t, loop.tau1, loop.hysteresis / (loop.tau1 * loop.fs))),
    )


def run_pool(function, items, workers):
    with multiprocessing.Pool(workers) as pool:
        return pool.map(function, items, chunksize=4)


def choose(rows):
    """The loop rule: the best worst-corner SQNR among points that meet the carrier window, catch
    the halved-delay fault and stay stable; without one, the stable point that catches the
    fault with its carrier nearest the window, the SQNR second."""
    admitted = [r for r in rows if r["admitted"]]
    if admitted:
        return max(admitted, key=lambda r: r["sqnr_worst"]), True
    candidates = [r for r in rows if r["fault_caught"] and r["stable"]] or rows
    return min(candidates, key=lambda r: (round(r["carrier_distance"], -4), -r["sqnr_worst"])), False


def same_point(first, second):
    keys = set(first) | set(second)
    return all(abs(float(first.get(k, 0)) - float(second.get(k, 0))) < 1e-15 for k in keys)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--stage", choices=["screen", "full", "report", "doc", "all"], default="all")
    parser.add_argument("--fresh", action="store_true", help="screen every point again")
    args = parser.parse_args(argv)
    # the commit is taken before the stages run, so that it names the code they ran
    source = commit()
    RESULTS.mkdir(parents=True, exist_ok=True)
    screened = RESULTS / "screen.json"
    full = RESULTS / "full.json"
    reported = RESULTS / "report.json"

    if args.stage in ("screen", "all"):
        # points already in screen.json are kept unless --fresh
        done = json.loads(screened.read_text())["rows"] if screened.exists() and not args.fresh else []
        known = {key(row["point"]) for row in done}
        todo = [point for point in points() if key(point) not in known]
        rows = done + run_pool(screen, todo, args.workers)
        wanted = {key(point) for point in points()}
        rows = [row for row in rows if key(row["point"]) in wanted]
        screened.write_text(json.dumps(dict(commit=source, rows=rows)))
        print(f"screened {len(todo)} new points, {len(rows)} in all")

    if args.stage in ("full", "all"):
        rows = json.loads(screened.read_text())["rows"]
        chosen = finalists(rows)
        print(f"full evaluation of {len(chosen)} points")
        results = run_pool(evaluate, [row["point"] for row in chosen], args.workers)
        full.write_text(json.dumps(dict(commit=source, rows=results)))
        best, met = choose(results)
        print(f"rule's choice: {best['point']} ({'meets' if met else 'nearest to'} the carrier condition)")

    if args.stage in ("report", "all"):
        point = loops.POINTS["chosen"]
        reported.write_text(json.dumps(dict(report(point, args.workers), commit=source)))

    if args.stage in ("doc", "all"):
        text = document(json.loads(screened.read_text()), json.loads(full.read_text()),
                        json.loads(reported.read_text()))
        (ROOT / "doc" / "loop.md").write_text(text)
        print("wrote doc/loop.md")
    return 0


def key(point):
    return json.dumps(point, sort_keys=True)


def finalists(rows):
    """Every screened point with its carriers inside the window, the two points of each structure
    nearest the window, and the best SQNR of each structure."""
    picked = {}
    by_structure = {}
    for row in rows:
        by_structure.setdefault(structure_name(row["point"]), []).append(row)
    for group in by_structure.values():
        inside = [r for r in group if r["carrier_distance"] == 0]
        near = sorted(group, key=lambda r: (r["carrier_distance"], -min(r["sqnr_least"])))[:2]
        best = max(group, key=lambda r: min(r["sqnr_least"]))
        for row in inside + near + [best]:
            picked[key(row["point"])] = row
    return list(picked.values())


# doc/loop.md


def mhz(value):
    return f"{value / 1e6:.2f}"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit("loop_sweep: git could not name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "model"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return result.stdout.strip() + (" with model/ changed" if dirty else "")


def point_text(point):
    parts = [f"fz {point['fz'] / 1e6:g} MHz", f"fr {point['fr'] / 1e6:g} MHz",
             f"RC delay {point.get('rc_delay', 0) * 1e9:g} ns"]
    return ", ".join(parts)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def document(screened, evaluated, chosen_report):
    results = evaluated["rows"]
    best, met = choose(results)
    point = chosen_report["point"]
    if not same_point(best["point"], point):
        raise SystemExit(f"loop_sweep: the rule picks {best['point']}, but model/loops.py names {point}")
    if chosen_report["length"] != loops.CARRIER_LENGTH:
        raise SystemExit(f"loop_sweep: the report measures {chosen_report['length']} cycles, but "
                         f"model/loops.py gives the bench {loops.CARRIER_LENGTH}")
    loop = make_loop(point)
    corners = chosen_report["corners"]
    out = []
    out.append("# Loop sizing\n")
    runs = {screened["commit"], evaluated["commit"], chosen_report["commit"]}
    source = (f"its run on commit {runs.pop()}" if len(runs) == 1 else
              f"its screen on {screened['commit']}, full evaluation on {evaluated['commit']} and report on "
              f"{chosen_report['commit']}")
    out.append(f"Written by `model/loop_sweep.py` (`make loop`) from {source}. "
               "Edit the generator, not this page.\n")

    out.append("## The chosen loop\n")
    verdict = ("It meets the carrier condition, catches the halved-delay fault and stays stable at 0.7 of "
               "full scale at the three corners." if met else
               "No point of the sweep meets the carrier condition with the fault caught and stable "
               "operation, so this is the point whose carrier comes nearest the window.")
    out.append(f"The chosen structure is: {structure_name(point)}; at {point_text(point)}. {verdict} Its worst-corner "
               f"SQNR at -6 dBFS (5th percentile of {FULL_SQNR_RUNS} records) is "
               f"{min(corners[n]['sqnr_p5'] for n in MAIN):.1f} dB against the 60.4 dB that the `sndr` row "
               "needs from the bitstream at slow.\n")
    rows = []
    for name in sosdm.CORNERS:
        e = corners[name]
        rows.append([name, mhz(e["carrier"]), f"{mhz(e['carrier_low'])} to {mhz(e['carrier_high'])}",
                     mhz(e["halved"]), f"{mhz(e['halved_low'])} to {mhz(e['halved_high'])}",
                     f"{e['sqnr_p5']:.1f}", f"{e['sqnr_mean']:.1f}", "yes" if e["stable"] else "no"])
    out.append(f"Carrier figures are the `carrier` bench's (reset, 0 and +-0.5 mV, input noise, "
               f"{sosdm.SETTLE} cycles settled, {chosen_report['length']} measured), over 20 noise seeds "
               "and both comparator states at reset release. The figure column is the one farthest from "
               "16 MHz, the range column spans all 40.\n")
    out.append(table(["corner", "carrier figure, MHz", "range, MHz", "halved copy, MHz", "halved range, MHz",
                      "SQNR 5th percentile, dB", "SQNR mean, dB", "stable at 0.7"], rows) + "\n")

    if loop.delay_element == "rc":
        out.append(f"The `halved_delay` fault halves the RC element's resistor (Rdelay to "
                   f"{chosen_report['components']['rdelay'] / 2e3:.2f} kOhm) and leaves the flip-flops as they are"
                   + (". Moving the falling-edge flip-flop to the rising edge would double the clocked delay, "
                      "not halve it." if loop.clocked == 0.5 else ".") + "\n")
    else:
        out.append("The `halved_delay` fault moves the first flip-flop to the falling edge, which halves the "
                   "clocked delay.\n")
    rows = []
    for label, by_corner in chosen_report["sensitivity"].items():
        cells = []
        for name in MAIN:
            low, high, halved_low, halved_high = by_corner[name]
            cells.append(f"{mhz(low)} to {mhz(high)}; {mhz(halved_low)} to {mhz(halved_high)}")
        rows.append([label] + cells)
    out.append("Timing margin: the same figures with the loop's timing moved, each cell the carrier range "
               "and then the halved copy's range over 20 seeds and both states, in MHz.\n")
    out.append(table(["change"] + list(MAIN), rows) + "\n")

    out.append("## Component values\n")
    parts = chosen_report["components"]
    out.append("Values are per side of the differential circuit. C1 and C2 keep each integrator within "
               "0.5 V differential at 0.7 of each corner's own full scale, at the largest peak of the three "
               "corners. The summing resistors into about 20 fF of comparator input make the model's "
               f"comparator pole of {loop.comparator_pole * 1e9:g} ns, and OTA1 drives Rsum1 beside R2.\n")
    rows = [
        ["Rin", f"{parts['rin'] / 1e3:.1f} kOhm", "input resistor, sets the noise"],
        ["Rdac", f"{parts['rdac'] / 1e3:.1f} kOhm", "1.5 Rin, full scale 0.8 V at 1.2 V"],
        ["C1", f"{parts['c1'] * 1e12:.3f} pF", "INT1"],
        ["R2", f"{parts['r2'] / 1e3:.1f} kOhm", "INT1 to INT2"],
        ["C2", f"{parts['c2'] * 1e12:.3f} pF", "INT2"],
        ["Rr", f"{parts['rr'] / 1e6:.3f} MOhm", f"resonator, fr {point['fr'] / 1e6:g} MHz"],
        ["Rsum1", f"{parts['rsum1'] / 1e3:.1f} kOhm", "INT1 to the comparator"],
        ["Rsum2", f"{parts['rsum2'] / 1e3:.1f} kOhm", f"INT2 to the comparator, zero at {point['fz'] / 1e6:g} MHz"],
    ]
    if parts["rdelay"]:
        rows.append(["Rdelay", f"{parts['rdelay'] / 1e3:.2f} kOhm",
                     f"RC element, {point.get('rc_delay', 0) * 1e9:g} ns to half swing"])
        rows.append(["Cdelay", f"{parts['cdelay'] * 1e15:.0f} fF", "RC element"])
    rows.append(["flip-flops", str(parts["flip_flops"]), f"clock edges: {parts['clocked_edge']}"])
    if point.get("hysteresis"):
        rows.append(["hysteresis", f"{point['hysteresis']:g} of INT1's change in one clock",
                     f"{point['hysteresis'] * 0.8 * 1e3 / (parts['rin'] * parts['c1'] * loop.fs) * parts['rsum2'] / (parts['rsum1'] + parts['rsum2']):.2f} mV at the comparator, typical"])
    out.append(table(["part", "value", "note"], rows) + "\n")
    out.append(f"OTA1's offset reaches the input multiplied by 1 + Rin/Rdac + Rin/Rr = "
               f"{chosen_report['offset_gain']:.3f}. The model's transistor delays at typical are: OTA1 pole "
               f"{loop.ota_pole * 1e9:g} ns, comparator {loop.comparator_delay * 1e9:g} ns, crossing detector "
               f"{loop.detector_delay * 1e9:g} ns, clock to DAC {loop.clock_to_dac * 1e9:g} ns. The circuit "
               "issues must hold these or run the sizing again with their measured values.\n")
    first = chosen_report["first_order"]
    out.append(f"The first-order relations at typical give d_t = {first['d_t'] * 1e9:.2f} ns, "
               f"C = {first['amplitude']:.3f} of full scale at the comparator (for tau = tau1), "
               f"f0 = {mhz(first['f0'])} MHz and G_u = {first['gain']:.2f}. f0 takes the RC element as "
               "settled; the sampled loop's carrier is set by the orbits below.\n")

    out.append("## Orbits\n")
    out.append("An orbit of half period N clocks exists when its lag L(N), from the comparator's toggle "
               "to the next DAC edge, lies in the window [d, d + Ts) that the delays after the comparator "
               "allow. `held` is the set of N that the sampled model keeps for 600 cycles from an exact "
               "start in either polarity, without noise. The last column is the range of bench figures "
               "started on each admissible orbit (20 seeds, both polarities).\n")
    rows = []
    for name in sosdm.CORNERS:
        e = corners[name]
        lag_text = ", ".join(f"{n}: {value * 1e9:.2f} in [{low * 1e9:.2f}, {high * 1e9:.2f})"
                             for n, value, low, high, ok in e["lags"] if ok)
        orbit_text = ", ".join(f"N {n}: {mhz(v[0])} to {mhz(v[1])}" for n, v in e["orbit_carriers"].items())
        admitted = [n for n, *_, ok in e["lags"] if ok]
        rows.append([name, str(admitted), str(e["held"]), lag_text, orbit_text])
    out.append(table(["corner", "admissible N", "held N", "L(N) in its window, ns", "figure from each orbit, MHz"],
                     rows) + "\n")
    out.append("The bench starts from reset, so an orbit outside the window that the loop can hold is not "
               "seen by the `carrier` row, but a part that has been in use can sit in it.\n")

    out.append("## Carrier measurement length\n")
    out.append("The scatter is the largest spread of the bench figure over 20 noise seeds at any of the "
               "three corners and either comparator state. The bench uses the shortest length under "
               "0.5 MHz. Note that one DAC edge moves the figure by fs/(2 length), 0.125 MHz at 512 "
               "cycles, and that a loop which moves between two orbits scatters more over longer runs.\n")
    rows = [[n, f"{spread / 1e6:.3f}"] for n, spread in zip(chosen_report["lengths"], chosen_report["spread"])]
    out.append(table(["cycles measured", "scatter, MHz"], rows) + "\n")
    out.append(f"Chosen: {chosen_report['length']} cycles after {sosdm.SETTLE} settled, "
               f"{sosdm.SETTLE + chosen_report['length']} a run. Measured over {LENGTHS[-1]} cycles instead, the "
               "figures span " + ", ".join(f"{mhz(low)} to {mhz(high)} MHz at {name}" for name, (low, high)
                                          in chosen_report["longest"].items()) + ".\n")

    out.append("## Margin\n")
    out.append("Mean carriers over the same length from 300 states that the loop reaches in use (reset, "
               "a DC input within 1 % of full scale and noise, 64 to 1087 cycles), and from reset over DC "
               "inputs of 1e-5 to 1e-2 of full scale in both signs, all with input noise. They are a design "
               "margin, not a row.\n")
    rows = [[name, f"{mhz(corners[name]['starts'][0])} to {mhz(corners[name]['starts'][1])}",
             f"{mhz(corners[name]['inputs'][0])} to {mhz(corners[name]['inputs'][1])}"] for name in sosdm.CORNERS]
    out.append(table(["corner", "from reached states, MHz", "over DC inputs, MHz"], rows) + "\n")

    out.append("## Trade between SQNR and the carrier window\n")
    out.append(f"The sweep screened {len(screened['rows'])} points ({len(STRUCTURES)} structures, fz "
               f"{FZ[0] / 1e6:g} to {FZ[-1] / 1e6:g} MHz, fr {', '.join(f'{f / 1e6:g}' for f in FR)} MHz, RC "
               f"delay 0 to {RC[-1] * 1e9:g} ns) with {SCREEN_SEEDS} seeds, {SCREEN_LENGTH} cycles and "
               f"{SCREEN_SQNR_RUNS} SQNR records a corner, and evaluated {len(results)} of them in full. "
               "Each row is the best point of one structure by the rule, or its point nearest the window. "
               "Carrier figures are listed typical, slow, fast; the halved copy's figure is the one nearest "
               "the window at the corner where it lies outside, or its farthest where none does.\n")
    rows = []
    by_structure = {}
    for row in results:
        by_structure.setdefault(structure_name(row["point"]), []).append(row)
    for key in [structure_name(s) for s in STRUCTURES]:
        group = by_structure.get(key)
        if not group:
            rows.append([key, "no point evaluated", "", "", "", "", "", ""])
            continue
        row, ok = choose(group)
        figures = " / ".join(mhz(row["corners"][n]["carrier"]) for n in MAIN)
        fault = halved_text(row)
        rows.append([key, point_text(row["point"]), f"{row['sqnr_worst']:.1f}", figures,
                     str(row["length"]) if row["length"] else f"none (spread {min(row['spreads']) / 1e6:.2f} MHz)", fault,
                     verdict_text(row, ok), "yes" if row["stable"] else "no"])
    out.append(table(["structure", "point", "worst SQNR, dB", "carrier, MHz", "bench length", "halved copy, MHz",
                      "rule", "stable"], rows) + "\n")
    stable = [r for r in results if r["stable"]]
    if stable:
        top = max(stable, key=lambda r: r["sqnr_worst"])
        out.append(f"Without the carrier condition the best stable point evaluated in full is "
                   f"{structure_name(top['point'])}, {point_text(top['point'])}, at {top['sqnr_worst']:.1f} dB "
                   f"worst-corner SQNR; its carriers read "
                   f"{' / '.join(mhz(top['corners'][n]['carrier']) for n in MAIN)} MHz.\n")

    out.append("## Linear check\n")
    out.append(f"The model's in-band noise at -20 dBFS at typical (16 records, carrier "
               f"{mhz(chosen_report['noise_carrier'])} MHz) is "
               f"{10 * math.log10(chosen_report['noise_measured']):.1f} dB, against "
               f"{10 * math.log10(chosen_report['noise_predicted']):.1f} dB from Eq. (13) with the NTF of "
               "Eqs. (16) and (18).\n")

    out.append("## Corner factors\n")
    out.append("The three corners take the factors that the loop rule gives (RC 1.21 and 0.81, transistors "
               "1.55 and 0.70). The crossings' RC and transistor factors were measured by `model/corner_probe.py` (an rppd "
               "and cap_cmim RC and an inverter chain at each case). Every passive time constant is "
               "multiplied by the RC factor, every transistor delay and "
               "pole by the transistor factor, and the hysteresis width, referred to the corner's own full "
               "scale, by the hysteresis factor (an overdrive at a constant-gm current, 1/(mu R), times "
               "1.2 V/vdda). The input noise goes as sqrt(k T R) from 60 nV/sqrt(Hz) at typical.\n")
    rows = [[c.name, f"{c.rc:g}", f"{c.transistor:g}", f"{c.hysteresis:g}", f"{c.vdd:g}", f"{c.temp:g}",
             f"{c.full_scale:.3f}", f"{c.noise_density * 1e9:.1f}"] for c in sosdm.CORNERS.values()]
    out.append(table(["corner", "RC", "transistor", "hysteresis", "vdda, V", "temperature, C", "full scale, V",
                      "noise, nV/sqrt(Hz)"], rows) + "\n")
    return "\n".join(out)


def verdict_text(row, ok):
    if ok:
        return "meets"
    if row["carrier_distance"]:
        return f"{row['carrier_distance'] / 1e6:.2f} MHz out"
    if not row["settles"]:
        return "inside, but the figure does not settle"
    return "fault not caught" if not row["fault_caught"] else "not stable"


def halved_text(row):
    outside = [n for n in MAIN if row["corners"][n]["halved_outside"]]
    if outside:
        name = outside[0]
        e = row["corners"][name]
        nearest = e["halved_low"] if e["halved_low"] > sosdm.WINDOW[1] else e["halved_high"]
        return f"{mhz(nearest)} at {name}"
    return f"{mhz(max((row['corners'][n]['halved'] for n in MAIN), key=lambda v: abs(v - sosdm.CENTRE)))}, not caught"


if __name__ == "__main__":
    sys.exit(main())
