#!/usr/bin/env python3
# ==============================================================================
# decision.py
# CMPOUT input delays from the comparator's decision deck
# ==============================================================================
"""Runs flow/decision.sp at the slow and fast corners and writes the two input
delays of CMPOUT that flow/sar_ctrl.sdc reads."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "flow" / "decision.sp"
LIMITS = ROOT / "signoff" / "abolut.limits.toml"
CONFIG = ROOT / "signoff" / "abolut.toml"

# The latest arrival is the slower sign at 1 mV at the slow corner. The
# earliest is the faster end of SL's swing at the fast corner, run at its own
# temperature and at the fast Liberty's -40 C, since either may be faster.
SLOW_CORNER = "ss_1v08_0c"
FAST_CORNER = "ff_1v32_85c"
FAST_LIBERTY_TEMP = -40

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIMULATOR_ERROR = re.compile(
    r"^\s*(?:error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
    r"no such vector|is not a vector|not available or has zero length|cannot open",
    re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)


class DecisionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
def corner(name, temp=None):
    """The locked corner of that name, at another temperature if given."""
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DecisionError(f"{LIMITS}: {error}") from error
    found = [entry for entry in limits.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise DecisionError(f"{LIMITS} holds {len(found)} corners named {name}")
    entry = dict(found[0])
    if temp is not None:
        entry["temp"] = temp
    return entry


def spice_options():
    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DecisionError(f"{CONFIG}: {error}") from error
    return config.get("spice", {}).get("options", "")


def header(entry, options):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* {entry['name']} at {entry['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".option {options}" if options else "",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(line for line in lines if line) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise DecisionError(f"not a time: {text!r}")
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match.group(2)]


def deck_text(template, includes, step_scale=1.0):
    """The deck with its include lines pointing at the run's files and its
    transient's largest step scaled."""
    lines = []
    for line in template.splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include:
            if include.group(1) not in includes:
                raise DecisionError(f"deck includes {include.group(1)}, which is not supplied")
            line = f".include {includes[include.group(1)]}"
        elif re.match(r"^\s*tran\s", line, re.IGNORECASE):
            match = TRAN.match(line)
            if not match:
                raise DecisionError(f"transient without a largest step: {line.strip()}")
            line = f"{match.group(1)}{seconds(match.group(2)) * step_scale:.4g}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def spice_init(folder):
    """ngspice's start-up file for the kit's compiled device models."""
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise DecisionError("the kit holds no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(name, entry, folder, step_scale):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DecisionError("PDK_ROOT is not set")
    (folder / f"{name}.header.spice").write_text(header(entry, spice_options()))
    includes = {
        "header.spice": folder / f"{name}.header.spice",
        "strongarm.sp": ROOT / "circuits" / "strongarm.sp",
        "sg13g2_stdcell.spice": Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
                                / "sg13g2_stdcell.spice",
    }
    for include, path in includes.items():
        if not path.is_file():
            raise DecisionError(f"{include}: no file {path}")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(DECK.read_text(), includes, step_scale))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise DecisionError(f"{name}: ngspice exited with {result.returncode}")
    return text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(text, what):
    """Decision times in ns of one log, after checking every decision went its way."""
    error = SIMULATOR_ERROR.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:].split("\n", 1)[0]
        raise DecisionError(f"{what}: simulator error: {line.strip()}")
    names = ("vdda_v", "out_slow_rise_v", "out_slow_fall_v", "out_top_rise_v", "out_bottom_fall_v",
             "slow_rise_ns", "slow_fall_ns", "top_rise_ns", "bottom_fall_ns")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise DecisionError(f"{what}: {name} is missing, repeated or not a number")
        values[name] = float(found[0])

    vdda = values["vdda_v"]
    for name in ("out_slow_rise_v", "out_top_rise_v"):
        if values[name] < 0.9 * vdda:
            raise DecisionError(f"{what}: OUT at {values[name]:g} V after a rising decision")
    for name in ("out_slow_fall_v", "out_bottom_fall_v"):
        if values[name] > 0.1 * vdda:
            raise DecisionError(f"{what}: OUT at {values[name]:g} V after a falling decision")
    times = {name: values[name] for name in ("slow_rise_ns", "slow_fall_ns", "top_rise_ns", "bottom_fall_ns")}
    for name, value in times.items():
        if not 0 < value < 2.5:
            raise DecisionError(f"{what}: {name} is {value:g}, not within the half cycle")
    return times


def delays(slow, fast_runs):
    """(latest, earliest) CMPOUT in ns: the slower 1 mV decision of the slow
    run, and the faster swing-end decision over the fast runs."""
    if not fast_runs:
        raise DecisionError("no fast run")
    latest = max(slow["slow_rise_ns"], slow["slow_fall_ns"])
    earliest = min(min(run["top_rise_ns"], run["bottom_fall_ns"]) for run in fast_runs)
    return latest, earliest


def delay_text(latest, earliest):
    return ("# CMPOUT after CMPCLK rises at the comparator, written by flow/decision.py\n"
            f"# latest: slower sign at 1 mV, {SLOW_CORNER}\n"
            f"# earliest: faster end of the sum line's swing, {FAST_CORNER} and the same at {FAST_LIBERTY_TEMP} C\n"
            f"cmpout_max_ns = {latest:.4f}\n"
            f"cmpout_min_ns = {earliest:.4f}\n")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="file of the two delays")
    parser.add_argument("--folder", type=Path, help="run folder (default: beside the file)")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="factor on the transient's largest step (0.5 halves it)")
    args = parser.parse_args(argv)
    if not 0 < args.step_scale <= 1:
        parser.error("--step-scale must lie in (0, 1]")
    folder = (args.folder or args.out.parent / "decision").resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        spice_init(folder)
        slow = figures(run("slow", corner(SLOW_CORNER), folder, args.step_scale), "slow")
        fast_runs = [figures(run(name, corner(FAST_CORNER, temp), folder, args.step_scale), name)
                     for name, temp in (("fast", None), ("fast_cold", FAST_LIBERTY_TEMP))]
        latest, earliest = delays(slow, fast_runs)
        args.out.write_text(delay_text(latest, earliest))
    except (DecisionError, OSError, KeyError) as error:
        print(f"decision.py: {error}", file=sys.stderr)
        return 1
    for name, run_figures in [("slow", slow), ("fast", fast_runs[0]), ("fast_cold", fast_runs[1])]:
        print(f"decision.py: {name}: " + ", ".join(f"{key} {value:.4f}" for key, value in run_figures.items()))
    print(f"decision.py: CMPOUT from {earliest:.4f} to {latest:.4f} ns after CMPCLK")
    return 0


if __name__ == "__main__":
    sys.exit(main())
