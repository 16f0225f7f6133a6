"""The chosen loop against the rule, and the rule's own logic on made-up rows."""

import sys

import numpy as np
import pytest

from benches import ROOT

sys.path.insert(0, str(ROOT / "model"))
import loop_sweep  # noqa: E402
import loops  # noqa: E402
import sosdm  # noqa: E402

FAST = sosdm.corner("fast")
SEEDS = 3


def bench_figures(loop, corner):
    return sosdm.farthest(sosdm.carrier_runs(loop, corner, loops.CARRIER_LENGTH, seeds=SEEDS))


# the chosen loop


def test_chosen_loop_is_a_loop_of_the_rule():
    loop = loops.named("chosen")
    assert loop.clocked == 0
    assert loop.delay_element == "rc"
    assert loop.halved().rc_delay == pytest.approx(loop.rc_delay / 2)


def test_halved_copy_of_the_chosen_loop_leaves_the_window_at_fast():
    loop = loops.named("chosen")
    assert np.all(sosdm.inside(bench_figures(loop, FAST)))
    halved = bench_figures(loop.halved(), FAST)
    assert not np.any(sosdm.inside(halved)), halved


@pytest.mark.parametrize("name", ["typical", "slow"])
def test_chosen_loop_carrier_inside_at_typical_and_slow(name):
    assert np.all(sosdm.inside(bench_figures(loops.named("chosen"), sosdm.corner(name))))


def test_unknown_loop_fails():
    with pytest.raises(sosdm.ModelError, match="nokit"):
        loops.named("nokit")


# the rule on made-up rows


def row(sqnr, distance=0.0, fault=True, stable=True, fz=3e6):
    carrier_ok = distance == 0
    return dict(point=dict(fz=fz, fr=0.6e6, rc_delay=1e-9, clocked=0.5, hysteresis=0),
                sqnr_worst=sqnr, carrier_distance=distance, carrier_ok=carrier_ok, fault_caught=fault,
                stable=stable, admitted=carrier_ok and fault and stable)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_best_admitted_sqnr_in_either_order(order):
    rows = [row(55.0, fz=3e6), row(56.0, fz=4e6), row(60.0, fault=False, fz=5e6)][::order]
    best, met = loop_sweep.choose(rows)
    assert met
    assert best["point"]["fz"] == 4e6


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_nearest_when_none_is_admitted(order):
    rows = [row(58.0, distance=1.3e6, fz=3e6), row(50.0, distance=0.4e6, fz=4e6),
            row(52.0, distance=0.4e6, fz=6e6), row(59.0, distance=0.1e6, fault=False, fz=5e6)][::order]
    best, met = loop_sweep.choose(rows)
    assert not met
    # nearest among the points that catch the fault, then the better SQNR
    assert best["point"]["fz"] == 6e6


def test_distance_just_past_each_window_edge():
    assert loop_sweep.distance([12e6, 20e6]) == 0
    assert loop_sweep.distance([11.99e6, 16e6]) == pytest.approx(0.01e6)
    assert loop_sweep.distance([16e6, 20.01e6]) == pytest.approx(0.01e6)
    assert loop_sweep.distance([11.5e6, 20.2e6]) == pytest.approx(0.5e6)
    assert loop_sweep.distance([20.2e6, 11.5e6]) == pytest.approx(0.5e6)


def test_finalists_keep_every_inside_point_and_the_nearest():
    screened = [dict(point=dict(fz=f, fr=0.6e6, rc_delay=1e-9, clocked=0.5, hysteresis=0),
                     carrier_distance=d, sqnr_least=[q, q, q])
                for f, d, q in [(2e6, 0, 50), (3e6, 0, 52), (4e6, 1e6, 58), (5e6, 2e6, 60), (6e6, 3e6, 40)]]
    picked = {r["point"]["fz"] for r in loop_sweep.finalists(screened)}
    assert picked == {2e6, 3e6, 5e6}


def test_document_refuses_a_report_of_another_loop():
    other = dict(loops.POINTS["chosen"], fz=3e6)
    rows = [dict(row(55.0), point=loops.POINTS["chosen"])]
    with pytest.raises(SystemExit, match="the rule picks"):
        loop_sweep.document(dict(commit="x", rows=[]), dict(commit="x", rows=rows),
                            dict(commit="x", point=other, length=loops.CARRIER_LENGTH))


def test_document_refuses_a_report_of_another_length():
    rows = [dict(row(55.0), point=loops.POINTS["chosen"])]
    with pytest.raises(SystemExit, match="measures"):
        loop_sweep.document(dict(commit="x", rows=[]), dict(commit="x", rows=rows),
                            dict(commit="x", point=loops.POINTS["chosen"], length=loops.CARRIER_LENGTH + 1))
