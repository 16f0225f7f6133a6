"""The SNDR analysis against hand values on synthetic records."""

import math
import sys

import numpy as np
import pytest

from benches import ROOT

sys.path.insert(0, str(ROOT / "model"))
import mod2  # noqa: E402
import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

FS = 128e6


def sine(points, k, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(points) / points + phase)


# 2^18 points at OSR 4: 32670 noise bins, so one record scatters by about 0.03 dB
LONG, LONG_OSR, LONG_BIN = 2 ** 18, 4, 1001
NOISE_BINS = 32766 - 3 - 31 * 3
HARMONIC_BINS = 31 * 3


@pytest.fixture(scope="module")
def noisy():
    rng = np.random.default_rng(20261220)
    sigma = 1e-3
    return sine(LONG, LONG_BIN, 0.5) + rng.normal(0, sigma, LONG), sigma


def test_bin_counts_of_the_long_record():
    signal, harmonics, noise = spectrum.bins(LONG, LONG_BIN, LONG_OSR)
    assert signal == [1000, 1001, 1002]
    assert len(harmonics) == HARMONIC_BINS
    assert len(noise) == NOISE_BINS


def test_white_noise_gives_the_hand_snr(noisy):
    record, sigma = noisy
    per_bin = sigma ** 2 * 2 / LONG
    snr = 10 * math.log10(0.125 / (per_bin * NOISE_BINS))
    sndr = 10 * math.log10(0.125 / (per_bin * (NOISE_BINS + HARMONIC_BINS)))
    figures = spectrum.analyse(record, LONG_BIN, LONG_OSR)
    assert figures["snr_db"] == pytest.approx(snr, abs=0.2)
    assert figures["sndr_db"] == pytest.approx(sndr, abs=0.2)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


@pytest.mark.parametrize("offset", [3e-3 / 0.8, 0.3])
def test_dc_leaves_sndr_alone(noisy, offset):
    record, _ = noisy
    clean = spectrum.analyse(record, LONG_BIN, LONG_OSR)
    shifted = spectrum.analyse(record + offset, LONG_BIN, LONG_OSR)
    assert shifted["sndr_db"] == pytest.approx(clean["sndr_db"], abs=1e-6)


# a DC step inside the record leaks into the low bins that the band leaves out
def test_low_bins_are_left_out():
    points = 4096
    record = sine(points, 9, 0.5)
    record[: points // 2] += 1e-3
    power = spectrum.power_spectrum(record)
    signal, harmonics, noise = spectrum.bins(points, 9, 64)
    assert power[1] > 20 * power[noise].mean()
    figures = spectrum.analyse(record, 9, 64)
    expected = power[signal].sum() / (power[noise].sum() + power[harmonics].sum())
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(expected), abs=1e-9)


def test_harmonics_count_as_distortion():
    points = 4096
    record = sine(points, 9, 0.5) + sine(points, 27, 0.5e-3)
    figures = spectrum.analyse(record, 9, 64)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60, abs=0.01)
    assert figures["snr_db"] > 200


# a tone at bin 16 puts 2/3 of its power in bin 16 and 1/6 in each neighbour
def test_band_edge_bin_is_in_band():
    points = 2048
    signal, harmonics, noise = spectrum.bins(points, 5, 64)
    assert harmonics[-1] == 16 and noise[0] == 3
    record = sine(points, 5, 0.5) + sine(points, 16, 1e-3)
    figures = spectrum.analyse(record, 5, 64)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.125 / (0.5e-6 * 5 / 6)), abs=0.01)


@pytest.mark.parametrize("k", [9.0, 9.00009, 8.99991, 5.0])
def test_coherent_tone_is_taken(k):
    assert spectrum.tone_bin(k * FS / 4096, FS, 4096) == round(k)


@pytest.mark.parametrize("k, words", [
    (9.5, "not coherent"),
    (9.00011, "not coherent"),
    (8.99989, "not coherent"),
    (9.0007, "not coherent"),
    (8.0, "not coherent"),
    (3.0, "under bin 5"),
    (1.0, "under bin 5"),
])
def test_incoherent_or_low_tone_fails(k, words):
    with pytest.raises(SpectrumError, match=words):
        spectrum.tone_bin(k * FS / 4096, FS, 4096)


@pytest.mark.parametrize("points, k, osr, words", [
    (4096, 11, 64, "too short"),
    (2048, 7, 64, "too short"),
    (1024, 5, 64, "too short"),
    (4000, 9, 64, "not a whole bin"),
    (4096, 9, 0, "not a whole bin"),
])
def test_band_that_cannot_hold_the_tone_fails(points, k, osr, words):
    with pytest.raises(SpectrumError, match=words):
        spectrum.bins(points, k, osr)


def test_third_harmonic_at_the_band_edge_is_taken():
    assert spectrum.bins(4096, 9, 64)[1] == [17, 18, 19, 26, 27, 28]
    assert spectrum.bins(2048, 5, 64)[1] == [9, 10, 11, 14, 15, 16]


# the fifth harmonic of bin 13 of 8192 starts at the band edge, bin 64
def test_harmonic_is_cut_at_the_band_edge():
    signal, harmonics, noise = spectrum.bins(8192, 13, 64)
    assert harmonics == [25, 26, 27, 38, 39, 40, 51, 52, 53, 64]
    assert noise[-1] == 63


@pytest.mark.parametrize("record", [[], [0.0, math.nan] * 2048, np.zeros((2, 2048))])
def test_bad_record_fails(record):
    with pytest.raises(SpectrumError):
        spectrum.analyse(record, 9, 64)


def test_record_without_the_tone_fails():
    with pytest.raises(SpectrumError, match="no tone"):
        spectrum.analyse(np.zeros(4096), 9, 64)


# device noise

def test_added_white_noise_matches_real_noise(noisy):
    record, sigma = noisy
    clean = sine(LONG, LONG_BIN, 0.5)
    full_scale = 0.8
    density = sigma * full_scale * math.sqrt(2 / FS)
    added = spectrum.device_noise([1e3, 1e9], [density, density], FS, LONG, full_scale, LONG // (2 * LONG_OSR))
    assert added[3] == pytest.approx(sigma ** 2 * 2 / LONG, rel=1e-9)
    assert added[2] == 0 and added[LONG // 8 + 1] == 0
    real = spectrum.analyse(record, LONG_BIN, LONG_OSR)
    computed = spectrum.analyse(clean, LONG_BIN, LONG_OSR, added)
    assert computed["sndr_db"] == pytest.approx(real["sndr_db"], abs=0.2)


def test_added_noise_on_a_4096_point_record_by_hand():
    points, k = 4096, 9
    record = sine(points, k, 0.5) + sine(points, 27, 0.5e-3)
    full_scale, density = 0.8, 100e-9
    added = spectrum.device_noise([1e4, 1e7], [density, density], FS, points, full_scale, 32)
    figures = spectrum.analyse(record, k, 64, added)
    # 27 summed bins of 31.25 kHz, in units of full scale
    noise = density ** 2 * 27 * 31250 / full_scale ** 2
    distortion = 0.125 * 1e-6
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.125 / (noise + distortion)), abs=1e-3)
    assert figures["snr_db"] == pytest.approx(10 * math.log10(0.125 / noise), abs=1e-3)


def test_added_noise_follows_a_sloped_density():
    points = 4096
    frequencies = np.array([1e4, 1e7])
    density = np.sqrt(np.array([1e-14, 1e-14 + 1e-21 * (1e7 - 1e4)]))
    added = spectrum.device_noise(frequencies, density, FS, points, 1.0, 32)
    for bin in (3, 20, 32):
        f = bin * FS / points
        assert added[bin] == pytest.approx((1e-14 + 1e-21 * (f - 1e4)) * FS / points, rel=1e-9)


@pytest.mark.parametrize("frequencies, density, words", [
    ([2e5, 1e7], [1e-8, 1e-8], "not bins 3 to 32"),
    ([1e4, 9e5], [1e-8, 1e-8], "not bins 3 to 32"),
    ([1e4, 1e7], [1e-8, -1e-8], "rising frequencies"),
    ([1e7, 1e4], [1e-8, 1e-8], "rising frequencies"),
    ([1e4, 1e7], [1e-8, math.nan], "rising frequencies"),
    ([1e4], [1e-8], "rising frequencies"),
])
def test_bad_noise_density_fails(frequencies, density, words):
    with pytest.raises(SpectrumError, match=words):
        spectrum.device_noise(frequencies, density, FS, 4096, 0.8, 32)


def test_added_noise_of_the_wrong_length_fails():
    with pytest.raises(SpectrumError, match="one power"):
        spectrum.analyse(sine(4096, 9, 0.5), 9, 64, np.zeros(100))


# bitstream files

def test_bitstream_file_is_read(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0\n1\n")
    assert list(spectrum.read_bitstream(path)) == [1, -1, -1, 1]


@pytest.mark.parametrize("text, words", [
    ("", "no bits"),
    ("\n\n", "no bits"),
    ("1\n0\n2\n", "line 3"),
    ("1\n0 1\n", "line 2"),
    ("1\n\n0\n", "line 2"),
    ("1\n0.5\n", "line 2"),
    ("-1\n1\n", "line 1"),
    ("bits\n1\n", "line 1"),
])
def test_garbled_bitstream_fails(tmp_path, text, words):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(SpectrumError, match=words):
        spectrum.read_bitstream(path)


def test_missing_or_binary_bitstream_fails(tmp_path):
    with pytest.raises(SpectrumError, match="cannot be read"):
        spectrum.read_bitstream(tmp_path / "none.txt")
    path = tmp_path / "bits.bin"
    path.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(SpectrumError):
        spectrum.read_bitstream(path)


def test_command_line(tmp_path, capsys):
    bits = mod2.modulate(mod2.tone(4096 + 128, 9, 4096, -6))
    path = tmp_path / "bits.txt"
    np.savetxt(path, bits, fmt="%d")
    assert spectrum.main([str(path), "--fin", "281250", "--fs", "128e6", "--osr", "64", "--points", "4096"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["sndr_db"]) > 60
    assert spectrum.main([str(path), "--fin", "280000", "--fs", "128e6", "--osr", "64", "--points", "4096"]) == 1
    assert spectrum.main([str(path), "--fin", "281250", "--fs", "128e6", "--osr", "64", "--points", "5000"]) == 1
    assert "not coherent" in capsys.readouterr().err


# the ideal modulator against the linear model

def test_mod2_noise_transfer_is_second_order():
    # with a linear quantiser the output is u/z + (1 - 1/z)^2 e
    points = 64
    rng = np.random.default_rng(7)
    u = rng.uniform(-0.3, 0.3, points)
    error = rng.uniform(-1, 1, points)
    first = second = 0.0
    output = np.empty(points)
    for n in range(points):
        output[n] = second + error[n]
        first += u[n] - output[n]
        second += first - output[n]
    expected = np.zeros(points)
    expected[1:] += u[:-1]
    expected += error
    expected[1:] -= 2 * error[:-1]
    expected[2:] += error[:-2]
    assert np.allclose(output, expected)


def test_mod2_bitstream_lies_near_its_linear_prediction():
    points, k, dbfs = 16384, 37, -20
    prediction = 10 * math.log10(0.5 * 10 ** (dbfs / 10) / mod2.predicted_noise(points, k, 64))
    figures = []
    for phase in (0.0, 1.0, 2.0, 3.0):
        bits = mod2.modulate(mod2.tone(points + 128, k, points, dbfs, phase))
        figures.append(spectrum.analyse(2.0 * bits[-points:] - 1, k, 64)["sndr_db"])
    assert np.mean(figures) == pytest.approx(prediction, abs=1.0)


def test_mod2_refuses_full_scale():
    with pytest.raises(ValueError, match="full scale"):
        mod2.modulate(np.array([0.0, 1.0]))


def test_mod2_bitstream_mean_is_its_input():
    for level in (0.1, -0.37):
        bits = mod2.modulate(np.full(20000, level))
        assert np.mean(2.0 * bits - 1) == pytest.approx(level, abs=1e-3)


def test_mean_is_removed():
    assert np.all(spectrum.power_spectrum(np.full(4096, 0.3)) < 1e-25)
