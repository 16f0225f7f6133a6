"""Hand checks of the mirror bench with known width changes on the schematic cells."""

import re

import pytest

from benches import SIZES, clean_run, failed_run, run_deck, schematics as family_schematics

NAMES = [f"ratio_error_{size}_pct" for size in SIZES]


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    return family_schematics(tmp_path_factory.mktemp("netlists"), "mirror")


def multiply(text, side, factor):
    """Give every finger of one side (A or B) the multiplier `factor`."""
    text, count = re.subn(rf"^(XM{side}\d+ .*) m=1$", rf"\1 m={factor}", text, flags=re.MULTILINE)
    assert count > 0, f"no {side} fingers"
    return text


def test_schematic_mirrors_read_zero(tmp_path, schematics):
    figures = clean_run(tmp_path / "bench", "mirror", "".join(schematics.values()), NAMES)
    for value in figures.values():
        assert abs(value) < 0.01


# With both drains at the same voltage, a saturated mirror's current goes as
# the devices' total width, so m = 1.01 on every B finger reads +1.00 % and on
# every A finger 1/1.01 - 1 = -0.990 %. The 0.02 % tolerance catches a factor
# of 2 or a swapped sign. A multiplier is an exact width ratio; drawing the
# fingers 1 % wider instead reads 0.92 to 1.12 %, because the kit's model
# moves threshold and mobility with W.
@pytest.mark.parametrize("side, expected", [("B", 1.0), ("A", -0.990)])
def test_one_percent_more_width_reads_one_percent(tmp_path, schematics, side, expected):
    cells = "".join(multiply(schematics[size], side, 1.01) for size in SIZES)
    figures = clean_run(tmp_path / "bench", "mirror", cells, NAMES)
    for size in SIZES:
        assert figures[f"ratio_error_{size}_pct"] == pytest.approx(expected, abs=0.02), size


def test_missing_cell_prints_no_figure(tmp_path, schematics):
    failed_run(tmp_path / "bench", "mirror", schematics["small"] + schematics["large"])


# The medium mirror's output fingers cut off from db: the output reads -100 %,
# which fails its row, and the others are untouched.
def test_open_output_reads_minus_hundred(tmp_path, schematics):
    dead = re.sub(r"^(XMB\d+) db ", r"\1 open_\1 ", schematics["medium"], flags=re.MULTILINE)
    assert dead != schematics["medium"]
    figures = clean_run(tmp_path / "bench", "mirror", schematics["small"] + dead + schematics["large"], NAMES)
    assert figures["ratio_error_medium_pct"] == pytest.approx(-100, abs=0.01)
    assert abs(figures["ratio_error_small_pct"]) < 0.01
    assert abs(figures["ratio_error_large_pct"]) < 0.01


# 150 uA into the large PMOS mirror would need its reference drain below
# 0.15 V at typical, so its figure is left out while the NMOS mirrors,
# whose references sit near 0.5 V, still print.
def test_reference_without_headroom_prints_no_figure(tmp_path, schematics):
    cells = "".join(schematics.values())
    code, log, figures = run_deck(tmp_path / "bench", "mirror", cells, iin="150u")
    assert code == 0, log
    assert "large: under 0.15 V left for the input source, no figure" in log
    assert "ratio_error_large_pct" not in figures, log
