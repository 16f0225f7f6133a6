"""Measured RC and transistor factors of the kit's corners, relative to typical."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DECK = Path(__file__).resolve().parent / "corner_probe.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
RUNS = Path("/tmp/velta_corner_probe")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
PLACEHOLDER = re.compile(r"\{(mos|res|cap|vdd|temp)\}")
NAMES = ("rc_delay_ns", "inverter_delay_ps", "vgs_mv")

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

COLUMNS = ("case", "rc_delay_ns", "rc_factor", "inverter_delay_ps", "transistor_factor", "vgs_mv")


class ProbeError(Exception):
    pass


def deck_for(case):
    mos, vdd, temp, passive = CASES[case]
    values = {"mos": f"mos_{mos}", "res": f"res_{passive}", "cap": f"cap_{passive}", "vdd": str(vdd), "temp": str(temp)}
    template = DECK.read_text()
    missing = set(values) - set(PLACEHOLDER.findall(template))
    if missing:
        raise ProbeError(f"{DECK} lacks the placeholders {sorted(missing)}")
    return PLACEHOLDER.sub(lambda match: values[match.group(1)], template)


def run_case(case):
    """Run the deck at one case in its own folder and return its figures."""
    folder = RUNS / case
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "corner_probe.sp").write_text(deck_for(case))

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "corner_probe.sp"], cwd=folder, env=env,
            capture_output=True, text=True, timeout=600,
        )
    except subprocess.TimeoutExpired:
        raise ProbeError(f"{case}: ngspice ran past 600 s in {folder}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise ProbeError(f"{case}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")

    # A failed meas leaves its figure unprinted, so a missing name is the failure sign.
    figures = {}
    for name, text in FIGURE.findall(log):
        if name in figures:
            raise ProbeError(f"{case}: {name} printed twice, see {folder / 'run.log'}")
        try:
            figures[name] = float(text)
        except ValueError:
            raise ProbeError(f"{case}: {name} = {text} is not a number, see {folder / 'run.log'}")
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ProbeError(f"{case}: no figure for {', '.join(missing)}, see {folder / 'run.log'}")
    for name in NAMES:
        if not figures[name] > 0:
            raise ProbeError(f"{case}: {name} = {figures[name]} is not positive, see {folder / 'run.log'}")
    return figures


def table(results):
    typical = results["typical"]
    rows = []
    for case, figures in results.items():
        rows.append((
            case,
            f"{figures['rc_delay_ns']:.4f}",
            f"{figures['rc_delay_ns'] / typical['rc_delay_ns']:.3f}",
            f"{figures['inverter_delay_ps']:.2f}",
            f"{figures['inverter_delay_ps'] / typical['inverter_delay_ps']:.3f}",
            f"{figures['vgs_mv']:.1f}",
        ))
    return rows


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
    parser.add_argument("--markdown", action="store_true", help="print a markdown table")
    arguments = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("corner probe: ngspice is not on PATH")
    if not SPICEINIT.is_file():
        sys.exit(f"corner probe: no {SPICEINIT}")

    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        futures = {case: pool.submit(run_case, case) for case in CASES}
    results = {}
    errors = []
    for case, future in futures.items():
        try:
            results[case] = future.result()
        except ProbeError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"corner probe: {error}", file=sys.stderr)
        sys.exit(1)

    rows = table(results)
    print(markdown(rows) if arguments.markdown else plain(rows))


if __name__ == "__main__":
    main()
