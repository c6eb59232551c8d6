#!/usr/bin/env python3
# ==============================================================================
# column.py
# Codes, latency, energy and checks of whole-column runs
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROWS = 16
CYCLES_PER_CONVERSION = 7
RAIL_MARGIN = 0.10
TIME_TOLERANCE = 1e-12

# Conversions must deliver VALID within this many cycles of their sample edge
WINDOW_CYCLES = 8

# A controller output may sit between 20% and 80% of VDDD only while it switches
MID_RAIL_LOW = 0.2
MID_RAIL_HIGH = 0.8
MID_RAIL_TIME = 0.2e-9

# Controller outputs read on the bridge side, before any kit buffer
CONTROLLER_OUTPUTS = [f"bridge_code{bit}" for bit in range(5)] + [
    "bridge_valid", "bridge_ready", "bridge_pda_n"]


class ColumnError(Exception):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
@dataclass
class StimulusLine:
    rst_n: int
    pd: int
    start: int
    act: int
    wwl: int
    bl: int
    blb: int
    expect: int | None


def read_stimulus(path):
    path = Path(path)
    if not path.is_file():
        raise ColumnError(f"no stimulus file {path}")
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 8:
                raise ValueError(f"{len(fields)} fields instead of 8")
            bits = [int(fields[i]) for i in (0, 1, 2, 5, 6)]
            if any(bit not in (0, 1) for bit in bits):
                raise ValueError("a control bit is neither 0 nor 1")
            act, wwl = int(fields[3], 16), int(fields[4], 16)
            if not (0 <= act < 1 << ROWS and 0 <= wwl < 1 << ROWS):
                raise ValueError("ACT or WWL out of range")
            expect = None if fields[7] == "-" else int(fields[7])
            if expect is not None and not 0 <= expect < 32:
                raise ValueError("expected code out of range")
        except ValueError as error:
            raise ColumnError(f"{path}:{number}: garbled line ({error}): {text}") from None
        rst_n, pd, start, bl, blb = bits
        lines.append(StimulusLine(rst_n, pd, start, act, wwl, bl, blb, expect))
    if not lines:
        raise ColumnError(f"{path}: no stimulus lines")
    return lines


def read_preset(path):
    """Weights that the deck sets by initial conditions, from a '# preset' line, or None."""
    preset = None
    for number, text in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = text.split()
        if fields[:2] != ["#", "preset"]:
            continue
        try:
            if preset is not None:
                raise ValueError("a second preset line")
            if len(fields) != 3 or len(fields[2]) != 4:
                raise ValueError("not four hex digits")
            preset = int(fields[2], 16)
        except ValueError as error:
            raise ColumnError(f"{path}:{number}: garbled preset ({error}): {text}") from None
    return preset


def weight_writes(lines):
    """(line index, row, weight) for every WWL pulse with the bit lines driven apart."""
    writes = []
    for index, line in enumerate(lines):
        for row in range(ROWS):
            if (line.wwl >> row) & 1:
                if (line.bl, line.blb) == (1, 0):
                    writes.append((index, row, 1))
                elif (line.bl, line.blb) == (0, 1):
                    writes.append((index, row, 0))
    return writes


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def column_name(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def latch_node(row):
    return f"latch{row}"


def rail_node(row):
    return f"rail{row}"


def read_waveforms(path, required):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ColumnError(f"no waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ColumnError(f"{path}: garbled data ({error})") from None
    names = [column_name(name) for name in header]
    if not names or names[0] != "time":
        raise ColumnError(f"{path}: the first column is not time")
    if data.size == 0 or data.shape[0] < 2:
        raise ColumnError(f"{path}: no data")
    if data.shape[1] != len(names):
        raise ColumnError(f"{path}: {data.shape[1]} columns of data under {len(names)} names")
    missing = [name for name in required if name not in names]
    if missing:
        raise ColumnError(f"{path}: missing columns {', '.join(missing)}")
    waves = {name: data[:, names.index(name)] for name in ["time"] + list(required)}
    for name, values in waves.items():
        if not np.all(np.isfinite(values)):
            raise ColumnError(f"{path}: column {name} holds NaN or infinite values")
    if np.any(np.diff(waves["time"]) < 0):
        raise ColumnError(f"{path}: time runs backwards")
    return waves


def crossings(time, values, level, rising):
    """Times at which values cross level, linearly interpolated."""
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def band_intervals(time, values, low, high):
    """Intervals in which values lie strictly between low and high, ends interpolated."""
    inside = (values > low) & (values < high)
    changes = np.diff(np.concatenate(([0], inside.astype(np.int8), [0])))
    intervals = []
    for first, stop in zip(np.nonzero(changes == 1)[0], np.nonzero(changes == -1)[0]):
        intervals.append((band_edge(time, values, first - 1, first, low, high),
                          band_edge(time, values, stop, stop - 1, low, high)))
    return intervals


def band_edge(time, values, outside, inside, low, high):
    """Instant between two samples, one in the band and one not, at which the band is left."""
    if outside < 0 or outside >= len(time):
        return float(time[inside])
    level = low if values[outside] <= low else high
    v0, v1 = values[outside], values[inside]
    t0, t1 = time[outside], time[inside]
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside],
                        [value_at(time, values, stop)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
@dataclass
class Conversion:
    line: int
    expect: int
    sample: float
    valid: float | None = None
    code: int | None = None

    @property
    def correct(self):
        return self.code == self.expect


class Column:
    def __init__(self, lines, waves, preset=None):
        self.lines = lines
        self.preset = preset
        self.waves = waves
        self.time = waves["time"]
        self.logic_high = float(np.max(waves["clk"]))
        if self.logic_high <= 0:
            raise ColumnError("CLK never rises")
        self.edges = crossings(self.time, waves["clk"], self.logic_high / 2, rising=True)
        if len(self.edges) < 2:
            raise ColumnError("fewer than two CLK edges")
        self.period = float(np.median(np.diff(self.edges)))
        self.writes = weight_writes(lines)

    def edge(self, line):
        if line >= len(self.edges):
            raise ColumnError(f"the run ends before rising edge {line} of CLK")
        return float(self.edges[line])

    def weights_before(self, instant):
        """Weight of every row as written by pulses that ended before instant."""
        weights = [None] * ROWS
        if self.preset is not None:
            weights = [(self.preset >> row) & 1 for row in range(ROWS)]
        for line, row, weight in self.writes:
            if line < len(self.edges) and self.edges[line] + self.period < instant:
                weights[row] = weight
        return weights

    # --------------------------------------------------------------------------
    # Latch check
    # --------------------------------------------------------------------------
    def latch_failures(self, instant):
        supply = value_at(self.time, self.waves["vdda"], instant)
        margin = RAIL_MARGIN * supply
        failures = []
        for row, weight in enumerate(self.weights_before(instant)):
            level = value_at(self.time, self.waves[latch_node(row)], instant)
            low, high = level < margin, level > supply - margin
            if weight == 1 and not high:
                wanted = "VDDA for a weight of one"
            elif weight == 0 and not low:
                wanted = "VSS for a weight of zero"
            elif weight is None and not (low or high):
                wanted = "a rail"
            else:
                continue
            failures.append((row, f"row {row} latch at {level:.3f} V at {instant * 1e9:.2f} ns, "
                                  f"expected {wanted} (VDDA {supply:.3f} V)"))
        return failures

    def rail_failures(self, instant):
        """Gated driver rails must still sit at VSS when power-down is released."""
        margin = RAIL_MARGIN * value_at(self.time, self.waves["vdda"], instant)
        failures = []
        for row in range(ROWS):
            level = value_at(self.time, self.waves[rail_node(row)], instant)
            if level > margin:
                failures.append(f"row {row} gated rail at {level:.3f} V at the release, "
                                f"{instant * 1e9:.2f} ns, expected VSS")
        return failures

    def highest_rail(self, instant):
        return max(value_at(self.time, self.waves[rail_node(row)], instant) for row in range(ROWS))

    # --------------------------------------------------------------------------
    # Controller outputs
    # --------------------------------------------------------------------------
    def check_start(self):
        """End of the first cycle with RST_N low; from time 0 if the stimulus never resets."""
        for index, line in enumerate(self.lines):
            if not line.rst_n:
                return self.edge(index) + self.period
        return float(self.time[0])

    def unknown_outputs(self):
        """An X leaves its bridge at VDDD/2; an output held mid-rail longer than an edge fails."""
        start = self.check_start()
        low, high = MID_RAIL_LOW * self.logic_high, MID_RAIL_HIGH * self.logic_high
        failures = []
        for name in CONTROLLER_OUTPUTS:
            for begin, end in band_intervals(self.time, self.waves[name], low, high):
                if end > start and end - max(begin, start) > MID_RAIL_TIME:
                    failures.append(f"{name} between {low:.2f} and {high:.2f} V from "
                                    f"{begin * 1e9:.2f} to {end * 1e9:.2f} ns")
                    break
        return failures

    def check_coverage(self):
        """The run must reach the rising edge of the last stimulus line."""
        if len(self.edges) < len(self.lines):
            raise ColumnError(f"the run ends at {self.time[-1] * 1e9:.2f} ns, before rising edge "
                              f"{len(self.lines) - 1} of CLK that the stimulus plays")

    # --------------------------------------------------------------------------
    # Conversions
    # --------------------------------------------------------------------------
    def code_at(self, instant):
        code = 0
        for bit in range(5):
            level = value_at(self.time, self.waves[f"code{bit}"], instant)
            if level > 0.8 * self.logic_high:
                code |= 1 << bit
            elif level >= 0.2 * self.logic_high:
                return None
        return code

    def conversions(self):
        threshold = self.logic_high / 2
        rises = crossings(self.time, self.waves["valid"], threshold, rising=True)
        falls = crossings(self.time, self.waves["valid"], threshold, rising=False)
        if len(rises) == 0:
            raise ColumnError("VALID never rises")

        expected = [Conversion(index, line.expect, self.edge(index))
                    for index, line in enumerate(self.lines) if line.expect is not None]
        if not expected:
            raise ColumnError("the stimulus expects no conversion")

        used = set()
        for conversion in expected:
            window = (conversion.sample + self.period / 2,
                      conversion.sample + WINDOW_CYCLES * self.period)
            for index, rise in enumerate(rises):
                if window[0] < rise <= window[1] and index not in used:
                    used.add(index)
                    later = falls[falls > rise]
                    end = later[0] if len(later) else rise + self.period
                    conversion.valid = float(rise)
                    conversion.code = self.code_at(0.5 * (rise + end))
                    break
        unexpected = [float(rise) for index, rise in enumerate(rises) if index not in used]
        return expected, unexpected, rises

    def energy(self, conversion):
        start = conversion.sample
        stop = self.edge(conversion.line + CYCLES_PER_CONVERSION)
        power = -self.waves["vdda"] * self.waves["i(vvdda)"]
        return integral(self.time, power, start, stop)

    def mean_current(self, name, start, stop, sign):
        # ngspice ends a run at its stop time to within rounding
        end = self.time[-1] + TIME_TOLERANCE
        if start < self.time[0] or stop > end or stop <= start:
            raise ColumnError(f"leakage window {start * 1e9:g} to {stop * 1e9:g} ns "
                              f"lies outside the run")
        return sign * integral(self.time, self.waves[name], start, stop) / (stop - start)

    def supply_current(self, start, stop):
        """VDDA current plus the current into the BL and BLB pins from the bench supply."""
        return self.vdda_current(start, stop) + self.bit_line_current(start, stop)

    def vdda_current(self, start, stop):
        # VVDDA sources the current, so i(vvdda) is negative
        return self.mean_current("i(vvdda)", start, stop, -1)

    def bit_line_current(self, start, stop):
        # the sense sources carry the current from the drivers into the pins
        return (self.mean_current("i(vsense_bl)", start, stop, 1)
                + self.mean_current("i(vsense_blb)", start, stop, 1))

    def check_power_down(self, start, stop):
        """PD must be high at its pin over the whole window, which also shows the stimulus played."""
        inside = (self.time >= start) & (self.time <= stop)
        levels = np.concatenate((self.waves["pd"][inside],
                                 [value_at(self.time, self.waves["pd"], start),
                                  value_at(self.time, self.waves["pd"], stop)]))
        if np.min(levels) < 0.8 * self.logic_high:
            raise ColumnError("PD is not high over the whole leakage window")

    def release(self, before):
        """Last fall of PD at its pin before a given instant."""
        falls = crossings(self.time, self.waves["pd"], self.logic_high / 2, rising=False)
        falls = falls[falls < before]
        if len(falls) == 0:
            raise ColumnError("PD never falls before the first conversion")
        return float(falls[-1])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def required_columns(args):
    columns = ["clk", "vdda", "i(vvdda)"] + CONTROLLER_OUTPUTS + [latch_node(row) for row in range(ROWS)]
    if args.leakage is None:
        columns += ["valid"] + [f"code{bit}" for bit in range(5)] + ["sl", "ref"]
    else:
        columns += ["i(vsense_bl)", "i(vsense_blb)"]
    if args.wake or args.leakage is not None:
        columns.append("pd")
    if args.wake:
        columns += [rail_node(row) for row in range(ROWS)]
    return columns


def figure(name, value):
    if not math.isfinite(value):
        raise ColumnError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}")


def measure_leakage(column, windows):
    start, middle, stop = (value * 1e-9 for value in windows)
    if not start < middle < stop:
        raise ColumnError("leakage windows must be given in time order")
    column.check_power_down(start, stop)
    first = column.supply_current(start, middle)
    second = column.supply_current(middle, stop)
    if first <= 0 or second <= 0:
        raise ColumnError("VDDA current in power-down is not positive")

    # A supply still settling shows up as a change between the two windows;
    # the larger of the two is the figure.
    figure("supply_na", max(first, second) * 1e9)
    figure("drift_pct", abs(second / first - 1) * 100)
    later = second > first
    window = (middle, stop) if later else (start, middle)
    figure("vdda_na", column.vdda_current(*window) * 1e9)
    figure("bit_line_na", column.bit_line_current(*window) * 1e9)
    return column.latch_failures(stop), []


def measure_conversions(column, wake):
    expected, unexpected, rises = column.conversions()
    for conversion in expected:
        read = "none" if conversion.code is None else str(conversion.code)
        if conversion.valid is None:
            read = "no VALID"
        print(f"column: line {conversion.line:4d}  sample {conversion.sample * 1e9:8.2f} ns  "
              f"expected {conversion.expect:2d}  read {read}")
    for rise in unexpected:
        print(f"column: VALID at {rise * 1e9:.2f} ns belongs to no expected conversion")

    errors = sum(not conversion.correct for conversion in expected) + len(unexpected)
    figure("errors", errors)
    figure("code_errors", errors)

    # Only right codes are timed. A conversion that never ends, or no right
    # code at all, leaves no figure, so the row fails.
    correct = [conversion for conversion in expected if conversion.correct]
    missing = sum(conversion.valid is None for conversion in expected)
    if missing:
        print(f"column: {missing} conversions never raised VALID, no conversion time")
    elif not correct:
        print("column: no conversion read its own code, no conversion time")
    else:
        figure("conversion_ns", max(c.valid - c.sample for c in correct) * 1e9)
    figure("energy_pj", max(column.energy(c) for c in expected) * 1e12)
    residue = [value_at(column.time, column.waves["sl"], c.sample)
               - value_at(column.time, column.waves["ref"], c.sample) for c in expected]
    figure("sl_ref_mv", max(abs(value) for value in residue) * 1e3)

    rails = []
    if wake:
        if not correct:
            raise ColumnError("no conversion after the release reads its own code")
        release = column.release(expected[0].sample)
        figure("first_code_ns", (correct[0].sample - release) * 1e9)
        figure("gated_rail_mv", column.highest_rail(release) * 1e3)
        rails = column.rail_failures(release)

    latches = []
    for rise in rises:
        latches += column.latch_failures(float(rise))
    return latches, rails


def measure(args):
    lines = read_stimulus(args.stimulus)
    data = args.data
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ColumnError("SIGNOFF_DIR is not set and no --data was given")
        data = Path(folder) / "column.dat"
    column = Column(lines, read_waveforms(data, required_columns(args)), read_preset(args.stimulus))
    column.check_coverage()

    if args.leakage is not None:
        latches, rails = measure_leakage(column, args.leakage)
    else:
        latches, rails = measure_conversions(column, args.wake)
    figure("latch_errors", len({row for row, _ in latches}))
    unknown = column.unknown_outputs()
    figure("unknown_outputs", len(unknown))
    return [message for _, message in latches] + rails + unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a whole-column run.")
    parser.add_argument("stimulus", type=Path, help="stimulus file that the run played")
    parser.add_argument("--data", type=Path,
                        help="wrdata file (default: column.dat in $SIGNOFF_DIR)")
    parser.add_argument("--wake", action="store_true",
                        help="also time the release of PD to the first correct code and "
                             "check the gated rails at the release")
    parser.add_argument("--leakage", nargs=3, type=float, metavar=("FROM_NS", "THEN_NS", "TO_NS"),
                        help="mean VDDA and bit-line current over two successive windows "
                             "instead of conversions")
    args = parser.parse_args(argv)

    try:
        failures = measure(args)
    except ColumnError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"column: {failure}", file=sys.stderr)
    if failures:
        print(f"column: {len(failures)} checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
