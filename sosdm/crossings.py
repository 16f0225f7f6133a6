#!/usr/bin/env python3
"""Runs the benches of the modulator's blocks on their extracted netlists at the corner crossings."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import kit_cases  # noqa: E402

CONFIG = "signoff/sosdm.toml"
BENCHES = ROOT / "sosdm" / "benches"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "crossings"
KIT = "ihp-sg13g2"
PDK_ROOT = kit_cases.PDK_ROOT
SPICEINIT = kit_cases.SPICEINIT

# case: MOS corner, supply, temperature, rppd corner, MIM corner
CASES = {case: (mos, vdd, temp, passive, passive) for case, (mos, vdd, temp, passive) in kit_cases.CASES.items()}
SPEC_CORNERS = ("typical", "slow", "fast")
CROSSINGS = ("slow_cold", "fast_hot", "slow_bcs", "fast_wcs")
DEFAULT_BENCHES = ("bias", "startup", "cmref")

STANDALONE = re.compile(r"^\s*\.(inc\w*|lib)\b", re.IGNORECASE)
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(,-?0\.0*e\+00)?")
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|^Undefined parameter|Unable to open input file"
)


class RunFailure(Exception):
    pass


@dataclass
class Run:
    bench: str
    case: str
    log: Path
    figures: dict = field(default_factory=dict)
    failure: str = ""


# settings and rows


def read_settings(config=CONFIG, root=ROOT):
    """The configuration with its included files merged: kit, spice options, library cells and spec rows."""
    settings = {"kit": None, "options": "", "cells": [], "spec": []}
    todo = [Path(root) / config]
    while todo:
        path = todo.pop(0)
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        includes = table.get("include", [])
        todo += [Path(root) / name for name in ([includes] if isinstance(includes, str) else includes)]
        settings["kit"] = table.get("kit", settings["kit"])
        settings["options"] = table.get("spice", {}).get("options", settings["options"])
        settings["cells"] += table.get("library", {}).get("cells", [])
        settings["spec"] += table.get("spec", [])
    if settings["kit"] != KIT:
        raise RunFailure(f"{config} is for the kit {settings['kit']}, and the header here loads {KIT} models")
    return settings


def rows_of(settings, bench):
    prefix = f"{bench.lower()}."
    return [row for row in settings["spec"] if str(row.get("figure", "")).lower().startswith(prefix)]


def applies(row, case):
    """Mismatch rows need samples, so they are never judged here, and a row
    named for some corners holds at those alone, never at a crossing."""
    if "samples" in row:
        return False
    if "corners" in row:
        return case in row["corners"]
    return True


def judge(row, figures):
    """('pass' | 'miss' | 'failure', why) of one row against one run's {name: [values]}."""
    name = row["figure"].split(".", 1)[1].lower()
    values = figures.get(name, [])
    if not values:
        return "failure", "not printed"
    if len(set(values)) > 1:
        return "failure", f"printed with {len(set(values))} different values"
    value = values[0]
    if "min" in row and value < row["min"]:
        return "miss", f"{value:.5g} is below the minimum {row['min']:g}"
    if "max" in row and value > row["max"]:
        return "miss", f"{value:.5g} is above the maximum {row['max']:g}"
    return "pass", ""


# decks


def header(case, netlists, pdk_root=PDK_ROOT, options=""):
    process, vdd, temp, res, cap = CASES[case]
    models = f"{pdk_root}/{KIT}/libs.tech/ngspice/models"
    sections = {
        "MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{res}",
        "CAP": f"cap_{cap}", "HBT": "hbt_typ", "DIO": f"dio_{process}",
    }
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed=1 {options}".rstrip()]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f'.include "{path}"' for path in netlists]
    return lines


def deck_for(text, case, netlists, pdk_root=PDK_ROOT, options=""):
    """The bench with our header after its title, and without the models and cells it loads when run by hand."""
    title, *body = text.split("\n")
    kept = [line for line in body if not STANDALONE.match(line)]
    return "\n".join([title, *header(case, netlists, pdk_root, options), *kept])


# logs


def read_figures(log):
    """{name: [values]} of the lines 'name = number'. An error line, a non-number or no figure raises RunFailure."""
    if errors := [line.strip() for line in log.split("\n") if ERROR.search(line)]:
        raise RunFailure(f"ngspice: {errors[0][:160]}")
    figures = {}
    for match in filter(None, map(VALUE.match, log.split("\n"))):
        if match[3].strip() == "bytes.":
            continue
        number = NUMBER.fullmatch(match[2])
        if not number:
            raise RunFailure(f"{match[1]} = {match[2]} is not a number")
        figures.setdefault(match[1].lower(), []).append(float(number[1]))
    if not figures:
        raise RunFailure("no line 'name = number' was printed")
    return figures


# runs


def extract(jobs, cells):
    if not cells:
        raise RunFailure(f"{CONFIG} lists no library cells")
    done = subprocess.run(["signoff", "extract", "-j", str(jobs), CONFIG, *cells], cwd=ROOT)
    netlists = [EXTRACTED / f"{cell}.spice" for cell in cells]
    if done.returncode != 0 or not all(path.is_file() for path in netlists):
        absent = [str(path.relative_to(ROOT)) for path in netlists if not path.is_file()]
        wrote = f" and wrote no {', '.join(absent)}" if absent else ""
        raise RunFailure(f"signoff extract exited with {done.returncode}{wrote}")
    return netlists


def run_case(bench, case, netlists, options):
    folder = RUNS / bench / case
    text = (BENCHES / f"{bench}.sp").read_text()
    run = Run(bench, case, folder / "run.log")
    # No time-out on purpose: a run that hangs is stopped by hand.
    try:
        kit_cases.run(deck_for(text, case, netlists, PDK_ROOT, options), folder, f"{bench}.sp")
        reasons = []
    except kit_cases.DeckError as error:
        reasons = [str(error)]
    try:
        run.figures = read_figures(run.log.read_text())
    except RunFailure as error:
        reasons.append(str(error))
    run.failure = "; ".join(reasons)
    outcome = f"failed, {run.failure}" if run.failure else f"{len(run.figures)} names printed"
    print(f"{bench} {case}: {outcome}", flush=True)
    return run


# tables


def cell_text(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"


def bench_table(bench, cases, runs, rows):
    """The markdown table of one bench, its misses and its failures."""
    names = list(dict.fromkeys(name for case in cases for name in runs[case].figures))
    judged = dict.fromkeys(row["figure"].split(".", 1)[1].lower() for row in rows)
    names += [name for name in judged if name not in names]
    cells = {(name, case): cell_text(runs[case].figures.get(name)) for name in names for case in cases}
    misses, failures = [], []
    for case in cases:
        run = runs[case]
        if run.failure:
            failures.append(f"{bench} {case}: {run.failure}, see {run.log.relative_to(ROOT)}")
            cells.update({(name, case): "failed" for name in names})
            continue
        for row in filter(lambda row: applies(row, case), rows):
            status, why = judge(row, run.figures)
            name = row["figure"].split(".", 1)[1].lower()
            stretch = ", stretch" if row.get("stretch") else ""
            label = f"{row['figure']} at {case}: {why} (row {row.get('name', '?')}{stretch})"
            if status == "miss":
                cells[name, case] = f"{cells[name, case]} miss".strip()
                misses.append(label)
            elif status == "failure":
                cells[name, case] = cells[name, case] or "missing"
                failures.append(f"{label}, see {run.log.relative_to(ROOT)}")
    lines = [f"### {bench}", "", "| figure | " + " | ".join(cases) + " |", "|---" * (len(cases) + 1) + "|"]
    lines += ["| " + " | ".join([name, *(cells[name, case] for case in cases)]) + " |" for name in names]
    if not rows:
        lines += ["", f"No row of {CONFIG} judges the bench {bench}."]
    return "\n".join(lines), list(dict.fromkeys(misses)), failures


def main():
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Exit 1 when a deck is missing, a run fails, or a row's figure is not printed. Misses are only listed.",
    )
    parser.add_argument("--bench", nargs="+", default=list(DEFAULT_BENCHES),
                        help="bench names, with spaces or commas (default: %(default)s)")
    parser.add_argument("--cases", default=",".join(CROSSINGS),
                        help=f"cases with commas, of {', '.join(CASES)} (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (default: %(default)s)")
    parser.add_argument("--markdown", metavar="FILE", help="write the tables to this file as well")
    arguments = parser.parse_args()
    benches = list(dict.fromkeys(name for word in arguments.bench for name in word.split(",") if name))
    cases = list(dict.fromkeys(name for name in arguments.cases.split(",") if name))
    if unknown := [case for case in cases if case not in CASES]:
        parser.error(f"no case {', '.join(unknown)}; there are {', '.join(CASES)}")
    if arguments.jobs < 1:
        parser.error("--jobs takes 1 or more")

    if shutil.which("ngspice") is None or shutil.which("signoff") is None:
        sys.exit("crossings: ngspice and signoff must be on PATH")
    if not SPICEINIT.is_file():
        sys.exit(f"crossings: no {SPICEINIT}")

    failed = False
    for bench in [bench for bench in benches if not (BENCHES / f"{bench}.sp").is_file()]:
        print(f"crossings: no deck sosdm/benches/{bench}.sp, so {bench} is skipped", file=sys.stderr)
        benches.remove(bench)
        failed = True
    if not benches:
        sys.exit(1)
    try:
        settings = read_settings()
        netlists = extract(arguments.jobs, settings["cells"])
    except (RunFailure, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")

    # one ngspice for each worker
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {(bench, case): pool.submit(run_case, bench, case, netlists, settings["options"])
                   for bench in benches for case in cases}
    results = {key: future.result() for key, future in futures.items()}

    tables, misses, failures = [], [], []
    for bench in benches:
        runs = {case: results[bench, case] for case in cases}
        table, bench_misses, bench_failures = bench_table(bench, cases, runs, rows_of(settings, bench))
        tables.append(table)
        misses += bench_misses
        failures += bench_failures
    listed = "Misses:\n" + "\n".join(f"- {miss}" for miss in misses) if misses else "No misses."
    text = "\n\n".join(tables) + "\n\n" + listed + "\n"
    print("\n" + text, end="")
    if arguments.markdown:
        Path(arguments.markdown).write_text(text)
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    sys.exit(1 if failed or failures else 0)


if __name__ == "__main__":
    main()
