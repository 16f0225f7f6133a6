"""Hand checks of the res bench with known series resistors on the schematic cells."""

import re

import pytest

from benches import SIZES, clean_run, failed_run, run_deck, schematics as family_schematics

NAMES = [f"ratio_error_{size}_pct" for size in SIZES]


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    return family_schematics(tmp_path_factory.mktemp("netlists"), "res")


def add_series(text, device, ohms):
    """Put a resistor of `ohms` between the named strip's second terminal and its net."""
    pattern = re.compile(rf"^({device} \S+) (\S+) ", re.MULTILINE)
    changed, count = pattern.subn(rf"\1 {device}_extra ", text)
    assert count == 1, f"{device} is not in the cell"
    net = pattern.search(text)[2]
    return changed.replace(".ends", f"Rextra_{device} {device}_extra {net} {ohms!r}\n.ends")


def test_schematic_arrays_read_zero(tmp_path, schematics):
    figures = clean_run(tmp_path / "bench", "res", "".join(schematics.values()), NAMES)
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
    figures = clean_run(tmp_path / "bench", "res", "".join(cells.values()), NAMES)
    assert figures[f"ratio_error_{size}_pct"] == pytest.approx(expected_pct, abs=2e-4)
    for other in SIZES:
        if other != size:
            assert abs(figures[f"ratio_error_{other}_pct"]) < 1e-4, other


def test_missing_cell_prints_no_figure(tmp_path, schematics):
    failed_run(tmp_path / "bench", "res", schematics["small"] + schematics["large"])


# A's second strip cut off from a2: the small array's A string carries no
# current, so its figure must be left out while the others still print.
def test_open_resistor_prints_no_figure(tmp_path, schematics):
    opened = re.sub(r"^XRA2 a2 ", "XRA2 open_XRA2 ", schematics["small"], flags=re.MULTILINE)
    assert opened != schematics["small"]
    code, log, figures = run_deck(tmp_path / "bench", "res", opened + schematics["medium"] + schematics["large"])
    assert "ratio_error_small_pct" not in figures, log
    assert sorted(figures) == ["ratio_error_large_pct", "ratio_error_medium_pct"], log
