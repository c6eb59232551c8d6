# ==============================================================================
# figures.py
# Model parameters and errors from ngspice and Icarus output
# ==============================================================================

import math
import re

WINDOWS = 13
SUMS = 17
DAC_BITS = 5

# Readings of model/line.sp, by window: the pedestal, a cell and the half unit
# from VRST up, each DAC group down from the level of HALF_WINDOW and back, and
# a cell 6.5 counts below VRST
PEDESTAL_WINDOW = 0
CELL_WINDOW = 1
HALF_WINDOW = 2
DAC_WINDOWS = {0: (2, 3), 1: (4, 5), 2: (6, 7), 4: (8, 9), 3: (10, 11)}
LOW_CELL_WINDOWS = (11, 12)

# Each plate settles from its pin to 1/128 count of its reading, which comes
# 2.45 ns after the edge of its source. The plates and the DAC groups settle
# after these steps: the cell at VRST, the half unit and each group's fall.
READ_AFTER_EDGE_NS = 2.45
SETTLED_COUNTS = 1 / 128
SETTLE_STEPS = {"cell": "cell_vrst_mv", "half": "half_mv"}
SETTLE_STEPS.update({f"dac{bit}": f"dac{bit}_mv" for bit in range(DAC_BITS)})

# Decision times are taken at 1 mV and 25 mV.
SLOW_INPUT_MV = 1.0
FAST_INPUT_MV = 25.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines that void an ngspice run even when it exits with 0
SIMULATOR_ERROR = re.compile(
    r"^\s*(?:error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
    r"no such vector|is not a vector|not available or has zero length|cannot open",
    re.IGNORECASE | re.MULTILINE)


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def check_log(text, what):
    match = SIMULATOR_ERROR.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise FigureError(f"{what}: simulator error: {line.strip()}")


def read_figures(text, names, what):
    """{name: value} for each name, printed exactly once as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise FigureError(f"{what}: no figure {name}")
        if len(found) > 1:
            raise FigureError(f"{what}: figure {name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise FigureError(f"{what}: figure {name} is not a number: {found[0]}")
        value = float(found[0])
        if not math.isfinite(value):
            raise FigureError(f"{what}: figure {name} is not finite: {found[0]}")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# Sum line
# ------------------------------------------------------------------------------
def line_parameters(text):
    """Model parameters of the sum line from the log of model/line.sp.

    Steps are in mV and positive. The cell step that sets the count is the
    one taken 6.5 counts below VRST, in the middle of the range that the
    16-unit trial gives SL in the MAC phase. SL's capacitance changes as SL
    passes REF, so the step at VRST is only kept as a figure.
    """
    names = ["vdda_v", "vrst_v", "latch_errors"]
    names += [f"sl_{k}" for k in range(WINDOWS)] + [f"ref_{k}" for k in range(WINDOWS)]
    names += [f"settle_{plate}_ns" for plate in SETTLE_STEPS]
    figures = read_figures(text, names, "line")
    vdda = figures["vdda_v"]
    vrst = figures["vrst_v"]
    sl = [figures[f"sl_{k}"] for k in range(WINDOWS)]
    ref = [figures[f"ref_{k}"] for k in range(WINDOWS)]

    if figures["latch_errors"] != 0:
        raise FigureError(f"line: {figures['latch_errors']:g} latches off their rails")
    for k, level in enumerate(sl + ref):
        if not 0.0 < level < vdda:
            raise FigureError(f"line: level {k % WINDOWS} of {'SL' if k < WINDOWS else 'REF'} "
                              f"at {level:g} V lies outside the rails")

    dac = {bit: 1e3 * (sl[before] - sl[down]) for bit, (before, down) in DAC_WINDOWS.items()}
    low, high = LOW_CELL_WINDOWS

    parameters = {
        "vdda_v": vdda,
        "vrst_v": vrst,
        "pedestal_mv": 1e3 * (sl[PEDESTAL_WINDOW] - vrst),
        "ref_pedestal_mv": 1e3 * (ref[PEDESTAL_WINDOW] - vrst),
        "cell_vrst_mv": 1e3 * (sl[CELL_WINDOW] - sl[PEDESTAL_WINDOW]),
        "cell_mv": 1e3 * (sl[high] - sl[low]),
        "half_mv": 1e3 * (sl[HALF_WINDOW] - sl[CELL_WINDOW]),
    }
    for bit in range(DAC_BITS):
        parameters[f"dac{bit}_mv"] = dac[bit]

    # REF follows SL through their coupling, taken on the 16-unit step
    before, down = DAC_WINDOWS[4]
    parameters["ref_coupling"] = (ref[down] - ref[before]) / (sl[down] - sl[before])

    for name in ("cell_vrst_mv", "cell_mv", "half_mv") + tuple(f"dac{bit}_mv" for bit in range(DAC_BITS)):
        if parameters[name] <= 0:
            raise FigureError(f"line: step {name} is {parameters[name]:g} mV, not positive")
    parameters.update(settling(figures, parameters))
    return parameters


def settling(figures, parameters):
    """{plate_tau_ns: ns} of each plate from the line deck's settling times.

    A plate that enters the band of SETTLED_COUNTS around its reading t after
    its pin is given the single time constant that enters it at the same
    time, t / ln(step / band), so the model meets the band when the column
    does. The delay through the driver is folded into that constant.
    """
    band_mv = SETTLED_COUNTS * parameters["cell_mv"]
    constants = {}
    for plate, step in SETTLE_STEPS.items():
        settle = figures[f"settle_{plate}_ns"]
        if not 0 < settle < READ_AFTER_EDGE_NS:
            raise FigureError(f"line: {plate} settles in {settle:g} ns, outside the "
                              f"{READ_AFTER_EDGE_NS:g} ns before its reading")
        # A step no larger than the band lies within it from its edge, so the
        # model takes it at once. A half unit that has lost its step must still
        # reach the model's rows, which judge it.
        if parameters[step] <= band_mv:
            constants[f"{plate}_tau_ns"] = 0.0
            continue
        constants[f"{plate}_tau_ns"] = settle / math.log(parameters[step] / band_mv)
    return constants


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def decision_parameters(text):
    """Decision times in ns from the log of model/decision.sp.

    The decision time is the slower edge at 1 mV. The regeneration time
    constant follows from the 1 mV and 25 mV times of the slower edges, a
    decision taking tau * ln(V/v) longer at v than at V.
    """
    names = ["vdda_v", "out_fast_rise_v", "out_slow_fall_v", "out_slow_rise_v", "out_fast_fall_v",
             "fast_rise_ns", "slow_fall_ns", "slow_rise_ns", "fast_fall_ns"]
    figures = read_figures(text, names, "decision")
    vdda = figures["vdda_v"]

    for name in ("out_fast_rise_v", "out_slow_rise_v"):
        if figures[name] < 0.9 * vdda:
            raise FigureError(f"decision: OUT at {figures[name]:g} V after a rising decision")
    for name in ("out_slow_fall_v", "out_fast_fall_v"):
        if figures[name] > 0.1 * vdda:
            raise FigureError(f"decision: OUT at {figures[name]:g} V after a falling decision")
    for name in ("fast_rise_ns", "slow_fall_ns", "slow_rise_ns", "fast_fall_ns"):
        if figures[name] <= 0:
            raise FigureError(f"decision: {name} is {figures[name]:g}, the measure failed")

    slow = max(figures["slow_rise_ns"], figures["slow_fall_ns"])
    fast = max(figures["fast_rise_ns"], figures["fast_fall_ns"])
    regeneration = max(0.0, (slow - fast) / math.log(FAST_INPUT_MV / SLOW_INPUT_MV))
    return {"decision_ns": slow, "fast_decision_ns": fast, "regeneration_ns": regeneration}


def offset_parameters(text):
    figures = read_figures(text, ["range_errors", "threshold_mv"], "offset")
    if figures["range_errors"] != 0:
        raise FigureError("offset: the threshold lies outside the search range")
    return {"offset_mv": figures["threshold_mv"]}


# ------------------------------------------------------------------------------
# Transistor column and model
# ------------------------------------------------------------------------------
def transistor_levels(text):
    """V(SL) in volts for sums 0 to 16 from the log of model/mac.sp."""
    names = ["vdda_v", "latch_errors"] + [f"sl_{total}" for total in range(SUMS)]
    figures = read_figures(text, names, "mac")
    if figures["latch_errors"] != 0:
        raise FigureError(f"mac: {figures['latch_errors']:g} latches off their rails")
    levels = [figures[f"sl_{total}"] for total in range(SUMS)]
    for total, level in enumerate(levels):
        if not 0.0 < level < figures["vdda_v"]:
            raise FigureError(f"mac: V(SL) of sum {total} at {level:g} V lies outside the rails")
    return levels


MODEL_LEVEL = re.compile(rf"^model_tb: sum (\d+) v_sl ({NUMBER}) v_ref ({NUMBER})\s*$", re.MULTILINE)
MODEL_CODE = re.compile(r"^model_tb: sum (\d+) code (\S+)\s*$", re.MULTILINE)
MODEL_DONE = re.compile(r"^model_tb: done, (\d+) conversions\s*$", re.MULTILINE)


def model_levels(text):
    """V(SL) in volts and the code for sums 0 to 16 from model_tb's output."""
    done = MODEL_DONE.findall(text)
    if len(done) != 1 or int(done[0]) != SUMS:
        raise FigureError("model: the testbench did not finish its 17 conversions")

    levels, codes = {}, {}
    for total, level, _ in MODEL_LEVEL.findall(text):
        if int(total) in levels:
            raise FigureError(f"model: sum {total} read twice")
        levels[int(total)] = float(level)
    for total, code in MODEL_CODE.findall(text):
        if int(total) in codes:
            raise FigureError(f"model: sum {total} coded twice")
        codes[int(total)] = int(code) if code.isdigit() else None

    for total in range(SUMS):
        if total not in levels:
            raise FigureError(f"model: no V(SL) for sum {total}")
        if total not in codes:
            raise FigureError(f"model: no code for sum {total}")
    return [levels[total] for total in range(SUMS)], [codes[total] for total in range(SUMS)]


def largest_error(transistor, model, count_mv):
    """(error in counts, sum) of the sum whose model V(SL) is furthest from the transistors'."""
    if len(transistor) != len(model) or not transistor:
        raise FigureError(f"{len(transistor)} transistor levels against {len(model)} of the model")
    if count_mv <= 0:
        raise FigureError(f"count of {count_mv:g} mV")
    errors = [abs(m - t) * 1e3 / count_mv for t, m in zip(transistor, model)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


# ------------------------------------------------------------------------------
# Parameter file of column_model
# ------------------------------------------------------------------------------
LINE_KEYS = ("vrst_v", "pedestal_mv", "ref_pedestal_mv", "ref_coupling", "cell_mv", "half_mv",
             "dac0_mv", "dac1_mv", "dac2_mv", "dac3_mv", "dac4_mv",
             "cell_tau_ns", "half_tau_ns", "dac0_tau_ns", "dac1_tau_ns", "dac2_tau_ns",
             "dac3_tau_ns", "dac4_tau_ns")
COMPARATOR_KEYS = ("offset_mv", "decision_ns", "fast_decision_ns", "regeneration_ns")
MODEL_KEYS = LINE_KEYS + COMPARATOR_KEYS


def parameter_text(parameters, corner, comparator=True):
    """The parameter file of column_model. Without the comparator's keys the
    model reads the sum line alone and decides nothing."""
    keys = MODEL_KEYS if comparator else LINE_KEYS
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise FigureError(f"model parameters lack {', '.join(missing)}")
    lines = [f"# column_model parameters at {corner}, from the block runs of the model bench"]
    lines += [f"{key:<18} = {parameters[key]:.9g}" for key in keys]
    return "\n".join(lines) + "\n"
