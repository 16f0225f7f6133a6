"""Loop sizing of model/sizing.py: first-order relations, orbits, the linear noise model and components."""

import cmath
import math
import sys

import numpy as np
import pytest

from benches import ROOT

sys.path.insert(0, str(ROOT / "model"))
import sizing  # noqa: E402
import sosdm  # noqa: E402
import spectrum  # noqa: E402
from sosdm import ModelError  # noqa: E402

FS = sosdm.FS
TS = 1 / FS


# first-order relations


def test_first_order_relations_by_hand():
    tau = 40e-9
    d_t = sizing.total_delay(6.7e-9, TS)
    assert d_t == pytest.approx(6.7e-9 + TS / 2, rel=1e-12)
    assert sizing.amplitude(d_t, tau) == pytest.approx(d_t / tau, rel=1e-12)
    assert sizing.carrier(d_t) == pytest.approx(1 / (4 * d_t), rel=1e-12)
    assert sizing.comparator_gain(d_t, tau) == pytest.approx(tau / d_t, rel=1e-12)
    assert sizing.mean_level(d_t, tau, 0.25) == pytest.approx(0.25 * d_t / tau, rel=1e-12)

    # a width H adds H tau to each half period
    width = 0.01
    assert sizing.carrier(d_t, tau, width) == pytest.approx(1 / (4 * d_t + 2 * width * tau), rel=1e-12)

    rising, falling = sizing.slopes(0.5, tau)
    assert rising == pytest.approx(1.5 / tau)
    assert falling == pytest.approx(-0.5 / tau)


def test_first_order_carrier_of_the_model_agrees():
    loop = sosdm.Loop(hysteresis=0.5, clocked=0.5)
    delay = sosdm.excess_delay(loop) + loop.rc_delay + loop.clocked * TS
    width = loop.hysteresis * sosdm.change_per_clock(loop)
    expected = sizing.carrier(sizing.total_delay(delay, TS), loop.tau1, width)
    assert sosdm.first_order_carrier(loop) == pytest.approx(expected, rel=1e-12)


# bad inputs


def test_bad_inputs_fail():
    loop = sosdm.Loop()
    with pytest.raises(ModelError, match="half period 0 is not a whole number"):
        sizing.lag(loop, 0)
    with pytest.raises(ModelError, match="half period 2.5 is not a whole number"):
        sizing.lag(loop, 2.5)
    with pytest.raises(ModelError, match="hysteresis must be at least 0"):
        sizing.amplitude(10e-9, 40e-9, hysteresis=-0.1)
    with pytest.raises(ModelError, match="input 1 is not inside full scale"):
        sizing.slopes(1, 40e-9)
    with pytest.raises(ModelError, match="delay -1e-09 s is negative"):
        sizing.total_delay(-1e-9, TS)


# orbits


def test_element_delay_settles_to_rc_delay():
    loop = sosdm.Loop(rc_delay=5e-9)
    assert sizing.element_delay(loop, 1000) == pytest.approx(loop.rc_delay, rel=1e-9)
    assert sizing.element_delay(loop, 4) < loop.rc_delay


@pytest.mark.parametrize("name", ["typical", "slow"])
def test_admissible_half_periods_by_hand(name):
    loop = sosdm.Loop()
    corner = sosdm.corner(name)
    scaled = loop.at(corner)

    by_hand = []
    for n in range(2, 9):
        value = sizing.lag(loop, n, corner)
        low, high = sizing.window(scaled, n)
        if low <= value < high:
            by_hand.append(n)

    rows = sizing.admissible(loop, corner)
    assert [n for n, *_ in rows] == list(range(2, 9))
    assert [n for n, *_, ok in rows if ok] == by_hand
    assert by_hand == {"typical": [2, 3, 4, 5, 6], "slow": [3, 4, 5, 6]}[name]


# linear model


def first_order_loop(clocked):
    """fz = fr = 0 and no poles, with d = (2 + clocked) Ts exactly."""
    transistor = 0.8e-9 + 0.2e-9 + 0.2e-9
    return sosdm.Loop(fz=0, fr=0, ota_pole=0, comparator_pole=0, rc_delay=2 * TS - transistor, clocked=clocked)


def hand_loop_gain(loop, frequency, gain):
    # the NRZ pulse of one clock ramps INT1 by 1/tau over the clock and holds; sampled d = D Ts
    # later this gives 1/tau at k = D + 1 and every k after, so LG = G/tau z^-(D+1)/(1 - 1/z)
    tau = loop.tau1 * loop.fs
    whole = round(sizing.loop_delay(loop) * loop.fs)
    z = cmath.exp(2j * math.pi * frequency / loop.fs)
    return gain / tau * z ** -(whole + 1) / (1 - 1 / z)


@pytest.mark.parametrize("clocked", [0, 1])
def test_loop_gain_of_a_first_order_filter(clocked):
    loop = first_order_loop(clocked)
    assert sizing.loop_delay(loop) * loop.fs == pytest.approx(2 + clocked, abs=1e-9)
    for frequency in (0.5e6, 1e6, 3.3e6):
        value = sizing.loop_gain(loop, frequency, 2.5)[0]
        expected = hand_loop_gain(loop, frequency, 2.5)
        assert abs(value - expected) <= 1e-6 * abs(expected), (frequency, value, expected)


def test_predicted_noise_of_a_first_order_filter():
    loop = first_order_loop(0)
    carrier, points, k, osr = 14e6, 4096, 9, 64
    _, harmonics, noise = spectrum.bins(points, k, osr)
    gain = 4 * carrier * loop.tau1
    variance = 2 / 3 * carrier / loop.fs

    total = 0.0
    for bin_index in harmonics + noise:
        ntf = 1 / (1 + hand_loop_gain(loop, bin_index * loop.fs / points, gain))
        total += abs(ntf) ** 2 * variance * 2 / points
    assert sizing.predicted_noise(loop, carrier, points, k, osr) == pytest.approx(total, rel=1e-6)


# component values


PEAKS = (0.58, 0.62)


def test_dac_resistor_and_offset_gain():
    parts = sizing.components(sosdm.Loop(), *PEAKS)
    assert parts.rdac == pytest.approx(1.5 * parts.rin, rel=1e-12)
    assert parts.rin / parts.rdac * sosdm.NOMINAL_VDD == pytest.approx(sosdm.FULL_SCALE, rel=1e-12)
    assert sizing.offset_gain(parts) == pytest.approx(1 + parts.rin / parts.rdac + parts.rin / parts.rr, rel=1e-12)
    assert parts.rsum1 + parts.rsum2 == pytest.approx(sizing.RSUM_TOTAL, rel=1e-12)
    assert parts.rdelay * parts.cdelay * math.log(2) == pytest.approx(5e-9, rel=1e-12)
    assert (parts.flip_flops, parts.clocked_edge) == (1, "rising")


@pytest.mark.parametrize("peaks", [(0.0, 0.5), (0.5, 0.0), (-0.5, 0.5)])
def test_non_positive_peaks_fail(peaks):
    with pytest.raises(ModelError, match="integrator peaks must be positive"):
        sizing.components(sosdm.Loop(), *peaks)


def realised(loop, parts, swing=0.5):
    """Figures of the circuit built from the values: V1 = k1 v1 and V2 = k2 v2 for the model's states."""
    k1 = sosdm.FULL_SCALE * loop.tau1 / (parts.rin * parts.c1)
    tau2 = parts.r2 * parts.c2
    # INT2 integrates V1 over R2 C2, where the model integrates v1 over tau1
    k2 = k1 * loop.tau1 / tau2
    # rsum1 from INT1 and rsum2 from INT2, so V2 is weighed rsum1/rsum2 against V1
    zero = parts.rsum1 / parts.rsum2 / tau2 / (2 * math.pi)
    resonance = 1 / math.sqrt(parts.rr * parts.c1 * tau2) / (2 * math.pi)
    return dict(int1=k1 * PEAKS[0], int2=k2 * PEAKS[1], fz=zero, fr=resonance)


def test_components_set_int1_swing_and_resonance():
    loop = sosdm.Loop()
    figures = realised(loop, sizing.components(loop, *PEAKS))
    assert figures["int1"] == pytest.approx(0.5, rel=1e-9)
    assert figures["fr"] == pytest.approx(loop.fr, rel=1e-9)


def test_components_hold_when_int1_keeps_tau1():
    # an INT1 peak of swing/FULL_SCALE keeps Rin C1 = tau1, where every figure holds
    loop = sosdm.Loop()
    parts = sizing.components(loop, 0.5 / sosdm.FULL_SCALE, PEAKS[1])
    assert parts.rin * parts.c1 == pytest.approx(loop.tau1, rel=1e-12)
    k1 = sosdm.FULL_SCALE * loop.tau1 / (parts.rin * parts.c1)
    tau2 = parts.r2 * parts.c2
    assert k1 * loop.tau1 / tau2 * PEAKS[1] == pytest.approx(0.5, rel=1e-9)
    assert parts.rsum1 / parts.rsum2 / tau2 / (2 * math.pi) == pytest.approx(loop.fz, rel=1e-9)


def test_components_set_int2_swing():
    loop = sosdm.Loop()
    figures = realised(loop, sizing.components(loop, *PEAKS))
    assert figures["int2"] == pytest.approx(0.5, rel=1e-6)


def test_components_set_the_filter_zero():
    loop = sosdm.Loop()
    figures = realised(loop, sizing.components(loop, *PEAKS))
    assert figures["fz"] == pytest.approx(loop.fz, rel=1e-6)


def test_sustained_needs_ten_equal_half_periods_in_a_row():
    def pattern(periods):
        levels = []
        level = 1
        for n in periods:
            levels += [level] * n
            level = -level
        return np.array(levels, dtype=np.int8)

    # the first and last runs of a record are cut, so they do not count
    assert sizing.sustained(pattern([2] + [4] * 10 + [3] * 3 + [2])) == {4}
    assert sizing.sustained(pattern([2] + [4] * 9 + [3] * 3 + [2])) == set()
    assert sizing.sustained(pattern([2] + [5] * 11 + [3] * 11 + [2])) == {3, 5}
