"""The bias study's deck filling, log parsing and ratios, without ngspice."""

import sys

import pytest

from benches import ROOT

sys.path.insert(0, str(ROOT / "model"))
import bias_study  # noqa: E402
import kit_cases  # noqa: E402


def log_of(figures):
    return "\n".join(f"{name} = {value:e}" for name, value in figures.items()) + "\n"


def good_figures(scale=1.0):
    figures = {name: scale for name in bias_study.NAMES}
    figures["a_kick_pct"] = -1e-6
    figures["b_start_us"] = 0.0
    return figures


# placeholders

def test_every_placeholder_is_filled():
    template = bias_study.DECK.read_text()
    for case in bias_study.CASES:
        assert not kit_cases.PLACEHOLDER.search(bias_study.fill(template, case))
    deck = bias_study.fill(template, "slow_bcs")
    assert "cornerMOSlv.lib mos_ss\n" in deck
    assert "cornerRES.lib res_bcs\n" in deck
    assert ".temp 125\n" in deck
    assert "dc 1.08 pwl(0 0 10n 1.08)" in deck


def test_a_missing_placeholder_fails():
    template = bias_study.DECK.read_text().replace(".temp {temp}", ".temp 27")
    with pytest.raises(kit_cases.DeckError, match="temp"):
        bias_study.fill(template, "typical")


# figures

def test_a_good_log_parses():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + log_of(good_figures(2.5))
    figures = bias_study.figures(log, "typical")
    assert figures["a_iref_ua"] == 2.5
    assert figures["a_kick_pct"] == -1e-6
    assert figures["b_start_us"] == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("a_gm_us = 1.000000e+00", "a_gm_us = 1.0e+0x"), "not a number"),
    (lambda log: log + "b_iref_ua = 2.0\n", "printed twice"),
    (lambda log: log.replace("r40_kohm = 1.000000e+00\n", ""), "no figure for r40_kohm"),
    (lambda log: log.replace("b_supply_ua = 1.000000e+00", "b_supply_ua = 0.0"), "not positive"),
])
def test_a_bad_log_fails(change, message):
    with pytest.raises(kit_cases.DeckError, match=message):
        bias_study.figures(change(log_of(good_figures())), "typical")


# ratios to typical

def test_ratios_are_taken_against_typical():
    results = {"slow": good_figures(3.0), "typical": good_figures(2.0), "fast": good_figures(1.0)}
    rows = {row[0]: row for row in bias_study.table(results, "a", 100.0)}
    columns = bias_study.COLUMNS
    for name in ("iref_ratio", "gm_r_ratio"):
        position = columns.index(name)
        assert rows["typical"][position] == "1.000"
    assert rows["slow"][columns.index("iref_ratio")] == "1.500"
    assert rows["fast"][columns.index("iref_ratio")] == "0.500"

    # gm R goes as the square of the common scale
    assert rows["slow"][columns.index("gm_r_ratio")] == "2.250"
    assert rows["fast"][columns.index("gm_r_ratio")] == "0.250"


def test_areas_count_every_core_device():
    areas = bias_study.areas(bias_study.DECK.read_text())
    assert areas["a"] == pytest.approx(8 + 8 + 8 + 4 + 64 + 7.2 + 7.2 + 32 * 5)
    assert areas["b"] == pytest.approx(4 + 4 + 4 + 32 + 150 + 18 + 1 + 0.3)
