#!/usr/bin/env python3
# ==============================================================================
# halve_step.py
# Reruns benches with their largest time step halved
# ==============================================================================
"""Write a copy of a configuration whose decks run at half their largest step.

The copy lives under build/halve_step/ and names the same rows, so `signoff
sim` on it and on the original give figures that can be set side by side.
"""

import argparse
import re
import sys
from pathlib import Path

TRAN = re.compile(r"^(\s*\.?tran\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise ValueError(f"not a time: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def halve_deck(text):
    """Return the deck with every transient's largest step halved.

    A transient without an explicit largest step is an error, because its
    step would then be chosen by ngspice and halving could not be shown. A
    deck without a transient (a .noise run) is copied as it is.
    """
    lines = []
    count = 0
    for line in text.splitlines():
        stripped = line.split(";")[0]
        if re.match(r"^\s*\.?tran\s", stripped, re.IGNORECASE):
            match = TRAN.match(stripped)
            if not match:
                raise ValueError(f"transient without a largest step: {line.strip()}")
            head, step, stop, start, largest, rest = match.groups()
            line = f"{head}{step} {stop} {start} {seconds(largest) / 2:.4g}{rest}"
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n"


# The values.csv reader of the README's results table, so that both read a run
# the same way.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table  # noqa: E402


def read_values(path):
    """{(row, where): value} of a run's spec/values.csv."""
    try:
        values = results_table.read_values(path)
    except results_table.TableError as error:
        raise ValueError(str(error)) from None
    return {(row, where): value
            for row, corners in values.items()
            for entries in corners.values()
            for where, value, _ in entries}


def compare(full, half):
    """Lines of row, place, figure at the decks' step, at half the step, and
    the change in percent of the larger magnitude. A figure in one run and not
    the other is an error."""
    full, half = read_values(full), read_values(half)
    missing = sorted(set(full) ^ set(half))
    if missing:
        raise ValueError("figures in one run only: " + ", ".join(f"{row} at {where}" for row, where in missing))
    lines = []
    for key in sorted(full):
        a, b = full[key], half[key]
        scale = max(abs(a), abs(b))
        change = 0.0 if scale == 0 else 100.0 * (b - a) / scale
        lines.append(f"{key[0]:<28} {key[1]:<32} {a:>12.6g} {b:>12.6g} {change:>+8.2f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path, nargs="?")
    parser.add_argument("--out", type=Path, default=Path("build/halve_step"))
    parser.add_argument("--compare", type=Path, nargs=2, metavar=("FULL", "HALF"),
                        help="print the figures of two runs' spec/values.csv side by side")
    args = parser.parse_args(argv)
    if args.compare:
        try:
            print("\n".join(compare(*args.compare)))
        except ValueError as error:
            print(f"halve_step: {error}", file=sys.stderr)
            return 1
        return 0
    if args.config is None:
        parser.error("a configuration or --compare is needed")

    text = args.config.read_text()
    for deck in sorted(set(re.findall(r'^deck\s*=\s*"([^"]+)"', text, re.MULTILINE))):
        target = args.out / deck
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(halve_deck(Path(deck).read_text()))
        text = text.replace(f'"{deck}"', f'"{target.as_posix()}"')
    config = args.out / args.config.name
    config.write_text(text)
    print(config)
    return 0


if __name__ == "__main__":
    sys.exit(main())
