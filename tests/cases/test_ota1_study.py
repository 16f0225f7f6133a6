"""The OTA1 pair study's deck filling, log parsing, summaries and pick, without ngspice."""

import sys

import pytest

from benches import ROOT

sys.path.insert(0, str(ROOT / "model"))
import kit_cases  # noqa: E402
import ota1_study  # noqa: E402


def log_of(figures):
    return "\n".join(f"{name} = {value:e}" for name, value in figures.items()) + "\n"


def case_figures(**change):
    figures = {name: 1.0 for name in ota1_study.CASE_FIGURES}
    figures.update(cm_mv=-5.0, offset_mv=-1e-6, margin_deg=60.0)
    figures.update(dict.fromkeys(ota1_study.HEADROOM, 100.0))
    figures.update(change)
    return figures


def passing(**change):
    figures = {name: 1.0 for name in ota1_study.SUMMARY}
    figures.update(supply_ua=110.0, margin_deg=50.0, offset_sigma3_mv=1.5, offset_mean_mv=0.1, headroom_mv=50.0,
                   noise_typical_uv=60.0, noise_slow_uv=70.0, delay_slow_ns=4.0)
    figures.update(change)
    return figures


# decks

def test_every_placeholder_is_filled():
    template = ota1_study.DECK.read_text()
    for candidate in ota1_study.CANDIDATES:
        for case in kit_cases.CASES:
            deck = ota1_study.deck(template, candidate, case)
            assert not kit_cases.PLACEHOLDER.search(deck)
            for name in ("candidate", "mismatch", "seed", "sampling", "netlists", "tail", "pair"):
                assert "{" + name + "}" not in deck
    deck = ota1_study.deck(template, "b", "slow")
    assert "cornerMOSlv.lib mos_ss\n" in deck
    assert "cornerRES.lib res_wcs\n" in deck
    assert "int1_b\n" in deck
    assert "@n.xint1.xota.xtail.nsg13_lv_pmos[vdss]" in deck


def test_a_sample_draws_mismatch_at_typical_with_its_seed():
    deck = ota1_study.deck(ota1_study.DECK.read_text(), "a", "typical", seed=17)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in deck
    assert "cornerRES.lib res_typ_mismatch\n" in deck
    assert ".options seed=17\n" in deck
    assert "if 1\n  quit" in deck


def test_a_missing_placeholder_fails():
    template = ota1_study.DECK.read_text().replace("{seed}", "1")
    with pytest.raises(kit_cases.DeckError, match="seed"):
        ota1_study.deck(template, "a", "typical")


# figures

def test_a_good_log_parses():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + log_of(case_figures(margin_deg=-3.0))
    figures = ota1_study.figures(log, ota1_study.CASE_FIGURES, "a at typical")
    assert figures["margin_deg"] == -3.0
    assert figures["offset_mv"] == -1e-6


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("delay_ns = 1.000000e+00", "delay_ns = 1.0e+0x"), "not a number"),
    (lambda log: log.replace("noise_uv = 1.000000e+00", "noise_uv = nan"), "not a finite number"),
    (lambda log: log + "offset_mv = 2.0\n", "printed twice"),
    (lambda log: log.replace("margin_deg = 6.000000e+01\n", ""), "no figure for margin_deg"),
    (lambda log: log.replace("supply_ua = 1.000000e+00", "supply_ua = 0.0"), "not positive"),
])
def test_a_bad_log_fails(change, message):
    with pytest.raises(kit_cases.DeckError, match=message):
        ota1_study.figures(change(log_of(case_figures())), ota1_study.CASE_FIGURES, "a at typical")


# summaries

@pytest.mark.parametrize("values, expected", [
    ({"slow": 3.0, "fast": 2.0}, (2.0, "fast")),
    ({"slow": 2.0, "fast": 3.0}, (2.0, "slow")),
])
def test_least_takes_the_least_in_either_order(values, expected):
    assert ota1_study.least(values) == expected


@pytest.mark.parametrize("values, expected", [
    ({"slow": -3.0, "fast": 2.0}, (-3.0, "slow")),
    ({"slow": 2.0, "fast": -3.0}, (-3.0, "fast")),
])
def test_greatest_magnitude_takes_either_sign_in_either_order(values, expected):
    assert ota1_study.greatest_magnitude(values) == expected


def test_nothing_to_compare_fails():
    with pytest.raises(ota1_study.StudyError):
        ota1_study.least({})
    with pytest.raises(ota1_study.StudyError):
        ota1_study.greatest_magnitude({})


def test_spread_is_the_mean_and_three_sample_deviations():
    mean, sigma3 = ota1_study.spread([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma3 == pytest.approx(3.0)
    with pytest.raises(ota1_study.StudyError, match="too few"):
        ota1_study.spread([1.0])


def corners(**per_case):
    return {case: case_figures(**per_case.get(case, {})) for case in kit_cases.CASES}


@pytest.mark.parametrize("slow, cold, expected", [
    ({"tail_mv": 40.0}, {"load_mv": 30.0}, (30.0, "load at slow_cold")),
    ({"tail_mv": 30.0}, {"load_mv": 40.0}, (30.0, "tail at slow")),
])
def test_headroom_is_the_least_device_at_slow_and_slow_cold(slow, cold, expected):
    figures = ota1_study.summary(corners(slow=slow, slow_cold=cold, fast={"pair_mv": -50.0}), [0.0, 1.0], 200.0, 10.0)
    assert (figures["headroom_mv"], figures["headroom_where"]) == expected


def test_summary_takes_the_least_margin_and_the_typical_and_slow_figures():
    figures = ota1_study.summary(
        corners(fast={"margin_deg": 40.0}, slow={"delay_ns": 5.0, "noise_uv": 80.0}, typical={"supply_ua": 118.0}),
        [0.0, 1.0], 200.0, 10.0)
    assert (figures["margin_deg"], figures["margin_case"]) == (40.0, "fast")
    assert figures["delay_slow_ns"] == 5.0
    assert figures["delay_typical_ns"] == 1.0
    assert figures["noise_slow_uv"] == 80.0
    assert figures["supply_ua"] == 118.0


def test_a_missing_case_fails():
    runs = corners()
    del runs["slow_cold"]
    with pytest.raises(ota1_study.StudyError, match="slow_cold"):
        ota1_study.summary(runs, [0.0, 1.0], 200.0, 10.0)


# limits

@pytest.mark.parametrize("name, at_limit, past_limit", [
    ("supply_ua", 120.0, 120.01),
    ("margin_deg", 45.0, 44.99),
    ("offset_sigma3_mv", 2.2, 2.201),
    ("offset_mean_mv", -0.3, -0.301),
    ("offset_mean_mv", 0.3, 0.301),
    ("headroom_mv", 0.0, -0.1),
    ("noise_typical_uv", 89.7, 89.71),
    ("noise_slow_uv", 80.7, 80.71),
])
def test_each_limit_holds_at_its_value_and_breaks_just_past(name, at_limit, past_limit):
    assert ota1_study.failures(passing(**{name: at_limit})) == []
    assert len(ota1_study.failures(passing(**{name: past_limit}))) == 1


# the pick

@pytest.mark.parametrize("a_delay, b_delay, expected", [(4.0, 4.5, "a"), (4.5, 4.0, "b")])
def test_the_smaller_slow_delay_wins_when_both_meet_the_limits(a_delay, b_delay, expected):
    winner, reason = ota1_study.pick({"a": passing(delay_slow_ns=a_delay), "b": passing(delay_slow_ns=b_delay)})
    assert winner == expected
    assert "excess delay" in reason


@pytest.mark.parametrize("a_offset, b_offset, expected", [(1.0, 1.5, "a"), (1.5, 1.0, "b")])
def test_equal_delays_go_to_the_smaller_offset(a_offset, b_offset, expected):
    winner, reason = ota1_study.pick({"a": passing(offset_sigma3_mv=a_offset), "b": passing(offset_sigma3_mv=b_offset)})
    assert winner == expected
    assert "offset" in reason


def test_an_exact_tie_keeps_candidate_a():
    assert ota1_study.pick({"a": passing(), "b": passing()})[0] == "a"


@pytest.mark.parametrize("broken, expected", [("a", "b"), ("b", "a")])
def test_a_candidate_past_a_limit_loses_even_with_the_smaller_delay(broken, expected):
    summaries = {"a": passing(), "b": passing()}
    summaries[broken] = passing(delay_slow_ns=1.0, offset_sigma3_mv=2.21)
    winner, reason = ota1_study.pick(summaries)
    assert winner == expected
    assert "offset 3 sigma" in reason


def test_neither_meeting_the_limits_picks_none():
    winner, reason = ota1_study.pick({"a": passing(margin_deg=40.0), "b": passing(supply_ua=130.0)})
    assert winner is None
    assert "neither" in reason


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "4.0", None, True])
def test_a_garbled_figure_fails(value):
    with pytest.raises(ota1_study.StudyError, match="delay_slow_ns"):
        ota1_study.pick({"a": passing(), "b": passing(delay_slow_ns=value)})


def test_a_missing_figure_fails():
    figures = passing()
    del figures["noise_slow_uv"]
    with pytest.raises(ota1_study.StudyError, match="no figure for noise_slow_uv"):
        ota1_study.pick({"a": figures, "b": passing()})


def test_a_missing_candidate_fails():
    with pytest.raises(ota1_study.StudyError, match="candidates"):
        ota1_study.pick({"a": passing()})


# sizes

NETLIST = """.subckt velta_ota1_input da db ga gb s b
XMD1 b b b b sg13_lv_nmos w=10u l=2.5u ng=1 m=1
XMA1 da ga s b sg13_lv_nmos w=10u l=2.5u ng=1 m=1
XMB1 db gb s b sg13_lv_nmos w=10u l=2.5u ng=1 m=1
XMA2 da ga s b sg13_lv_nmos w=10u l=2.5u ng=1 m=1
XMB2 db gb s b sg13_lv_nmos w=10u l=2.5u ng=1 m=1
.ends velta_ota1_input
"""


def test_pair_areas_count_one_side_without_dummies():
    areas = ota1_study.pair_areas(ota1_study.DECK.read_text(), NETLIST)
    assert areas["a"] == pytest.approx(50.0)
    assert areas["b"] == pytest.approx(10 * 1 * 25)


def test_pair_areas_need_both_pairs():
    with pytest.raises(ota1_study.StudyError):
        ota1_study.pair_areas(ota1_study.DECK.read_text(), NETLIST.replace("velta_ota1_input", "other"))


def test_resistor_areas_count_every_unit_of_both_sides():
    areas = ota1_study.resistor_areas(ota1_study.DECK.read_text())
    rr = 2 * 24 * 0.5 * 100.5
    load = 2 * 10 * 0.5 * 3.8
    assert areas["a"] == pytest.approx(2 * 10 * 0.5 * 7.6 + 2 * 15 * 0.5 * 7.6 + rr + load)
    assert areas["b"] == pytest.approx(2 * 10 * 1.3 * 19.91 + 2 * 15 * 0.9 * 13.76 + rr + load
                                       + 2 * 18 * 1.3 * 19.91)
