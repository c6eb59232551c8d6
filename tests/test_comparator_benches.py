# ==============================================================================
# test_comparator_benches.py
# Known answers for the comparator decks on ideal stand-ins
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VDD = 1.2
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

pytestmark = pytest.mark.ngspice


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------
# Each stand-in keeps the port order and the probed inner nets of the real
# cell. The comparator holds INP - INM from CLK's rising edge and decides
# while CLK is high: om wins when the held difference is above its offset,
# which moves by history times the previous decision (+1 for OUT high, -1
# for OUT low). Its decision follows CLK by delay, the time that a 1 V/ns
# ramp started at CLK's mid-rail takes to reach delay in ns, and its outputs
# swing over that fraction of VDD.
BUFFER = """
.subckt sg13g2_buf_1 X A VPWR VGND
B1 X 0 V = V(A)
.ends
"""

CAPACITOR = """
.subckt cap_cmim plus minus w=1u l=1u
C1 plus minus {1.5e-3*w*l + 4e-11*2*(w + l)}
.ends
"""


def comparator(offset=0.0, history=0.0, delay=0.1e-9, polarity=1, leak=1e6, swing=1.0):
    return f"""
.subckt strongarm INP INM CLK OUT VDD VSS
Bclock clock 0 V = 0.5*(1 + tanh((V(CLK) - {VDD / 2})/0.002))
Bramp 0 ramp I = 1u*V(clock) - 1m*(1 - V(clock))*V(ramp)
Cramp ramp 0 1f
Rramp ramp 0 1e12
Bgate gate 0 V = 0.5*(1 + tanh((V(ramp) - {delay * 1e9})/0.001))
Bsample 0 sample I = 1m*(1 - V(clock))*(V(INP) - V(INM) - V(sample))
Csample sample 0 1f
Rsample sample 0 1e12
Bthreshold threshold 0 V = {offset} + {history}*(2*V(prev)/{VDD} - 1)
Bom om 0 V = {swing * VDD}*V(gate)*0.5*(1 + {polarity}*tanh((V(sample) - V(threshold))/10u))
Bop op 0 V = {swing * VDD}*V(gate)*0.5*(1 - {polarity}*tanh((V(sample) - V(threshold))/10u))
Bout 0 OUT I = 1m*V(gate)*(V(om) - V(OUT))
Cout OUT 0 1f
Rout OUT 0 1e12
Bprev 0 prev I = 1m*(1 - V(clock))*(V(OUT) - V(prev))
Cprev prev 0 1f
Rprev prev 0 1e12
Rleak VDD VSS {leak}
.ends
"""


def noise_comparator(resistance):
    # dp and dm are held by the deck; the pair is a transconductor behind a
    # series resistor, whose noise is then the whole input-referred noise
    return f"""
.subckt strongarm INP INM CLK OUT VDD VSS
Vtail tail 0 1.0
Rseries INP inpx {resistance}
Gpair dm dp inpx INM 1m
Rout OUT 0 1k
.ends
"""


def column(weights_off=(), bar_off=(), count_cap=4.67e-15):
    rows = []
    for row in range(16):
        level = 0.5 * VDD if row in weights_off else VDD
        level_bar = 0.5 * VDD if row in bar_off else 0.0
        rows.append(f"xrow{row} standin_cell level={level} level_bar={level_bar}")
    wwl = " ".join(f"WWL{i}" for i in range(16))
    actl = " ".join(f"ACTL{i}" for i in range(16))
    actq = " ".join(f"ACTQ{i}" for i in range(16))
    return f"""
.subckt standin_cell level=0 level_bar=0
Vq qsource 0 {{level}}
Rq qsource q 1k
Vqb qbsource 0 {{level_bar}}
Rqb qbsource qb 1k
.ends

.subckt cim_column {wwl} BL BLB {actl} DB0 DB1 DB2 DB3 DB4 DBH HMID HMIDR RPC RPD SL REF VDD VSS
Csl SL VSS 555f
Cref REF VSS 555f
{chr(10).join(rows)}
.ends

.subckt abolut_periphery VDDA VSS VRST {actq} EVAL HALF DAC0 DAC1 DAC2 DAC3 DAC4 RSTL CMPCLK PDA
+ CMPOUT {actl} DB0 DB1 DB2 DB3 DB4 DBH HMID HMIDR RPC RPD SL REF
Bresetsl 0 SL I = 1m*(V(RSTL)/{VDD})*(V(VRST) - V(SL))
Bresetref 0 REF I = 1m*(V(RSTL)/{VDD})*(V(VRST) - V(REF))
Chalf HALF SL {count_cap}
xcmp SL REF CMPCLK CMPOUT VDDA VSS strongarm
.ends
"""


def run_deck(tmp_path, deck, cells, extra=""):
    lines = (BENCHES / deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    text = "\n".join([lines[0], f".param vdd={VDD}", BUFFER, CAPACITOR, cells, extra, *body]) + "\n"
    (tmp_path / "standin.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE)}
    return result.returncode, figures, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# comparator_offset
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv", [2.0, -3.5])
def test_offset_known_answer(tmp_path, offset_mv):
    code, figures, out = run_deck(tmp_path, "comparator_offset.sp", comparator(offset=offset_mv * 1e-3))
    assert code == 0, out
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.005)


def test_offset_swapped_comparator_fails(tmp_path):
    code, figures, out = run_deck(tmp_path, "comparator_offset.sp", comparator(offset=2e-3, polarity=-1))
    assert code != 0
    assert "offset_mv" not in figures


def test_offset_outside_range_fails(tmp_path):
    code, figures, out = run_deck(tmp_path, "comparator_offset.sp", comparator(offset=12e-3))
    assert code != 0
    assert "offset_mv" not in figures


@pytest.mark.parametrize("offset_mv", [-9.995, 9.995])
def test_offset_at_an_end_of_the_range_fails(tmp_path, offset_mv):
    code, figures, out = run_deck(tmp_path, "comparator_offset.sp", comparator(offset=offset_mv * 1e-3))
    assert code != 0
    assert "offset_mv" not in figures


def test_offset_short_swing_fails(tmp_path):
    code, figures, out = run_deck(tmp_path, "comparator_offset.sp", comparator(offset=2e-3, swing=0.8))
    assert code != 0
    assert "offset_mv" not in figures
    assert "unsettled" in out


# ------------------------------------------------------------------------------
# comparator_history
# ------------------------------------------------------------------------------
def test_history_known_answer(tmp_path):
    code, figures, out = run_deck(tmp_path, "comparator_history.sp",
                                  comparator(offset=1e-3, history=0.3e-3))
    assert code == 0, out
    assert figures["after_high_mv"] == pytest.approx(1.3, abs=0.005)
    assert figures["after_low_mv"] == pytest.approx(0.7, abs=0.005)
    assert figures["history_mv"] == pytest.approx(0.6, abs=0.005)


def test_history_of_opposite_sign(tmp_path):
    code, figures, out = run_deck(tmp_path, "comparator_history.sp",
                                  comparator(offset=-2e-3, history=-0.4e-3))
    assert code == 0, out
    assert figures["history_mv"] == pytest.approx(-0.8, abs=0.01)


def test_history_swapped_comparator_fails(tmp_path):
    code, figures, out = run_deck(tmp_path, "comparator_history.sp", comparator(polarity=-1))
    assert code != 0
    assert "history_mv" not in figures


# ------------------------------------------------------------------------------
# comparator_delay
# ------------------------------------------------------------------------------
def test_delay_known_answer(tmp_path):
    code, figures, out = run_deck(tmp_path, "comparator_delay.sp",
                                  comparator(delay=0.7e-9, leak=1e6))
    assert code == 0, out
    assert figures["decision_ns"] == pytest.approx(0.7, abs=0.01)
    # 1.2 uA through the stand-in: four periods of 5 ns at 1.2 V, per decision
    assert figures["energy_fj"] == pytest.approx(1.2e-6 * 20e-9 * VDD / 4 * 1e15, rel=0.01)
    assert figures["leakage_na"] == pytest.approx(1200, rel=0.01)


def test_delay_swapped_comparator_fails(tmp_path):
    code, figures, out = run_deck(tmp_path, "comparator_delay.sp", comparator(delay=0.7e-9, polarity=-1))
    assert code != 0
    assert "decision_ns" not in figures


# ------------------------------------------------------------------------------
# comparator_noise
# ------------------------------------------------------------------------------
def test_noise_known_answer(tmp_path):
    resistance = 10e3
    code, figures, out = run_deck(tmp_path, "comparator_noise.sp", noise_comparator(resistance))
    assert code == 0, out
    fstop = 1 / (2 * 0.23e-9)
    comparator_uv = 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN * resistance * fstop * (1 - 1e-6))
    side = 1.5e-3 * 19.3e-6 ** 2 + 4e-11 * 4 * 19.3e-6
    ktc_uv = 1e6 * math.sqrt(2 * BOLTZMANN * KELVIN / side)
    assert figures["noise_uv"] == pytest.approx(comparator_uv, rel=0.01)
    assert figures["ktc_uv"] == pytest.approx(ktc_uv, rel=0.01)
    assert figures["ktc_counts_3sigma"] == pytest.approx(3e-3 * ktc_uv / 19.3, rel=0.01)
    total = 3e-3 * math.hypot(comparator_uv, ktc_uv) / 19.3
    assert figures["noise_counts_3sigma"] == pytest.approx(total, rel=0.01)


# ------------------------------------------------------------------------------
# column_threshold
# ------------------------------------------------------------------------------
def expected_count_mv(count_cap=4.67e-15):
    return 2e3 * VDD * count_cap / (555e-15 + count_cap + 1e-15)


@pytest.mark.parametrize("offset_mv", [3.0, -6.0])
def test_column_threshold_known_answer(tmp_path, offset_mv):
    cells = column() + comparator(offset=offset_mv * 1e-3)
    code, figures, out = run_deck(tmp_path, "column_threshold.sp", cells)
    assert code == 0, out
    count = expected_count_mv()
    assert figures["threshold_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert figures["count_mv"] == pytest.approx(count, rel=0.01)
    assert figures["threshold_counts"] == pytest.approx(offset_mv / count, abs=0.001)
    assert figures["latch_errors"] == 0


def test_column_threshold_outside_range_fails(tmp_path):
    cells = column() + comparator(offset=40e-3)
    code, figures, out = run_deck(tmp_path, "column_threshold.sp", cells)
    assert code != 0
    assert "threshold_counts" not in figures


def test_column_threshold_short_swing_fails(tmp_path):
    cells = column() + comparator(offset=2e-3, swing=0.8)
    code, figures, out = run_deck(tmp_path, "column_threshold.sp", cells)
    assert code != 0
    assert "threshold_counts" not in figures
    assert "unsettled" in out


def test_column_threshold_swapped_comparator_fails(tmp_path):
    cells = column() + comparator(offset=2e-3, polarity=-1)
    code, figures, out = run_deck(tmp_path, "column_threshold.sp", cells)
    assert code != 0
    assert "threshold_counts" not in figures


@pytest.mark.parametrize("weights_off, bar_off", [((9,), ()), ((), (15,)), ((0,), ())])
def test_column_threshold_lost_weight_fails(tmp_path, weights_off, bar_off):
    cells = column(weights_off=weights_off, bar_off=bar_off) + comparator(offset=2e-3)
    code, figures, out = run_deck(tmp_path, "column_threshold.sp", cells)
    assert code != 0
    assert figures.get("latch_errors", 0) >= 1
