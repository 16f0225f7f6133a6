"""Trade study of two bias cores, threshold-referenced (a) and constant-gm (b), over the kit's corners."""

import argparse
import re
import shutil
import sys
from pathlib import Path

from kit_cases import CASES, SPICEINIT, DeckError, each_case, markdown, plain, read_figures, run
from kit_cases import fill as fill_case

DECK = Path(__file__).resolve().parent / "bias_study.sp"
RUNS = Path("/tmp/velta_bias_study")
WORKERS = 4
DEVICE = re.compile(r"^X([ab])_\w+ .* (?:sg13_lv_nmos|sg13_lv_pmos|rppd) (.*)$", re.MULTILINE)

CORES = {"a": "threshold-referenced", "b": "constant-gm"}
PER_CORE = ("iref_ua", "supply_ua", "kick_pct", "gm_us", "start_us", "end_ua")
NAMES = tuple(f"{core}_{name}" for core in CORES for name in PER_CORE) + ("r40_kohm",)
# The kick is off after start-up, so its current may be a leakage of either sign.
# A core that settles within the ramp has a start-up time of zero.
SIGNED = ("a_kick_pct", "b_kick_pct")
STARTS = ("a_start_us", "b_start_us")

COLUMNS = ("case", "iref_ua", "iref_ratio", "gm_r", "gm_r_ratio", "start_us", "kick_pct", "supply_ua", "area_um2")


class StudyError(DeckError):
    pass


def fill(template, case):
    return fill_case(template, case, ("mos", "res", "vdd", "temp"), DECK)


def figures(log, where):
    """The study's figures of one run's log, with the sign that each must have."""
    found = read_figures(log, NAMES, where)
    for name in NAMES:
        if name in STARTS and not found[name] >= 0:
            raise StudyError(f"{where}: {name} = {found[name]} is negative")
        if name not in SIGNED + STARTS and not found[name] > 0:
            raise StudyError(f"{where}: {name} = {found[name]} is not positive")
    return found


def run_case(case):
    folder = RUNS / case
    log = run(fill(DECK.read_text(), case), folder, "bias_study.sp")
    return figures(log, f"{case} ({folder / 'run.log'})")


def micron(text):
    if not text.endswith("u"):
        raise StudyError(f"{DECK}: size {text} is not in um")
    return float(text[:-1])


def areas(template):
    """Sum of W L over every device and rppd strip of each core, in um2."""
    total = dict.fromkeys(CORES, 0.0)
    for core, options in DEVICE.findall(template):
        size = dict(option.split("=", 1) for option in options.split())
        total[core] += micron(size["w"]) * micron(size["l"]) * int(size.get("m", "1"))
    return total


def table(results, core, area):
    typical = results["typical"]

    def gm_r(figures):
        return figures[f"{core}_gm_us"] * figures["r40_kohm"] * 1e-3

    rows = []
    for case, figures in results.items():
        iref = figures[f"{core}_iref_ua"]
        rows.append((
            case,
            f"{iref:.3f}",
            f"{iref / typical[f'{core}_iref_ua']:.3f}",
            f"{gm_r(figures):.3f}",
            f"{gm_r(figures) / gm_r(typical):.3f}",
            f"{figures[f'{core}_start_us']:.3f}",
            f"{figures[f'{core}_kick_pct']:.3g}",
            f"{figures[f'{core}_supply_ua']:.3f}",
            f"{area:.1f}",
        ))
    return rows


def doubts(results):
    """Runs whose start-up ended away from the operating point, or never settled."""
    lines = []
    for case, figures in results.items():
        for core in CORES:
            ratio = figures[f"{core}_end_ua"] / figures[f"{core}_iref_ua"]
            if abs(ratio - 1) > 0.02:
                lines.append(f"{case}, core {core}: start-up ends at {ratio:.3f} of the operating point's current")
            if figures[f"{core}_start_us"] > 19:
                lines.append(f"{case}, core {core}: the leg current has not settled in 20 us")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--markdown", action="store_true", help="print markdown tables")
    arguments = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("bias study: ngspice is not on PATH")
    if not SPICEINIT.is_file():
        sys.exit(f"bias study: no {SPICEINIT}")

    results, errors = each_case(run_case, CASES, WORKERS)
    if errors:
        for error in errors:
            print(f"bias study: {error}", file=sys.stderr)
        sys.exit(1)

    area = areas(DECK.read_text())
    blocks = []
    for core, name in CORES.items():
        rows = table(results, core, area[core])
        if arguments.markdown:
            blocks.append(f"### Core {core.upper()} ({name})\n\n{markdown(COLUMNS, rows)}")
        else:
            blocks.append(f"core {core} ({name})\n{plain(COLUMNS, rows)}")
    print("\n\n".join(blocks))
    for line in doubts(results):
        print(f"bias study: {line}", file=sys.stderr)


if __name__ == "__main__":
    main()
