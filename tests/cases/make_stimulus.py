#!/usr/bin/env python3
# ==============================================================================
# make_stimulus.py
# Writes the stimulus files of the whole-column benches
# ==============================================================================

import argparse
import random
import sys
from dataclasses import dataclass
from pathlib import Path

ROWS = 16
CYCLES_PER_CONVERSION = 7

# Ten function sums (12 7 6 5 8 and 4 1 2 3 0) that differ from one another
FUNCTION_PATTERN = 0xFF8B

# Bit b of a row index selects it for MAC b
ROW_BIT_MASKS = (0xAAAA, 0xCCCC, 0xF0F0, 0xFF00)

TRANSFER_ORDER = (16, 0, 1, 15, 2, 14, 3, 13, 4, 12, 5, 11, 6, 10, 7, 9, 8)

ROW_SEED = 20260


@dataclass
class Line:
    rst_n: int = 1
    pd: int = 0
    start: int = 0
    act: int = 0
    wwl: int = 0
    bl: int = 1
    blb: int = 1
    expect: int | None = None
    conversion: bool = False

    def text(self):
        expect = "-" if self.expect is None else str(self.expect)
        return (f"{self.rst_n} {self.pd} {self.start} {self.act:04x} {self.wwl:04x} "
                f"{self.bl} {self.blb} {expect}")


class StimulusError(Exception):
    pass


def popcount(value):
    return bin(value).count("1")


def rows_mask(rows):
    mask = 0
    for row in rows:
        mask |= 1 << row
    return mask


# ------------------------------------------------------------------------------
# Building blocks
# ------------------------------------------------------------------------------
class Stimulus:
    def __init__(self):
        self.lines = []
        self.pd = 0
        self.preset = None

    def add(self, **fields):
        self.lines.append(Line(pd=self.pd, **fields))

    def reset(self, cycles=2, pd=0):
        self.pd = pd
        for _ in range(cycles):
            self.add(rst_n=0)

    def idle(self, cycles):
        for _ in range(cycles):
            self.add()

    def power_down(self, pd):
        self.pd = pd

    def preset_weights(self, pattern):
        """Weights that the deck sets by initial conditions on the latch nodes."""
        if self.lines:
            raise StimulusError("weights can be preset only before the first line")
        self.preset = pattern

    def write(self, pattern, order=None):
        """Writes every row, one WWL pulse each, with the bit lines set up a cycle ahead."""
        order = list(range(ROWS)) if order is None else list(order)
        current = None
        for row in order:
            weight = (pattern >> row) & 1
            bl, blb = (1, 0) if weight else (0, 1)
            if current is not None and current != (bl, blb):
                # word line closes before the bit lines move
                self.add(bl=current[0], blb=current[1])
            if current != (bl, blb):
                self.add(bl=bl, blb=blb)
                current = (bl, blb)
            self.add(wwl=1 << row, bl=bl, blb=blb)
        self.add(bl=current[0], blb=current[1])
        self.add()

    def convert(self, activations):
        """Back-to-back conversions, one START every seven cycles."""
        for act in activations:
            self.add(start=1, act=act, conversion=True)
            self.idle(CYCLES_PER_CONVERSION - 1)

    def hold_start(self, act, cycles):
        for _ in range(cycles):
            self.add(start=1, act=act)

    # --------------------------------------------------------------------------
    # Expected codes
    # --------------------------------------------------------------------------
    def finish(self):
        """Replays the controller and the weights, and marks each conversion taken."""
        pda, ready, step = 1, 0, 0
        synchronised = 2
        weights = [None] * ROWS
        if self.preset is not None:
            weights = [(self.preset >> row) & 1 for row in range(ROWS)]
        busy_until = -1
        for index, line in enumerate(self.lines):
            taken = False
            # RST_N leaves reset through two flops, so the controller stays in
            # reset for the first two edges that see it high.
            if not line.rst_n:
                pda, ready, step = 1, 0, 0
                synchronised = 0
            elif synchronised < 2:
                synchronised += 1
            elif line.pd or pda:
                pda, ready, step = line.pd, int(not line.pd), 0
            elif step == 0:
                if ready and line.start:
                    taken, ready, step = True, 0, 1
            elif step == CYCLES_PER_CONVERSION - 1:
                ready, step = 1, 0
            else:
                step += 1

            if line.wwl and index <= busy_until:
                raise StimulusError(f"line {index}: write during a conversion")
            if taken:
                unwritten = [row for row in range(ROWS) if (line.act >> row) & 1
                             and weights[row] is None]
                if unwritten:
                    raise StimulusError(f"line {index}: rows {unwritten} read before written")
                line.expect = sum(weights[row] for row in range(ROWS) if (line.act >> row) & 1)
                busy_until = index + CYCLES_PER_CONVERSION - 1
            elif line.conversion:
                raise StimulusError(f"line {index}: START not taken")

            for row in range(ROWS):
                if (line.wwl >> row) & 1:
                    if (line.bl, line.blb) == (1, 0):
                        weights[row] = 1
                    elif (line.bl, line.blb) == (0, 1):
                        weights[row] = 0
                    else:
                        raise StimulusError(f"line {index}: WWL{row} with BL={line.bl} BLB={line.blb}")
        return self

    def expected(self):
        return [line.expect for line in self.lines if line.expect is not None]

    def render(self, case):
        header = [
            f"# Generated by tests/cases/make_stimulus.py, case {case}.",
            "# Line k is in force at the k-th rising edge of CLK, counted from 0.",
            "# rst_n pd start act wwl bl blb expect",
        ]
        if self.preset is not None:
            header.append(f"# preset {self.preset:04x}")
        return "\n".join(header + [line.text() for line in self.lines]) + "\n"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def varied_rows(count, generator):
    return rows_mask(generator.sample(range(ROWS), count))


def function_case():
    stimulus = Stimulus()
    stimulus.reset()
    macs = (0xFFFF,) + ROW_BIT_MASKS
    for pattern in (FUNCTION_PATTERN, ~FUNCTION_PATTERN & 0xFFFF):
        stimulus.write(pattern)
        stimulus.convert(macs)
    stimulus.idle(2)
    stimulus.finish()

    # A wrong weight in row r moves the MACs that row r takes part in by one
    # count each, so its signature names the row and the sign names the weight.
    sums = stimulus.expected()
    if len(set(sums)) != len(sums):
        raise StimulusError(f"function sums repeat: {sums}")
    return stimulus


def transfer_case():
    generator = random.Random(ROW_SEED)
    # The deck sets every latch to one, so the run spends no cycles on writes
    stimulus = Stimulus()
    stimulus.preset_weights(0xFFFF)
    stimulus.reset()
    stimulus.idle(3)
    stimulus.convert(varied_rows(total, generator) for total in TRANSFER_ORDER)
    stimulus.idle(2)
    return stimulus.finish()


def wake_case():
    # Nine ones and the two zero rows 2 and 4 of the function pattern
    act = rows_mask([0, 1, 2, 3, 4, 7, 8, 9, 10, 11, 12])
    stimulus = Stimulus()
    stimulus.reset(pd=1)
    ones = [row for row in range(ROWS) if (FUNCTION_PATTERN >> row) & 1]
    zeros = [row for row in range(ROWS) if not (FUNCTION_PATTERN >> row) & 1]
    stimulus.write(FUNCTION_PATTERN, ones + zeros)
    stimulus.idle(2)
    stimulus.power_down(0)
    stimulus.hold_start(act, 1 + 3 * CYCLES_PER_CONVERSION)
    stimulus.idle(2)
    stimulus.finish()
    if stimulus.expected() != [9, 9, 9]:
        raise StimulusError(f"wake codes {stimulus.expected()}")
    return stimulus


def leakage_case():
    # Written in power-down, so the gated rails never leave their power-down
    # level and the operating point starts them settled.
    stimulus = Stimulus()
    stimulus.reset(pd=1)
    ones = [row for row in range(ROWS) if (FUNCTION_PATTERN >> row) & 1]
    zeros = [row for row in range(ROWS) if not (FUNCTION_PATTERN >> row) & 1]
    stimulus.write(FUNCTION_PATTERN, ones + zeros)
    stimulus.idle(1)
    return stimulus.finish()


CASES = {
    "function": function_case,
    "transfer": transfer_case,
    "wake": wake_case,
    "leakage": leakage_case,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write whole-column stimulus files.")
    parser.add_argument("outputs", nargs="+", type=Path,
                        help="files to write, each named after its case (transfer.stim)")
    args = parser.parse_args(argv)

    for output in args.outputs:
        case = output.stem
        if case not in CASES:
            parser.error(f"{output}: no case named {case!r}; cases are {', '.join(CASES)}")
        try:
            stimulus = CASES[case]()
        except StimulusError as error:
            print(f"make_stimulus: {case}: {error}", file=sys.stderr)
            return 1
        output.write_text(stimulus.render(case))
        print(f"{output}: {len(stimulus.lines)} cycles, codes {stimulus.expected()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
