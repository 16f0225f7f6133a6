"""Hand checks of the cap bench with known capacitors on the schematic cells."""

import re

import pytest

from benches import SIZES, clean_run, failed_run, run_deck, schematics as family_schematics

NAMES = [f"ratio_error_{size}_pct" for size in SIZES]
CAPACITANCE = re.compile(r"^capacitance (\w+): A (\S+) fF, B (\S+) fF$", re.MULTILINE)


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    return family_schematics(tmp_path_factory.mktemp("netlists"), "cap")


def unit_ff(w, l):
    """cap_cmim at typical: 1.5 fF/um2 of area and 0.04 fF/um of perimeter (cmim_core's CJ and CJSW)."""
    return 1.5 * w * l + 0.04 * 2 * (w + l)


def add_parallel(text, device, farads):
    """Put a capacitor of `farads` across the named unit's plates."""
    match = re.search(rf"^{device} (\S+) (\S+) ", text, re.MULTILINE)
    assert match, f"{device} is not in the cell"
    return text.replace(".ends", f"Cextra_{device} {match[1]} {match[2]} {farads!r}\n.ends")


# small: 2 units of 5 x 5 um each side,  2 * (37.5 + 0.8)  =   76.6 fF
# medium: 8 units of 8 x 8 um each side, 8 * (96 + 1.28)   =  778.24 fF
# large: A 4 and B 12 units of 10 x 10 um, 4 * (150 + 1.6) =  606.4 fF and 1819.2 fF
def test_capacitance_from_the_kit_area_figure(tmp_path, schematics):
    code, log, figures = run_deck(tmp_path / "bench", "cap", "".join(schematics.values()))
    assert code == 0, log
    read = {size: (float(a), float(b)) for size, a, b in CAPACITANCE.findall(log)}
    assert read["small"] == pytest.approx((2 * unit_ff(5, 5), 2 * unit_ff(5, 5)), rel=1e-4)
    assert read["medium"] == pytest.approx((8 * unit_ff(8, 8), 8 * unit_ff(8, 8)), rel=1e-4)
    assert read["large"] == pytest.approx((4 * unit_ff(10, 10), 12 * unit_ff(10, 10)), rel=1e-4)
    for value in figures.values():
        assert abs(value) < 1e-6


# One percent of a unit across one B unit of the small array (2 B units
# against 2 A units) reads 100 (2.01 / 2 - 1) = +0.5 %. Across one A unit of
# the large array (12 B units against 4 A units, 1:3) it reads
# 100 (12 / (3 * 4.01) - 1) = -0.2494 %.
@pytest.mark.parametrize("size, device, unit, expected_pct", [
    ("small", "XCB1", unit_ff(5, 5), 100 * (2.01 / 2 - 1)),
    ("large", "XCA2", unit_ff(10, 10), 100 * (12 / (3 * 4.01) - 1)),
])
def test_one_percent_on_one_unit(tmp_path, schematics, size, device, unit, expected_pct):
    cells = {**schematics, size: add_parallel(schematics[size], device, 0.01 * unit * 1e-15)}
    figures = clean_run(tmp_path / "bench", "cap", "".join(cells.values()), NAMES)
    assert figures[f"ratio_error_{size}_pct"] == pytest.approx(expected_pct, abs=2e-4)
    for other in SIZES:
        if other != size:
            assert abs(figures[f"ratio_error_{other}_pct"]) < 1e-6, other


# Capacitance from the other array's plates or the substrate must not reach
# the ammeter: 10 fF from ta to tb and from ba to the substrate leave the
# small array's figure at zero.
def test_coupling_outside_the_capacitor_is_not_counted(tmp_path, schematics):
    coupled = schematics["small"].replace(".ends", "Cab ta tb 10f\nCsub ba sub 10f\n.ends")
    figures = clean_run(tmp_path / "bench", "cap", coupled + schematics["medium"] + schematics["large"], NAMES)
    assert abs(figures["ratio_error_small_pct"]) < 1e-6


def test_missing_cell_prints_no_figure(tmp_path, schematics):
    failed_run(tmp_path / "bench", "cap", schematics["small"] + schematics["large"])


# A's top plate cut off from ta on every unit: the small array's A reads no
# capacitance, so its figure must be left out while the others still print.
def test_open_plate_prints_no_figure(tmp_path, schematics):
    opened = re.sub(r"^(XCA\d+) ta ", r"\1 open_\1 ", schematics["small"], flags=re.MULTILINE)
    assert opened != schematics["small"]
    code, log, figures = run_deck(tmp_path / "bench", "cap", opened + schematics["medium"] + schematics["large"])
    assert "ratio_error_small_pct" not in figures, log
    assert sorted(figures) == ["ratio_error_large_pct", "ratio_error_medium_pct"], log
