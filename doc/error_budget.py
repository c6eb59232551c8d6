#!/usr/bin/env python3
# ==============================================================================
# error_budget.py
# Datasheet error budget from a sign-off run
# ==============================================================================
"""Print the error budget of every corner, in that corner's counts, as a list-table."""

import argparse
import importlib.util
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results_table)

CORNERS = results_table.CORNERS

# Units switched at the worst trial (the 16 cells against 16 + 1 DAC units and the half unit)
WORST_TRIAL_UNITS = 33.5

# Plates, DAC and reset each settle to 1/128 count by their rows
SETTLING_COUNTS = 3 / 128

LIMIT_COUNTS = 0.5


class BudgetError(Exception):
    pass


def one_value(values, row, corner):
    entries = values.get(row, {}).get(corner, [])
    if len(entries) != 1:
        raise BudgetError(f"row {row} has {len(entries)} values at {corner} instead of one")
    return entries[0][1]


def budget(values, unit_sigma_pct):
    """{corner: [(contribution, counts)]}, the last entry the total."""
    if not unit_sigma_pct > 0:
        raise BudgetError("the unit capacitor's sigma must be positive")
    capacitors = 3 * unit_sigma_pct / 100 * math.sqrt(WORST_TRIAL_UNITS)
    table = {}
    for corner in CORNERS:
        count_mv = one_value(values, "count", corner)
        if count_mv <= 0:
            raise BudgetError(f"count at {corner} is not positive")
        lines = [
            ("comparator offset, 3 sigma", 3 * one_value(values, "comparator_offset", corner) / count_mv),
            ("comparator noise and reset kT/C, 3 sigma", one_value(values, "comparator_noise", corner)),
            ("switch injection and kickback residue", abs(one_value(values, "kickback_residue", corner))
             + abs(one_value(values, "reset_residue", corner))),
            ("capacitor mismatch, 3 sigma", capacitors),
            ("settling of plates, DAC and reset", SETTLING_COUNTS),
        ]
        lines.append(("total", sum(counts for _, counts in lines)))
        table[corner] = lines
    return table


def render(table):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Contribution (counts)"] + [f"     - {corner}" for corner in CORNERS]
    names = [name for name, _ in table[CORNERS[0]]]
    for index, name in enumerate(names):
        lines.append(f"   * - {name}")
        for corner in CORNERS:
            counts = table[corner][index][1]
            mark = " over" if name == "total" and counts >= LIMIT_COUNTS else ""
            lines.append(f"     - {counts:.3f}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a whole run")
    parser.add_argument("--unit-sigma-pct", type=float, required=True,
                        help="sigma of one unit capacitor in %%, from the count bench's samples")
    args = parser.parse_args(argv)
    try:
        print(render(budget(results_table.read_values(args.values), args.unit_sigma_pct)))
    except (BudgetError, results_table.TableError) as error:
        print(f"error_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
