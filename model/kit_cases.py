"""The kit's corners and crossings, and a runner for a deck filled in at each of them."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
PLACEHOLDER = re.compile(r"\{(mos|res|cap|vdd|temp)\}")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# case: MOS section, supply, temperature, rppd and cmim corner
CASES = {
    "typical": ("tt", 1.2, 27, "typ"),
    "slow": ("ss", 1.08, 125, "wcs"),
    "fast": ("ff", 1.32, -40, "bcs"),
    "slow_cold": ("ss", 1.08, -40, "wcs"),
    "fast_hot": ("ff", 1.08, 125, "bcs"),
    "slow_bcs": ("ss", 1.08, 125, "bcs"),
    "fast_wcs": ("ff", 1.32, -40, "wcs"),
}


class DeckError(Exception):
    pass


def fill(template, case, needed, source="the deck"):
    """The template with the case's sections, supply and temperature in its braced placeholders."""
    mos, vdd, temp, passive = CASES[case]
    values = {"mos": f"mos_{mos}", "res": f"res_{passive}", "cap": f"cap_{passive}", "vdd": str(vdd), "temp": str(temp)}
    missing = set(needed) - set(PLACEHOLDER.findall(template))
    if missing:
        raise DeckError(f"{source} lacks the placeholders {sorted(missing)}")
    return PLACEHOLDER.sub(lambda match: values[match.group(1)], template)


def read_figures(log, names, where):
    """The named figures of one run's log, each a number printed exactly once."""
    found = {}
    for name, text in FIGURE.findall(log):
        if name in found:
            raise DeckError(f"{where}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise DeckError(f"{where}: {name} = {text} is not a number")

    # A failed let or meas leaves its figure unprinted, so a missing name is the failure sign.
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"{where}: no figure for {', '.join(missing)}")
    return found


def run(text, folder, name, extra=None):
    """Runs a filled deck with ngspice in its own emptied folder and returns the log.
    `extra` maps the names of further files that the deck includes to their text."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / name).write_text(text)
    for other, content in (extra or {}).items():
        (folder / other).write_text(content)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return log


def each_case(function, cases, workers):
    """{case: function(case)} over the cases, and the errors of those that raised DeckError."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {case: pool.submit(function, case) for case in cases}
    results = {}
    errors = []
    for case, future in futures.items():
        try:
            results[case] = future.result()
        except DeckError as error:
            errors.append(f"{case}: {error}")
    return results, errors


def plain(columns, rows):
    widths = [max(len(text) for text in column) for column in zip(columns, *rows)]
    lines = ["  ".join(text.ljust(width) for text, width in zip(columns, widths))]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)))
    return "\n".join(lines)


def markdown(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row in rows:
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)
