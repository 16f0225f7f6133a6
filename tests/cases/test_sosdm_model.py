"""The sampled loop model of model/sosdm.py against first-order relations and hand counts."""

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

TYPICAL = sosdm.corner("typical")
FAST_CLOCK = 2.048e9


def size_of(loop, corner=TYPICAL):
    return len(sosdm.loop_filter(loop.at(corner)).a)


def forced_pattern(n, periods):
    return np.tile(np.r_[np.ones(n), -np.ones(n)], periods).astype(np.int8)


# first-order carrier

# The clock runs 250 times the carrier, so the whole-clock half periods of the
# sampled loop stay within 1 % of f0. The delay sits in the comparator as a pure
# delay, and any RC element is kept short against the half period. An RC element
# that carries most of the delay is driven by the carrier itself and never
# settles, so its delay on the orbit is far under rc_delay (see the next test).
@pytest.mark.parametrize("rc_delay, comparator_delay", [(1e-12, 30e-9), (3e-9, 27e-9)])
@pytest.mark.parametrize("clocked", [0, 1])
def test_first_order_carrier_is_a_quarter_of_the_total_delay(rc_delay, comparator_delay, clocked):
    loop = sosdm.Loop(fz=0, fr=0, rc_delay=rc_delay, ota_pole=0, comparator_pole=0, comparator_delay=comparator_delay,
                      detector_delay=0.02e-9, clock_to_dac=0.02e-9, clocked=clocked, fs=FAST_CLOCK)
    ts = 1 / loop.fs

    # d counts everything from the comparator input to the DAC edge
    delay = sosdm.excess_delay(loop) + loop.rc_delay + loop.clocked * ts
    expected = sizing.carrier(sizing.total_delay(delay, ts))
    assert sosdm.first_order_carrier(loop) == pytest.approx(expected, rel=1e-12)

    size = size_of(loop)
    starts = np.array([sosdm.reset_start(size, 1), sosdm.reset_start(size, -1)])
    runs = sosdm.simulate(loop, TYPICAL, 5000, starts, seeds=[21, 22], noise=True)
    measured = sosdm.carrier(runs.bits[:, 1000:], loop.fs)
    assert measured == pytest.approx([expected, expected], rel=0.02)


def test_rc_dominated_loop_runs_on_an_admissible_orbit():
    loop = sosdm.Loop(fz=0, fr=0, rc_delay=30e-9, ota_pole=0, comparator_pole=0, comparator_delay=0.02e-9,
                      detector_delay=0.02e-9, clock_to_dac=0.02e-9, fs=FAST_CLOCK)
    size = size_of(loop)
    runs = sosdm.simulate(loop, TYPICAL, 3000, sosdm.reset_start(size, 1))
    periods = sosdm.half_periods(runs.bits[0, 1000:])
    assert len(set(periods)) == 1
    n = int(periods[0])

    # far over the settled-delay figure, 8.25 MHz
    measured = float(sosdm.carrier(runs.bits[:, 1000:], loop.fs)[0])
    assert measured > 4 * sosdm.first_order_carrier(loop)

    # a symmetric first-order triangle crosses zero half way, so L = N/2 clocks
    low, high = sizing.window(loop, n)
    assert low <= n / 2 / loop.fs < high
    assert sizing.lag(loop, n) == pytest.approx(n / 2 / loop.fs, abs=1e-12)


# orbit lag


LAG_LOOP = sosdm.Loop(fz=6e6, fr=0.6e6, rc_delay=5e-9, hysteresis=0.3, feedforward_pole=1e-9,
                      comparator_pole=0.5e-9)


@pytest.mark.parametrize("name", ["typical", "slow", "fast"])
@pytest.mark.parametrize("n", [3, 4, 5, 6])
def test_lag_matches_the_forced_orbit(name, n):
    corner = sosdm.corner(name)
    scaled = LAG_LOOP.at(corner)
    filt = sosdm.loop_filter(scaled)
    assert filt.names == ["int1", "ota1", "int2", "feedforward", "comparator"]

    # comparator, element value, element input, detector and DAC all at +1
    start = np.concatenate([sizing.orbit_start(filt, n), np.ones(5)])
    cycles = 8 * n
    runs = sosdm.simulate(LAG_LOOP, corner, cycles, start, forced=forced_pattern(n, 4), toggles=64)
    toggles = runs.toggles[0]
    assert len(toggles) == 8

    edges = (np.arange(0, cycles + n, n) + scaled.clock_to_dac * scaled.fs) / scaled.fs
    lags = np.array([edges[edges > t][0] - t for t in toggles])
    expected = sizing.lag(LAG_LOOP, n, corner)
    assert np.all(np.abs(lags - expected) < 0.1e-9), (lags, expected)


# in-band noise


def test_in_band_noise_follows_the_linear_model():
    loop = sosdm.Loop()
    records, _ = sosdm.tone_runs(loop, TYPICAL, 0.1, 8, 5)
    _, harmonics, noise = spectrum.bins(sosdm.SQNR_POINTS, sosdm.SQNR_BIN, 64)
    summed = harmonics + noise
    measured = float(np.mean([spectrum.power_spectrum(record)[summed].sum() for record in records]))
    carrier = float(sosdm.carrier(records, loop.fs).mean())
    predicted = sizing.predicted_noise(loop, carrier, sosdm.SQNR_POINTS, sosdm.SQNR_BIN, 64)
    assert abs(10 * math.log10(measured / predicted)) < 3, (measured, predicted, carrier)


# carrier figure


def test_carrier_is_a_hand_count_of_dac_edges():
    loop = sosdm.Loop()
    runs = sosdm.simulate(loop, TYPICAL, 700, sosdm.reset_start(size_of(loop), 1), dc=0.2 * TYPICAL.full_scale)
    row = runs.bits[0, 200:]

    edges = 0
    for previous, bit in zip(row[:-1], row[1:]):
        if bit != previous:
            edges += 1
    assert edges > 0
    assert sosdm.carrier(row, loop.fs)[0] == edges * loop.fs / (2 * len(row))


def test_half_periods_of_a_hand_pattern():
    bits = np.array([1, 1, -1, -1, -1, 1, -1, -1, 1, 1, 1, 1], dtype=np.int8)
    assert list(sosdm.half_periods(bits)) == [3, 1, 2]
    assert len(sosdm.half_periods(np.ones(6, dtype=np.int8))) == 0


# corners


@pytest.mark.parametrize("name", ["slow", "fast", "fast_wcs"])
def test_corner_scales_time_constants(name):
    corner = sosdm.corner(name)
    loop = sosdm.Loop()
    scaled = loop.at(corner)
    assert scaled.tau1 == pytest.approx(loop.tau1 * corner.rc, rel=1e-12)
    assert scaled.rc_delay == pytest.approx(loop.rc_delay * corner.rc, rel=1e-12)
    assert scaled.comparator_delay == pytest.approx(loop.comparator_delay * corner.transistor, rel=1e-12)
    assert scaled.clock_to_dac == pytest.approx(loop.clock_to_dac * corner.transistor, rel=1e-12)
    assert scaled.fz == pytest.approx(loop.fz / corner.rc, rel=1e-12)
    assert scaled.fs == loop.fs


def int1_after_one_clock(loop, corner):
    size = size_of(loop, corner)
    start = np.concatenate([np.zeros(size), np.ones(5)])
    runs = sosdm.simulate(loop, corner, 1, start, forced=np.ones(1, dtype=np.int8))
    return runs.final[0, 0]


def test_int1_slope_follows_the_rc_factor():
    loop = sosdm.Loop(fr=0)
    typical = int1_after_one_clock(loop, TYPICAL)
    assert typical == pytest.approx(-1 / (loop.tau1 * loop.fs), rel=1e-9)
    for name in ("slow", "fast"):
        corner = sosdm.corner(name)
        moved = int1_after_one_clock(loop, corner)
        assert moved == pytest.approx(-1 / (loop.tau1 * corner.rc * loop.fs), rel=1e-9)
        assert typical / moved == pytest.approx(corner.rc, rel=1e-9)


def trip_width(loop, corner):
    """Full hysteresis width in full-scale units, from the first toggle of a forced ramp."""
    scaled = loop.at(corner)
    size = size_of(loop, corner)
    start = np.concatenate([np.zeros(size), np.ones(5)])
    forced = np.r_[np.ones(4), -np.ones(8)].astype(np.int8)
    runs = sosdm.simulate(loop, corner, 12, start, forced=forced, toggles=4)
    first = runs.toggles[0][0] - scaled.clock_to_dac
    return 2 * first / scaled.tau1


@pytest.mark.parametrize("name", ["slow", "fast"])
def test_hysteresis_width_follows_the_corner_factor(name):
    loop = sosdm.Loop(fz=0, fr=0, ota_pole=0, comparator_pole=0, hysteresis=0.5)
    corner = sosdm.corner(name)
    typical = trip_width(loop, TYPICAL)
    assert typical == pytest.approx(loop.hysteresis / (loop.tau1 * loop.fs), rel=1e-6)
    assert trip_width(loop, corner) / typical == pytest.approx(corner.hysteresis, rel=1e-3)


# bad inputs


@pytest.mark.parametrize("settings, message", [
    (dict(rc_delay=-1e-9), "rc_delay"),
    (dict(comparator_delay=math.nan), "comparator_delay"),
    (dict(fz=40e6), "fz 40 MHz is not under the first-order carrier"),
    (dict(fr=7e6), "fr 7 MHz must lie under fz"),
    (dict(clocked=0.25), "clocked = 0.25"),
    (dict(tau1=0), "tau1 and fs must be positive"),
    (dict(clock_to_dac=8e-9), "within one clock"),
    (dict(delay_element="lc"), "delay_element 'lc'"),
    (dict(delay_element="clocked", clocked=0), "needs a clocked stage"),
])
def test_bad_loop_fails(settings, message):
    with pytest.raises(ModelError, match=message):
        sosdm.Loop(**settings)


def test_missing_corner_fails():
    with pytest.raises(ModelError, match="no corner 'nokit'"):
        sosdm.corner("nokit")


def test_bad_runs_fail():
    loop = sosdm.Loop()
    size = size_of(loop)
    start = sosdm.reset_start(size, 1)

    with pytest.raises(ModelError, match="not under full scale"):
        sosdm.simulate(loop, TYPICAL, 10, start, amplitude=1.0)
    with pytest.raises(ModelError, match="the input reaches full scale"):
        sosdm.simulate(loop, TYPICAL, 10, start, amplitude=0.6, dc=0.5 * TYPICAL.full_scale)
    with pytest.raises(ModelError, match="at least one cycle"):
        sosdm.simulate(loop, TYPICAL, 0, start)
    with pytest.raises(ModelError, match=f"holds {size + 5} values, not {size + 4}"):
        sosdm.simulate(loop, TYPICAL, 10, start[:-1])
    with pytest.raises(ModelError, match="run 1 asks for 11 cycles, outside 1 to 10"):
        sosdm.simulate(loop, TYPICAL, 10, np.array([start, start]), lengths=[10, 11])
    with pytest.raises(ModelError, match="run 0 asks for 0 cycles"):
        sosdm.simulate(loop, TYPICAL, 10, start, lengths=[0])
    with pytest.raises(ModelError, match="forced DAC pattern is shorter than the run"):
        sosdm.simulate(loop, TYPICAL, 10, start, forced=np.ones(9, dtype=np.int8))


# bench figures


def test_farthest_picks_the_carrier_farthest_from_the_centre():
    assert sosdm.farthest([13e6, 19.5e6]) == 19.5e6
    assert sosdm.farthest([19.5e6, 13e6]) == 19.5e6
    assert sosdm.farthest([12.5e6, 18e6]) == 12.5e6
    assert sosdm.farthest([18e6, 12.5e6]) == 12.5e6

    values = np.array([[13e6, 19.5e6, 16e6], [12.5e6, 18e6, 17e6]])
    assert list(sosdm.farthest(values)) == [19.5e6, 12.5e6]
    assert list(sosdm.farthest(values, axis=0)) == [12.5e6, 19.5e6, 17e6]
    assert list(sosdm.farthest(values[:, ::-1])) == [19.5e6, 12.5e6]
    assert list(sosdm.farthest(values[::-1], axis=0)) == [12.5e6, 19.5e6, 17e6]


def test_inside_holds_both_window_edges():
    values = [12e6, 20e6, 11.999e6, 20.001e6, 16e6]
    assert list(sosdm.inside(values)) == [True, True, False, False, True]


def test_percentile5_of_a_known_list():
    values = np.arange(101.0)
    np.random.default_rng(3).shuffle(values)
    assert sosdm.percentile5(values) == 5.0
    assert sosdm.percentile5([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0]) == pytest.approx(1.5)


def test_scatter_length_picks_the_shortest_length_under_the_limit(monkeypatch):
    candidates = [100, 200, 400, 800]
    # spread over the seeds for each candidate, by corner and comparator state
    spreads = {
        "typical": [[0.8e6, 0.5e6, 0.1e6, 0.0], [0.2e6, 0.3e6, 0.2e6, 0.1e6]],
        "slow": [[0.3e6, 0.1e6, 0.6e6, 0.1e6], [0.1e6, 0.2e6, 0.4e6, 0.2e6]],
    }

    def fake_runs(loop, corner, length, seeds, windows):
        assert length is None and list(windows) == candidates
        values = np.full((len(windows), 2, seeds, 3), 16e6)
        for state in range(2):
            for w in range(len(windows)):
                # the far input holds the spread; the others sit nearer the centre
                values[w, state, :, 0] = 13e6
                values[w, state, 0, 0] = 13e6 - spreads[corner.name][state][w]
                values[w, state, :, 1] = 15e6
        return values

    monkeypatch.setattr(sosdm, "carrier_runs", fake_runs)
    length, spread, _ = sosdm.scatter_length(sosdm.Loop(), ("typical", "slow"), candidates, seeds=3)
    assert list(spread) == pytest.approx([0.8e6, 0.5e6, 0.6e6, 0.2e6])
    # 0.5 MHz is the limit itself, which is not under it
    assert length == 800

    spreads["slow"][0][3] = 0.5e6
    length, spread, _ = sosdm.scatter_length(sosdm.Loop(), ("typical", "slow"), candidates, seeds=3)
    assert length is None
    assert spread.max() == 0.8e6


def test_stability_of_a_plainly_stable_loop():
    ok, least, slowest, ratio = sosdm.stability(sosdm.Loop(), TYPICAL)
    assert ok
    assert least > 55
    assert slowest > 2 * sosdm.SLOW_MODE
    assert 1 < ratio < 2


# determinism


def test_noise_runs_repeat_by_seed():
    loop = sosdm.Loop()
    start = sosdm.reset_start(size_of(loop), 1)
    dc = 1e-3
    first = sosdm.simulate(loop, TYPICAL, 600, start, dc=dc, seeds=[7], noise=True)
    again = sosdm.simulate(loop, TYPICAL, 600, start, dc=dc, seeds=[7], noise=True)
    other = sosdm.simulate(loop, TYPICAL, 600, start, dc=dc, seeds=[8], noise=True)
    assert np.array_equal(first.bits, again.bits)
    assert np.array_equal(first.final, again.final)
    assert not np.array_equal(first.bits, other.bits)


def test_halved_copy_halves_the_delay_element():
    rc = sosdm.Loop(rc_delay=4e-9)
    assert rc.halved().rc_delay == pytest.approx(2e-9)
    assert rc.halved().clocked == 0
    clocked = sosdm.Loop(rc_delay=1e-9, clocked=1, delay_element="clocked")
    assert clocked.halved().clocked == 0.5
    assert clocked.halved().rc_delay == pytest.approx(1e-9)
    with pytest.raises(ModelError, match="no opposite edge"):
        sosdm.Loop(rc_delay=1e-9, clocked=0.5, delay_element="clocked").halved()


def test_stable_verdict_just_past_each_limit():
    good = dict(level_errors=[0.1, 0.5], sndrs=[40.0, 55.0], peak_ratio=2.99, dc_error=0.05, slowest=4.01e6)
    assert sosdm.stable(**good)
    for name, value in [("level_errors", [0.1, 0.51]), ("sndrs", [55.0, 39.9]), ("peak_ratio", 3.0),
                        ("dc_error", 0.051), ("slowest", 4e6)]:
        assert not sosdm.stable(**dict(good, **{name: value})), name
