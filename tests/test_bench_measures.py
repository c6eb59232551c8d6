# ==============================================================================
# test_bench_measures.py
# Known answers for the measurements inside the block decks
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VDD = 1.2
ROWS = 16

pytestmark = pytest.mark.ngspice


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
def measurements(deck):
    """The deck's control lines after its transient, as the deck has them."""
    lines = (BENCHES / deck).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    stop = next(index for index, line in enumerate(lines) if line.startswith(".endc"))
    return lines[start + 1:stop]


def probes(lines):
    text = "\n".join(lines)
    voltages = set(re.findall(r"\bv\(([^)]+)\)", text, flags=re.IGNORECASE))
    currents = set(re.findall(r"\bi\(([^)]+)\)", text, flags=re.IGNORECASE))
    return voltages, currents


def simulate(tmp_path, deck, sources, stop_ns, step_ps=10):
    """Runs the deck's measurements on synthetic waveforms.

    sources maps a node to a B-source expression in time (seconds), a sense
    source to the current that it carries into its block, or a supply to
    ("supply", current drawn from it). Every other probe sits at 0.
    """
    lines = measurements(deck)
    voltages, currents = probes(lines)
    netlist = [f"synthetic waveforms for {deck}"]
    for number, node in enumerate(sorted(voltages)):
        expression = sources.get(node, "0")
        netlist.append(f"B{number} {node} 0 V = {expression}")
    for name in sorted(currents):
        current = sources.get(name, 0)
        if isinstance(current, tuple):
            # a supply sources the current, so the deck reads it negative
            netlist.append(f"{name} supply_{name} 0 {VDD}")
            netlist.append(f"I{name} supply_{name} 0 {current[1]}")
            continue
        # a sense source carries the current drawn by a sink behind it
        netlist.append(f"{name} sense_{name} sink_{name} 0")
        netlist.append(f"Vfeed_{name} sense_{name} 0 {VDD}")
        netlist.append(f"I{name} sink_{name} 0 {current}")
    netlist += [".control", "set num_threads=1",
                f"tran {step_ps}p {stop_ns}n 0 {step_ps}p", *lines, ".endc", ".end"]
    (tmp_path / "synthetic.sp").write_text("\n".join(netlist) + "\n")
    result = subprocess.run(["ngspice", "-b", "synthetic.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE)}
    return result.returncode, figures, result.stdout


def step(at_ns, size):
    """A 100 ps ramp of size centred at at_ns, as a B-source expression."""
    return f"({size})*min(max((time-{at_ns}n)/100p + 0.5, 0), 1)"


def settling(at_ns, size, tau_ns):
    """Exponential approach of size from at_ns on."""
    return f"({size})*(1 - exp(-max(time-{at_ns}n, 0)/{tau_ns}n))"


def latches(weights, overrides=None):
    overrides = overrides or {}
    sources = {}
    for row, weight in enumerate(weights):
        sources[f"xarray.xrow{row}.q"] = str(overrides.get(row, weight * VDD))
    return sources


# ------------------------------------------------------------------------------
# count
# ------------------------------------------------------------------------------
COUNT_WEIGHTS = [1, 0, 1] + [0] * 13


def count_sources(hold=0.46, **latch):
    # cell step of 22.8 mV at 15 ns, DAC unit of 22.6 mV down at 25 ns,
    # a new level at 35 ns and a second cell step of 19.5 mV at 45 ns;
    # REF sits 5 mV below SL's start, which the differences must remove.
    sum_line = " + ".join(["0.4", step(15, 0.0228), step(25, -0.0226), step(35, 0.01),
                           step(45, 0.0195)])
    sources = {"sl": sum_line, "ref": "0.395", "vdda": str(VDD),
               "xperiphery.xcmp.dp": str(hold), "xperiphery.xcmp.dm": str(hold)}
    sources.update(latches(COUNT_WEIGHTS, **latch))
    return sources


def test_count_known_answers(tmp_path):
    code, figures, out = simulate(tmp_path, "count.sp", count_sources(), 50)
    assert code == 0, out
    assert figures["cell_mv"] == pytest.approx(22.8, abs=0.01)
    assert figures["dac_mv"] == pytest.approx(22.6, abs=0.01)
    assert figures["mismatch_pct"] == pytest.approx((22.8 / 22.6 - 1) * 100, abs=0.05)
    assert figures["decision_mv"] == pytest.approx(19.5, abs=0.01)
    assert figures["hold_drop_mv"] == pytest.approx(10, abs=0.01)
    assert figures["latch_errors"] == 0


def test_count_fails_with_the_pair_off(tmp_path):
    code, figures, out = simulate(tmp_path, "count.sp", count_sources(hold=0.45), 50)
    assert code != 0
    assert "carries no current" in out


# A row 11% of VDDA off its rail fails and one 9% off passes, for a one and a zero.
@pytest.mark.parametrize("row, level, errors", [
    (0, 0.89 * VDD, 1), (7, 0.11 * VDD, 1), (0, 0.91 * VDD, 0), (7, 0.09 * VDD, 0),
    (15, 0.5 * VDD, 1)])
def test_count_latch_margin(tmp_path, row, level, errors):
    code, figures, out = simulate(tmp_path, "count.sp", count_sources(overrides={row: level}), 50)
    assert figures["latch_errors"] == errors
    assert (code != 0) == bool(errors)


# ------------------------------------------------------------------------------
# settle
# ------------------------------------------------------------------------------
COUNT = 0.0228
PLATE_TAU = 0.1
DAC_TAU = 0.12
RESIDUE = 1e-3
RESET_TAU = 1.0


def settle_sources(plate_tau=PLATE_TAU, **latch):
    # EVAL's pin crosses VDDA/2 at 10.1 ns and the plates start at 10.2 ns;
    # DAC4 crosses at 15.1 ns and the DAC starts at 15.2 ns; RSTL crosses at
    # 37.6 ns and SL then decays towards REF from RESIDUE with RESET_TAU.
    plates = 16.5 * COUNT
    dac = -16 * COUNT
    difference = (f"(time < 37.6n ? {settling(10.2, plates, plate_tau)} + "
                  f"{settling(15.2, dac, DAC_TAU)} : "
                  f"{RESIDUE}*exp(-(time - 37.6n)/{RESET_TAU}n))")
    sources = {"sl": f"0.4 + {difference}", "ref": "0.4", "vdda": str(VDD),
               "eval": step(10.1, VDD), "dac4": f"{VDD} - {step(15.1, VDD)}",
               "rstl": step(37.6, VDD)}
    sources.update(latches([1] * ROWS, **latch))
    return sources


def test_settle_known_answers(tmp_path):
    code, figures, out = simulate(tmp_path, "settle.sp", settle_sources(), 42)
    assert code == 0, out
    assert figures["count_mv"] == pytest.approx(COUNT * 1e3, rel=1e-3)
    # the last exit from a band of 1/128 count around the settled level
    plate = 10.2 + PLATE_TAU * math.log(16.5 * 128) - 10.1
    dac = 15.2 + DAC_TAU * math.log(16 * 128) - 15.1
    assert figures["plate_ns"] == pytest.approx(plate, abs=0.01)
    assert figures["dac_ns"] == pytest.approx(dac, abs=0.01)
    # read 2.5 ns after RSTL crosses VDDA/2
    residue = RESIDUE * math.exp(-2.5 / RESET_TAU) / COUNT
    assert figures["reset_residue_counts"] == pytest.approx(residue, rel=0.01)
    assert figures["latch_errors"] == 0


def test_settle_follows_the_time_constant(tmp_path):
    code, figures, out = simulate(tmp_path, "settle.sp", settle_sources(plate_tau=0.2), 42)
    assert code == 0, out
    plate = 10.2 + 0.2 * math.log(16.5 * 128) - 10.1
    assert figures["plate_ns"] == pytest.approx(plate, abs=0.01)


def test_settle_latch_lost(tmp_path):
    code, figures, out = simulate(tmp_path, "settle.sp", settle_sources(overrides={9: 0.85 * VDD}),
                                  42)
    assert code != 0
    assert figures["latch_errors"] == 1


# ------------------------------------------------------------------------------
# block_leakage
# ------------------------------------------------------------------------------
BLOCK_WEIGHTS = [1 - row % 2 for row in range(ROWS)]
FIRST = {"VCELLS": 14.0, "VDRV": 19.0, "VDACS": 8.0, "VSUM": 4.0, "VCMP": 6.0}
SECOND = {"VCELLS": 14.2, "VDRV": 19.1, "VDACS": 8.3, "VSUM": 4.4, "VCMP": 6.5}


def block_sources(**latch):
    sources = {"vdda": str(VDD)}
    for name in FIRST:
        sources[name] = f"PWL(0 {FIRST[name]}n 200n {FIRST[name]}n 200.01n {SECOND[name]}n)"
    sources.update(latches(BLOCK_WEIGHTS, **latch))
    return sources


def test_block_leakage_known_answers(tmp_path):
    code, figures, out = simulate(tmp_path, "block_leakage.sp", block_sources(), 300, step_ps=1000)
    assert code == 0, out
    # the second window is the figure
    assert figures["cells_na"] == pytest.approx(14.2, abs=0.01)
    assert figures["driver_na"] == pytest.approx(19.1, abs=0.01)
    assert figures["converter_na"] == pytest.approx(8.3 + 4.4 + 6.5, abs=0.01)
    assert figures["total_na"] == pytest.approx(sum(SECOND.values()), abs=0.01)
    drift = 100 * (sum(SECOND.values()) / sum(FIRST.values()) - 1)
    assert figures["drift_pct"] == pytest.approx(drift, abs=0.02)
    assert figures["latch_errors"] == 0


def test_block_leakage_latch_lost(tmp_path):
    code, figures, out = simulate(tmp_path, "block_leakage.sp",
                                  block_sources(overrides={3: 0.2 * VDD}), 300, step_ps=1000)
    assert code != 0
    assert figures["latch_errors"] == 1


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------
def cell_sources(q_high=0.0):
    # a one written by 5.9 ns, a zero by 11.9 ns; 0.87 nA drawn from VDDA
    q = f"{step(3, VDD)} - {step(9, VDD)} + {step(30, q_high)}"
    return {"xdut.q": q, "xdut.qb": f"{VDD} - ({q})", "vdda": str(VDD), "VDDA": ("supply", 0.87e-9)}


def test_cell_known_answers(tmp_path):
    code, figures, out = simulate(tmp_path, "cell.sp", cell_sources(), 40)
    assert code == 0, out
    assert figures["write_errors"] == 0
    assert figures["leak_na"] == pytest.approx(0.87, abs=0.005)
    assert figures["latch_errors"] == 0


@pytest.mark.parametrize("q_high, errors", [(0.11 * VDD, 2), (0.09 * VDD, 0)])
def test_cell_latch_over_the_leakage_window(tmp_path, q_high, errors):
    code, figures, out = simulate(tmp_path, "cell.sp", cell_sources(q_high), 40)
    assert figures["latch_errors"] == errors
    assert (code != 0) == bool(errors)


# ------------------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------------------
def test_leakage_rail_drift_known_answer(tmp_path):
    # the gated rail of row 0 rises 0.3 mV from 200 ns to 400 ns
    rail = "1.295 + 0.3m*max(time - 200n, 0)/200n"
    code, figures, out = simulate(tmp_path, "leakage.sp", {"xperiphery.xdrv0.vgate": rail}, 400,
                                  step_ps=1000)
    assert code == 0, out
    assert figures["rail_drift_mv"] == pytest.approx(0.3, abs=0.001)
    assert (tmp_path / "column.dat").is_file()
