#!/usr/bin/env python3
# ==============================================================================
# column_centring.py
# Distance of each sum from half a count
# ==============================================================================
"""Read the column bench's log and print centring_counts.

Each sum N has two readings of SL - REF: at the end of the settling window, and
after DAC0 has moved one unit (up when bit 0 of N is set, down otherwise). The
step is the count of that run, and the window reading over it is the residue,
which should be half a count.
"""

import os
import re
import sys
from pathlib import Path

SUMS = range(17)
LINE = re.compile(r"^column: sum (\S+) window (\S+) stepped (\S+)\s*$")


class LogError(Exception):
    pass


def readings(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("column: sum"):
            continue
        match = LINE.match(line)
        if not match:
            raise LogError(f"unparsed line: {line!r}")
        try:
            total = int(match.group(1))
            window, stepped = float(match.group(2)), float(match.group(3))
        except ValueError as error:
            raise LogError(f"unparsed line: {line!r}") from error
        if total in found:
            raise LogError(f"sum {total} read twice")
        found[total] = (window, stepped)
    missing = [total for total in SUMS if total not in found]
    if missing:
        raise LogError(f"no reading for sums {missing}")
    return found


def residues(found):
    """Residue of each sum in counts."""
    result = {}
    for total, (window, stepped) in sorted(found.items()):
        direction = 1 if total % 2 else -1
        count = (stepped - window) * direction
        if not count > 0:
            raise LogError(f"sum {total}: DAC0 step of {stepped - window:+.4g} V has the wrong sign")
        result[total] = window / count
    return result


def centring(found):
    distances = {total: abs(residue - 0.5) for total, residue in residues(found).items()}
    worst = max(distances, key=distances.get)
    return distances[worst], worst


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = readings(log.read_text())
        for total, residue in residues(found).items():
            print(f"column: sum {total:2d} residue {residue:.4f} counts")
        distance, worst = centring(found)
    except (OSError, LogError) as error:
        print(f"column_centring: {error}", file=sys.stderr)
        return 1
    print(f"column: worst at sum {worst}")
    print(f"centring_counts = {distance:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
