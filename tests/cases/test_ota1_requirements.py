"""OTA1's finite gain in the loop model, and the picking of OTA1's limits in model/ota1_requirements.py."""

import math
import sys
from dataclasses import replace

import numpy as np
import pytest
from scipy.linalg import expm

from benches import ROOT

sys.path.insert(0, str(ROOT / "model"))
import loops  # noqa: E402
import ota1_requirements as ota1  # noqa: E402
import sosdm  # noqa: E402
from sosdm import ModelError  # noqa: E402

# component table, per side
RIN = 40e3
RDAC = 60e3
RR = 1.228e6
C1 = 1.209e-12
NODE = 1 + RIN / RDAC + RIN / RR


# the leak


@pytest.mark.parametrize("name", ["typical", "slow", "fast"])
def test_leak_time_constant_is_a_rin_c1_over_the_node_gain(name):
    gain = 1000.0
    corner = sosdm.corner(name)
    loop = replace(loops.named("chosen"), ota_gain=gain).at(corner)
    filt = sosdm.loop_filter(loop)
    rate = -filt.a[filt.names.index("int1"), filt.names.index("int1")] * loop.fs
    assert NODE == pytest.approx(1.699, abs=5e-4)
    assert 1 / rate == pytest.approx(gain * RIN * C1 * corner.rc / NODE, rel=0.01)


def test_held_input_settles_at_the_gain_times_the_input():
    # no resonator, so INT2 does not feed INT1, and no DAC: INT1 settles where the leak
    # takes all of Rin's current, v1 = A vin Rdac/(Rin + Rdac), which is A x 0.6 x 1.209 in s1
    gain = 100.0
    loop = sosdm.Loop(fz=2e6, fr=0, rc_delay=9.5e-9, ota_gain=gain)
    filt = sosdm.loop_filter(loop)
    size = len(filt.a)
    x = 1e-3
    clocks = 50 * gain * RIN * C1 * loop.fs
    state = expm(sosdm.driven(filt, filt.bx) * clocks) @ np.r_[np.zeros(size), x]
    expected = gain * x * RDAC / (RIN + RDAC) * RIN * C1 / loop.tau1
    assert state[filt.names.index("int1")] == pytest.approx(expected, rel=0.01)
    assert state[filt.names.index("ota1")] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("ota_pole", [0.5e-9, 0.0])
def test_infinite_gain_leaves_the_filter_unchanged(ota_pole):
    plain = replace(loops.named("chosen"), ota_pole=ota_pole)
    unchanged = sosdm.loop_filter(replace(plain, ota_gain=math.inf))
    filt = sosdm.loop_filter(plain)
    for ours, theirs in ((unchanged.a, filt.a), (unchanged.bx, filt.bx), (unchanged.by, filt.by),
                         (unchanged.cvec, filt.cvec)):
        assert np.array_equal(ours, theirs)
    assert sosdm.int1_leak(plain) == 0

    # a finite gain touches INT1's own entry, and the OTA state's copy of it without a pole
    leaky = sosdm.loop_filter(replace(plain, ota_gain=1e3)).a
    changed = {tuple(index) for index in np.argwhere(leaky != filt.a)}
    expected = {(0, 0)} if ota_pole else {(0, 0), (1, 0)}
    assert changed == expected


@pytest.mark.parametrize("value", [-100.0, 0.0, math.nan])
def test_garbled_gain_fails(value):
    with pytest.raises(ModelError, match="ota_gain"):
        sosdm.Loop(ota_gain=value)


# picking the limits


def made_up(sqnr, inside=True, settles=True, fault=True, stable=True):
    corners = {name: dict(carrier_inside=True, carrier_low=15e6, carrier_high=16e6, stable=True, sqnr_p5=sqnr + 2)
               for name in ota1.MAIN}
    corners["slow"].update(sqnr_p5=sqnr, stable=stable)
    if not inside:
        corners["slow"].update(carrier_inside=False, carrier_low=11.99e6)
    return dict(corners=corners, sqnr_worst=sqnr, settles=settles, carrier_ok=inside and settles,
                fault_caught=fault, stable=stable, admitted=inside and settles and fault and stable)


REFERENCE = made_up(52.0)


def test_meets_just_past_each_limit():
    assert ota1.meets(made_up(51.51), REFERENCE)
    assert not ota1.meets(made_up(51.49), REFERENCE)
    assert not ota1.meets(made_up(52.0, inside=False), REFERENCE)
    assert not ota1.meets(made_up(52.0, fault=False), REFERENCE)
    assert not ota1.meets(made_up(52.0, stable=False), REFERENCE)
    assert not ota1.meets(made_up(52.0, settles=False), REFERENCE)
    assert ota1.meets(made_up(52.0, settles=False), REFERENCE, settled=False)
    assert ota1.failure(made_up(52.0, inside=False), REFERENCE) == "carrier 11.99 MHz at slow"
    assert ota1.failure(made_up(51.49), REFERENCE) == "SQNR 51.5 dB at slow, 0.51 dB lost"


@pytest.mark.parametrize("order", [1, -1])
def test_least_gain_just_under_and_over_the_limit(order):
    # 0.51 dB lost at 30 dB and 0.49 dB at 35 dB: the requirement is 35 dB
    rows = {20: made_up(50.0), 30: made_up(51.49), 35: made_up(51.51), 40: made_up(51.8), 60: made_up(52.1)}
    gains = list(rows)[::order]
    verdicts = [ota1.meets(rows[g], REFERENCE) for g in gains]
    assert ota1.least_passing(gains, verdicts) == 35


@pytest.mark.parametrize("order", [1, -1])
def test_least_passing_takes_only_an_unbroken_run_from_the_top(order):
    values = [20, 30, 40, 50, math.inf][::order]
    verdicts = [True, False, True, True, True][::order]
    assert ota1.least_passing(values, verdicts) == 40
    assert ota1.least_passing(values, [not v for v in verdicts]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_passing_takes_only_an_unbroken_run_from_the_bottom(order):
    values = [0.5e-9, 1e-9, 1.5e-9, 2e-9][::order]
    verdicts = [True, True, False, True][::order]
    assert ota1.greatest_passing(values, verdicts) == 1e-9
    assert ota1.greatest_passing(values[::-1], verdicts[::-1]) == 1e-9
    assert ota1.greatest_passing(values, [True] * 4) == 2e-9
    assert ota1.greatest_passing(values, [not v for v in verdicts]) is None


@pytest.mark.parametrize("values, verdicts", [([], []), ([20, math.nan], [True, True]), ([20, 30], [True])])
def test_picking_from_garbled_lists_fails(values, verdicts):
    with pytest.raises(ModelError):
        ota1.least_passing(values, verdicts)
    with pytest.raises(ModelError):
        ota1.greatest_passing(values, verdicts)


# noise and delay by hand


def test_noise_budget_by_hand():
    typical = sosdm.corner("typical")
    # 0.4 V at -6 dBFS of 0.8 V, 70 dB under it over 1 MHz
    signal = (10 ** (-6 / 20) * 0.8) ** 2 / 2
    assert ota1.allowed_noise(typical, 70) == pytest.approx(math.sqrt(signal / 1e7 / 1e6), rel=1e-9)
    assert ota1.allowed_noise(typical, 70) == pytest.approx(89.7e-9, rel=1e-3)

    class Parts:
        rin, rdac, rr = RIN, RDAC, RR

    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(2 * 4 * kt * (RIN + RIN ** 2 / RDAC + RIN ** 2 / RR))
    assert ota1.resistor_noise(Parts, typical) == pytest.approx(expected, rel=1e-9)
    assert ota1.left_for_ota(5.0, 3.0) == pytest.approx(4.0)
    assert ota1.left_for_ota(3.0, 5.0) == 0


def test_excess_delay_of_a_lag():
    assert ota1.delay_at(1e-12) == pytest.approx(1e-12, rel=1e-6)
    w = 2 * math.pi * 16e6
    assert ota1.delay_at(3e-9) == pytest.approx(math.atan(w * 3e-9) / w, rel=1e-12)
    assert ota1.delay_at(3e-9) < 3e-9


def test_spans_join_consecutive_steps():
    assert ota1.spans([7.0, 6.2, 6.3, 8.8, 6.4]) == "6.2 to 6.4, 7, 8.8"
    assert ota1.spans([]) == "none"
