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
FIGURES = {"sndr_db", "snr_db", "thd_db", "bitstream_sndr_db", "fs_mhz", "osr", "ianalog_ua"}

# a DC of 0.1 of full scale puts 45 % zeros in the bitstream, so the supply
# current tells the bit's polarity
LEVEL = 0.1


@pytest.fixture(scope="module")
def stimulus_bits():
    u = LEVEL + mod2.tone(SETTLE + POINTS, BIN, POINTS, -8)
    return mod2.modulate(u)


@pytest.fixture(scope="module")
def run(tmp_path_factory, stimulus_bits):
    folder = tmp_path_factory.mktemp("sndr")
    stimulus = folder / "stimulus.src"
    mod2.write_source(stimulus, stimulus_bits, 1 / FS, 1e-9)
    return cicdeck.run_deck(folder / "run", cicdeck.build_library(), stimulus)


def post(folder, *arguments, vdd=str(VDD)):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run(
        [sys.executable, str(POST), "--fin", str(FIN), *arguments],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=300,
    )
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stderr


def hand_sndr(bits, full_scale):
    """Signal over the bitstream's own noise and distortion plus 4 k T R over the 27 summed bins."""
    record = 2.0 * np.asarray(bits[SETTLE:SETTLE + POINTS], dtype=float) - 1
    power = spectrum.power_spectrum(record)
    signal = power[BIN - 1:BIN + 2].sum()
    summed = [n for n in range(3, 33) if n not in (BIN - 1, BIN, BIN + 1)]
    assert len(summed) == 27
    device = 4 * 1.380649e-23 * 300.15 * RNOISE * 27 * FS / POINTS / full_scale ** 2
    return 10 * math.log10(signal / (power[summed].sum() + device))


def test_figures_of_the_deck(run, stimulus_bits):
    code, figures, errors = post(run)
    assert code == 0, errors
    assert set(figures) == FIGURES
    assert figures["fs_mhz"] == pytest.approx(128, abs=1e-6)
    assert figures["osr"] == 64
    assert figures["sndr_db"] == pytest.approx(hand_sndr(stimulus_bits, 0.8), abs=0.01)
    zeros = POINTS - int(np.sum(stimulus_bits[SETTLE:SETTLE + POINTS]))
    assert zeros / POINTS == pytest.approx((1 - LEVEL) / 2, abs=0.01)
    assert figures["ianalog_ua"] == pytest.approx(VDD / RLOAD * zeros / POINTS * 1e6, rel=1e-3)


def test_full_scale_follows_the_supply(run, stimulus_bits):
    code, figures, errors = post(run, vdd="1.08")
    assert code == 0, errors
    assert figures["sndr_db"] == pytest.approx(hand_sndr(stimulus_bits, 0.72), abs=0.01)
    assert figures["bitstream_sndr_db"] == post(run)[1]["bitstream_sndr_db"]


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


def first_change(text, wire, value):
    """Replace the value of the first change of `wire` after the dump's start with `value`."""
    code = re.search(rf"^\$var wire 1 (\S+) {wire} \$end$", text, re.MULTILINE)[1]
    body = text.index("$end", text.index("$dumpvars"))
    match = re.compile(rf"^[01xz]{re.escape(code)}$", re.MULTILINE).search(text, body)
    return text[:match.start()] + value + code + text[match.end():]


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
    def flip(text):
        code = re.search(r"^\$var wire 1 (\S+) cic5 \$end$", text, re.MULTILINE)[1]
        body = text.index("$end", text.index("$dumpvars"))
        match = re.compile(rf"^([01]){re.escape(code)}$", re.MULTILINE).search(text, body)
        return text[:match.start()] + ("1" if match[1] == "0" else "0") + text[match.start() + 1:]

    code, figures, errors = post(damaged(run, tmp_path, "sndr.vcd", flip))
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
