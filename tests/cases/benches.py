"""Running a product bench deck on schematic netlists of our own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
CELL_INCLUDE = re.compile(r"^\.include \S*/velta_\w+\.spice\n", re.MULTILINE)


SIZES = ("small", "medium", "large")


def schematics(folder, family):
    """Write the netlister's subcircuits of the family's three cells and return their texts by size."""
    texts = {}
    for size in SIZES:
        cell = f"velta_{family}_{size}"
        out = folder / f"{cell}.spice"
        subprocess.run(
            ["tclsh", str(ROOT / "lib" / "netlist.tcl"), str(ROOT / "cells" / f"{cell}.params"), str(out)],
            cwd=ROOT, check=True, timeout=120,
        )
        texts[size] = out.read_text()
    return texts


def run_deck(folder, bench, cells, includes=3, **params):
    """Run a copy of cells/benches/BENCH.sp on `cells` and return (exit code, log, figures).

    The deck's own cell includes are swapped for `cells`, the supply that
    signoff would give is set to 1.2 V, and each of `params` replaces the
    value of the deck's own .param line of that name.
    """
    folder.mkdir()
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells)

    deck = (ROOT / "cells" / "benches" / f"{bench}.sp").read_text()
    deck, count = CELL_INCLUDE.subn("", deck)
    assert count == includes, f"expected {includes} cell includes in the {bench} deck, found {count}"
    for name, value in params.items():
        deck, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", deck, flags=re.MULTILINE)
        assert count == 1, f"the {bench} deck has no .param {name}"
    title, rest = deck.split("\n", 1)
    (folder / f"{bench}.sp").write_text(f"{title}\n.param vdd=1.2\n.include cells.spice\n{rest}")

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=env,
        capture_output=True, text=True, timeout=600,
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for name, value in FIGURE.findall(log):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return result.returncode, log, figures


def clean_run(folder, bench, cells, names):
    """Run the deck, expect no error or warning, and exactly the figures in `names`."""
    code, log, figures = run_deck(folder, bench, cells)
    assert code == 0, log
    assert not re.search(r"^\s*(Error|Warning)", log, re.MULTILINE), log
    assert sorted(figures) == sorted(names), log
    return figures


def failed_run(folder, bench, cells):
    """Run the deck where it must fail: ngspice exits non-zero and no figure is printed."""
    code, log, figures = run_deck(folder, bench, cells)
    assert code != 0, log
    assert figures == {}, log
