"""Trade study of two bias cores, threshold-referenced (a) and constant-gm (b), over the kit's corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DECK = Path(__file__).resolve().parent / "bias_study.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
RUNS = Path("/tmp/velta_bias_study")
WORKERS = 4
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
PLACEHOLDER = re.compile(r"\{(mos|res|vdd|temp)\}")
DEVICE = re.compile(r"^X([ab])_\w+ .* (?:sg13_lv_nmos|sg13_lv_pmos|rppd) (.*)$", re.MULTILINE)

CORES = {"a": "threshold-referenced", "b": "constant-gm"}
PER_CORE = ("iref_ua", "supply_ua", "kick_pct", "gm_us", "start_us", "end_ua")
NAMES = tuple(f"{core}_{name}" for core in CORES for name in PER_CORE) + ("r40_kohm",)
# The kick is off after start-up, so its current may be a leakage of either sign.
# A core that settles within the ramp has a start-up time of zero.
SIGNED = ("a_kick_pct", "b_kick_pct")
STARTS = ("a_start_us", "b_start_us")

# case: MOS section, supply, temperature, rppd corner
CASES = {
    "typical": ("tt", 1.2, 27, "typ"),
    "slow": ("ss", 1.08, 125, "wcs"),
    "fast": ("ff", 1.32, -40, "bcs"),
    "slow_cold": ("ss", 1.08, -40, "wcs"),
    "fast_hot": ("ff", 1.08, 125, "bcs"),
    "slow_bcs": ("ss", 1.08, 125, "bcs"),
    "fast_wcs": ("ff", 1.32, -40, "wcs"),
}

COLUMNS = ("case", "iref_ua", "iref_ratio", "gm_r", "gm_r_ratio", "start_us", "kick_pct", "supply_ua", "area_um2")


class StudyError(Exception):
    pass


def fill(template, case):
    mos, vdd, temp, passive = CASES[case]
    values = {"mos": f"mos_{mos}", "res": f"res_{passive}", "vdd": str(vdd), "temp": str(temp)}
    missing = set(values) - set(PLACEHOLDER.findall(template))
    if missing:
        raise StudyError(f"{DECK} lacks the placeholders {sorted(missing)}")
    return PLACEHOLDER.sub(lambda match: values[match.group(1)], template)


def figures(log, where):
    """The named figures of one run's log, each a number printed exactly once."""
    found = {}
    for name, text in FIGURE.findall(log):
        if name in found:
            raise StudyError(f"{where}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise StudyError(f"{where}: {name} = {text} is not a number")

    # A failed let or meas leaves its figure unprinted, so a missing name is the failure sign.
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise StudyError(f"{where}: no figure for {', '.join(missing)}")
    for name in NAMES:
        if name in STARTS and not found[name] >= 0:
            raise StudyError(f"{where}: {name} = {found[name]} is negative")
        if name not in SIGNED + STARTS and not found[name] > 0:
            raise StudyError(f"{where}: {name} = {found[name]} is not positive")
    return found


def run_case(case):
    folder = RUNS / case
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "bias_study.sp").write_text(fill(DECK.read_text(), case))

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bias_study.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    where = f"{case} ({folder / 'run.log'})"
    if result.returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {result.returncode}")
    return figures(log, where)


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


def plain(rows):
    widths = [max(len(text) for text in column) for column in zip(COLUMNS, *rows)]
    lines = ["  ".join(text.ljust(width) for text, width in zip(COLUMNS, widths))]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)))
    return "\n".join(lines)


def markdown(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--markdown", action="store_true", help="print markdown tables")
    arguments = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("bias study: ngspice is not on PATH")
    if not SPICEINIT.is_file():
        sys.exit(f"bias study: no {SPICEINIT}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(run_case, case) for case in CASES}
    results = {}
    errors = []
    for case, future in futures.items():
        try:
            results[case] = future.result()
        except StudyError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"bias study: {error}", file=sys.stderr)
        sys.exit(1)

    area = areas(DECK.read_text())
    blocks = []
    for core, name in CORES.items():
        rows = table(results, core, area[core])
        if arguments.markdown:
            blocks.append(f"### Core {core.upper()} ({name})\n\n{markdown(rows)}")
        else:
            blocks.append(f"core {core} ({name})\n{plain(rows)}")
    print("\n\n".join(blocks))
    for line in doubts(results):
        print(f"bias study: {line}", file=sys.stderr)


if __name__ == "__main__":
    main()
