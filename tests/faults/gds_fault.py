"""Shared start of the fault build steps: the layout check's reader and the one top cell."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "check"))
import layout as layout_check  # noqa: E402


def refuse(step, message):
    print(f"{step}: {message}", file=sys.stderr)
    sys.exit(1)


def open_cell(step, source):
    """The layout of `source` and its single top cell, or a refusal."""
    if layout_check.db is None:
        refuse(step, f"klayout.db cannot be imported ({layout_check.IMPORT_ERROR})")
    layout, reason = layout_check.read_gds(source)
    if layout is None:
        refuse(step, f"{source}: {reason}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        refuse(step, f"{source} holds {len(tops)} top cells, one is expected")
    return layout, tops[0]
