"""Trade study of OTA1's input pair in INT1: an NMOS pair at vdda/2 (a) against a PMOS pair with shifted virtual grounds (b)."""

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from kit_cases import CASES, SPICEINIT, DeckError, each_case, markdown, read_figures, run
from kit_cases import fill as fill_case

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
DECK = MODEL / "ota1_study.sp"
NETLIST = ROOT / "build" / "spice" / "velta_ota1.spice"
RUNS = Path("/tmp/velta_ota1_study")
WORKERS = 3
SAMPLES = 40
FIRST_SEED = 1

CANDIDATES = {"a": "NMOS pair at vdda/2", "b": "PMOS pair, virtual grounds shifted down"}

# one device of each group, as ngspice names it inside the OTA
DEVICES = {
    "a": {
        "tail": "xtails.xmb1.nsg13_lv_nmos",
        "pair": "xinput.xma1.nsg13_lv_nmos",
        "load": "xload.xma1.nsg13_lv_pmos",
        "drive": "xdrive.xma1.nsg13_lv_pmos",
        "source": "xsink.xma1.nsg13_lv_nmos",
    },
    "b": {
        "tail": "xtail.nsg13_lv_pmos",
        "pair": "xpair_a.nsg13_lv_pmos",
        "load": "xload_a.nsg13_lv_nmos",
        "drive": "xdrive_a.nsg13_lv_nmos",
        "source": "xsource_a.nsg13_lv_pmos",
    },
}

HEADROOM = ("tail_mv", "pair_mv", "load_mv", "drive_mv", "source_mv")
CASE_FIGURES = ("supply_ua", "shift_ua", "sum_v", "cm_mv") + HEADROOM + (
    "offset_mv", "delay_ns", "dac_delay_ns", "margin_deg", "unity_mhz", "noise_uv", "density_nv")
SAMPLE_FIGURES = ("offset_mv",)
POSITIVE = ("supply_ua", "sum_v", "unity_mhz", "noise_uv", "density_nv")
HEADROOM_CASES = ("slow", "slow_cold")
UNITS = re.compile(r"^\.subckt (units(\d+)) a b sub w=(\S+) l=(\S+)$", re.MULTILINE)

# limits
SUPPLY_UA = 120.0
MARGIN_DEG = 45.0
OFFSET_SIGMA3_MV = 2.2
OFFSET_MEAN_MV = 0.3
HEADROOM_MV = 0.0
# The in-band totals that give 70 dB SNR at -6 dBFS (model/ota1_requirements.py),
# resistors included, as white densities over 1 MHz.
NOISE_UV = {"typical": 89.7, "slow": 80.7}

SUMMARY = (
    "pair_um2", "offset_mean_mv", "offset_sigma3_mv", "systematic_mv", "delay_typical_ns", "delay_slow_ns",
    "dac_delay_typical_ns", "dac_delay_slow_ns", "margin_deg", "unity_typical_mhz", "noise_typical_uv",
    "noise_slow_uv", "density_typical_nv", "density_slow_nv", "supply_ua", "shift_ua", "headroom_mv",
    "cm_mv", "resistor_um2", "sum_v")


class StudyError(DeckError):
    pass


# decks


def deck(template, candidate, case, seed=None):
    """The deck for one candidate at one case, with mismatch drawn from `seed` when it is given."""
    names = {
        "candidate": candidate,
        "mismatch": "" if seed is None else "_mismatch",
        "seed": str(FIRST_SEED if seed is None else seed),
        "sampling": "0" if seed is None else "1",
        "netlists": str(NETLIST.parent),
    }
    names.update(DEVICES[candidate])
    for name, value in names.items():
        if "{" + name + "}" not in template:
            raise StudyError(f"{DECK} lacks the placeholder {{{name}}}")
        template = template.replace("{" + name + "}", value)
    return fill_case(template, case, ("mos", "res", "cap", "vdd", "temp"), DECK)


def figures(log, names, where):
    """The named figures of one run's log, each a finite number, and positive where it must be."""
    found = read_figures(log, names, where)
    for name in names:
        if not math.isfinite(found[name]):
            raise StudyError(f"{where}: {name} = {found[name]} is not a finite number")
        if name in POSITIVE and not found[name] > 0:
            raise StudyError(f"{where}: {name} = {found[name]} is not positive")
    return found


def run_case(job):
    candidate, case = job
    folder = RUNS / f"{candidate}_{case}"
    log = run(deck(DECK.read_text(), candidate, case), folder, "ota1_study.sp")
    return figures(log, CASE_FIGURES, f"{candidate} at {case} ({folder / 'run.log'})")


def run_sample(job):
    candidate, seed = job
    folder = RUNS / f"{candidate}_seed{seed}"
    log = run(deck(DECK.read_text(), candidate, "typical", seed), folder, "ota1_study.sp")
    return figures(log, SAMPLE_FIGURES, f"{candidate} with seed {seed} ({folder / 'run.log'})")


# sizes


def micron(text, where):
    if not text.endswith("u"):
        raise StudyError(f"{where}: size {text} is not in um")
    return float(text[:-1])


def options(text):
    return dict(option.split("=", 1) for option in text.split() if "=" in option)


def pair_areas(deck_text, netlist_text):
    """W L of one input device of each candidate, in um2."""
    block = re.search(r"^\.subckt velta_ota1_input .*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise StudyError(f"{NETLIST} has no velta_ota1_input")
    fingers = re.findall(r"^XMA\d+ .* sg13_lv_nmos (.*)$", block.group(0), re.MULTILINE)
    pair = re.search(r"^Xpair_a .* sg13_lv_pmos (.*)$", deck_text, re.MULTILINE)
    if not fingers or pair is None:
        raise StudyError("no input devices found for one of the candidates")

    def area(size, where):
        return micron(size["w"], where) * micron(size["l"], where) * int(size.get("m", "1"))

    return {
        "a": sum(area(options(text), NETLIST) for text in fingers),
        "b": area(options(pair.group(1)), DECK),
    }


def resistor_areas(deck_text):
    """W L of the rppd units of each candidate's INT1 resistors (Rin, Rdac, Rr, load, Rls), both sides, in um2."""
    units = {name: (int(count), width, length) for name, count, width, length in UNITS.findall(deck_text)}
    areas = {}
    for candidate in CANDIDATES:
        block = re.search(rf"^\.subckt int1_{candidate} .*?^\.ends", deck_text, re.MULTILINE | re.DOTALL)
        if block is None:
            raise StudyError(f"{DECK} has no int1_{candidate}")
        total = 0.0
        for name, rest in re.findall(r"^X\w+ \S+ \S+ \S+ (units\d+)(.*)$", block.group(0), re.MULTILINE):
            if name not in units:
                raise StudyError(f"{DECK}: no subcircuit {name}")
            count, width, length = units[name]
            size = {"w": width, "l": length} | options(rest)
            total += count * micron(size["w"], DECK) * micron(size["l"], DECK)
        areas[candidate] = total
    return areas


# summaries


def least(values):
    """The least of {key: value} and its key."""
    if not values:
        raise StudyError("nothing to take the least of")
    key = min(values, key=lambda name: values[name])
    return values[key], key


def greatest_magnitude(values):
    """The value of {key: value} greatest in magnitude, and its key."""
    if not values:
        raise StudyError("nothing to take the greatest of")
    key = max(values, key=lambda name: abs(values[name]))
    return values[key], key


def spread(offsets):
    """Mean and 3 sigma (sample deviation) of the offsets."""
    if len(offsets) < 2:
        raise StudyError(f"{len(offsets)} offset samples are too few for a spread")
    return statistics.fmean(offsets), 3 * statistics.stdev(offsets)


def summary(corners, offsets, pair_um2, resistor_um2):
    """One candidate's figures for the table and the pick, from its runs at the cases and its samples."""
    missing = [case for case in CASES if case not in corners]
    if missing:
        raise StudyError(f"no runs at {', '.join(missing)}")
    mean, sigma3 = spread(offsets)
    margin, margin_case = least({case: figures["margin_deg"] for case, figures in corners.items()})
    headroom, headroom_where = least({
        f"{name[:-3]} at {case}": corners[case][name] for case in HEADROOM_CASES for name in HEADROOM})
    systematic, systematic_case = greatest_magnitude({case: figures["offset_mv"] for case, figures in corners.items()})
    cm, cm_case = greatest_magnitude({case: figures["cm_mv"] for case, figures in corners.items()})
    typical, slow = corners["typical"], corners["slow"]
    return {
        "pair_um2": pair_um2,
        "offset_mean_mv": mean,
        "offset_sigma3_mv": sigma3,
        "systematic_mv": systematic,
        "systematic_case": systematic_case,
        "delay_typical_ns": typical["delay_ns"],
        "delay_slow_ns": slow["delay_ns"],
        "dac_delay_typical_ns": typical["dac_delay_ns"],
        "dac_delay_slow_ns": slow["dac_delay_ns"],
        "margin_deg": margin,
        "margin_case": margin_case,
        "unity_typical_mhz": typical["unity_mhz"],
        "noise_typical_uv": typical["noise_uv"],
        "noise_slow_uv": slow["noise_uv"],
        "density_typical_nv": typical["density_nv"],
        "density_slow_nv": slow["density_nv"],
        "supply_ua": typical["supply_ua"],
        "shift_ua": typical["shift_ua"],
        "sum_v": typical["sum_v"],
        "headroom_mv": headroom,
        "headroom_where": headroom_where,
        "cm_mv": cm,
        "cm_case": cm_case,
        "resistor_um2": resistor_um2,
    }


# the pick


def checked(figures, candidate):
    """The candidate's summary, which must hold every figure the table and the pick use as a finite number."""
    for name in SUMMARY:
        if name not in figures:
            raise StudyError(f"candidate {candidate}: no figure for {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"candidate {candidate}: {name} = {value!r} is not a finite number")
    return figures


def failures(figures):
    """The limits that a candidate's summary breaks."""
    broken = []
    if figures["supply_ua"] > SUPPLY_UA:
        broken.append(f"supply {figures['supply_ua']:.1f} uA over {SUPPLY_UA:g}")
    if figures["margin_deg"] < MARGIN_DEG:
        broken.append(f"phase margin {figures['margin_deg']:.1f} deg under {MARGIN_DEG:g}")
    if figures["offset_sigma3_mv"] > OFFSET_SIGMA3_MV:
        broken.append(f"offset 3 sigma {figures['offset_sigma3_mv']:.2f} mV over {OFFSET_SIGMA3_MV:g}")
    if abs(figures["offset_mean_mv"]) > OFFSET_MEAN_MV:
        broken.append(f"offset mean {figures['offset_mean_mv']:.2f} mV beyond {OFFSET_MEAN_MV:g}")
    if figures["headroom_mv"] < HEADROOM_MV:
        broken.append(f"headroom {figures['headroom_mv']:.0f} mV under {HEADROOM_MV:g}")
    for case, limit in NOISE_UV.items():
        if figures[f"noise_{case}_uv"] > limit:
            broken.append(f"noise at {case} {figures[f'noise_{case}_uv']:.1f} uV over {limit:g}")
    return broken


def pick(summaries):
    """The better candidate and the reason: one that meets every limit beats one that does not, and
    between two that do, the smaller excess delay at slow wins, then the smaller offset 3 sigma.
    None when neither meets the limits. Exact ties keep candidate a, the design in the repository."""
    if set(summaries) != set(CANDIDATES):
        raise StudyError(f"the pick needs candidates {sorted(CANDIDATES)}, got {sorted(summaries)}")
    broken = {candidate: failures(checked(figures, candidate)) for candidate, figures in summaries.items()}
    meeting = [candidate for candidate in CANDIDATES if not broken[candidate]]
    if not meeting:
        return None, "neither candidate meets the limits"
    if len(meeting) == 1:
        winner = meeting[0]
        loser = next(candidate for candidate in CANDIDATES if candidate != winner)
        return winner, f"only {winner} meets the limits ({loser}: {'; '.join(broken[loser])})"
    a, b = summaries["a"], summaries["b"]
    for name, text in (("delay_slow_ns", "excess delay at slow"), ("offset_sigma3_mv", "offset 3 sigma")):
        if a[name] != b[name]:
            winner = "a" if a[name] < b[name] else "b"
            return winner, f"both meet the limits and {winner} has the smaller {text}"
    return "a", "both meet the limits with equal figures, so the design in the repository stays"


# report


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise SystemExit("ota1 study: git could not name the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "lib", "model"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes in lib/ or model/" if changed else "")


ROWS = (
    ("input device W L, um2", "pair_um2", "{:.0f}"),
    ("INT1 resistors' rppd area, um2", "resistor_um2", "{:.0f}"),
    ("virtual ground at typical, V", "sum_v", "{:.3f}"),
    (f"offset mean, mV ({SAMPLES} samples at typical)", "offset_mean_mv", "{:.3f}"),
    (f"offset 3 sigma, mV ({SAMPLES} samples at typical)", "offset_sigma3_mv", "{:.2f}"),
    ("largest offset without mismatch, mV", "systematic_mv", "{:.1g}", "systematic_case"),
    ("excess delay at 16 MHz, typical, ns", "delay_typical_ns", "{:.2f}"),
    ("excess delay at 16 MHz, slow, ns", "delay_slow_ns", "{:.2f}"),
    ("the same from the DAC, typical, ns", "dac_delay_typical_ns", "{:.2f}"),
    ("the same from the DAC, slow, ns", "dac_delay_slow_ns", "{:.2f}"),
    ("least phase margin, deg", "margin_deg", "{:.1f}", "margin_case"),
    ("loop unity gain at typical, MHz", "unity_typical_mhz", "{:.1f}"),
    ("noise 1 kHz to 1 MHz, typical, uV", "noise_typical_uv", "{:.1f}"),
    ("noise 1 kHz to 1 MHz, slow, uV", "noise_slow_uv", "{:.1f}"),
    ("density at 100 kHz, typical, nV/sqrt(Hz)", "density_typical_nv", "{:.1f}"),
    ("density at 100 kHz, slow, nV/sqrt(Hz)", "density_slow_nv", "{:.1f}"),
    ("supply at typical, uA", "supply_ua", "{:.1f}"),
    ("current drawn by Rls at typical, uA", "shift_ua", "{:.1f}"),
    ("least Vds - Vdsat at slow and slow cold, mV", "headroom_mv", "{:.0f}", "headroom_where"),
    ("largest output common-mode error, mV", "cm_mv", "{:.1f}", "cm_case"),
)


def table(summaries):
    rows = []
    for label, name, form, *where in ROWS:
        cells = []
        for candidate in CANDIDATES:
            text = form.format(summaries[candidate][name])
            if where:
                text += f" ({summaries[candidate][where[0]]})"
            cells.append(text)
        rows.append([label] + cells)
    columns = ["figure"] + [f"{candidate}: {name}" for candidate, name in CANDIDATES.items()]
    return markdown(columns, rows)


def report(summaries, source):
    winner, reason = pick(summaries)
    verdict = f"Candidate {winner} is the better one: {reason}." if winner else f"No pick: {reason}."
    lines = [
        f"# OTA1 input pair study\n",
        f"Run on commit {source}. INT1 with kit rppd and MIM passives around each OTA, at the kit's "
        f"{len(CASES)} cases. The offset is the input at which INT1's output is zero, with C1 open at DC, "
        f"over seeds {FIRST_SEED} to {FIRST_SEED + SAMPLES - 1} of the mos_tt_mismatch and res_typ_mismatch "
        "sections. The excess delay is the phase lag at 16 MHz against the ideal integrator, the phase "
        "margin is taken by Middlebrook's double injection at the OTA inputs, and the noise is referred "
        "to the modulator input.\n",
        table(summaries) + "\n",
    ]
    for candidate in CANDIDATES:
        broken = failures(summaries[candidate])
        lines.append(f"- {candidate}: " + ("meets every limit" if not broken else "; ".join(broken)))
    lines.append(f"\n{verdict}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=WORKERS)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    if shutil.which("ngspice") is None:
        sys.exit("ota1 study: ngspice is not on PATH")
    if not SPICEINIT.is_file():
        sys.exit(f"ota1 study: no {SPICEINIT}")
    made = subprocess.run(["make", str(NETLIST.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    if made.returncode:
        sys.exit(f"ota1 study: make {NETLIST.relative_to(ROOT)} failed\n{made.stdout}{made.stderr}")

    source = commit()
    corner_jobs = [(candidate, case) for candidate in CANDIDATES for case in CASES]
    sample_jobs = [(candidate, seed) for candidate in CANDIDATES for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES)]
    corners, corner_errors = each_case(run_case, corner_jobs, arguments.jobs)
    samples, sample_errors = each_case(run_sample, sample_jobs, arguments.jobs)
    errors = corner_errors + sample_errors
    if errors:
        for error in errors:
            print(f"ota1 study: {error}", file=sys.stderr)
        sys.exit(1)

    template = DECK.read_text()
    pairs = pair_areas(template, NETLIST.read_text())
    resistors = resistor_areas(template)
    summaries = {}
    for candidate in CANDIDATES:
        own = {case: corners[(candidate, case)] for case in CASES}
        offsets = [samples[(candidate, seed)]["offset_mv"] for owner, seed in sample_jobs if owner == candidate]
        summaries[candidate] = summary(own, offsets, pairs[candidate], resistors[candidate])
    print(report(summaries, source))


if __name__ == "__main__":
    main()
