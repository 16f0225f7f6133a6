"""Joining the pieces of body nets in an extracted netlist."""

import subprocess
import sys

import pytest

from benches import ROOT

SCRIPT = ROOT / "sosdm" / "merge_body.py"

NETLIST = """\
* velta_int1, extracted by Magic
.subckt cell vdda vss a
X0 a a__t1 vss__label1xt2 vss__label1xt3 sg13_lv_nmos w=1u l=1u
X1 a vdda__label0xt4 vdda__label0xt5 vdda__label0xt5 sg13_lv_pmos w=1u l=1u
Rw0 vss vss__label1xt2 0.02
Rw1 vss__label1xt2 vss__label1xt3 4e12
Rw2 vdda vdda__label0xt4 12.5
Rw3 a a__t1 30
Rw4 vss__label1xt3 a__t1 1e6
Cw0 vss__label1xt2 vss__label1xt3 1e-16
Cw1 a vss__label1xt3 2e-15
.ends cell
"""


def run(tmp_path, text, *options):
    source = tmp_path / "in.spice"
    source.write_text(text)
    out = tmp_path / "out.spice"
    args = [sys.executable, str(SCRIPT), str(source), str(out), *options]
    done = subprocess.run(args, capture_output=True, text=True, timeout=60)
    return done, out


def test_pieces_joined_and_shorted_elements_dropped(tmp_path):
    done, out = run(tmp_path, NETLIST, "--net", "vss", "--net", "vdda")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "__label" not in text
    assert "X0 a a__t1 vss vss sg13_lv_nmos w=1u l=1u" in text
    assert "X1 a vdda vdda vdda sg13_lv_pmos w=1u l=1u" in text
    assert "Rw4 vss a__t1 1e6" in text
    assert "Cw1 a vss 2e-15" in text
    for name in ("Rw0", "Rw1", "Rw2", "Cw0"):
        assert f"\n{name} " not in text
    assert "Rw3 a a__t1 30" in text
    assert "3 resistors and 1 capacitors dropped" in done.stdout


def test_other_nets_left_alone(tmp_path):
    done, out = run(tmp_path, NETLIST, "--net", "vss")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "vdda__label0xt4" in text
    assert "Rw2 vdda vdda__label0xt4 12.5" in text
    assert "vss__" not in text


def test_small_resistors_shorted(tmp_path):
    text = """\
.subckt cell vss a b
Rw0 a a__n1 0.999
Rw1 a__n1 a__n2 1.0
Rw2 vss__n3 vss 1m
Rw3 b a__n2 30
Cw0 a a__n1 1e-16
Cw1 a__n2 vss__n3 2e-15
X0 a__n1 b vss__n3 vss__n3 sg13_lv_nmos w=1u l=1u
.ends cell
"""
    done, out = run(tmp_path, text, "--below", "1")
    assert done.returncode == 0, done.stderr
    kept = out.read_text()
    assert "Rw0" not in kept and "Rw2" not in kept and "Cw0" not in kept
    assert "Rw1 a a__n2 1.0" in kept
    assert "Cw1 a__n2 vss 2e-15" in kept
    assert "X0 a b vss vss sg13_lv_nmos w=1u l=1u" in kept
    assert "2 resistors and 1 capacitors dropped" in done.stdout


def test_two_ports_stay_tied(tmp_path):
    text = ".subckt cell vss gnd a\nRtie0 gnd vss 1m\nRw0 a vss__x 0.5\n.ends cell\n"
    done, out = run(tmp_path, text, "--below", "1")
    assert done.returncode == 0, done.stderr
    assert "Rtie0 gnd vss 1m" in out.read_text()


def test_each_subcircuit_on_its_own(tmp_path):
    text = ".subckt one vss a\nRw0 a vss__x 0.5\n.ends one\n.subckt two vss a\nRw0 a vss__x 5\nCw0 a vss__x 1e-15\n.ends two\n"
    done, out = run(tmp_path, text, "--below", "1")
    assert done.returncode == 0, done.stderr
    assert "Rw0 a vss__x 5" in out.read_text()
    assert "Cw0 a vss__x 1e-15" in out.read_text()


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--net", "vss"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", [
    "Rw0 vss vss__a 1\n",
    ".subckt cell vss a\nRw0 vss__a\n.ends\n",
    ".subckt cell vss a\nRw0 vss__a a ohms\n.ends\n",
    ".subckt cell vss a\nX0 a vss__a\n+ vss__b sg13_lv_nmos\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    done, out = run(tmp_path, text, "--net", "vss")
    assert done.returncode != 0
    assert not out.exists()


def test_nothing_asked_fails(tmp_path):
    done, out = run(tmp_path, NETLIST)
    assert done.returncode != 0
    assert not out.exists()
