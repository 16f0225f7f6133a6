"""Tests of the layout check and of its two fault build steps."""

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "check" / "layout.py"
FAULTS = ROOT / "tests" / "faults"
BUILT = sorted((ROOT / "build" / "gds").glob("*.gds"))

spec = importlib.util.spec_from_file_location("layout", CHECK)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

ACTIV, GATPOLY, CONT, PSD, SALBLOCK, POLYRES = (1, 0), (5, 0), (6, 0), (14, 0), (28, 0), (128, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
METAL1_LABEL, METAL2_LABEL = (8, 25), (10, 25)

# test cells: unit pitch, gate length and width, row spacing, all in nm
PITCH, LENGTH, WIDTH, ROW_STEP = 1000, 300, 1000, 8000
# MOS units: gate, drain, source; resistor units: top, bottom
NETS = {"A": ("ga", "da", "s"), "B": ("gb", "db", "s"), "D": ("b", "b", "b"),
        "X": ("ga", "db", "s"), "F": ("gf", "df", "s")}
RESISTORS = {"P": ("an", "a1"), "Q": ("an", "a2"), "R": ("bn", "b1"), "S": ("bn", "b2"), "d": ("b", "b")}
LOWER = ["s", "da", "db", "df", "b", "a1", "a2", "b1", "b2"]
UPPER = ["ga", "gb", "gf", "b", "an", "bn"]
UNLABELLED = {"gf", "df", "an", "bn"}
SWAP = {"ga": "gb", "gb": "ga", "da": "db", "db": "da", "a1": "b1", "b1": "a1", "a2": "b2", "b2": "a2"}


def lower(row, net):
    return row * ROW_STEP - 500 - 600 * LOWER.index(net)


def upper(row, net):
    return row * ROW_STEP + WIDTH + 900 + 600 * UPPER.index(net)


def build(path, rows, shift=None, longer=None, swap=False, reverse=False, ring="closed",
          outside=False, short=False, psd=True):
    """Write a small array like the generators' to `path`.

    Each letter of a row string is a unit (see NETS and RESISTORS). `shift`
    moves whole units right by (row, index) -> nm, `longer` draws their gates
    longer, `swap` exchanges the A and B port labels and `reverse` writes every
    shape in the opposite order. `ring` is closed, gap (cut on the right), two
    (cut on both sides) or none.
    """
    shift = shift or {}
    longer = longer or {}
    shapes = []

    def rect(layer, x0, y0, x1, y1):
        shapes.append((layer, db.Box(x0, y0, x1, y1)))

    def via(x, y):
        rect(VIA1, x - 90, y - 90, x + 90, y + 90)
        rect(METAL1, x - 100, y - 150, x + 100, y + 150)

    units = [(r, i, letter) for r, row in enumerate(rows) for i, letter in enumerate(row)]
    columns = max((len(row) for row in rows), default=1)
    if outside:
        units.append((0, columns + 2, "D"))

    # units with their straps and vias
    tracks = {}

    def strap(net, track, xc, end):
        rect(METAL1, xc - 100, track, xc + 100, end)
        via(xc, track)
        tracks.setdefault((net, track), []).append(xc)

    for r, i, letter in units:
        x = i * PITCH + shift.get((r, i), 0)
        y = r * ROW_STEP
        length = LENGTH + longer.get((r, i), 0)
        xc = x + length // 2
        if letter in RESISTORS:
            top, bottom = RESISTORS[letter]
            rect(POLYRES, x, y, x + length, y + WIDTH)
            rect(SALBLOCK, x - 200, y - 200, x + length + 200, y + WIDTH + 200)
            rect(GATPOLY, x, y - 400, x + length, y)
            rect(GATPOLY, x, y + WIDTH, x + length, y + WIDTH + 400)
            rect(CONT, xc - 80, y - 330, xc + 80, y - 170)
            rect(CONT, xc - 80, y + WIDTH + 170, xc + 80, y + WIDTH + 330)
            strap(bottom, lower(r, bottom), xc, y - 100)
            strap(top, upper(r, top), xc, y + WIDTH + 100)
            continue
        gate, drain, source = NETS[letter]
        rect(ACTIV, x - 300, y, x + length + 300, y + WIDTH)
        rect(GATPOLY, x, y - 200, x + length, y + WIDTH + 500)
        for net, xs in ((source, x - 160), (drain, x + length + 160)):
            rect(CONT, xs - 80, y + 100, xs + 80, y + 260)
            strap(net, lower(r, net), xs, y + 300)
        rect(CONT, xc - 80, y + WIDTH + 250, xc + 80, y + WIDTH + 410)
        strap(gate, upper(r, gate), xc, y + WIDTH + 200)

    # jumpers left of the array for nets on several tracks
    levels = {}
    for net, track in sorted(tracks):
        levels.setdefault(net, []).append(track)
    jumpers = {}
    for net in sorted(levels):
        if net != "b" and len(levels[net]) > 1:
            jumpers[net] = -1000 - 500 * len(jumpers)
            rect(METAL1, jumpers[net] - 100, min(levels[net]) - 150, jumpers[net] + 100, max(levels[net]) + 150)

    # guard ring
    inner = db.Box(min([-400] + [x - 150 for x in jumpers.values()]) - 800,
                   min(track for _, track in tracks) - 950 if tracks else -1000,
                   (columns - 1) * PITCH + LENGTH + 1000,
                   max(track for _, track in tracks) + 950 if tracks else 2000)
    outer = inner.enlarged(300, 300)
    middle = (inner.bottom + inner.top) // 2
    cuts = db.Region()
    if ring in ("gap", "two"):
        cuts.insert(db.Box(inner.right - 100, middle - 500, outer.right + 100, middle + 500))
    if ring == "two":
        cuts.insert(db.Box(outer.left - 100, middle - 500, inner.left + 100, middle + 500))
    band = db.Region(outer) - db.Region(inner) - cuts
    contacts = db.Region(inner.enlarged(230, 230)) - db.Region(inner.enlarged(70, 70)) - cuts
    implant = db.Region(outer.enlarged(30, 30)) - db.Region(inner.enlarged(-30, -30)) - cuts
    layers = [(ACTIV, band), (METAL1, band), (CONT, contacts)] + ([(PSD, implant)] if psd else [])
    if ring != "none":
        for layer, region in layers:
            shapes += [(layer, polygon) for polygon in region.each()]
        shapes.append((METAL1_LABEL, db.Text("b", (inner.left + inner.right) // 2, inner.bottom - 150)))

    # metal2 tracks and port labels
    labelled = set()
    for net, track in sorted(tracks):
        left, right = -400, max(tracks[net, track]) + 1000
        if net == "b":
            left, right = inner.left - 300, max(right, inner.right + 300)
            via(inner.left - 150, track)
            via(inner.right + 150, track)
        elif net in jumpers:
            left = jumpers[net] - 150
            via(jumpers[net], track)
        rect(METAL2, left, track - 150, right, track + 150)
        if net not in labelled | UNLABELLED | {"b"}:
            labelled.add(net)
            name = SWAP.get(net, net) if swap else net
            shapes.append((METAL2_LABEL, db.Text(name, -300, track)))
    if short:
        rect(METAL2, -400, lower(0, "db") - 150, -250, lower(0, "da") + 150)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("test_cell")
    for layer, shape in reversed(shapes) if reverse else shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(CHECK), *map(str, paths)],
                            capture_output=True, text=True, timeout=300)
    assert "Traceback" not in result.stderr, result.stderr
    return result.returncode, result.stdout.splitlines()


def check_one(path):
    code, lines = run(path)
    assert len(lines) == 1, lines
    assert code == (0 if ": pass," in lines[0] else 1), (code, lines)
    return lines[0]


def offsets(line):
    """The centroid distance and its offsets in x and y that a line reports, in nm."""
    found = re.search(r"differ by ([\d.]+) nm, ([\d.]+) in x and ([\d.]+) in y", line)
    return tuple(float(value) for value in found.groups())


def variants(tmp_path, rows, **options):
    """The check's line for a test cell as drawn, labels exchanged, drawn backwards and both."""
    lines = []
    for swap in (False, True):
        for reverse in (False, True):
            path = tmp_path / f"cell_{swap}_{reverse}.gds"
            lines.append(check_one(build(path, rows, swap=swap, reverse=reverse, **options)))
    assert len(set(lines)) == 1, lines
    return lines[0]


# centroids
def test_balanced_row_passes(tmp_path):
    line = variants(tmp_path, ["DABBAD"])
    assert line == ("test_cell: pass, centroids of da/ga and db/gb differ by 0 nm, 0 in x and 0 in y,"
                    " 6 units in 1 row, ring closed")


@pytest.mark.parametrize("move, verdict, offset", [(12, "FAIL", 6), (10, "pass", 5), (8, "pass", 4)])
def test_centroid_limit(tmp_path, move, verdict, offset):
    # one of the two A units moved by `move` nm shifts the A centroid by half of it
    for unit in [(0, 1), (0, 4)]:
        line = variants(tmp_path, ["DABBAD"], shift={unit: move})
        assert f": {verdict}," in line
        assert offsets(line)[0] == offset


def test_centroid_offset_in_both_groups(tmp_path):
    # an A unit moved 12 nm right and a B unit 20 nm right leave 4 nm, in either group's favour
    assert offsets(variants(tmp_path, ["DABBAD"], shift={(0, 1): 12, (0, 2): 20}))[0] == 4
    assert offsets(variants(tmp_path, ["DABBAD"], shift={(0, 1): 20, (0, 2): 12}))[0] == 4
    line = variants(tmp_path, ["DABBAD"], shift={(0, 1): 40, (0, 2): 12})
    assert "FAIL" in line and offsets(line)[0] == 14


def test_hand_computed_centroids(tmp_path):
    # Rows DAABD (y 0 to 1000) and DBABD (y 8000 to 9000), pitch 1000, gates
    # 300 long, so unit i of row r has its gate centre at (1000 i + 150, 8000 r + 500).
    # A: (1150, 500), (2150, 500), (2150, 8500) -> (5450/3, 9500/3)
    # B: (3150, 500), (1150, 8500), (3150, 8500) -> (7450/3, 17500/3)
    # so the centroids differ by 2000/3 = 666.667 nm in x and 8000/3 = 2666.667 nm in y.
    line = variants(tmp_path, ["DAABD", "DBABD"])
    assert line.startswith("test_cell: FAIL, centroids of da/ga and db/gb differ by")
    apart, x, y = offsets(line)
    assert x == round(float(Fraction(2000, 3)), 3)
    assert y == round(float(Fraction(8000, 3)), 3)
    # straight-line distance (2000/3) sqrt(17) = 2748.737 nm
    assert apart == 2748.737


# The limit is on the straight-line distance, so offsets that each stay under
# 5 nm can still fail together. A 3-4-5 triangle sits exactly on the limit.
@pytest.mark.parametrize("x, y, far", [
    (3, 4, False), (4, 3, False), (4, 4, True), (Fraction(3), Fraction(4001, 1000), True),
    (Fraction(4001, 1000), Fraction(3), True), (5, 0, False), (0, Fraction(5001, 1000), True),
])
def test_limit_is_on_the_distance(x, y, far):
    assert layout.too_far({"x": Fraction(x), "y": Fraction(y)}) is far
    assert layout.distance({"x": Fraction(x), "y": Fraction(y)}) == (
        5 if (x, y) in ((3, 4), (4, 3), (5, 0)) else pytest.approx(math.hypot(x, y)))


# groups
def test_unit_reaching_both_groups_fails(tmp_path):
    # the X unit has the gate of A and the drain of B; the two largest groups are A and B
    for rows in (["DAXBBAD"], ["DABBXAD"], ["DABBXBAD"], ["DBAAXABD"]):
        line = variants(tmp_path, rows)
        assert re.search(r"FAIL, .*unit at \(\d\.\d+, 0\.5\) um reaches both da/ga and db/gb", line)


def test_unit_on_no_port_fails(tmp_path):
    line = variants(tmp_path, ["DABFBAD"])
    assert "FAIL" in line and "unit at (3.15, 0.5) um has a terminal that reaches no port" in line


def test_shorted_ports_fail(tmp_path):
    assert "ports da and db are shorted" in variants(tmp_path, ["DABBAD"], short=True)


def test_one_group_fails(tmp_path):
    assert "1 group of matched units where two are expected" in variants(tmp_path, ["DAAAAD"])


def test_unequal_units_fail(tmp_path):
    line = variants(tmp_path, ["DABBAD"], longer={(0, 2): 5})
    assert "nmos units differ in size (300x1000, 305x1000 nm)" in line


def test_resistor_strings(tmp_path):
    # A runs a1, P, an, Q, a2 and B runs b1, R, bn, S, b2, so the inner nets an
    # and bn reach the ports only through the other resistor of their string
    line = variants(tmp_path, ["dPRSQd"])
    assert line == ("test_cell: pass, centroids of a1/a2 and b1/b2 differ by 0 nm, 0 in x and 0 in y,"
                    " 6 units in 1 row, ring closed")
    line = variants(tmp_path, ["dPRSQd"], shift={(0, 1): 12})
    assert line == "test_cell: FAIL, centroids of a1/a2 and b1/b2 differ by 6 nm, 6 in x and 0 in y (limit 5 nm)"
    assert "no dummy at its right end" in variants(tmp_path, ["dPRSQ"])


# rows
def test_row_without_end_dummy_fails(tmp_path):
    assert "row 0 has no dummy at its right end (unit at (4.15, 0.5) um)" in variants(tmp_path, ["DABBA"])
    assert "row 0 has no dummy at its left end (unit at (0.15, 0.5) um)" in variants(tmp_path, ["ABBAD"])
    line = variants(tmp_path, ["DABBAD", "DBAAB"])
    assert "row 1 has no dummy at its right end" in line and "row 0" not in line


# ring
def test_ring_with_gap_fails(tmp_path):
    assert variants(tmp_path, ["DABBAD"], ring="gap").endswith("FAIL, guard ring has a gap (it is not a closed loop)")


def test_ring_in_two_pieces_fails(tmp_path):
    assert variants(tmp_path, ["DABBAD"], ring="two").endswith("FAIL, guard ring is in 2 pieces")


def test_unit_outside_ring_fails(tmp_path):
    line = variants(tmp_path, ["DABBAD"], outside=True)
    assert line.endswith("FAIL, unit at (8.15, 0.5) um lies outside the guard ring")


def test_ring_without_implant_fails(tmp_path):
    assert "neither ptap (under pSD) nor ntap" in variants(tmp_path, ["DABBAD"], psd=False)


def test_no_ring_fails(tmp_path):
    assert variants(tmp_path, ["DABBAD"], ring="none").endswith("FAIL, no guard ring found (no tap Activ with Cont)")


def test_no_units_fails(tmp_path):
    assert variants(tmp_path, []).endswith("FAIL, no units found (no gate region or resistor body)")


# unreadable input
def test_missing_empty_and_garbled_files_fail(tmp_path):
    missing = tmp_path / "missing.gds"
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    odd = tmp_path / "odd.gds"
    odd.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    good = build(tmp_path / "good.gds", ["DABBAD"]).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good[:len(good) // 2])

    code, lines = run(missing, empty, text, garbled, odd, truncated, tmp_path)
    assert code == 1
    assert lines[:3] == [f"{missing}: FAIL, no such file", f"{empty}: FAIL, empty file",
                         f"{text}: FAIL, not a GDS file"]
    for path, line in zip((garbled, odd, truncated), lines[3:6]):
        assert line.startswith(f"{path}: FAIL, cannot read GDS")
    assert lines[6:] == [f"{tmp_path}: FAIL, not a file"]


def test_one_failing_file_fails_the_run(tmp_path):
    good = build(tmp_path / "good.gds", ["DABBAD"])
    code, lines = run(good, tmp_path / "missing.gds")
    assert code == 1 and len(lines) == 2 and ": pass," in lines[0]


def test_usage_error():
    result = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and "usage" in result.stderr


# built cells
def test_built_cells_pass():
    assert BUILT, "no build/gds/*.gds: run make gds first"
    code, lines = run(*BUILT)
    assert [line.split(":")[0] for line in lines] == [path.stem for path in BUILT]
    assert all(": pass," in line for line in lines), lines
    assert code == 0


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is not built: run make gds first"
    return path


def gate_pitch(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    gates = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV))) & db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    lefts = sorted({polygon.bbox().left for polygon in gates.merged().each()})
    return lefts[1] - lefts[0]


# fault build steps
@pytest.mark.parametrize("name, row, index", [
    ("velta_pair_small", 0, 1), ("velta_pair_large", 1, 4), ("velta_mirror_small", 0, 1), ("velta_mirror_large", 0, 8),
])
def test_move_unit_plants_a_centroid_fault(tmp_path, name, row, index):
    source = built(name)
    assert check_one(source).startswith(f"{name}: pass,")
    target = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, str(FAULTS / "move_unit.py"), str(source), str(target), str(row), str(index)],
                   check=True, capture_output=True, timeout=300)
    line = check_one(target)
    assert re.fullmatch(rf"{name}: FAIL, centroids of \S+ and \S+ differ by [\d.]+ nm, [\d.]+ in x and 0 in y \(limit 5 nm\)", line)
    assert offsets(line)[0] > 5


def test_move_unit_shifts_by_one_pitch(tmp_path):
    # DABBAD with units 1 and 2 exchanged is DBABAD: A sits one pitch right of B
    source = built("velta_pair_small")
    target = tmp_path / "moved.gds"
    shutil.copy(source, target)
    subprocess.run([sys.executable, str(FAULTS / "move_unit.py"), str(target), str(target), "0", "1"],
                   check=True, capture_output=True, timeout=300)
    assert offsets(check_one(target))[0] == gate_pitch(source)


@pytest.mark.parametrize("row, index, message", [
    (0, 2, "units 2 and 3 of row 0 both belong to db/gb, so exchanging them would plant nothing"),
    (0, 5, "row 0 of velta_pair_small has 6 units, unit 5 has no right-hand neighbour"),
    (1, 0, "velta_pair_small has 1 row, no row 1"),
])
def test_move_unit_refuses_to_plant_nothing(tmp_path, row, index, message):
    target = tmp_path / "moved.gds"
    result = subprocess.run([sys.executable, str(FAULTS / "move_unit.py"), str(built("velta_pair_small")),
                             str(target), str(row), str(index)], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert result.stderr == f"move_unit: {message}\n"
    assert not target.exists()


@pytest.mark.parametrize("name, in_place", [
    ("velta_pair_small", False), ("velta_pair_large", False), ("velta_mirror_small", True), ("velta_mirror_large", True),
])
def test_cut_ring_plants_a_gap(tmp_path, name, in_place):
    source = built(name)
    assert check_one(source).startswith(f"{name}: pass,")
    target = tmp_path / f"{name}.gds"
    if in_place:
        shutil.copy(source, target)
    subprocess.run([sys.executable, str(FAULTS / "cut_ring.py"), str(target if in_place else source), str(target)],
                   check=True, capture_output=True, timeout=300)
    assert check_one(target) == f"{name}: FAIL, guard ring has a gap (it is not a closed loop)"
