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
# the primitives only; a block of several arrays has no single centroid pair
BUILT = sorted(ROOT / "build" / "gds" / f"{record.stem}.gds" for record in (ROOT / "cells").glob("*.params"))

spec = importlib.util.spec_from_file_location("layout", CHECK)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

ACTIV, GATPOLY, CONT, PSD, SALBLOCK, POLYRES = (1, 0), (5, 0), (6, 0), (14, 0), (28, 0), (128, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
METAL1_LABEL, METAL2_LABEL = (8, 25), (10, 25)

# test cells: unit pitch, gate length and width, row spacing, all in nm
PITCH, LENGTH, WIDTH, ROW_STEP = 1000, 300, 1000, 8000
# MOS units: gate, drain (right), source (left); M and N are A and B mirrored, T is an A
# unit turned 90 degrees, and K, L and J are a pair with sources of their own;
# resistor units: top, bottom
NETS = {"A": ("ga", "da", "s"), "B": ("gb", "db", "s"), "D": ("b", "b", "b"),
        "X": ("ga", "db", "s"), "F": ("gf", "df", "s"), "M": ("ga", "s", "da"), "N": ("gb", "s", "db"),
        "T": ("ga", "da", "s"), "K": ("ga", "da", "sa"), "L": ("gb", "db", "sb"), "J": ("ga", "sa", "da")}
RESISTORS = {"P": ("an", "a1"), "Q": ("an", "a2"), "R": ("bn", "b1"), "S": ("bn", "b2"), "d": ("b", "b")}
LOWER = ["s", "da", "db", "df", "b", "a1", "a2", "b1", "b2", "sa", "sb"]
UPPER = ["ga", "gb", "gf", "b", "an", "bn"]
UNLABELLED = {"gf", "df", "an", "bn"}
SWAP = {"ga": "gb", "gb": "ga", "da": "db", "db": "da", "a1": "b1", "b1": "a1", "a2": "b2", "b2": "a2"}


def lower(row, net):
    return row * ROW_STEP - 500 - 600 * LOWER.index(net)


def upper(row, net):
    return row * ROW_STEP + WIDTH + 900 + 600 * UPPER.index(net)


def build(path, rows, shift=None, longer=None, lift=None, swap=False, reverse=False, ring="closed",
          outside=False, short=False, psd=True):
    """Write a small array like the generators' to `path`.

    Each letter of a row string is a unit (see NETS and RESISTORS). `shift`
    moves whole units right by (row, index) -> nm, `lift` moves them up,
    `longer` draws their gates longer, `swap` exchanges the A and B port labels
    and `reverse` writes every shape in the opposite order. `ring` is closed,
    gap (cut on the right), two (cut on both sides) or none.
    """
    shift = shift or {}
    longer = longer or {}
    lift = lift or {}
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
        y = r * ROW_STEP + lift.get((r, i), 0)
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
        if letter == "T":
            # the same gate box with the diffusion below and above it, the drain strapped down on the right
            rect(ACTIV, x, y - 400, x + length, y + WIDTH + 400)
            rect(GATPOLY, x - 380, y, x + length + 200, y + WIDTH)
            rect(CONT, x - 330, y + 420, x - 170, y + 580)
            strap(gate, upper(r, gate), x - 250, y + 400)
            rect(CONT, xc - 80, y - 300, xc + 80, y - 140)
            strap(source, lower(r, source), xc, y - 100)
            rect(CONT, xc - 80, y + WIDTH + 140, xc + 80, y + WIDTH + 300)
            rect(METAL1, xc - 100, y + WIDTH + 120, x + 650, y + WIDTH + 320)
            strap(drain, lower(r, drain), x + 550, y + WIDTH + 320)
            continue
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


def read(path):
    gds = db.Layout()
    gds.read(str(path))
    return gds


def centroid(path):
    """The centroid distance of a cell in nm, found whatever else fails in it."""
    gds = read(path)
    return layout.distance(layout.centroids(layout.analyse(gds, gds.top_cell()))[2])


def check_here(path):
    """The check's line for a file, run in this process to save the start-up time."""
    lines = layout.check_file(path)
    assert len(lines) == 1, lines
    return lines[0][1]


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


# A moved unit also breaks the pitch, so below the limit only the pitch fails.
@pytest.mark.parametrize("move, far, offset", [(12, True, 6), (10, False, 5), (8, False, 4)])
def test_centroid_limit(tmp_path, move, far, offset):
    # one of the two A units moved by `move` nm shifts the A centroid by half of it
    for unit in [(0, 1), (0, 4)]:
        line = variants(tmp_path, ["DABBAD"], shift={unit: move})
        assert ("(limit 5 nm)" in line) is far
        assert line.endswith(f"is off the row's pitch by {move} nm")
        assert centroid(tmp_path / "cell_False_False.gds") == offset


def test_centroid_offset_in_both_groups(tmp_path):
    # an A unit moved 12 nm right and a B unit 20 nm right leave 4 nm, in either group's favour
    variants(tmp_path, ["DABBAD"], shift={(0, 1): 12, (0, 2): 20})
    assert centroid(tmp_path / "cell_False_False.gds") == 4
    variants(tmp_path, ["DABBAD"], shift={(0, 1): 20, (0, 2): 12})
    assert centroid(tmp_path / "cell_False_False.gds") == 4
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


# orientation
@pytest.mark.parametrize("rows, messages", [
    # the common source s sides with the most matched units, a tie with the first group
    (["DMBBAD"], ["unit at (1.15, 0.5) um holds s on the right of its gate, the other matched units on the left"]),
    (["DNNAANND"], [f"unit at ({x}.15, 0.5) um holds s on the left of its gate, the other matched units on the right"
                    for x in (3, 4)]),
    (["DANNAD"], [f"unit at ({x}.15, 0.5) um holds s on the right of its gate, the other matched units on the left"
                  for x in (2, 3)]),
    # without a common net the unit that differs from the first of its group
    (["DKLLJD"], ["unit at (4.15, 0.5) um is mirrored against the other da/ga/sa units"]),
    # the same gate box with the channel along y
    (["DTBBAD"], ["unit at (1.15, 0.5) um is turned 90 degrees against the other nmos units"]),
])
def test_mirrored_and_turned_units_fail(tmp_path, rows, messages):
    line = check_here(build(tmp_path / "cell.gds", rows))
    assert line == f"test_cell: FAIL, {'; '.join(messages)}"


# pitch and rows
@pytest.mark.parametrize("options, messages", [
    ({"shift": {(0, 0): -500, (0, 5): 500}},
     [f"unit at ({x}, 0.5) um is off the row's pitch by 500 nm" for x in ("-0.35", "5.65")]),
    ({"shift": {(0, 1): 12, (0, 2): 12}},
     [f"unit at ({x}, 0.5) um is off the row's pitch by 12 nm" for x in ("1.162", "2.162")]),
    ({"lift": {(0, 1): 5}}, ["unit at (1.15, 0.505) um is off its row by 5 nm"]),
])
def test_units_off_pitch_or_row_fail(tmp_path, options, messages):
    line = check_here(build(tmp_path / "cell.gds", ["DABBAD"], **options))
    assert line == f"test_cell: FAIL, {'; '.join(messages)}"


def test_wider_gates_differ_only_in_size(tmp_path):
    # two A gates of velta_pair_small drawn 100 nm wider, about their own centre
    gds = read(built("velta_pair_small"))
    top = gds.top_cell()
    result = layout.analyse(gds, top)
    for unit in result.groups["da/ga"][:2]:
        for shape in top.shapes(gds.layer(*ACTIV)).each_overlapping(unit.box):
            shape.polygon = db.Polygon(shape.bbox().enlarged(0, 50))
    gds.write(str(tmp_path / "wider.gds"))
    line = check_here(tmp_path / "wider.gds")
    assert line == "velta_pair_small: FAIL, nmos units differ in size (500x1000, 500x1100 nm)"


def test_resistor_strings(tmp_path):
    # A runs a1, P, an, Q, a2 and B runs b1, R, bn, S, b2, so the inner nets an
    # and bn reach the ports only through the other resistor of their string
    line = variants(tmp_path, ["dPRSQd"])
    assert line == ("test_cell: pass, centroids of a1/a2 and b1/b2 differ by 0 nm, 0 in x and 0 in y,"
                    " 6 units in 1 row, ring closed")
    line = variants(tmp_path, ["dPRSQd"], shift={(0, 1): 12})
    assert line == ("test_cell: FAIL, centroids of a1/a2 and b1/b2 differ by 6 nm, 6 in x and 0 in y (limit 5 nm);"
                    " unit at (1.162, 0.5) um is off the row's pitch by 12 nm")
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


def add_ring(gds, box, psd=True):
    """A tap ring of Activ, Cont and Metal1 just outside `box`, under pSD unless told."""
    top = gds.top_cell()
    band = db.Region(box.enlarged(300, 300)) - db.Region(box)
    top.shapes(gds.layer(*ACTIV)).insert(band)
    top.shapes(gds.layer(*METAL1)).insert(band)
    top.shapes(gds.layer(*CONT)).insert(db.Region(box.enlarged(230, 230)) - db.Region(box.enlarged(70, 70)))
    if psd:
        top.shapes(gds.layer(*PSD)).insert(db.Region(box.enlarged(330, 330)) - db.Region(box.enlarged(-30, -30)))


def test_turned_cells_and_outer_rings_pass(tmp_path):
    # velta_mirror_medium turned 90 degrees in a wrapper is checked along y
    gds = read(built("velta_mirror_medium"))
    mirror = gds.top_cell()
    gds.create_cell("wrapper").insert(db.CellInstArray(mirror.cell_index(), db.Trans(db.Trans.R90)))
    gds.write(str(tmp_path / "turned.gds"))
    assert check_here(tmp_path / "turned.gds") == (
        "wrapper: pass, centroids of da and db differ by 0 nm, 0 in x and 0 in y, 8 units in 1 row, ring closed")

    # a second ptap ring outside the NMOS and the PMOS mirror's own rings
    for name in ("velta_mirror_medium", "velta_mirror_large"):
        gds = read(built(name))
        add_ring(gds, gds.top_cell().bbox().enlarged(1000, 1000))
        gds.write(str(tmp_path / f"{name}.gds"))
        assert check_here(tmp_path / f"{name}.gds").startswith(f"{name}: pass,")


def test_tap_inside_the_ring_fails(tmp_path):
    gds = read(built("velta_mirror_medium"))
    top = gds.top_cell()
    extraction = layout.Extraction(gds, top)
    piece = next(layout.find_ring(extraction).each())
    hole = db.Polygon(list(piece.each_point_hole(0))).bbox()
    tap = db.Box(hole.left + 100, hole.bottom + 100, hole.left + 400, hole.bottom + 400)
    for spec, box in ((ACTIV, tap), (PSD, tap.enlarged(30, 30)), (CONT, tap.enlarged(-70, -70))):
        top.shapes(gds.layer(*spec)).insert(box)
    gds.write(str(tmp_path / "tap.gds"))
    where = f"({layout.um(Fraction(tap.center().x, 1000))}, {layout.um(Fraction(tap.center().y, 1000))}) um"
    line = check_here(tmp_path / "tap.gds")
    assert line == f"velta_mirror_medium: FAIL, tap Activ at {where} lies inside the guard ring"


def test_no_units_fails(tmp_path):
    assert variants(tmp_path, []).endswith("FAIL, no units found (no gate region or resistor body)")


@pytest.mark.parametrize("datatype", [2, 0])
def test_labels_off_the_text_layers_fail(tmp_path, datatype):
    # the port texts moved from 8/25 and 10/25 to the pin or drawing layers
    gds = read(built("velta_pair_small"))
    top = gds.top_cell()
    for number in (8, 10):
        texts = top.shapes(gds.layer(number, 25))
        for shape in texts.each():
            top.shapes(gds.layer(number, datatype)).insert(shape.text)
        texts.clear()
    gds.write(str(tmp_path / "labels.gds"))
    assert check_here(tmp_path / "labels.gds") == (
        "velta_pair_small: FAIL, no port labels on Metal1 or Metal2 text layers 8/25, 10/25")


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
    missing = [path.name for path in BUILT if not path.exists()]
    assert BUILT and not missing, f"not built: {missing}; run make gds first"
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
    cut = subprocess.run([sys.executable, str(FAULTS / "cut_ring.py"), str(target if in_place else source), str(target)],
                         check=True, capture_output=True, text=True, timeout=300)
    assert check_one(target) == f"{name}: FAIL, guard ring has a gap (it is not a closed loop)"

    # at the gap, Cont keeps Cnt.c (0.07 um) of Activ, Via1 the V1.c1 end cap (0.05 um)
    # of Metal1 and a ptap ring's pSD its pSD.c1 enclosure (0.03 um) of Activ
    gap = db.Box.from_s(re.search(r"across (\(.*\))", cut.stdout).group(1))
    gds = read(target)
    top = gds.top_cell()
    near = db.Region(gap.enlarged(0, 200))
    activ, metal1, psd = (db.Region(top.begin_shapes_rec(gds.layer(*spec))) for spec in (ACTIV, METAL1, PSD))
    for spec, wire, x, y in ((CONT, activ, 70, 70), (VIA1, metal1, 0, 50)):
        for cut_shape in db.Region(top.begin_shapes_rec(gds.layer(*spec))).interacting(near).each():
            assert (db.Region(cut_shape.bbox().enlarged(x, y)) - wire).is_empty(), (spec, cut_shape)
    assert ((activ & near).not_outside(psd).sized(30) - psd).is_empty()


# MIM arrays
MIM, VIA4, METAL5, TOPVIA1, TOPVIA2 = (36, 0), (66, 0), (67, 0), (125, 0), (133, 0)
# the Metal5 bottom plate reaches 0.6 um beyond the MIM, a matched unit's tab 1.075 um beside it
PLATE, TAB = 600, 1100
CAP_LINES = {
    "velta_cap_small": "16 units in 4 rows", "velta_cap_medium": "36 units in 6 rows",
    "velta_cap_large": "36 units in 6 rows",
}


def mim_grid(gds):
    """The MIM boxes of a cap cell by (row, column) of the full grid, from 0 at the bottom left."""
    top = gds.top_cell()
    boxes = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(gds.layer(*MIM))).merged().each()]
    lefts, bottoms = sorted({box.left for box in boxes}), sorted({box.bottom for box in boxes})
    return {(bottoms.index(box.bottom), lefts.index(box.left)): box for box in boxes}


def unit_shapes(gds, box):
    """The shapes of one MIM unit: those wholly within its bottom plate and the tab beside it."""
    window = db.Box(box.left - TAB, box.bottom - PLATE, box.right + TAB, box.top + PLATE)
    top = gds.top_cell()
    return [shape for layer in gds.layer_indexes() for shape in top.shapes(layer).each()
            if not shape.is_text() and shape.bbox().inside(window)]


def move_units(gds, places, dx, dy):
    grid = mim_grid(gds)
    for shape in [shape for place in places for shape in unit_shapes(gds, grid[place])]:
        shape.transform(db.Trans(db.Vector(dx, dy)))


def cap_copy(tmp_path, name, edit):
    gds = read(built(name))
    edit(gds)
    path = tmp_path / f"{name}.gds"
    gds.write(str(path))
    return path


def centre_of(box):
    return f"({layout.um(Fraction(box.left + box.right, 2000))}, {layout.um(Fraction(box.bottom + box.top, 2000))}) um"


def test_cap_cells_pass():
    code, lines = run(*(built(name) for name in CAP_LINES))
    assert code == 0
    assert lines == [f"{name}: pass, centroids of ba/ta and bb/tb differ by 0 nm, 0 in x and 0 in y,"
                     f" {units}, ring closed" for name, units in CAP_LINES.items()]


def test_cap_groups_and_dummies():
    # small: D D D D / D B A D / D A B D / D D D D from the top; large 1:3 has 4 A and 12 B units
    for name, counts in (("velta_cap_small", (2, 2, 12)), ("velta_cap_large", (4, 12, 20))):
        gds = read(built(name))
        result = layout.analyse(gds, gds.top_cell())
        groups = [unit.group for unit in result.units]
        assert (groups.count("ba/ta"), groups.count("bb/tb"), groups.count("dummy")) == counts


@pytest.mark.parametrize("place, hole", [((0, 0), "(2.5, 2.5)"), ((0, 2), "(17.3, 2.5)"), ((2, 3), "(24.7, 17.7)")])
def test_cap_ring_without_a_dummy_fails(tmp_path, place, hole):
    def remove(gds):
        for shape in unit_shapes(gds, mim_grid(gds)[place]):
            shape.delete()

    line = check_here(cap_copy(tmp_path, "velta_cap_small", remove))
    assert line == f"velta_cap_small: FAIL, the dummy ring has no unit at {hole} um"


def test_cap_inner_unit_removed_fails(tmp_path):
    def remove(gds):
        for shape in unit_shapes(gds, mim_grid(gds)[2, 2]):
            shape.delete()

    line = check_here(cap_copy(tmp_path, "velta_cap_medium", remove))
    assert line.startswith("velta_cap_medium: FAIL, centroids of ba/ta and bb/tb differ by")
    assert line.endswith("; the grid has no unit at (24.8, 25.2) um")


def test_cap_inner_unit_tied_to_the_ring_fails(tmp_path):
    # A unit (1, 1) of velta_cap_small loses its TopVia2 and tab Via4, and its plates
    # are joined to each other and to the bottom plate of dummy (1, 0)
    def tie(gds):
        top = gds.top_cell()
        grid = mim_grid(gds)
        box, left = grid[1, 1], grid[1, 0]
        for shape in unit_shapes(gds, box):
            if gds.get_info(shape.layer).layer in (TOPVIA2[0], VIA4[0]):
                shape.delete()
        middle = (box.bottom + box.top) // 2
        top.shapes(gds.layer(*TOPVIA1)).insert(db.Box(box.left + 1000, middle - 310, box.left + 1620, middle + 310))
        top.shapes(gds.layer(*METAL5)).insert(db.Box(left.right, middle - 500, box.left, middle + 500))

    # A keeps (17.3, 17.7) alone, B sits at (17.3, 10.1) and (9.9, 17.7) with its
    # centroid at (13.6, 13.9), 3700 and 3800 nm off: sqrt(3700^2 + 3800^2) = 5303.772 nm
    line = check_here(cap_copy(tmp_path, "velta_cap_small", tie))
    assert line == ("velta_cap_small: FAIL, centroids of ba/ta and bb/tb differ by 5303.772 nm, 3700 in x and 3800 in y"
                    " (limit 5 nm); unit at (9.9, 10.1) um inside the dummy ring is a dummy")


def test_cap_border_unit_off_the_ring_fails(tmp_path):
    # dummy (0, 1) loses the Via4 of its stack down to the ring, so both its plates float
    def cut(gds):
        box = mim_grid(gds)[0, 1]
        below = db.Box(box.left, gds.top_cell().bbox().bottom, box.right, box.bottom)
        for shape in list(gds.top_cell().shapes(gds.layer(*VIA4)).each_overlapping(below)):
            shape.delete()

    line = check_here(cap_copy(tmp_path, "velta_cap_small", cut))
    assert line == ("velta_cap_small: FAIL, unit at (9.9, 2.5) um has a terminal that reaches no port;"
                    " unit at (9.9, 2.5) um on the border of the grid is not a dummy")


def test_cap_unit_without_bottom_plate_fails(tmp_path):
    def strip(gds):
        for shape in list(gds.top_cell().shapes(gds.layer(*METAL5)).each_overlapping(mim_grid(gds)[0, 1])):
            shape.delete()

    line = check_here(cap_copy(tmp_path, "velta_cap_small", strip))
    assert line.startswith("velta_cap_small: FAIL, unit at (9.9, 2.5) um has no Metal5 bottom plate under it;")
    assert line.endswith("; unit at (9.9, 2.5) um on the border of the grid is not a dummy")


# the odd column or row at either end of the grid, and a step of 1 nm
@pytest.mark.parametrize("places, dx, dy, message", [
    ([(r, 3) for r in range(4)], 500, 0, "column 3 (at x = 25.2 um) is off the grid's pitch by 500 nm"),
    ([(r, 0) for r in range(4)], -500, 0, "column 0 (at x = 2 um) is off the grid's pitch by 500 nm"),
    ([(0, c) for c in range(4)], 0, -500, "row 0 (at y = 2 um) is off the grid's pitch by 500 nm"),
    ([(3, c) for c in range(4)], 0, 1, "row 3 (at y = 25.301 um) is off the grid's pitch by 1 nm"),
])
def test_cap_unequal_pitch_fails(tmp_path, places, dx, dy, message):
    line = check_here(cap_copy(tmp_path, "velta_cap_small", lambda gds: move_units(gds, places, dx, dy)))
    assert line == f"velta_cap_small: FAIL, {message}"


def test_cap_hand_computed_centroids(tmp_path):
    # velta_cap_large: A unit (1, 2) moved by (40, 20) nm shifts A's four-unit centroid by
    # (10, 5), B unit (1, 1) moved by (24, -36) nm shifts B's twelve-unit one by (2, -3),
    # so they lie (8, 8) nm apart, 8 sqrt(2) = 11.314 nm
    def edit(gds):
        move_units(gds, [(1, 2)], 40, 20)
        move_units(gds, [(1, 1)], 24, -36)

    line = check_here(cap_copy(tmp_path, "velta_cap_large", edit))
    assert line == ("velta_cap_large: FAIL, centroids of ba/ta and bb/tb differ by 11.314 nm, 8 in x and 8 in y"
                    " (limit 5 nm); unit at (17.424, 17.564) um is off its column by 24 nm;"
                    " unit at (29.84, 17.62) um is off its column by 40 nm;"
                    " unit at (17.424, 17.564) um is off its row by 36 nm;"
                    " unit at (29.84, 17.62) um is off its row by 20 nm")


# One of two A or B units of velta_cap_small moved shifts its group's centroid by
# half the move: (6, 8) gives the 3-4-5 triangle on the limit, (6, 9) 5.408 nm.
@pytest.mark.parametrize("place, dx, dy, far", [
    ((1, 1), 6, 8, False), ((1, 1), 6, 9, True), ((2, 1), 0, -10, False), ((2, 1), 0, -12, True),
    ((1, 2), 10, 0, False), ((2, 2), -12, 0, True),
])
def test_cap_centroid_limit(tmp_path, place, dx, dy, far):
    line = check_here(cap_copy(tmp_path, "velta_cap_small", lambda gds: move_units(gds, [place], dx, dy)))
    assert line.startswith("velta_cap_small: FAIL, ")
    assert ("(limit 5 nm)" in line) is far
    assert centroid(tmp_path / "velta_cap_small.gds") == pytest.approx(math.hypot(dx, dy) / 2)
    moved = centre_of(mim_grid(read(built("velta_cap_small")))[place].moved(dx, dy))
    off = [f"is off its column by {abs(dx)} nm"] * bool(dx) + [f"is off its row by {abs(dy)} nm"] * bool(dy)
    assert line.endswith("; ".join(f"unit at {moved} {text}" for text in off))


def test_cap_labels_on_metal2_or_missing(tmp_path):
    # the four plates' port texts are on Metal2 and the ring's on Metal1
    gds = read(built("velta_cap_small"))
    texts = {spec: sorted(shape.text.string for shape in gds.top_cell().shapes(gds.layer(*spec)).each() if shape.is_text())
             for spec in (METAL1_LABEL, METAL2_LABEL, (30, 25))}
    assert texts == {METAL1_LABEL: ["sub"], METAL2_LABEL: ["ba", "bb", "ta", "tb"], (30, 25): []}

    def remove(gds):
        for spec in (METAL1_LABEL, METAL2_LABEL, (30, 25)):
            gds.top_cell().shapes(gds.layer(*spec)).clear()

    assert check_here(cap_copy(tmp_path, "velta_cap_small", remove)) == (
        "velta_cap_small: FAIL, no port labels on Metal1, Metal2 or Metal3 text layers 8/25, 10/25, 30/25")

    def stray(gds):
        gds.top_cell().shapes(gds.layer(30, 25)).insert(db.Text("ta", 10000, 10000))

    assert check_here(cap_copy(tmp_path, "velta_cap_small", stray)) == "velta_cap_small: FAIL, label ta is not on Metal3"


def test_cap_empty_and_truncated_files_fail(tmp_path):
    def clear(gds):
        for layer in gds.layer_indexes():
            gds.top_cell().shapes(layer).clear()

    assert check_here(cap_copy(tmp_path, "velta_cap_small", clear)) == (
        "velta_cap_small: FAIL, no units found (no gate region or resistor body); no guard ring found (no tap Activ with Cont)")
    truncated = tmp_path / "truncated.gds"
    data = built("velta_cap_medium").read_bytes()
    truncated.write_bytes(data[:len(data) // 3])
    assert check_one(truncated).startswith(f"{truncated}: FAIL, cannot read GDS")


# the grid rules alone, on units drawn as boxes of 5 um at a pitch of 7 by 7.6 um
GROUPS = {"D": "dummy", "A": "ba/ta", "B": "bb/tb"}


def grid_problems(rows, moved=None):
    """The grid's problems for rows of letters from the bottom, '.' for an empty place."""
    moved = moved or {}
    result = layout.Analysis(Fraction(1, 1000))
    units = []
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            if letter != ".":
                dx, dy = moved.get((r, c), (0, 0))
                box = db.Box(c * 7000 + dx, r * 7600 + dy, c * 7000 + dx + 5000, r * 7600 + dy + 5000)
                units.append(layout.Unit("mim", db.Polygon(box), [], group=GROUPS[letter]))
    layout.check_grid(result, units)
    return result.problems


RING = ["DDDD", "DABD", "DBAD", "DDDD"]


def test_grid_passes():
    assert grid_problems(RING) == []
    assert grid_problems(["DDDDDD", "DABABD", "DBABAD", "DDDDDD"]) == []


def test_grid_extra_unit_fails():
    # a fifth column holding one dummy leaves holes in it and dummies inside the ring
    assert grid_problems(["DDDD.", "DABDD", "DBAD.", "DDDD."]) == [
        "the dummy ring has no unit at (30.5, 2.5) um",
        "unit at (23.5, 10.1) um inside the dummy ring is a dummy",
        "unit at (23.5, 17.7) um inside the dummy ring is a dummy",
        "the dummy ring has no unit at (30.5, 17.7) um",
        "the dummy ring has no unit at (30.5, 25.3) um",
    ]


def test_grid_hole_and_border_fail():
    assert grid_problems(["DDDD", "DA.D", "DBAD", "DDDD"]) == ["the grid has no unit at (16.5, 10.1) um"]
    assert grid_problems(["DDDD", "AABD", "DBAD", "DDDB"]) == [
        "unit at (2.5, 10.1) um on the border of the grid is not a dummy",
        "unit at (23.5, 25.3) um on the border of the grid is not a dummy",
    ]


@pytest.mark.parametrize("moved, message", [
    ({(0, 1): (12, 0)}, "unit at (9.512, 2.5) um is off its column by 12 nm"),
    ({(3, 1): (12, 0)}, "unit at (9.512, 25.3) um is off its column by 12 nm"),
    ({(1, 0): (0, -7)}, "unit at (2.5, 10.093) um is off its row by 7 nm"),
    ({(1, 3): (0, -7)}, "unit at (23.5, 10.093) um is off its row by 7 nm"),
])
def test_grid_unit_off_its_line_fails(moved, message):
    assert grid_problems(RING, moved) == [message]


@pytest.mark.parametrize("moved, message", [
    # three columns with steps of 7 and 7.5 um, the odd step at either end: the smaller pitch wins
    ({(r, 2): (500, 0) for r in range(4)}, "column 2 (at x = 17 um) is off the grid's pitch by 500 nm"),
    ({(r, 0): (-500, 0) for r in range(4)}, "column 0 (at x = 2 um) is off the grid's pitch by 500 nm"),
])
def test_grid_pitch_tie(moved, message):
    assert grid_problems(["DDD", "DAD", "DBD", "DDD"], moved) == [message]


def test_grid_inner_column_off_pitch_fails():
    # the lattice through most columns is kept, so only the odd one is named
    moved = {(r, 2): (300, 0) for r in range(4)}
    assert grid_problems(["DDDDD", "DABAD", "DBABD", "DDDDD"], moved) == [
        "column 2 (at x = 16.8 um) is off the grid's pitch by 300 nm"]


# the MIM fault steps
def test_move_cap_unit_plants_a_centroid_fault(tmp_path):
    # column 1 of velta_cap_small reads D A B D from the bottom; with rows 1 and 2
    # exchanged both A units sit in row 2 and both B units in row 1, one row pitch
    # (5 + 2.6 um) apart
    target = tmp_path / "moved.gds"
    step = subprocess.run([sys.executable, str(FAULTS / "move_cap_unit.py"), str(built("velta_cap_small")), str(target),
                           "1", "1"], check=True, capture_output=True, text=True, timeout=300)
    assert step.stdout.startswith("move_cap_unit: velta_cap_small column 1: units of rows 1 (ba/ta) and 2 (bb/tb)"
                                  " exchanged,")
    assert check_one(target) == ("velta_cap_small: FAIL, centroids of ba/ta and bb/tb differ by 7600 nm,"
                                 " 0 in x and 7600 in y (limit 5 nm)")


@pytest.mark.parametrize("name, row, column, message", [
    ("velta_cap_small", 0, 1, "velta_cap_small has 4 rows, row 0 has no row below it and one above it"),
    ("velta_cap_small", 1, 0, "velta_cap_small has 4 columns, column 0 has no neighbour on both sides"),
    ("velta_cap_small", 2, 1, "the units at rows 2 and 3 of column 1 are not both matched (bb/tb, dummy)"),
    ("velta_cap_large", 1, 1, "the units at rows 1 and 2 of column 1 both belong to bb/tb,"
                              " so exchanging them would plant nothing"),
])
def test_move_cap_unit_refuses(tmp_path, name, row, column, message):
    target = tmp_path / "moved.gds"
    result = subprocess.run([sys.executable, str(FAULTS / "move_cap_unit.py"), str(built(name)), str(target),
                             str(row), str(column)], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert result.stderr == f"move_cap_unit: {message}\n"
    assert not target.exists()


def test_move_unit_refuses_a_cap_cell(tmp_path):
    target = tmp_path / "moved.gds"
    result = subprocess.run([sys.executable, str(FAULTS / "move_unit.py"), str(built("velta_cap_small")), str(target),
                             "1", "1"], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert result.stderr == ("move_unit: velta_cap_small is a MIM array,"
                             " whose units move_cap_unit.py exchanges within a column\n")


@pytest.mark.parametrize("name", ["velta_cap_medium", "velta_cap_large"])
def test_cut_ring_cuts_a_cap_ring(tmp_path, name):
    target = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, str(FAULTS / "cut_ring.py"), str(built(name)), str(target)],
                   check=True, capture_output=True, timeout=300)
    assert check_one(target) == f"{name}: FAIL, guard ring has a gap (it is not a closed loop)"
