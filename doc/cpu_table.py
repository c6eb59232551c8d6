#!/usr/bin/env python3
# ==============================================================================
# cpu_table.py
# Run times of every bench from a sign-off run
# ==============================================================================
"""Print the time of every bench run of a signoff spec folder as an RST table.

Each run folder holds the command file that started it (run.log.cmd or
command.log.cmd) and the logs that it wrote last. A run is single-threaded, so
on a machine with a free core for each run its wall time is its CPU time.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")
ENDS = ("run.log", "post.log", "command.log")
SAMPLE = re.compile(r"^(?P<corner>.+?)_sample_(?P<sample>\d+)$")


class TableError(Exception):
    pass


def run_seconds(folder):
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not starts:
        raise TableError(f"{folder}: no command file, so the start of the run is unknown")
    if not ends:
        raise TableError(f"{folder}: no log, so the run never ended")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in ends)
    if end < start:
        raise TableError(f"{folder}: its logs are older than its command file")
    return end - start


def collect(spec):
    """{bench: {corner: [seconds of each run]}}, nominal and samples together."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TableError(f"no spec folder {spec}")
    table = defaultdict(lambda: defaultdict(list))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = SAMPLE.match(run.name)
            corner = match["corner"] if match else run.name
            table[bench.name][corner].append(run_seconds(run))
    if not table:
        raise TableError(f"{spec}: no bench runs")
    return table


def render(table):
    rows = []
    for bench, corners in sorted(table.items()):
        for corner, seconds in sorted(corners.items()):
            rows.append((bench, corner, len(seconds), max(seconds), sum(seconds)))
    total = sum(row[4] for row in rows)
    header = ("Bench", "Corner", "Runs", "Longest run (s)", "All runs (s)")
    body = [(b, c, str(n), f"{m:.1f}", f"{s:.1f}") for b, c, n, m, s in rows]
    body.append(("all", "", str(sum(row[2] for row in rows)), "", f"{total:.1f}"))
    widths = [max(len(line[i]) for line in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(w) for cell, w in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="spec folder of a run (build/signoff/NAME/spec)")
    args = parser.parse_args(argv)
    try:
        print(render(collect(args.spec)))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
