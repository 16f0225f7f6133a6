"""OTA1's CMFB phase margin by a loop break, to check the ota1 bench's reading from vmid."""

import argparse
import re
import sys
from pathlib import Path

from kit_cases import DeckError, each_case, fill, markdown, plain, read_figures, run

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).resolve().parent / "ota1_cm_check.sp"
NETLISTS = ROOT / "build" / "spice"
RUNS = Path("/tmp/velta_ota1_cm_check")
NAMES = ("cm_loop_mhz", "cm_pm_deg")
SENSE = re.compile(r"^(Xsense \S+ \S+ )vcm( .*velta_ota1_sense)$", re.MULTILINE)


def broken(netlist):
    """velta_ota1 with its sense pair's gate cut from vcm, and an intact copy under another name."""
    if len(SENSE.findall(netlist)) != 1:
        raise DeckError("the OTA1 netlist has no single sense pair on vcm to cut")
    cut = SENSE.sub(r"\1vcmg\2\nLbreak vcm vcmg 1meg\nCbreak vcmg inject 1meg\nVinject inject 0 dc 0 ac 1", netlist)
    copy = re.sub(r"^(\.subckt|\.ends) velta_ota1\b", r"\1 velta_ota1_copy", netlist, flags=re.MULTILINE)
    parts = re.search(r"^\.subckt velta_ota1_copy.*?^\.ends velta_ota1_copy$", copy, re.MULTILINE | re.DOTALL)
    if parts is None:
        raise DeckError("the OTA1 netlist has no velta_ota1 subcircuit")
    return cut + "\n" + parts.group(0) + "\n"


def run_case(case):
    folder = RUNS / case
    netlist = (NETLISTS / "velta_ota1.spice").read_text()
    text = fill(DECK.read_text(), case, ("mos", "res", "cap", "vdd", "temp"), DECK)
    log = run(text, folder, "ota1_cm_check.sp", extra={"ota1_break.spice": broken(netlist),
                                                     "velta_bias.spice": (NETLISTS / "velta_bias.spice").read_text()})
    return read_figures(log, NAMES, f"{case} ({folder / 'run.log'})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default="typical,slow,fast")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--markdown", action="store_true")
    arguments = parser.parse_args(argv)
    for name in ("velta_ota1", "velta_bias"):
        if not (NETLISTS / f"{name}.spice").is_file():
            sys.exit(f"ota1_cm_check: no build/spice/{name}.spice; run make first")
    results, errors = each_case(run_case, arguments.cases.split(","), arguments.jobs)
    rows = [[case, f"{figures['cm_loop_mhz']:.2f}", f"{figures['cm_pm_deg']:.1f}"] for case, figures in results.items()]
    print((markdown if arguments.markdown else plain)(("case", "cm_loop_mhz", "cm_pm_deg"), rows))
    for error in errors:
        print(f"ota1_cm_check: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
