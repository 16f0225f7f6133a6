"""Building the CIC library and running a copy of the stand-alone CIC deck."""

import os
import re
import subprocess

from benches import ROOT

DECK = ROOT / "sosdm" / "benches" / "cic.sp"
STIMULUS = ROOT / "sosdm" / "benches" / "mod2_bitstream.src"
LIBRARY = ROOT / "build" / "cic" / "cic.so"


def build_library():
    result = subprocess.run(["make", "build/cic/cic.so"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert LIBRARY.is_file(), result.stdout + result.stderr
    return LIBRARY


def run_deck(folder, library=LIBRARY, stimulus=STIMULUS):
    """Run a copy of the deck on the given library and d_source file; return the folder it wrote into."""
    folder.mkdir()
    deck = DECK.read_text()
    for name, path in (("$ROOT/build/cic/cic.so", library), ("$ROOT/sosdm/benches/mod2_bitstream.src", stimulus)):
        assert deck.count(name) == 1, f"the deck names {name} {deck.count(name)} times, not once"
        deck = deck.replace(name, str(path))
    (folder / "cic.sp").write_text(deck.replace("$ROOT", str(ROOT)))

    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(
        ["ngspice", "-b", "cic.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=600,
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, log
    assert not re.search(r"^\s*(Error|Warning)", log, re.MULTILINE), log
    return folder
