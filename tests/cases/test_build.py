"""The Magic build script fails on a record that its generator refuses."""

import os
import subprocess

from benches import PDK_ROOT, ROOT

MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def build(folder, record_text):
    record = folder / "velta_res_bad.params"
    record.write_text(record_text)
    gds = folder / "velta_res_bad.gds"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "lib" / "build.tcl"), str(record), str(gds)],
        cwd=folder, capture_output=True, text=True, timeout=300, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)),
    )
    return result, gds


def test_good_record_builds(tmp_path):
    result, gds = build(tmp_path, "family res\nw 0.5\nl 4\nunits 4\nratio 1:1\n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.stat().st_size > 0


# six units at 1:1 give three A and three B, which no symmetric row holds
def test_refused_record_fails(tmp_path):
    result, gds = build(tmp_path, "family res\nw 0.5\nl 4\nunits 6\nratio 1:1\n")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "both odd" in result.stderr
    assert not gds.exists()
