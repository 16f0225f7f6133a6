"""Deck rewriting, log reading and judging of sosdm/crossings.py, without ngspice."""

import sys
import tomllib

import pytest

from benches import ROOT

sys.path.insert(0, str(ROOT / "sosdm"))
import crossings  # noqa: E402
from crossings import RunFailure  # noqa: E402

DECK = """VELTA test bench: one leg
* standalone models and cells
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.LIB $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../build/spice/velta_bias.spice
  .inc ../../build/spice/velta_cmref.spice
.param vdiode = 0.5
Vsupply vdd 0 {vdd}
Xbias vdd 0 velta_bias
.control
op
print i(vsupply)
.endc
.end"""

NETLISTS = ["/x/velta_bias.spice", "/x/velta_cmref.spice"]


# cases


def test_cases_table():
    assert crossings.CASES["slow_cold"] == ("ss", 1.08, -40, "wcs", "wcs")
    assert crossings.CASES["fast_hot"] == ("ff", 1.08, 125, "bcs", "bcs")
    assert crossings.CASES["slow_bcs"] == ("ss", 1.08, 125, "bcs", "bcs")
    assert crossings.CASES["fast_wcs"] == ("ff", 1.32, -40, "wcs", "wcs")
    assert crossings.CROSSINGS == ("slow_cold", "fast_hot", "slow_bcs", "fast_wcs")

    # the spec corners follow the locked corners
    with open(ROOT / "signoff" / "sosdm.limits.toml", "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    for corner in corners:
        passives = (corner.get("res", "typ"), corner.get("cap", "typ"))
        assert crossings.CASES[corner["name"]] == (corner["process"], corner["vdd"], corner["temp"], *passives)


# decks


def test_deck_drops_standalone_lines_and_adds_header():
    deck = crossings.deck_for(DECK, "fast_hot", NETLISTS, "/pdk")
    lines = deck.split("\n")
    assert lines[0] == "VELTA test bench: one leg"

    header = crossings.header("fast_hot", NETLISTS, "/pdk")
    assert lines[1:1 + len(header)] == header
    models = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    for line in (f".lib {models}/cornerMOSlv.lib mos_ff", f".lib {models}/cornerMOShv.lib mos_ff",
                 f".lib {models}/cornerRES.lib res_bcs", f".lib {models}/cornerCAP.lib cap_bcs",
                 f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_ff",
                 f".include {models}/sg13g2_bondpad.lib", ".option seed=1", ".temp 125", ".param vdd=1.08",
                 '.include "/x/velta_bias.spice"', '.include "/x/velta_cmref.spice"'):
        assert line in header

    kept = [line for line in DECK.split("\n")[1:] if not line.lstrip().lower().startswith((".lib", ".inc"))]
    assert lines[1 + len(header):] == kept
    assert "$PDK_ROOT" not in deck and "build/spice" not in deck


def test_deck_takes_spice_options():
    assert ".option seed=1 reltol=1e-4" in crossings.header("typical", [], "/pdk", "reltol=1e-4")


def test_settings_need_the_kit(tmp_path):
    (tmp_path / "limits.toml").write_text('kit = "nokit"\n')
    (tmp_path / "top.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(RunFailure, match="nokit"):
        crossings.read_settings("top.toml", tmp_path)


# logs

GOOD_LOG = """Circuit: velta test bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ota1_ua = 2.172407e+00
edge                =  1.041274e+00
final = 1.2e-06 from= 1.8e-05 to= 2e-05
ota1_ua = 2.172407e+00
"""


def test_good_log():
    figures = crossings.read_figures(GOOD_LOG)
    assert figures == {"ota1_ua": [2.172407, 2.172407], "edge": [1.041274], "final": [1.2e-06]}


@pytest.mark.parametrize("log, reason", [
    (GOOD_LOG + "supply_ua = 2.0e+0x1\n", "not a number"),
    (GOOD_LOG + "Error: no such vector i(vota3)\n", "Error"),
    ("", "no line"),
])
def test_bad_logs(log, reason):
    with pytest.raises(RunFailure, match=reason):
        crossings.read_figures(log)


def test_figure_printed_twice_with_different_values():
    figures = crossings.read_figures("ota1_ua = 2.17\nota1_ua = 2.18\n")
    assert crossings.judge({"figure": "bias.ota1_ua", "min": 2}, figures)[0] == "failure"


# judging


@pytest.mark.parametrize("value, status", [(1.9999, "miss"), (2.0, "pass"), (3.0, "pass"), (3.0001, "miss")])
def test_judge_limits(value, status):
    row = {"name": "leg", "figure": "bias.ota1_ua", "min": 2.0, "max": 3.0}
    assert crossings.judge(row, {"ota1_ua": [value]})[0] == status


def test_judge_missing_figure():
    status, why = crossings.judge({"figure": "bias.ota1_ua", "max": 3}, {"ota2_ua": [2.5]})
    assert status == "failure" and "not printed" in why


def test_rows_apply():
    assert not crossings.applies({"samples": 40}, "slow_cold")
    assert not crossings.applies({"corners": ["typical"]}, "slow_cold")
    assert crossings.applies({"corners": ["typical"]}, "typical")
    assert not crossings.applies({"corners": ["typical"]}, "slow")
    assert crossings.applies({}, "fast")
