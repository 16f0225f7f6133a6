"""Hand checks of the pair bench with known threshold shifts on the schematic cells."""

import re

import pytest

from benches import SIZES, clean_run, failed_run, run_deck, schematics as family_schematics

FINGERS = {"small": 2, "medium": 4, "large": 8}
NAMES = [f"offset_{size}_mv" for size in SIZES]


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    return family_schematics(tmp_path_factory.mktemp("netlists"), "pair")


def shift_gates(text, devices, shift):
    """Put a source of `shift` volts in series with the gate of each named device.

    The positive end sits on the cell's gate net, so the finger sees `shift`
    less gate drive, which at DC is a threshold raised by `shift`.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in devices:
            gate = words[2]
            words[2] = f"{gate}_{words[0]}"
            lines.append(" ".join(words))
            lines.append(f"Vshift_{words[0]} {gate} {words[2]} {shift}")
        else:
            lines.append(line)
    assert len(lines) == len(text.splitlines()) + len(devices), "a device to shift is missing"
    return "\n".join(lines) + "\n"


def test_schematic_pairs_read_zero(tmp_path, schematics):
    figures = clean_run(tmp_path / "bench", "pair", "".join(schematics.values()), NAMES)
    for value in figures.values():
        assert abs(value) < 1e-6


# One finger of N per side gets a threshold step dV, so that side balances dV/N
# later (small signal). A weaker A side needs more gate, so +dV/N, and -dV/N on B.
# With dV = 1 mV: small 0.5 mV, medium 0.25 mV, large 0.125 mV.
@pytest.mark.parametrize("side, fingers, sign", [
    ("A", {"small": "XMA1", "medium": "XMA2", "large": "XMA5"}, +1),
    ("B", {"small": "XMB1", "medium": "XMB3", "large": "XMB8"}, -1),
])
def test_one_finger_shift_reads_shift_over_fingers(tmp_path, schematics, side, fingers, sign):
    shift = 1e-3
    cells = "".join(shift_gates(schematics[size], {fingers[size]}, shift) for size in SIZES)
    figures = clean_run(tmp_path / "bench", "pair", cells, NAMES)
    for size in SIZES:
        expected_mv = sign * 1000 * shift / FINGERS[size]
        assert figures[f"offset_{size}_mv"] == pytest.approx(expected_mv, rel=0.05), size


# A step on every finger of one side is an exact offset of that size at any
# level, so tens of mV must read back to well under 1 uV.
def test_whole_side_shift_reads_exactly(tmp_path, schematics):
    steps = {"small": ("A", 30e-3), "medium": ("B", 20e-3), "large": ("A", 10e-3)}
    cells = ""
    for size, (side, shift) in steps.items():
        devices = {f"XM{side}{i}" for i in range(1, FINGERS[size] + 1)}
        cells += shift_gates(schematics[size], devices, shift)
    figures = clean_run(tmp_path / "bench", "pair", cells, NAMES)
    for size, (side, shift) in steps.items():
        expected_mv = (1 if side == "A" else -1) * 1000 * shift
        assert abs(figures[f"offset_{size}_mv"] - expected_mv) < 1e-4, size


def test_missing_cell_prints_no_figure(tmp_path, schematics):
    failed_run(tmp_path / "bench", "pair", schematics["small"] + schematics["large"])


# Side A's drains cut off from da: the currents no longer respond to the input,
# so the small pair must leave its figure out while the others still print.
def test_dead_pair_prints_no_figure(tmp_path, schematics):
    dead = re.sub(r"^(XMA\d+) da ", r"\1 open_\1 ", schematics["small"], flags=re.MULTILINE)
    assert dead != schematics["small"]
    code, log, figures = run_deck(tmp_path / "bench", "pair", dead + schematics["medium"] + schematics["large"])
    assert "offset_small_mv" not in figures, log
    assert sorted(figures) == ["offset_large_mv", "offset_medium_mv"], log
