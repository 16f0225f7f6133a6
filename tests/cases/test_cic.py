"""The CIC decimator: its RTL through d_cosim against model/cic.py, and the VCD reader."""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

import cicdeck
from benches import ROOT

sys.path.insert(0, str(ROOT / "model"))
import cic  # noqa: E402
import mod2  # noqa: E402
import vcd  # noqa: E402

RTL = ROOT / "sosdm" / "rtl" / "cic.v"
STIMULUS = cicdeck.STIMULUS
FAULT = ROOT / "tests" / "faults" / "cic_short_word.patch"

PERIOD = 7.8125e-9
BIT_DELAY = 1e-9
EDGES = 128 + 4096
FULL = 64 ** 3
BUS = [f"cic{k}" for k in range(18, -1, -1)]
VDD = 1.2
RLOAD = 12e3
RNOISE = 560e3
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


# build and run

@pytest.fixture(scope="module")
def library():
    return cicdeck.build_library()


def run_deck(folder, library, stimulus=STIMULUS):
    return cicdeck.run_deck(folder, library, stimulus)


def counted_bits(folder):
    """Edge times, the indices of edges with rst_n_d high, and the bits those edges saw."""
    waves = vcd.read(folder / "sndr.vcd")
    times, samples = vcd.sample(waves, "clk_d", ["rst_n_d", "dout_d"])
    counted = [index for index, level in enumerate(samples["rst_n_d"]) if level == "1"]
    assert counted == list(range(counted[0], counted[0] + len(counted))), "reset is asserted again"
    bits = []
    for index in counted:
        assert samples["dout_d"][index] in ("0", "1"), f"dout_d is {samples['dout_d'][index]} at edge {index}"
        bits.append(int(samples["dout_d"][index]))
    return times, counted, bits


def source_bits(path):
    """The bits of a d_source file of mod2.write_source, checked against its clock and delay."""
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("*")]
    assert lines[0] == ["0", "0s"], f"{path}: the first change is {lines[0]}, not 0 0s"
    bits = []
    for n, (time, value) in enumerate(lines[1:]):
        assert abs(float(time) - (n * PERIOD + BIT_DELAY)) < 1e-14, f"{path}: bit {n} is set at {time}"
        assert value in ("0s", "1s"), f"{path}: bit {n} is {value}"
        bits.append(int(value[0]))
    return bits


def full_scale_bits():
    """Runs of ones, zeros and alternating bits, then random bits, as long as the deck's record."""
    random = np.random.default_rng(6).integers(0, 2, EDGES - 30 * 64).tolist()
    return [1] * 640 + [0] * 640 + [1, 0] * 320 + random


@pytest.fixture(scope="module")
def mod2_run(tmp_path_factory, library):
    return run_deck(tmp_path_factory.mktemp("cic") / "mod2", library)


# the RTL through d_cosim

def test_fixture_is_what_mod2_writes(tmp_path):
    again = tmp_path / "again.src"
    result = subprocess.run(
        [sys.executable, "model/mod2.py", "--points", "4096", "--settle", "128", "--bin", "9", "--dbfs", "-6",
         "--delay", "1e-9", "--source", str(again)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert again.read_text() == STIMULUS.read_text()
    assert STIMULUS.read_text().startswith("* MOD2 bitstream written by model/mod2.py")
    assert len(source_bits(STIMULUS)) == EDGES


def test_deck_words_match_model(mod2_run):
    times, counted, bits = counted_bits(mod2_run)
    assert len(counted) == EDGES

    # the first edge after reset is edge 1, and it sees bit 0
    assert counted[0] == 1
    assert bits == source_bits(STIMULUS)

    word_times, words = vcd.words(vcd.read(mod2_run / "sndr.vcd"), "cic_valid", BUS)
    assert len(words) == EDGES // 64 == 66
    assert words == cic.decimate(bits)
    assert words[:4] == [21739, 132845, 188086, 180563]

    # each word comes with the 64th edge of its window, before the next edge
    for m, time in enumerate(word_times):
        edge = counted[64 * m + 63]
        after = times[edge + 1] if edge + 1 < len(times) else math.inf
        assert times[edge] < time < after, f"word {m} at {time} s"


def test_deck_full_scale_words(tmp_path, library):
    stimulus = tmp_path / "full_scale.src"
    mod2.write_source(stimulus, full_scale_bits(), PERIOD, BIT_DELAY)
    run = run_deck(tmp_path / "run", library, stimulus)
    _, counted, bits = counted_bits(run)
    assert len(counted) == EDGES
    assert bits == full_scale_bits()

    _, words = vcd.words(vcd.read(run / "sndr.vcd"), "cic_valid", BUS)
    assert words == cic.decimate(bits)
    assert words[3:10] == [FULL] * 7
    assert words[13:20] == [0] * 7
    assert words[23:30] == [FULL // 2] * 7


def test_short_word_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "sosdm" / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "sosdm" / "rtl" / "cic.v")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    build = copy / "build"
    build.mkdir()
    result = subprocess.run(["ngspice", "vlnggen", "../sosdm/rtl/cic.v"], cwd=build, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    assert (build / "cic.so").is_file(), result.stdout + result.stderr

    stimulus = tmp_path / "full_scale.src"
    mod2.write_source(stimulus, full_scale_bits(), PERIOD, BIT_DELAY)
    run = run_deck(tmp_path / "run", build / "cic.so", stimulus)
    _, counted, bits = counted_bits(run)
    assert bits == full_scale_bits()
    _, words = vcd.words(vcd.read(run / "sndr.vcd"), "cic_valid", BUS)
    assert len(words) == EDGES // 64
    assert words != cic.decimate(bits)
    assert words[3:10] == [0] * 7


def test_deck_supply_current(mod2_run):
    with open(mod2_run / "supply.txt") as supply:
        assert supply.readline().split() == ["time", "idd"]
    time, current = np.loadtxt(mod2_run / "supply.txt", skiprows=1, unpack=True)
    start, stop = BIT_DELAY, EDGES * PERIOD + BIT_DELAY
    assert time[0] == 0 and time[-1] >= stop
    assert np.all(np.diff(time) > 0)
    assert current.min() > -1e-12 and current.max() < VDD / RLOAD * (1 + 1e-9)

    # mean over the bits, vdd/Rload while a bit is 0
    inside = (time >= start) & (time <= stop)
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    zeros = 1 - np.mean(source_bits(STIMULUS))
    assert mean == pytest.approx(zeros * VDD / RLOAD, rel=1e-3)


def test_deck_noise(mod2_run):
    with open(mod2_run / "noise.txt") as noise:
        assert noise.readline().split() == ["frequency", "inoise_spectrum"]
    frequency, density = np.loadtxt(mod2_run / "noise.txt", skiprows=1, unpack=True)
    assert frequency[0] == pytest.approx(10e3) and frequency[-1] == pytest.approx(10e6)
    assert len(frequency) >= 3 * 20 + 1
    assert np.all(np.diff(np.log10(frequency)) <= 1 / 20 + 1e-6)
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * KELVIN * RNOISE), rel=1e-6)


# the Python CIC against hand values

def reference(bits):
    """Word m is the cubed boxcar's output at input 64 m + 60, three edges of pipeline behind."""
    boxcar = np.ones(cic.FACTOR, dtype=np.int64)
    response = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    output = np.convolve(np.asarray(bits, dtype=np.int64), response)
    return [int(output[64 * m + 60]) for m in range(len(bits) // 64)]


def test_model_constants():
    assert (cic.ORDER, cic.FACTOR, cic.WIDTH) == (3, 64, 19)
    assert cic.WIDTH == 1 + cic.ORDER * int(math.log2(cic.FACTOR))


def test_model_constant_inputs():
    ones = cic.decimate([1] * 64 * 8)
    assert ones[:3] == [math.comb(63, 3), 214242, FULL - 1]
    assert ones[3:] == [FULL] * 5
    assert cic.decimate([0] * 64 * 8) == [0] * 8
    alternating = cic.decimate([1, 0] * 32 * 8)
    assert alternating[3:] == [FULL // 2] * 5
    assert ones == reference([1] * 64 * 8)
    assert alternating == reference([1, 0] * 32 * 8)


def test_model_impulse():
    words = cic.decimate([1] + [0] * (64 * 5 - 1))
    assert words == [math.comb(62, 2), 2202, 3, 0, 0]
    assert sum(words) == 64 ** 2
    for position in (1, 62, 63, 64, 100):
        bits = [0] * (64 * 6)
        bits[position] = 1
        words = cic.decimate(bits)
        assert sum(words) == 64 ** 2, position
        assert words == reference(bits)


def test_model_word_count():
    for length, count in ((0, 0), (63, 0), (64, 1), (127, 1), (128, 2)):
        assert len(cic.decimate([1] * length)) == count


def test_model_wraps():
    # every integrator passes 2^19 here, the first one after 2^19 ones
    length = (1 << 19) + 64 * 4
    assert math.comb(length, 3) > 1 << 19
    words = cic.decimate([1] * length)
    assert words[3:] == [FULL] * (len(words) - 3)

    bits = np.random.default_rng(19).integers(0, 2, 64 * 300).tolist()
    assert cic.decimate(bits) == reference(bits)


@pytest.mark.parametrize("bit", [2, -1, "1", 0.5, None])
def test_model_refuses_bit(bit):
    with pytest.raises(ValueError, match="bit 64 is"):
        cic.decimate([0] * 64 + [bit])


# the VCD reader

HEADER = """$date today $end
$version hand $end
$timescale 1 ps $end
$var wire 1 ! clk $end
$var wire 1 " d $end
$var wire 1 # valid $end
$var wire 1 $ b1 $end
$var wire 1 % b0 $end
$enddefinitions $end
"""


def write(tmp_path, text, name="hand.vcd"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_vcd_hand_file(tmp_path):
    body = """$dumpvars
x!
0"
0#
0$
0%
$end
#5
1!
#10
0!
1"
#20
1!
#30
0!
1#
1$
1%
#40
1!
0"
#50
0!
0#
#60
1!
1#
0$
#65
0!
"""
    waves = vcd.read(write(tmp_path, HEADER + body))
    assert waves["clk"].times == pytest.approx([0, 5e-12, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12, 65e-12])
    assert waves["d"].values == ["0", "1", "0"]

    # x to 1 at 5 ps is no edge
    times, samples = vcd.sample(waves, "clk", ["d", "valid"])
    assert times == pytest.approx([20e-12, 40e-12, 60e-12])
    assert samples == {"d": ["1", "1", "0"], "valid": ["0", "1", "0"]}

    times, words = vcd.words(waves, "valid", ["b1", "b0"])
    assert times == pytest.approx([30e-12, 60e-12])
    assert words == [3, 1]


@pytest.mark.parametrize("first, second", [("1!", '1"'), ('1"', "1!")])
def test_vcd_sample_before_simultaneous_change(tmp_path, first, second):
    body = f"$dumpvars\n0!\n0\"\n0#\n0$\n0%\n$end\n#10\n{first}\n{second}\n#20\n0!\n0\"\n#30\n1!\n"
    times, samples = vcd.sample(vcd.read(write(tmp_path, HEADER + body)), "clk", ["d"])
    assert times == pytest.approx([10e-12, 30e-12])
    assert samples["d"] == ["0", "0"]


@pytest.mark.parametrize("first, second", [("1#", "1%"), ("1%", "1#")])
def test_vcd_word_after_simultaneous_change(tmp_path, first, second):
    body = f"$dumpvars\n0!\n0\"\n0#\n1$\n0%\n$end\n#10\n{first}\n{second}\n"
    times, words = vcd.words(vcd.read(write(tmp_path, HEADER + body)), "valid", ["b1", "b0"])
    assert times == pytest.approx([10e-12])
    assert words == [3]


def test_vcd_timescale(tmp_path):
    text = HEADER.replace("1 ps", "10 ns") + "#3\n1!\n"
    assert vcd.read(write(tmp_path, text))["clk"].times == pytest.approx([30e-9])
    text = HEADER.replace("$timescale 1 ps $end", "$timescale\n 1fs\n$end") + "#3\n1!\n"
    assert vcd.read(write(tmp_path, text))["clk"].times == pytest.approx([3e-15])


BROKEN = {
    "garbled": (HEADER + "#10\nhello\n", ":11: 'hello'"),
    "unknown identifier": (HEADER + "#10\n1&\n", ":11: '1&'"),
    "vector wire": (HEADER.replace('$var wire 1 " d $end', '$var wire 4 " d $end'), ":5: d is a wire of size 4"),
    "vector change": (HEADER + "#10\nb1010 !\n", ":11: 'b1010'"),
    "real wire": (HEADER.replace('$var wire 1 " d $end', '$var real 1 " d $end'), ":5: d is a real"),
    "timescale": (HEADER.replace("1 ps", "1 ys"), ":3: timescale '1 ys'"),
    "timescale multiplier": (HEADER.replace("1 ps", "3 ps"), ":3: timescale '3 ps'"),
    "no timescale": (HEADER.replace("$timescale 1 ps $end\n", ""), "no $timescale"),
    "no enddefinitions": (HEADER.replace("$enddefinitions $end\n", "") + "#10\n1!\n", ":9: '#10'"),
    "header only": (HEADER.replace("$enddefinitions $end\n", ""), "no $enddefinitions"),
    "truncated var": (HEADER.replace('$var wire 1 " d $end', '$var wire 1 "'),
                      ":5: $var is not closed by $end before the $var of line 6"),
    "truncated last line": (HEADER + "#10\n1", ":11: the last line is cut off"),
    "truncated change": (HEADER + "#10\n1\n", ":11: '1'"),
    "bad time": (HEADER + "#1e3\n", ":10: '#1e3'"),
    "time goes back": (HEADER + "#10\n1!\n#5\n", ":12: time 5 goes back"),
    "identifier twice": (HEADER.replace('" d $end', '! d $end'), ":5: identifier ! is declared twice"),
    "name twice": (HEADER.replace('" d $end', '" clk $end'), ":5: wire clk is declared twice"),
    "open dumpvars": (HEADER + "$dumpvars\n0!\n", "inside a $dump block"),
    "empty": ("", "is empty"),
    "blank": ("\n\n", "is empty"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_vcd_refuses(tmp_path, case):
    text, message = BROKEN[case]
    path = write(tmp_path, text)
    with pytest.raises(ValueError) as error:
        vcd.read(path)
    assert str(error.value).startswith(str(path))
    assert message in str(error.value)


def test_vcd_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        vcd.read(tmp_path / "none.vcd")


def test_vcd_unknown_wire(tmp_path):
    waves = vcd.read(write(tmp_path, HEADER))
    with pytest.raises(ValueError, match="holds no wire clock"):
        vcd.sample(waves, "clock", ["d"])
    with pytest.raises(ValueError, match="holds no wire b2"):
        vcd.words(waves, "valid", ["b2", "b1"])


def test_vcd_word_with_unknown_bit(tmp_path):
    body = "$dumpvars\n0!\n0\"\n0#\nx$\n0%\n$end\n#10\n1#\n"
    with pytest.raises(ValueError, match="b1 of the word are not 0 or 1"):
        vcd.words(vcd.read(write(tmp_path, HEADER + body)), "valid", ["b1", "b0"])
