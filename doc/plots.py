#!/usr/bin/env python3
# ==============================================================================
# plots.py
# Datasheet plots from a sign-off run's folders
# ==============================================================================

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt_1v20_27c", "ss_1v08_0c", "ff_1v32_85c", "sf_1v08_0c", "fs_1v08_85c")
WAKE_CORNER = "ss_1v08_0c"
TRANSFER_STIMULUS = ROOT / "tests" / "cases" / "transfer.stim"
WAKE_STIMULUS = ROOT / "tests" / "cases" / "wake.stim"

_spec = importlib.util.spec_from_file_location("column", ROOT / "benches" / "post" / "column.py")
column = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(column)


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def first_trial_levels(stimulus, data):
    """(sum, SL - REF in volts) of every conversion at the CLK fall after S+1.

    CMPCLK rises through its gate and buffer after that fall, so the level is
    the settled MAC result less the 16-unit trial, before the first decision.
    """
    try:
        lines = column.read_stimulus(stimulus)
        waves = column.read_waveforms(data, ["clk", "sl", "ref"])
    except column.ColumnError as error:
        raise PlotError(str(error)) from None
    time, clk = waves["time"], waves["clk"]
    level = float(np.max(clk)) / 2
    rises = column.crossings(time, clk, level, rising=True)
    falls = column.crossings(time, clk, level, rising=False)
    levels = []
    for index, line in enumerate(lines):
        if line.expect is None:
            continue
        if index + 2 >= len(rises):
            raise PlotError(f"{data}: the run ends before the first trial of line {index}")
        later = falls[(falls > rises[index + 1]) & (falls < rises[index + 2])]
        if len(later) != 1:
            raise PlotError(f"{data}: no single CLK fall after S+1 of line {index}")
        instant = float(later[0])
        difference = (column.value_at(time, waves["sl"], instant)
                      - column.value_at(time, waves["ref"], instant))
        levels.append((line.expect, difference))
    if not levels:
        raise PlotError(f"{stimulus}: no conversions")
    return sorted(levels)


def sample_offsets(runs, corner):
    """offset_mv of every mismatch sample of the comparator_offset bench at corner."""
    folder = Path(runs) / "comparator_offset"
    offsets = []
    for run in sorted(folder.glob(f"{corner}_sample_*")):
        log = run / "run.log"
        if not log.is_file():
            raise PlotError(f"{run}: no run.log")
        found = re.findall(r"^offset_mv = (\S+)$", log.read_text(), flags=re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} offset_mv lines instead of one")
        try:
            offsets.append(float(found[0]))
        except ValueError:
            raise PlotError(f"{log}: garbled offset_mv {found[0]!r}") from None
    if not offsets:
        raise PlotError(f"{folder}: no samples at {corner}")
    return np.array(offsets)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot_transfer(runs, out, pyplot):
    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner in CORNERS:
        data = Path(runs) / "transfer" / corner / "column.dat"
        levels = first_trial_levels(TRANSFER_STIMULUS, data)
        sums = [total for total, _ in levels]
        axes.plot(sums, [1e3 * value for _, value in levels], marker="o", markersize=3,
                  linewidth=1, label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("sum N")
    axes.set_ylabel("SL - REF before the first decision (mV)")
    axes.set_xticks(range(0, 17, 2))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")
    pyplot.close(figure)


def plot_offsets(runs, out, pyplot):
    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    bins = np.linspace(-8, 8, 33)
    for corner in CORNERS:
        offsets = sample_offsets(runs, corner)
        axes.hist(offsets, bins=bins, histtype="step",
                  label=f"{corner}, sigma {np.std(offsets, ddof=1):.2f} mV")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "offset.png")
    pyplot.close(figure)


def plot_wake(runs, out, pyplot):
    data = Path(runs) / "wake" / WAKE_CORNER / "column.dat"
    try:
        waves = column.read_waveforms(data, ["clk", "pd", "valid", "sl", "ref", "rail0"])
    except column.ColumnError as error:
        raise PlotError(str(error)) from None
    time = waves["time"]
    supply = float(np.max(waves["clk"]))
    release = column.crossings(time, waves["pd"], supply / 2, rising=False)
    valid = column.crossings(time, waves["valid"], supply / 2, rising=True)
    if len(release) == 0 or len(valid) == 0:
        raise PlotError(f"{data}: no release of PD or no VALID")
    start = float(release[-1]) - 10e-9
    stop = float(valid[valid > release[-1]][0]) + 10e-9
    window = (time >= start) & (time <= stop)
    figure, axes = pyplot.subplots(figsize=(7.0, 3.6), dpi=100)
    for name, label in (("pd", "PD"), ("rail0", "gated rail, row 0"), ("sl", "SL"),
                        ("ref", "REF"), ("valid", "VALID")):
        axes.plot(1e9 * (time[window] - release[-1]), waves[name][window], linewidth=1,
                  label=label)
    axes.set_xlabel("time from the release of PD (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"wake-up at {WAKE_CORNER}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(out / "wake.png")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from a run.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "abolut" / "spec",
                        help="spec folder of a whole signoff run of signoff/abolut.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        plot_transfer(args.runs, args.out, pyplot)
        plot_offsets(args.runs, args.out, pyplot)
        plot_wake(args.runs, args.out, pyplot)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
