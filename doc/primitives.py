#!/usr/bin/env python3
"""Write the datasheet of the acceptance cells from a run of signoff/primitives.toml."""

import argparse
import csv
import hashlib
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

NAME = "primitives"
COMMAND = f"signoff run signoff/{NAME}.toml"
VERDICTS = ("PASS", "OPEN", "FAIL")
WORDS = ("met", "missed", "measured", "not measured")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEAD = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
HEADINGS = {"type": "Type", "w": "W (um)", "l": "L (um)", "fingers": "Fingers", "units": "Units", "ratio": "Ratio"}
TITLES = {"pair": "Pairs", "mirror": "Mirrors", "cap": "Capacitors", "res": "Resistors"}
PASSIVES = {"res": "resistors", "cap": "capacitors", "hbt": "bipolars"}
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five"}


class Refusal(Exception):
    pass


def number(value):
    """About three significant digits, in plain decimals from 0.001 up to a million."""
    exponent = int(f"{value:.2e}".split("e")[1])
    if -3 <= exponent < 6:
        return f"{value:.{max(0, 2 - exponent)}f}"
    return f"{value:.2e}"


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def bound(value):
    return f"{value:g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"±{bound(high)}" if low == -high else f"{bound(low)} to {bound(high)}"
    if low is not None:
        return f"≥ {bound(low)}"
    return f"≤ {bound(high)}"


def tool_limit(row):
    """The Limit column as signoff writes it, to tell a table of other limits."""
    bars = (("least", row.get("min")), ("most", row.get("max")))
    return ", ".join(f"at {word} {float(bar):.7g}" for word, bar in bars if bar is not None) or "no limit"


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise Refusal(f"{path}: missing") from None
    except OSError as error:
        raise Refusal(f"{path}: cannot be read ({error.strerror})") from None


def line_of(text, pattern, occurrence=1):
    found = [index for index, line in enumerate(text.splitlines(), 1) if re.match(pattern, line)]
    return found[occurrence - 1] if len(found) >= occurrence else 0


def where_in(path, line):
    return f"{path} line {line}" if line else str(path)


# limits file

def read_limits(path):
    text = read_text(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Refusal(f"{path}: {error}") from None

    def place(name, occurrence=1):
        return where_in(path, line_of(text, rf'\s*name\s*=\s*"{re.escape(name)}"', occurrence))

    def named(table, word):
        """The [[table]] entries, each with a name of its own."""
        entries = data.get(table, [])
        if not entries:
            raise Refusal(f"{path}: no [[{table}]] {'table' if table == 'corner' else 'row'}")
        seen = set()
        for entry in entries:
            name = entry.get("name")
            if not name:
                raise Refusal(f"{path}: a [[{table}]] {'' if table == 'corner' else 'row '}has no name")
            if name in seen:
                raise Refusal(f"{place(name, 2)}: {word} {name} appears twice")
            seen.add(name)
        return entries

    corners = named("corner", "corner")
    for corner in corners:
        name = corner["name"]
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise Refusal(f"{place(name)}: corner {name} has no {key}")
    typical = [corner["name"] for corner in corners
               if corner["process"] == "tt" and all(corner.get(part, "typ") == "typ" for part in PASSIVES)]
    if len(typical) != 1:
        raise Refusal(f"{path}: {len(typical)} corners are typical (process tt, typical passives), and exactly one is needed")

    rows = named("spec", "row")
    for row in rows:
        name = row["name"]
        row["place"] = place(name)
        for key in ("figure", "unit", "cell"):
            if not row.get(key):
                raise Refusal(f"{row['place']}: row {name} has no {key}")
        if row.get("samples"):
            if row.get("statistic") != "sigma" or not row.get("stretch"):
                raise Refusal(f"{row['place']}: row {name} has samples, so it must be a stretch row with statistic = \"sigma\"")
        elif row.get("min") is None and row.get("max") is None:
            raise Refusal(f"{row['place']}: row {name} has neither min nor max, nor samples")
        if row.get("corners") or row.get("at"):
            raise Refusal(f"{row['place']}: row {name} sets corners or at, which the datasheet has no column for")
    return corners, typical[0], rows


def cells_of(rows):
    """{cell: {"value": row, "spread": row}} in the order of the limits file."""
    cells = {}
    for row in rows:
        kind = "spread" if row.get("samples") else "value"
        slots = cells.setdefault(row["cell"], {})
        if kind in slots:
            raise Refusal(f"{row['place']}: cell {row['cell']} already has a {kind} row, {slots[kind]['name']}")
        slots[kind] = row
    for cell, slots in cells.items():
        for kind, words in (("value", "row with a limit"), ("spread", "spread row (samples)")):
            if kind not in slots:
                other = next(iter(slots.values()))
                raise Refusal(f"{other['place']}: cell {cell} has no {words}")
    return cells


# run folder

def read_values(path, rows, corners, typical):
    """{row name: {corner: (value, netlist)}}; a spread is filed under the typical corner."""
    by_name = {row["name"]: row for row in rows}
    names = {corner["name"] for corner in corners}
    values = {}
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != COLUMNS:
        raise Refusal(f"{path} line 1: the header is {','.join(header or [])!r}, not {','.join(COLUMNS)!r}")
    for fields in reader:
        place = f"{path} line {reader.line_num}"
        if len(fields) != len(COLUMNS):
            raise Refusal(f"{place}: {len(fields)} fields, not {len(COLUMNS)}")
        name, where, text, unit, netlist = fields
        row = by_name.get(name)
        if row is None:
            raise Refusal(f"{place}: row {name!r} is not in the limits file")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Refusal(f"{place}: value {text!r} of row {name} is not a number")
        if unit != row["unit"]:
            raise Refusal(f"{place}: unit {unit!r} of row {name} differs from {row['unit']!r} in {row['place']}")
        if netlist not in ("layout", "schematic"):
            raise Refusal(f"{place}: netlist {netlist!r} of row {name} is neither layout nor schematic")
        if row.get("samples"):
            wanted = f"{typical}, sigma of {row['samples']} samples"
            if where != wanted:
                raise Refusal(f"{place}: the spread of row {name} is taken at {where!r}, not {wanted!r}")
            corner = typical
        elif where in names:
            corner = where
        else:
            raise Refusal(f"{place}: {where!r} is not a corner of the limits file")
        found = values.setdefault(name, {})
        if corner in found:
            raise Refusal(f"{place}: row {name} at {where} appears twice")
        found[corner] = (value, netlist)
    return values


def read_table(path, rows):
    """{row name: (status word, on the schematic, line)}, matched to the limits file's rows by order."""
    lines = read_text(path).splitlines()
    if lines[:2] != TABLE_HEAD:
        raise Refusal(f"{path} line 1: the table does not begin with signoff's heading {TABLE_HEAD[0]!r}")
    body = [(index, line) for index, line in enumerate(lines, 1) if line.startswith("|")][2:]
    if len(body) != len(rows):
        raise Refusal(f"{path}: {len(body)} rows, and the limits file has {len(rows)} [[spec]] rows")
    table = {}
    for (index, line), row in zip(body, rows):
        place = f"{path} line {index}"
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise Refusal(f"{place}: {len(cells)} columns, not 8")
        about, limit, _, unit, _, _, _, status = cells
        name = row["name"]
        if about != (row.get("about") or name).replace("|", r"\|"):
            raise Refusal(f"{place}: {about!r} is not row {name} of the limits file ({row['place']})")
        if limit != tool_limit(row):
            raise Refusal(f"{place}: limit {limit!r} of row {name} differs from {tool_limit(row)!r} in {row['place']}")
        if unit != row["unit"]:
            raise Refusal(f"{place}: unit {unit!r} of row {name} differs from {row['unit']!r} in {row['place']}")
        stretch = status.endswith(" (stretch)")
        if stretch != bool(row.get("stretch")):
            raise Refusal(f"{place}: status {status!r} of row {name} disagrees with its stretch setting in {row['place']}")
        word = status.removesuffix(" (stretch)")
        schematic = word.endswith(" on the schematic")
        word = word.removesuffix(" on the schematic")
        if word not in WORDS:
            raise Refusal(f"{place}: status {status!r} of row {name} is not one that signoff writes")
        table[name] = (word, schematic, index)
    return table


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise Refusal(f"{path} line {error.lineno}: {error.msg}") from None
    if not isinstance(report, dict):
        raise Refusal(f"{path}: not a JSON object")
    for key in ("name", "version", "verdict", "figures"):
        if key not in report:
            raise Refusal(f"{path}: no {key}")
    if report["name"] != NAME:
        raise Refusal(f"{path}: the run is of configuration {report['name']!r}, not {NAME!r}")
    if not isinstance(report["figures"], dict):
        raise Refusal(f"{path}: figures is not an object")
    if report["verdict"] not in VERDICTS:
        raise Refusal(f"{path}: verdict {report['verdict']!r} is not one of {', '.join(VERDICTS)}")
    return report


def check_inputs(report, root, path):
    """The run's layouts and netlists must be the ones in the tree, so that the commit named is theirs."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise Refusal(f"{path}: no inputs, so the run cannot be tied to the source tree")
    for name, digest in sorted(inputs.items()):
        file = root / name
        if not file.is_file():
            raise Refusal(f"{path}: input {name} of the run is missing under {root}")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise Refusal(f"{path}: {name} has changed since the run; run {COMMAND} again")


def read_params(path):
    record = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise Refusal(f"{path} line {index}: expected 'key value', got {line!r}")
        key, value = fields
        if key in record:
            raise Refusal(f"{path} line {index}: {key} given twice")
        record[key] = value
    if "family" not in record:
        raise Refusal(f"{path}: no family")
    return record


def source_tree(out):
    """The short commit of the tree under the working folder, and whether it has changes."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], capture_output=True, text=True)
        if done.returncode:
            raise Refusal(f"git {' '.join(arguments)} failed in {Path.cwd()}: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    top = Path(git("rev-parse", "--show-toplevel").strip()).resolve()
    target = out.resolve()
    own = target.relative_to(top).as_posix() if target.is_relative_to(top) else None

    # the datasheet itself is left out, so that writing it twice does not mark the tree
    changes = []
    for line in git("status", "--porcelain").splitlines():
        path = line[3:].strip('"')
        if line.startswith("?? build/") or path == own:
            continue
        changes.append(line)
    return commit, bool(changes)


# datasheet

def corner_text(corner):
    parts = [f"process {corner['process']}"]
    passives = [f"{PASSIVES[part]} {corner[part]}" for part in PASSIVES if corner.get(part, "typ") != "typ"]
    parts += passives
    parts += [f"{bound(corner['vdd'])} V", f"{bound(corner['temp'])} °C"]
    return f"{corner['name']} ({', '.join(parts)})"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def table_line(cells):
    return "| " + " | ".join(cells) + " |"


def build(arguments, command):
    corners, typical, rows = read_limits(arguments.limits)
    cells = cells_of(rows)
    table = read_table(arguments.run / "spec" / "table.md", rows)
    values = read_values(arguments.run / "spec" / "values.csv", rows, corners, typical)
    report_path = arguments.run / "report.json"
    report = read_report(report_path)
    check_inputs(report, arguments.root, report_path)
    corner_names = [corner["name"] for corner in corners]

    # every row measured everywhere, or open and allowed
    for row in rows:
        name = row["name"]
        word, schematic, line = table[name]
        found = values.get(name, {})
        place = f"{arguments.run / 'spec' / 'table.md'} line {line}"
        if word == "not measured":
            if found:
                raise Refusal(f"{place}: row {name} is not measured, yet values.csv has values for it")
            if not arguments.allow_open:
                raise Refusal(f"{place}: row {name} is not measured; --allow-open writes it as not measured")
            continue
        wanted = [typical] if row.get("samples") else corner_names
        for corner in wanted:
            if corner not in found:
                what = "spread" if row.get("samples") else f"value at {corner}"
                raise Refusal(f"{arguments.run / 'spec' / 'values.csv'}: row {name} ({row['place']}) has no {what}")
        on_schematic = any(netlist == "schematic" for _, netlist in found.values())
        if on_schematic != schematic:
            raise Refusal(f"{place}: row {name} is {'' if schematic else 'not '}on the schematic, and values.csv says otherwise")
        if schematic and not arguments.allow_open:
            raise Refusal(f"{place}: row {name} was simulated on the schematic, not the extracted layout; "
                          "--allow-open writes it with that status")

    # area and drawn parameters of each cell
    families = {}
    for cell, slots in cells.items():
        open_cell = all(table[row["name"]][0] == "not measured" for row in slots.values())
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None and not open_cell:
            raise Refusal(f"{report_path}: no figure {cell}.area_um2")
        if area is not None and not positive(area):
            raise Refusal(f"{report_path}: {cell}.area_um2 is {area!r}, not a positive number")
        record_path = arguments.cells / f"{cell}.params"
        if record_path.exists() or not open_cell:
            record = read_params(record_path)
        else:
            record = None
        family = record["family"] if record else slots["value"]["figure"].split(".")[0]
        families.setdefault(family, []).append((cell, slots, area, record))

    # heading and run
    commit, changed = source_tree(arguments.out)
    samples = sorted({str(slots["spread"]["samples"]) for slots in cells.values()})
    lines = [
        "# Matched primitives: datasheet",
        "",
        f"This file is generated by `{command}` from the run of `{COMMAND}` "
        f"in `{arguments.run}`. The run was made with signoff {report['version']} and its verdict is "
        f"{report['verdict']}. The source tree is at commit {commit}"
        + (" with uncommitted changes" if changed else "") + ". Regenerate the file rather than edit it.",
        "",
        "Every figure is simulated on the cell's netlist extracted from its layout with R and C, "
        f"with no mismatch drawn, at {COUNTS.get(len(corners), len(corners))} corners: "
        f"{listing(map(corner_text, corners))}. "
        f"The spread is one sigma of the same figure over {' or '.join(samples)} mismatch samples at {typical}, "
        "and it has no limit. The area is the cell's bounding box as the run's LVS check reports it. "
        "The status is what signoff says of the row with the limit (met, missed or not measured).",
    ]

    # one table per family
    for family, members in families.items():
        keys = list(dict.fromkeys(key for *_, record in members if record for key in record if key != "family"))
        abouts = dict.fromkeys(slots["value"].get("about", slots["value"]["name"]) for _, slots, *_ in members)
        lines += ["", f"## {TITLES.get(family, family)}", "",
                  f"The figure is the {listing(abouts)}.", ""]
        headings = ["Cell", *(HEADINGS.get(key, key) for key in keys or ["Drawn"])]
        headings += ["Area (um²)", "Figure", "Unit", "Limit", *(name.capitalize() for name in corner_names)]
        headings += ["Spread (1σ)", "Status"]
        lines += [table_line(headings), table_line(["---"] * len(headings))]
        for cell, slots, area, record in members:
            value_row, spread_row = slots["value"], slots["spread"]
            if record:
                drawn = [record.get(key, "not given") for key in keys]
            else:
                drawn = ["no parameter record"] * max(1, len(keys))
            measured = values.get(value_row["name"], {})
            spread = values.get(spread_row["name"], {})
            figures = [number(measured[corner][0]) if corner in measured else "not measured" for corner in corner_names]
            word, schematic, _ = table[value_row["name"]]
            status = word + " on the schematic" * schematic + "; spread on the schematic" * table[spread_row["name"]][1]
            lines.append(table_line([
                f"`{cell}`", *drawn,
                number(area) if area is not None else "not measured",
                f"`{value_row['figure']}`", value_row["unit"], limit_text(value_row), *figures,
                number(spread[typical][0]) if typical in spread else "not measured",
                status,
            ]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet of the acceptance cells from a signoff run.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/primitives"), help="the run folder of signoff")
    parser.add_argument("--limits", type=Path, default=Path("signoff/primitives.limits.toml"))
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cells' params records")
    parser.add_argument("--out", type=Path, default=Path("doc/primitives.md"))
    parser.add_argument("--root", type=Path, default=Path("."), help="the folder that the run's input paths start from")
    parser.add_argument("--allow-open", action="store_true", help="write rows that were not measured as not measured")
    words = sys.argv[1:] if argv is None else argv
    arguments = parser.parse_args(words)
    command = shlex.join(["python3", sys.argv[0] if argv is None else "doc/primitives.py", *words])
    try:
        text = build(arguments, command)
        arguments.out.write_text(text)
    except Refusal as error:
        sys.exit(f"primitives.py: {error}")
    except OSError as error:
        sys.exit(f"primitives.py: {error.filename}: {error.strerror}")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
