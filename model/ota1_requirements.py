#!/usr/bin/env python3
"""OTA1's DC gain, excess delay, output swing, offset and noise from the loop model."""

import os

# one thread a worker: the workers share the cores
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import math  # noqa: E402
import multiprocessing  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_sweep  # noqa: E402
import loops  # noqa: E402
import sizing  # noqa: E402
import sosdm  # noqa: E402
from sosdm import ModelError  # noqa: E402

MAIN = sosdm.MAIN_CORNERS
GAINS_DB = (20, 25, 30, 35, 40, 50, 60, 70, 80)
POLES = (0.5e-9, 0.75e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 4e-9)
# the chosen 9.5 ns down to 5.5 ns; the meeting RC delays can be a single 0.1 ns step wide
RC_DELAYS = tuple(round((95 - k) * 0.1e-9, 15) for k in range(41))
SQNR_LOSS = 0.5
DBFS = -6.0
OSR = 64
BAND = sosdm.FS / (2 * OSR)
THERMAL_SNR = 70.0
UNDER_QUANTISATION = 10.0
OFFSET_SIGMA3 = 2.2e-3
OFFSET_MEAN = 0.3e-3
SWING_RUNS = 40
# seed 11 is the sizing's own set of 40 records
SQNR_SEEDS = tuple(range(11, 21))
SWING_SEED = 11
BOLTZMANN = 1.380649e-23


def chosen(**change):
    return dict(loops.POINTS["chosen"], **change)


# picking the limits


def loss(row, reference):
    return reference["sqnr_worst"] - row["sqnr_worst"]


def meets(row, reference, settled=True):
    """The sizing's rule, with the worst-corner SQNR less than 0.5 dB under the reference's. Without
    `settled` a carrier figure that does not settle passes as long as every run lies inside."""
    carrier = row["carrier_ok"] if settled else all(e["carrier_inside"] for e in row["corners"].values())
    return bool(carrier and row["fault_caught"] and row["stable"] and loss(row, reference) < SQNR_LOSS)


def _checked(values, verdicts):
    values = [float(v) for v in values]
    verdicts = list(verdicts)
    if not values or len(values) != len(verdicts):
        raise ModelError("a limit needs one verdict for each of at least one value")
    if not all(math.isfinite(v) or v == math.inf for v in values):
        raise ModelError(f"the values {values} are not all numbers")
    return sorted(zip(values, verdicts))


def least_passing(values, verdicts):
    """The least value from which every greater value passes too, or None when the greatest fails."""
    pairs = _checked(values, verdicts)
    limit = None
    for value, ok in reversed(pairs):
        if not ok:
            break
        limit = value
    return limit


def greatest_passing(values, verdicts):
    """The greatest value up to which every smaller value passes too, or None when the least fails."""
    pairs = _checked(values, verdicts)
    limit = None
    for value, ok in pairs:
        if not ok:
            break
        limit = value
    return limit


def failure(row, reference, settled=True):
    """What keeps a row from meeting the rule, naming the corner."""
    corners = row["corners"]
    for name in MAIN:
        e = corners[name]
        if not e["carrier_inside"]:
            outside = e["carrier_low"] if e["carrier_low"] < sosdm.WINDOW[0] else e["carrier_high"]
            return f"carrier {loop_sweep.mhz(outside)} MHz at {name}"
    if settled and not row["settles"]:
        return "carrier figure does not settle"
    if not row["fault_caught"]:
        return "halved copy not caught"
    for name in MAIN:
        if not corners[name]["stable"]:
            return f"not stable at 0.7 at {name}"
    lowest = min(MAIN, key=lambda name: corners[name]["sqnr_p5"])
    if loss(row, reference) >= SQNR_LOSS:
        return f"SQNR {corners[lowest]['sqnr_p5']:.1f} dB at {lowest}, {loss(row, reference):.2f} dB lost"
    return f"meets, worst SQNR at {lowest}"


def delay_at(pole, frequency=sosdm.CENTRE):
    """Phase delay of a first-order lag at one frequency, atan(w tau)/w."""
    w = 2 * math.pi * frequency
    return math.atan(w * pole) / w


# noise and offset


def resistor_noise(parts, corner):
    """Differential density of Rin, Rdac and Rr of both sides, referred to the modulator input."""
    referred = parts.rin + parts.rin ** 2 / parts.rdac + parts.rin ** 2 / parts.rr
    return math.sqrt(2 * 4 * BOLTZMANN * (corner.temp + 273.15) * corner.resistor * referred)


def allowed_noise(corner, snr_db, dbfs=DBFS):
    """Input-referred white density that gives snr_db at dbfs of the corner's own full scale over the band."""
    signal = (10 ** (dbfs / 20) * corner.full_scale) ** 2 / 2
    return math.sqrt(signal / 10 ** (snr_db / 10) / BAND)


def nanovolts(density):
    return f"{density * 1e9:.1f}" if density > 0 else "none"


def left_for_ota(total, resistors):
    if resistors >= total:
        return 0.0
    return math.sqrt(total ** 2 - resistors ** 2)


# runs


def evaluate(job):
    """The sizing's figures of a point. With `precise`, or when the point meets the rule, the SQNR
    is taken over the records of every seed of SQNR_SEEDS, because the sizing's 40 records put its
    5th percentile only to about 0.8 dB; the sizing's own figures are kept as sqnr_p5_sizing and
    sqnr_worst_sizing."""
    point, precise = job
    row = loop_sweep.evaluate(point)
    row["sqnr_worst_sizing"] = row["sqnr_worst"]
    row["sqnr_records"] = loop_sweep.FULL_SQNR_RUNS
    if not (precise or row["admitted"]):
        return row
    loop = loops.build(point)
    for name in MAIN:
        e = row["corners"][name]
        sets = [sosdm.sqnr(loop, sosdm.CORNERS[name], loop_sweep.FULL_SQNR_RUNS, seed=seed) for seed in SQNR_SEEDS]
        e["sqnr_p5_sizing"] = e["sqnr_p5"]
        e["sqnr_p5_seeds"] = [sosdm.percentile5(values) for values in sets]
        e["sqnr_p5"] = sosdm.percentile5(np.concatenate(sets))
    row["sqnr_worst"] = min(row["corners"][name]["sqnr_p5"] for name in MAIN)
    row["sqnr_records"] = loop_sweep.FULL_SQNR_RUNS * len(SQNR_SEEDS)
    return row


def swing(loop, corner, level, runs, seed):
    """Largest INT1 and INT2 states over tone records at a level, scaled to the nominal full scale."""
    _, peak = sosdm.tone_runs(loop, corner, level, runs, seed)
    return peak.max(axis=0) * corner.full_scale / sosdm.FULL_SCALE


def _swing_job(job):
    name, level, runs, seed = job
    return job, swing(loops.named("chosen"), sosdm.CORNERS[name], level, runs, seed)


def run(workers):
    started = time.time()
    source = loop_sweep.commit()
    reference_point = chosen()
    gain_points = [chosen(ota_gain=10 ** (g / 20)) for g in GAINS_DB]
    pole_points = [chosen(ota_pole=p, rc_delay=rc) for p in POLES for rc in RC_DELAYS]
    levels = (sosdm.STABLE_LEVEL, 10 ** (DBFS / 20))
    swing_jobs = [(name, sosdm.STABLE_LEVEL, 8, 3) for name in MAIN]
    swing_jobs += [(name, level, SWING_RUNS, SWING_SEED) for name in MAIN for level in levels]
    work = [(point, True) for point in [reference_point] + gain_points] + [(point, False) for point in pole_points]
    with multiprocessing.Pool(workers) as pool:
        rows = pool.map(evaluate, work, chunksize=1)
        swings = dict(pool.map(_swing_job, swing_jobs))
    reference, rows = rows[0], rows[1:]
    gains = dict(zip(GAINS_DB, rows[:len(GAINS_DB)]))
    rows = rows[len(GAINS_DB):]
    retunes = {p: rows[i * len(RC_DELAYS):(i + 1) * len(RC_DELAYS)] for i, p in enumerate(POLES)}
    return dict(commit=source, reference=reference, gains=gains, retunes=retunes, swings=swings,
                seconds=time.time() - started)


# report


def carriers(row):
    return " / ".join(loop_sweep.mhz(row["corners"][n]["carrier"]) for n in MAIN)


def sqnrs(row):
    return " / ".join(f"{row['corners'][n]['sqnr_p5']:.1f}" for n in MAIN)


def worst(row):
    return f"{row['sqnr_worst']:.1f} ({row['sqnr_records']})"


def spans(values, step=0.1):
    """Values in ns as runs of consecutive steps, such as '6.2 to 7, 8.8'."""
    runs = []
    for value in sorted(values):
        if runs and value - runs[-1][1] < 1.5 * step:
            runs[-1][1] = value
        else:
            runs.append([value, value])
    return ", ".join(f"{a:g}" if a == b else f"{a:g} to {b:g}" for a, b in runs) or "none"


def report(result):
    out = []
    reference = result["reference"]
    loop = loops.named("chosen")
    records = loop_sweep.FULL_SQNR_RUNS * len(SQNR_SEEDS)
    out.append("# OTA1 requirements from the loop model\n")
    out.append(f"Run on commit {result['commit']} in {result['seconds'] / 60:.1f} minutes. The loop is the "
               f"chosen one ({loop_sweep.point_text(loops.POINTS['chosen'])}), judged by the sizing's rule at "
               f"{', '.join(MAIN)}. Carriers are listed typical / slow / fast. SQNR is the 5th percentile at "
               f"{DBFS:g} dBFS over {records} records (the sizing's {loop_sweep.FULL_SQNR_RUNS} for each seed "
               f"{SQNR_SEEDS[0]} to {SQNR_SEEDS[-1]}), or over the sizing's {loop_sweep.FULL_SQNR_RUNS} where "
               "the record count in parentheses says so.\n")
    lines = []
    for n in MAIN:
        e = reference["corners"][n]
        lines.append(f"{min(e['sqnr_p5_seeds']):.1f} to {max(e['sqnr_p5_seeds']):.1f} dB at {n}")
    out.append(f"The sizing's {loop_sweep.FULL_SQNR_RUNS}-record figure cannot resolve a 0.5 dB loss. Over the "
               f"{len(SQNR_SEEDS)} seeds it reads " + ", ".join(lines) + " for the chosen loop, whose "
               f"worst corner gives {reference['sqnr_worst_sizing']:.1f} dB with the sizing's seed and "
               f"{reference['sqnr_worst']:.1f} dB over all {records} records.\n")

    # DC gain
    out.append("## DC gain\n")
    rows = []
    verdicts = []
    for g, row in [(math.inf, reference)] + list(result["gains"].items()):
        verdicts.append(meets(row, reference, settled=False))
        length = str(row["length"]) if row["length"] else f"none ({min(row['spreads']) / 1e6:.2f} MHz)"
        rows.append(["infinite" if g == math.inf else f"{g:g}", carriers(row), length, loop_sweep.halved_text(row),
                     sqnrs(row), worst(row), f"{loss(row, reference):.2f}",
                     " / ".join("yes" if row["corners"][n]["stable"] else "no" for n in MAIN),
                     failure(row, reference, settled=False)])
    out.append("The carrier must lie inside the window in every run. The bench length column is the sizing's "
               "settling test, shown but not applied, because it turns on single runs at slow.\n")
    out.append(loop_sweep.table(["OTA1 gain, dB", "carrier, MHz", "bench length", "halved copy, MHz", "SQNR, dB",
                                 "worst SQNR, dB", "loss, dB", "stable at 0.7", "verdict"], rows) + "\n")
    gain_db = least_passing([math.inf] + list(GAINS_DB), verdicts)

    # excess delay
    out.append("## Excess delay\n")
    slow = sosdm.CORNERS["slow"].transistor
    rows = []
    for p in POLES:
        row = result["retunes"][p][0]
        rows.append([f"{p * 1e9:g}", f"{delay_at(p) * 1e9:.2f} / {delay_at(p * slow) * 1e9:.2f}",
                     carriers(row), loop_sweep.halved_text(row), worst(row), failure(row, reference)])
    out.append(f"The chosen loop as it is (RC delay {RC_DELAYS[0] * 1e9:g} ns). The excess delay is OTA1's lag "
               "at 16 MHz, atan(w tau)/w, at typical and slow.\n")
    out.append(loop_sweep.table(["ota_pole, ns", "excess delay, ns", "carrier, MHz", "halved copy, MHz",
                                 "worst SQNR, dB", "verdict"], rows) + "\n")
    rows = []
    verdicts = []
    limiting = {}
    retuned = {}
    for p in POLES:
        best, met = loop_sweep.choose(result["retunes"][p])
        verdicts.append(met and meets(best, reference))
        retuned[p] = best["point"]["rc_delay"]
        limiting[p] = failure(best, reference) if met else f"no RC delay meets the rule; nearest: {failure(best, reference)}"
        meeting = spans([round(r["point"]["rc_delay"] * 1e9, 3) for r in result["retunes"][p] if r["admitted"]])
        rows.append([f"{p * 1e9:g}", f"{best['point']['rc_delay'] * 1e9:g}", carriers(best),
                     loop_sweep.halved_text(best), sqnrs(best), worst(best), f"{loss(best, reference):.2f}",
                     meeting, limiting[p]])
    out.append(f"The same with the RC delay re-tuned from {RC_DELAYS[0] * 1e9:g} down to {RC_DELAYS[-1] * 1e9:g} ns "
               "in 0.1 ns steps, and the best kept by the rule (the nearest to the window where none meets it).\n")
    out.append(loop_sweep.table(["ota_pole, ns", "best RC delay, ns", "carrier, MHz", "halved copy, MHz",
                                 "SQNR, dB", "worst SQNR, dB", "loss, dB", "RC delays meeting the rule, ns",
                                 "verdict"], rows) + "\n")
    pole = greatest_passing(POLES, verdicts)

    # swing
    out.append("## Output swing\n")
    swings = result["swings"]
    names = sosdm.loop_filter(loop).names
    i1, i2 = names.index("int1"), names.index("int2")
    sized = np.max([swings[(n, sosdm.STABLE_LEVEL, 8, 3)] for n in MAIN], axis=0)
    parts = sizing.components(loop, float(sized[i1]), float(sized[i2]))
    scale = parts.rin * parts.c1 / loop.tau1
    if abs(scale / sosdm.INT1_SCALE - 1) > 0.01:
        raise SystemExit(f"ota1_requirements: the peaks give Rin C1 = {scale:.4f} tau1, but the model's leak "
                         f"takes {sosdm.INT1_SCALE}")
    out.append(f"INT1's output is v1 = FS s1 tau1/(Rin C1), with Rin C1 = {scale:.4f} tau1 from these peaks "
               f"(C1 {parts.c1 * 1e12:.3f} pF). The sizing's own peaks (8 records at 0.7, seed 3) give "
               f"{sosdm.FULL_SCALE * sized[i1] / scale:.3f} V differential at the worst corner. The table "
               f"takes {SWING_RUNS} records (seed {SWING_SEED}), carrier included, each corner at its own full "
               "scale.\n")
    rows = []
    largest = {}
    for level in (sosdm.STABLE_LEVEL, 10 ** (DBFS / 20)):
        cells = []
        for n in MAIN:
            volts = sosdm.FULL_SCALE * swings[(n, level, SWING_RUNS, SWING_SEED)][i1] / scale
            largest[(level, n)] = volts
            cells.append(f"{volts:.3f}")
        label = "0.7 of full scale" if level == sosdm.STABLE_LEVEL else f"{DBFS:g} dBFS"
        rows.append([label] + cells)
    out.append(loop_sweep.table(["input", "typical, V", "slow, V", "fast, V"], rows) + "\n")
    swing_corner = max(MAIN, key=lambda n: largest[(sosdm.STABLE_LEVEL, n)])
    swing_volts = largest[(sosdm.STABLE_LEVEL, swing_corner)]

    # offset
    out.append("## Offset\n")
    gain = sizing.offset_gain(parts)
    out.append(f"OTA1's offset reaches the modulator input times 1 + Rin/Rdac + Rin/Rr = {gain:.3f}. Of the "
               f"input's 2.5 mV 3 sigma and 0.5 mV mean, OTA1 takes {OFFSET_SIGMA3 * 1e3:g} mV and "
               f"{OFFSET_MEAN * 1e3:g} mV, so at its own input it may have {OFFSET_SIGMA3 / gain * 1e3:.3f} mV "
               f"3 sigma and {OFFSET_MEAN / gain * 1e3:.3f} mV |mean|.\n")

    # noise
    out.append("## Noise\n")
    out.append(f"Densities are differential and white over 0 to {BAND / 1e6:g} MHz, in nV/sqrt(Hz). The "
               f"total is what gives {THERMAL_SNR:g} dB SNR at {DBFS:g} dBFS of the corner's full scale, or "
               f"{UNDER_QUANTISATION:g} dB over the corner's SQNR; OTA1 gets what the resistors (Rin, Rdac, Rr "
               f"of both sides at the corner's sheet and temperature) leave, at the modulator input and at "
               f"its own input (divided by {gain:.3f}).\n")
    rows = []
    ota_input = {}
    for n in MAIN:
        c = sosdm.CORNERS[n]
        resistors = resistor_noise(parts, c)
        total = allowed_noise(c, THERMAL_SNR)
        left = left_for_ota(total, resistors)
        loose_snr = reference["corners"][n]["sqnr_p5"] + UNDER_QUANTISATION
        loose = allowed_noise(c, loose_snr)
        loose_left = left_for_ota(loose, resistors)
        ota_input[n] = left / gain
        rows.append([n, f"{c.full_scale:.3f}", f"{resistors * 1e9:.1f}", f"{c.noise_density * 1e9:.1f}",
                     f"{total * 1e9:.1f}", nanovolts(left), nanovolts(left / gain),
                     f"{loose_snr:.1f}", f"{loose * 1e9:.1f}", nanovolts(loose_left / gain)])
    out.append(loop_sweep.table(["corner", "full scale, V", "resistors", "model's input noise",
                                 f"total for {THERMAL_SNR:g} dB", "left for OTA1", "at OTA1's input",
                                 "SQNR + 10, dB", "total for SQNR + 10", "at OTA1's input for SQNR + 10"],
                                rows) + "\n")
    noise_corner = min(MAIN, key=lambda n: ota_input[n])

    # limits
    out.append("## Limits\n")
    limits = []
    if gain_db is None:
        limits.append("DC gain: no gain tried meets the rule, not even an infinite one")
    else:
        below = [g for g in GAINS_DB if g < gain_db]
        reason = f"at {below[-1]} dB: {failure(result['gains'][below[-1]], reference, settled=False)}" if below else \
            "the least gain tried, so the limit lies lower"
        text = "no finite gain tried" if gain_db == math.inf else f"at least {gain_db:g} dB at every corner"
        limits.append(f"DC gain: {text} ({reason})")
    if pole is None:
        limits.append("Excess delay: no pole tried meets the rule with any RC delay")
    else:
        slow = pole * sosdm.CORNERS["slow"].transistor
        after = [p for p in POLES if p > pole]
        reason = (f"at {after[0] * 1e9:g} ns: {limiting[after[0]]}" if after else
                  "the greatest tried, so the limit lies higher")
        limits.append(f"Excess delay: OTA1 pole at most {pole * 1e9:g} ns at typical and {slow * 1e9:.2f} ns at "
                      f"slow, an excess delay at 16 MHz of {delay_at(pole) * 1e9:.2f} and {delay_at(slow) * 1e9:.2f} ns, "
                      f"with the RC delay re-tuned to {retuned[pole] * 1e9:g} ns ({reason})")
    limits.append(f"Output swing: {swing_volts:.3f} V differential, {swing_volts / 2:.3f} V per side, at 0.7 of "
                  f"full scale at {swing_corner}")
    limits.append(f"Offset at OTA1's input: 3 sigma at most {OFFSET_SIGMA3 / gain * 1e3:.2f} mV, |mean| at most "
                  f"{OFFSET_MEAN / gain * 1e3:.2f} mV, at every corner")
    if ota_input[noise_corner] > 0:
        limits.append(f"Noise at OTA1's input: at most {ota_input[noise_corner] * 1e9:.1f} nV/sqrt(Hz) over the "
                      f"band, set by {noise_corner}")
    else:
        limits.append(f"Noise: the resistors alone exceed the budget at {noise_corner}, so none is left for OTA1")
    out.append("\n".join(f"- {text}" for text in limits) + "\n")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    print(report(run(args.jobs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
