#!/usr/bin/env python3
# ==============================================================================
# results_table.py
# Results tables of the README and datasheet from a run
# ==============================================================================
"""Print the rows of a signoff configuration with the figures of one run."""

import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt_1v20_27c", "ss_1v08_0c", "ff_1v32_85c", "sf_1v08_0c", "fs_1v08_85c")
SOURCES = {"schematic": "schematic", "configured": "command", "extracted": "extracted"}


class TableError(Exception):
    pass


def read_rows(config, key="spec"):
    """[[spec]] rows (or other tables) of a configuration and of the files it
    includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"no configuration {config}")
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += read_rows(Path(name), key)
    return rows + data.get(key, [])


def command_benches(config):
    """Names of the configuration's benches that run a command, not a deck."""
    return {bench["name"] for bench in read_rows(config, "bench") if "command" in bench}


def read_values(path):
    """{row: {corner: [(where, value, source)]}} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    values = defaultdict(lambda: defaultdict(list))
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: not a values file")
        for number, fields in enumerate(reader, start=2):
            if len(fields) not in (4, 5):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            row, where, text = fields[0], fields[1], fields[2]
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: '{text}' is not finite")
            corner = where.replace(",", " ").split()[0]
            source = SOURCES.get(fields[4] if len(fields) == 5 else "schematic", fields[-1])
            values[row][corner].append((where, value, source))
    return values


def worst(row, entries):
    """The entry furthest past or nearest to the row's limit."""
    if "max" in row and "min" in row:
        middle = (row["max"] + row["min"]) / 2
        return max(entries, key=lambda entry: abs(entry[1] - middle))
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: entry[1])


def met(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f">= {row['min']:g} {unit}"
    return f"<= {row['max']:g} {unit}"


def cell(row, entries):
    if not entries:
        return ""
    where, value, _ = worst(row, entries)
    text = f"{value:.4g}"
    if len(entries) > 1:
        text += f" (worst of {len(entries)})"
    elif " " in where.replace(",", " ").strip():
        text += f" ({where.split(' ', 1)[1].strip(', ')})"
    if not met(row, value):
        text += " unmet"
    return text


EXTRACTED_MARK = "extracted by Magic"


def extracted_benches(runs):
    """Benches whose run folders under runs/ simulated an extracted cell.

    signoff writes the leaf netlists of each run into cells.spice and labels
    every figure of a deck that mixes a drawn cell with schematic blocks as
    schematic, so the run folders tell which benches saw the drawn column.
    """
    runs = Path(runs)
    if not runs.is_dir():
        raise TableError(f"no run folder {runs}")
    found = set()
    for bench in sorted(path for path in runs.iterdir() if path.is_dir()):
        netlists = sorted(bench.glob("*/cells.spice"))
        if any(EXTRACTED_MARK in path.read_text(errors="replace") for path in netlists):
            found.add(bench.name)
    return found


# Command benches that make their figures from something other than a deck
COMMAND_SOURCES = {
    "model": "model against extracted column",
    "model_levels": "model against extracted column",
    "logic": "RTL in Icarus",
    "flow": "routed control",
}


def table(rows, values, extracted=frozenset(), commands=frozenset()):
    """Header and one list of cells a row."""
    header = ["Row", "Limit", "Run", "Source"] + list(CORNERS)
    body = []
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if name not in values:
            body.append([name, limit_text(row), bench, "not run"] + ["" for _ in CORNERS])
            continue
        sources = sorted({entry[2] for entries in values[name].values() for entry in entries})
        if bench in commands and bench in COMMAND_SOURCES:
            sources = [COMMAND_SOURCES[bench]]
        elif bench in commands:
            sources = ["command on the drawn layout" if source == "layout" else source
                       for source in sources]
        elif bench in extracted:
            # signoff labels a deck that mixes a drawn cell with schematic blocks
            # "schematic", and the drawn cell's own deck "layout"
            sources = ["extracted column" if source in ("schematic", "layout") else source
                       for source in sources]
        cells = [cell(row, values[name].get(corner, [])) for corner in CORNERS]
        body.append([name, limit_text(row), bench, ", ".join(sources)] + cells)
    return header, body


def render(rows, values, extracted=frozenset(), commands=frozenset()):
    header, body = table(rows, values, extracted, commands)
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return "\n".join(lines)


def render_rst(rows, values, extracted=frozenset(), commands=frozenset()):
    header, body = table(rows, values, extracted, commands)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {text}" if text else "     -" for text in cells[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path, help="signoff configuration")
    parser.add_argument("values", type=Path, help="spec/values.csv of a run")
    parser.add_argument("--runs", type=Path,
                        help="the run's spec folder; benches that simulated an extracted cell "
                             "are labelled 'extracted column'")
    parser.add_argument("--format", choices=("markdown", "rst"), default="markdown",
                        help="a Markdown table for the README or a list-table for the datasheet")
    args = parser.parse_args(argv)
    try:
        extracted = extracted_benches(args.runs) if args.runs else frozenset()
        writer = render_rst if args.format == "rst" else render
        print(writer(read_rows(args.config), read_values(args.values), extracted,
                     command_benches(args.config)))
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
