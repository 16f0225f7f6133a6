"""Measured RC and transistor factors of the kit's corners, relative to typical."""

import argparse
import shutil
import sys
from pathlib import Path

from kit_cases import CASES, SPICEINIT, DeckError, each_case, fill, markdown, plain, read_figures, run

DECK = Path(__file__).resolve().parent / "corner_probe.sp"
RUNS = Path("/tmp/velta_corner_probe")
NAMES = ("rc_delay_ns", "inverter_delay_ps", "vgs_mv")

COLUMNS = ("case", "rc_delay_ns", "rc_factor", "inverter_delay_ps", "transistor_factor", "vgs_mv")


class ProbeError(DeckError):
    pass


def deck_for(case):
    return fill(DECK.read_text(), case, ("mos", "res", "cap", "vdd", "temp"), DECK)


def run_case(case):
    """Run the deck at one case in its own folder and return its figures."""
    folder = RUNS / case
    log = run(deck_for(case), folder, "corner_probe.sp")

    figures = read_figures(log, NAMES, f"{case} ({folder / 'run.log'})")
    for name in NAMES:
        if not figures[name] > 0:
            raise ProbeError(f"{name} = {figures[name]} is not positive, see {folder / 'run.log'}")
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--markdown", action="store_true", help="print a markdown table")
    arguments = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("corner probe: ngspice is not on PATH")
    if not SPICEINIT.is_file():
        sys.exit(f"corner probe: no {SPICEINIT}")

    results, errors = each_case(run_case, CASES, len(CASES))
    if errors:
        for error in errors:
            print(f"corner probe: {error}", file=sys.stderr)
        sys.exit(1)

    rows = table(results)
    print(markdown(COLUMNS, rows) if arguments.markdown else plain(COLUMNS, rows))


if __name__ == "__main__":
    main()
