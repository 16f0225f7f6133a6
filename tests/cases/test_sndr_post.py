"""The sndr post script on files written by the stand-alone CIC deck, against hand values."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import cicdeck
from benches import ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "sosdm" / "benches"))
import mod2  # noqa: E402
import sndr  # noqa: E402
import spectrum  # noqa: E402

POST = ROOT / "sosdm" / "benches" / "sndr.py"
FS = 128e6
SETTLE, POINTS, BIN = 128, 4096, 9
FIN = BIN * FS / POINTS
VDD = 1.2
RLOAD = 12e3
RNOISE = 560e3
DBFS = -8
FIGURES = {"sndr_db", "snr_db", "thd_db", "bitstream_sndr_db", "signal_dbfs", "inoise_uv", "fs_mhz", "osr", "ianalog_ua"}
DENSITY = "9.63462352e-08"

# a DC of 0.1 of full scale puts 45 % zeros in the bitstream, so the supply
# current tells the bit's polarity
LEVEL = 0.1


@pytest.fixture(scope="module")
def stimulus_bits():
    u = LEVEL + mod2.tone(SETTLE + POINTS, BIN, POINTS, DBFS)
    return mod2.modulate(u)


@pytest.fixture(scope="module")
def run(tmp_path_factory, stimulus_bits):
    folder = tmp_path_factory.mktemp("sndr")
    stimulus = folder / "stimulus.src"
    mod2.write_source(stimulus, stimulus_bits, 1 / FS, 1e-9)
    return cicdeck.run_deck(folder / "run", cicdeck.build_library(), stimulus)


def post(folder, *arguments, vdd=str(VDD), dbfs=DBFS):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run(
        [sys.executable, str(POST), "--fin", str(FIN), "--dbfs", str(dbfs), *arguments],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=300,
    )
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stderr


def hand_sndr(bits, full_scale, dbfs=DBFS):
    """The record's own noise and distortion plus 4 k T R over the 27 summed bins, which alone give
    an SNR of (A^2/2)/(4 k T R B) for the input amplitude A in volts."""
    record = 2.0 * np.asarray(bits[SETTLE:SETTLE + POINTS], dtype=float) - 1
    power = spectrum.power_spectrum(record)
    signal = power[BIN - 1:BIN + 2].sum()
    summed = [n for n in range(3, 33) if n not in (BIN - 1, BIN, BIN + 1)]
    assert len(summed) == 27
    amplitude = full_scale * 10 ** (dbfs / 20)
    device = 4 * 1.380649e-23 * 300.15 * RNOISE * 27 * FS / POINTS
    return 10 * math.log10(signal / (power[summed].sum() + signal * device / (amplitude ** 2 / 2)))


def test_figures_of_the_deck(run, stimulus_bits):
    code, figures, errors = post(run)
    assert code == 0, errors
    assert set(figures) == FIGURES
    assert figures["fs_mhz"] == pytest.approx(128, abs=1e-6)
    assert figures["osr"] == 64
    assert figures["inoise_uv"] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * RNOISE * 27 * FS / POINTS) * 1e6,
                                                 rel=1e-4)
    assert figures["sndr_db"] == pytest.approx(hand_sndr(stimulus_bits, 0.8), abs=0.01)
    zeros = POINTS - int(np.sum(stimulus_bits[SETTLE:SETTLE + POINTS]))
    assert zeros / POINTS == pytest.approx((1 - LEVEL) / 2, abs=0.01)
    assert figures["ianalog_ua"] == pytest.approx(VDD / RLOAD * zeros / POINTS * 1e6, rel=1e-3)


def test_full_scale_follows_the_supply(run, stimulus_bits):
    code, figures, errors = post(run, vdd="1.08")
    assert code == 0, errors
    assert figures["sndr_db"] == pytest.approx(hand_sndr(stimulus_bits, 0.72), abs=0.01)
    assert figures["bitstream_sndr_db"] == post(run)[1]["bitstream_sndr_db"]


def test_analysed_bits_are_the_record(run, stimulus_bits):
    assert post(run)[0] == 0
    analysed = np.loadtxt(run / "bitstream.txt", dtype=int)
    assert np.array_equal(analysed, stimulus_bits[SETTLE:SETTLE + POINTS])


def level_from_stimulus(bits):
    record = 2.0 * np.asarray(bits[SETTLE:SETTLE + POINTS], dtype=float) - 1
    return spectrum.analyse(record, BIN, 64)["signal_dbfs"]


def test_tone_level_is_checked(run, stimulus_bits):
    level = level_from_stimulus(stimulus_bits)
    assert abs(level - DBFS) < 0.05
    assert post(run, dbfs=round(level - 0.49, 3))[0] == 0
    assert post(run, dbfs=round(level + 0.49, 3))[0] == 0
    for applied in (round(level - 0.51, 3), round(level + 0.51, 3), -6):
        code, figures, errors = post(run, dbfs=applied)
        assert code != 0 and figures == {}
        assert "not within 0.5 dB" in errors


# a loop whose gain is 0.4 dB high shows 0.4 dB more of the same input noise
def test_noise_is_referred_through_the_measured_gain(run, stimulus_bits):
    applied = round(level_from_stimulus(stimulus_bits) - 0.4, 3)
    code, figures, errors = post(run, dbfs=applied)
    assert code == 0, errors
    assert figures["sndr_db"] == pytest.approx(hand_sndr(stimulus_bits, 0.8, applied), abs=0.01)
    assert figures["sndr_db"] < post(run)[1]["sndr_db"] - 0.1


def test_shorter_record_of_the_same_run(run):
    code, figures, errors = post(run, "--points", "2048", "--settle", "128")
    assert code != 0 and "not coherent" in errors


# damaged copies of the run

def damaged(run, tmp_path, name, change):
    """A copy of the run folder with one file changed; the others are links."""
    folder = tmp_path / "damaged"
    folder.mkdir()
    for path in run.iterdir():
        if path.name != name:
            (folder / path.name).symlink_to(path)
    if change is not None:
        (folder / name).write_text(change((run / name).read_text()))
    return folder


def identifier(text, wire):
    return re.search(rf"^\$var wire 1 (\S+) {wire} \$end$", text, re.MULTILINE)[1]


def first_change(text, wire, value):
    """Replace the value of the first change of `wire` after the dump's start with `value`,
    or with its opposite when `value` is None."""
    code = identifier(text, wire)
    body = text.index("$end", text.index("$dumpvars"))
    match = re.compile(rf"^[01xz]{re.escape(code)}$", re.MULTILINE).search(text, body)
    if value is None:
        value = "1" if match[0][0] == "0" else "0"
    return text[:match.start()] + value + code + text[match.end():]


def clock_edge_stamps(text):
    """The time stamps, as written, of clk_d's rising edges."""
    code = identifier(text, "clk_d")
    stamps, stamp = [], "#0"
    for line in text.split("\n"):
        if line.startswith("#"):
            stamp = line
        elif line == "1" + code:
            stamps.append(stamp)
    return stamps


def insert_after(text, stamp, change):
    return text.replace(f"\n{stamp}\n", f"\n{stamp}\n{change}\n", 1)


def at_clock_edge(text, edge, wire, value):
    """A change of `wire` at the time stamp of clk_d's rising edge number `edge`."""
    code = identifier(text, wire)
    return insert_after(text, clock_edge_stamps(text)[edge], value + code)


def reset_pulse(text, edge):
    """rst_n_d low for one clock period, from half a period after edge number `edge`."""
    code = identifier(text, "rst_n_d")
    stamps = [int(stamp[1:]) for stamp in clock_edge_stamps(text)]
    low = (stamps[edge] + stamps[edge + 1]) // 2
    high = (stamps[edge + 1] + stamps[edge + 2]) // 2
    later = re.compile(r"^#(\d+)$", re.MULTILINE)
    for time, value in ((low, "0"), (high, "1")):
        match = next(match for match in later.finditer(text) if int(match[1]) > time)
        text = text[:match.start()] + f"#{time}\n{value}{code}\n" + text[match.start():]
    return text


def lines_up_to(text, time):
    kept = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0].isdigit() and float(words[0]) > time:
            break
        kept.append(line)
    return "\n".join(kept) + "\n"


CASES = {
    "no vcd": ("sndr.vcd", None, "cannot be read"),
    "no supply": ("supply.txt", None, "cannot be read"),
    "no noise": ("noise.txt", None, "cannot be read"),
    "cut vcd": ("sndr.vcd", lambda text: text[: len(text) // 2] + "\n", "fewer than"),
    "vcd cut in a line": ("sndr.vcd", lambda text: text[: len(text) // 2], "cut off"),
    "word bit x": ("sndr.vcd", lambda text: first_change(text, "cic5", "x"), "not 0 or 1"),
    "dout x": ("sndr.vcd", lambda text: first_change(text, "dout_d", "x"), "dout_d is 'x'"),
    "supply header": ("supply.txt", lambda text: text.replace("idd", "i(vdda)", 1), "header"),
    "supply garbled": ("supply.txt", lambda text: text.replace("\n", "\n 2e-9 oops\n", 1), "line 2"),
    "supply short": ("supply.txt", lambda text: lines_up_to(text, 20e-6), "not the record"),
    "supply reversed": ("supply.txt", lambda text: re.sub(r"(?m)^( \S+\s+)(\d)", r"\1-\2", text), "no current"),
    "noise header": ("noise.txt", lambda text: text.replace("inoise_spectrum", "onoise_spectrum"), "header"),
    "noise nan": ("noise.txt", lambda text: text.replace("9.63462352e-08", "nan", 1), "finite"),
    "noise band": ("noise.txt", lambda text: lines_up_to(text, 5e5), "not bins 3 to 32"),
    "noise zero": ("noise.txt", lambda text: text.replace(DENSITY, "0.0"), "under 1 uV"),
    "noise one zero": ("noise.txt", lambda text: text.replace(DENSITY, "0.0", 30), "zero somewhere"),
    "noise squared": ("noise.txt", lambda text: text.replace(DENSITY, "9.28259e-15"), "under 1 uV"),
    "dout at a clock edge": ("sndr.vcd", lambda text: at_clock_edge(text, 1000, "dout_d", "1"), "same time as a rising edge"),
    "reset at a clock edge": ("sndr.vcd", lambda text: at_clock_edge(text, 1000, "rst_n_d", "1"), "same time as a rising edge"),
    "reset pulse": ("sndr.vcd", lambda text: reset_pulse(text, 2000), "rst_n_d is not high"),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_damaged_run_fails(run, tmp_path, case):
    name, change, words = CASES[case]
    folder = damaged(run, tmp_path, name, change)
    code, figures, errors = post(folder)
    assert code != 0
    assert figures == {}
    assert words in errors


def test_changed_word_fails(run, tmp_path):
    folder = damaged(run, tmp_path, "sndr.vcd", lambda text: first_change(text, "cic5", None))
    code, figures, errors = post(folder)
    assert code != 0 and figures == {}
    assert "the Python CIC gives" in errors


@pytest.mark.parametrize("arguments, vdd, words", [
    (("--fin", "280000"), str(VDD), "not coherent"),
    (("--points", "8192"), str(VDD), "fewer than"),
    ((), None, "SIGNOFF_VDD is not set"),
    ((), "1.2V", "not a number"),
])
def test_bad_settings_fail(run, arguments, vdd, words):
    code, figures, errors = post(run, *arguments, vdd=vdd)
    assert code != 0 and figures == {}
    assert words in errors


# the pieces

def test_mean_current_by_hand(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" time idd\n 0 0\n 1e-9 1e-3\n 2e-9 1e-3\n 3e-9 0\n")
    assert sndr.mean_current(path, 0, 3e-9) == pytest.approx(2e-3 / 3)
    assert sndr.mean_current(path, 0.5e-9, 1.5e-9) == pytest.approx(0.875e-3)


@pytest.mark.parametrize("spacing", [[64, 64, 63], [63, 64, 64]])
def test_uneven_words_fail(spacing):
    edges = np.arange(300) * 1e-8
    placed = np.cumsum([0] + spacing) + 10
    bits = np.zeros(300, dtype=int)
    assert sndr.decimation(edges, edges[np.arange(4) * 64 + 10], [0] * 4, bits) == 64
    with pytest.raises(sndr.BenchError, match="not one fixed decimation"):
        sndr.decimation(edges, edges[placed], [0] * 4, bits)
