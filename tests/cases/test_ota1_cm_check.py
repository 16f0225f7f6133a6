import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import ota1_cm_check  # noqa: E402
from kit_cases import DeckError  # noqa: E402

NETLIST = """.subckt velta_ota1_sense da db ga gb s b
.ends velta_ota1_sense
.subckt velta_ota1 vdda vss ibias vmid inp inn outp outn
Xsense vy vdda vcm vmid cmtail vss velta_ota1_sense
Xrs outp vcm outn vcm vss velta_ota1_rs
.ends velta_ota1
"""


def test_cut_moves_only_the_sense_gate():
    text = ota1_cm_check.broken(NETLIST)
    assert "Xsense vy vdda vcmg vmid cmtail vss velta_ota1_sense" in text
    assert "Xrs outp vcm outn vcm vss velta_ota1_rs" in text
    assert "Lbreak vcm vcmg 1meg" in text


def test_copy_is_intact():
    text = ota1_cm_check.broken(NETLIST)
    copy = text[text.index(".subckt velta_ota1_copy"):]
    assert "Xsense vy vdda vcm vmid cmtail vss velta_ota1_sense" in copy
    assert "Lbreak" not in copy
    assert copy.rstrip().endswith(".ends velta_ota1_copy")


def test_no_sense_pair_fails():
    with pytest.raises(DeckError):
        ota1_cm_check.broken(NETLIST.replace("Xsense", "Xother"))


def test_two_sense_pairs_fail():
    doubled = NETLIST.replace("Xrs", "Xsense vy vdda vcm vmid cmtail vss velta_ota1_sense\nXrs")
    with pytest.raises(DeckError):
        ota1_cm_check.broken(doubled)


def test_missing_subcircuit_fails():
    with pytest.raises(DeckError):
        ota1_cm_check.broken(NETLIST.replace(".subckt velta_ota1 ", ".subckt other ").replace(".ends velta_ota1\n", ".ends other\n"))
