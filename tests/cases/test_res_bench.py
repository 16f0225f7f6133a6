"""Hand checks of the res bench with known series resistors on the schematic cells."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "cells" / "benches" / "res.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

SIZES = ("small", "medium", "large")
FIGURE = re.compile(r"^(ratio_error_\w+_pct) = (\S+)\s*$", re.MULTILINE)
CELL_INCLUDE = re.compile(r"^\.include \S*/velta_res_\w+\.spice\n", re.MULTILINE)


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    texts = {}
    for size in SIZES:
        name = f"velta_res_{size}"
        out = folder / f"{name}.spice"
        subprocess.run(
            ["tclsh", str(ROOT / "lib" / "netlist.tcl"), str(ROOT / "cells" / f"{name}.params"), str(out)],
            cwd=ROOT, check=True, timeout=120,
        )
        texts[size] = out.read_text()
    return texts


def add_series(text, device, ohms):
    """Put a resistor of `ohms` between the named strip's second terminal and its net."""
    pattern = re.compile(rf"^({device} \S+) (\S+) ", re.MULTILINE)
    changed, count = pattern.subn(rf"\1 {device}_extra ", text)
    assert count == 1, f"{device} is not in the cell"
    net = pattern.search(text)[2]
    return changed.replace(".ends", f"Rextra_{device} {device}_extra {net} {ohms!r}\n.ends")


def run_bench(folder, cells):
    """Run a copy of the product deck on `cells` and return (exit code, log, figures)."""
    folder.mkdir()
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells)

    # cell includes swapped for ours, and the supply that signoff would give
    deck, count = CELL_INCLUDE.subn("", DECK.read_text())
    assert count == 3, "the deck's three cell includes were not found"
    title, rest = deck.split("\n", 1)
    (folder / "res.sp").write_text(f"{title}\n.param vdd=1.2\n.include cells.spice\n{rest}")

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "res.sp"], cwd=folder, env=env,
        capture_output=True, text=True, timeout=600,
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for name, value in FIGURE.findall(log):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return result.returncode, log, figures


def clean_figures(folder, cells):
    code, log, figures = run_bench(folder, cells)
    assert code == 0, log
    assert not re.search(r"^\s*(Error|Warning)", log, re.MULTILINE), log
    assert sorted(figures) == sorted(f"ratio_error_{size}_pct" for size in SIZES), log
    return figures


def test_schematic_arrays_read_zero(tmp_path, schematics):
    figures = clean_figures(tmp_path / "bench", "".join(schematics.values()))
    for value in figures.values():
        assert abs(value) < 1e-4


# A unit of rppd at typical is rsh l / (w + 12 nm) + 2 rzspec / w
# (resistors_mod.lib: weff = w + 6 nm, and the model's xw adds 6 nm more):
#   small, w 0.5 um, l 4 um:  260 * 4 / 0.512 + 2 * 35 / 0.5 = 2031.25 + 140 = 2171.25 ohm
#   large, w 1 um, l 20 um:   260 * 20 / 1.012 + 2 * 35 / 1 = 5138.34 + 70 = 5208.34 ohm
# One percent of a unit in series with one B unit of the small array (2 B units
# against 2 A units) reads 100 (2.01 / 2 - 1) = +0.5 %. In series with one A
# unit of the large array (6 B units against 2 A units, 1:3) it reads
# 100 (6 / (3 * 2.01) - 1) = -0.4975 %.
@pytest.mark.parametrize("size, device, unit_ohms, expected_pct", [
    ("small", "XRB1", 260 * 4 / 0.512 + 2 * 35 / 0.5, 100 * (2.01 / 2 - 1)),
    ("large", "XRA2", 260 * 20 / 1.012 + 2 * 35 / 1.0, 100 * (6 / (3 * 2.01) - 1)),
])
def test_one_percent_in_one_unit(tmp_path, schematics, size, device, unit_ohms, expected_pct):
    cells = {**schematics, size: add_series(schematics[size], device, 0.01 * unit_ohms)}
    figures = clean_figures(tmp_path / "bench", "".join(cells.values()))
    assert figures[f"ratio_error_{size}_pct"] == pytest.approx(expected_pct, abs=2e-4)
    for other in SIZES:
        if other != size:
            assert abs(figures[f"ratio_error_{other}_pct"]) < 1e-4, other


def test_missing_cell_prints_no_figure(tmp_path, schematics):
    code, log, figures = run_bench(tmp_path / "bench", schematics["small"] + schematics["large"])
    assert code != 0, log
    assert figures == {}, log


# A's second strip cut off from a2: the small array's A string carries no
# current, so its figure must be left out while the others still print.
def test_open_resistor_prints_no_figure(tmp_path, schematics):
    opened = re.sub(r"^XRA2 a2 ", "XRA2 open_XRA2 ", schematics["small"], flags=re.MULTILINE)
    assert opened != schematics["small"]
    code, log, figures = run_bench(tmp_path / "bench", opened + schematics["medium"] + schematics["large"])
    assert "ratio_error_small_pct" not in figures, log
    assert sorted(figures) == ["ratio_error_large_pct", "ratio_error_medium_pct"], log
