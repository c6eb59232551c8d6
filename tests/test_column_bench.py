# ==============================================================================
# test_column_bench.py
# Known answers for the column bench on behavioural stand-ins
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "column.sp"
SCRIPT = ROOT / "benches" / "post" / "column_centring.py"
VDD = 1.2
UNIT = 0.02

pytestmark = pytest.mark.ngspice


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------
# The column puts SL at VRST plus one unit for each active row, half a unit for
# HALF, less 2^k units for each DAC input k that has fallen. Each row weight
# and DAC weight can be set apart, so a sum that the deck drives wrongly moves
# its residue.
BUFFER = """
.subckt sg13g2_buf_1 X A VPWR VGND
B1 X 0 V = V(A)
.ends
"""


def cells(row_weights=None, dac_weights=None, latch_off=()):
    rows = row_weights or [1.0] * 16
    dacs = dac_weights or [1, 2, 4, 8, 16]
    active = " + ".join(f"{weight}*V(ACTL{row})" for row, weight in enumerate(rows))
    removed = " + ".join(f"{weight}*({VDD} - V(DB{bit}))" for bit, weight in enumerate(dacs))
    latches = "\n".join(
        f"xrow{row} standin_cell level={0.5 * VDD if row in latch_off else VDD}" for row in range(16))
    wwl = " ".join(f"WWL{row}" for row in range(16))
    actl = " ".join(f"ACTL{row}" for row in range(16))
    return f"""
.subckt standin_cell level=0
Vq qsource 0 {{level}}
Rq qsource q 1k
Vqb qbsource 0 0
Rqb qbsource qb 1k
.ends

.subckt cim_column {wwl} BL BLB {actl} DB0 DB1 DB2 DB3 DB4 DBH HMID HMIDR RPC RPD SL REF VDD VSS
Bsl SL 0 V = 0.4 + {UNIT / VDD}*({active} + 0.5*V(DBH) - ({removed}))
Bref REF 0 V = 0.4
{latches}
.ends

.subckt wl_driver ACTQ EVAL PD ACTL VDD VSS
B1 ACTL 0 V = V(ACTQ)*V(EVAL)/{VDD}
.ends

.subckt cdac DAC0 DAC1 DAC2 DAC3 DAC4 HALF DB0 DB1 DB2 DB3 DB4 DBH RPC RPD PDA VDD VSS
B0 DB0 0 V = V(DAC0)
B1 DB1 0 V = V(DAC1)
B2 DB2 0 V = V(DAC2)
B3 DB3 0 V = V(DAC3)
B4 DB4 0 V = V(DAC4)
BH DBH 0 V = V(HALF)
.ends

.subckt sum_line RSTL VRST SL REF HMID HMIDR VDD VSS
R1 VRST 0 1meg
.ends

.subckt strongarm INP INM CLK OUT VDD VSS
R1 OUT 0 1k
.ends
"""


def run(tmp_path, standins):
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    text = "\n".join([lines[0], f".param vdd={VDD}", BUFFER, standins, *body]) + "\n"
    (tmp_path / "standin.sp").write_text(text)
    deck = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    (tmp_path / "run.log").write_text(deck.stdout)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    residues = {int(total): float(value) for total, value in
                re.findall(r"^column: sum\s+(\d+) residue (\S+) counts$", post.stdout, flags=re.MULTILINE)}
    figures = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, flags=re.MULTILINE))
    return deck.returncode, post.returncode, residues, figures, deck.stdout + deck.stderr


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_every_sum_centred(tmp_path):
    deck, post, residues, figures, out = run(tmp_path, cells())
    assert deck == 0, out
    assert post == 0
    assert sorted(residues) == list(range(17))
    assert all(residue == pytest.approx(0.5, abs=1e-3) for residue in residues.values())
    assert float(figures["centring_counts"]) == pytest.approx(0.0, abs=1e-3)


def test_heavy_row_moves_the_sums_above_it(tmp_path):
    weights = [1.0] * 16
    weights[5] = 1.1
    deck, post, residues, figures, out = run(tmp_path, cells(row_weights=weights))
    assert deck == 0, out
    assert all(residues[total] == pytest.approx(0.5, abs=1e-3) for total in range(6))
    assert all(residues[total] == pytest.approx(0.6, abs=1e-3) for total in range(6, 17))
    assert float(figures["centring_counts"]) == pytest.approx(0.1, abs=1e-3)


def test_light_dac_bit_moves_the_codes_that_use_it(tmp_path):
    deck, post, residues, figures, out = run(tmp_path, cells(dac_weights=[1, 2, 4, 7.8, 16]))
    assert deck == 0, out
    for total in range(17):
        expected = 0.7 if total & 8 else 0.5
        assert residues[total] == pytest.approx(expected, abs=1e-3), total
    assert float(figures["centring_counts"]) == pytest.approx(0.2, abs=1e-3)


# ------------------------------------------------------------------------------
# Latch check
# ------------------------------------------------------------------------------
def test_lost_weight_fails(tmp_path):
    deck, post, residues, figures, out = run(tmp_path, cells(latch_off=(11,)))
    assert deck != 0
    assert "latch nodes off their rail" in out
