# ==============================================================================
# test_layout_centring.py
# Synthetic logs through the column centring script
# ==============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "column_centring.py"
COUNT = 0.0196


def log_lines(residues, count=COUNT, flip=()):
    lines = ["ngspice banner", "window = 1.0e-02"]
    for total in range(17):
        window = residues.get(total, 0.5) * count
        step = count if total % 2 else -count
        if total in flip:
            step = -step
        lines.append(f"column: sum {total} window {window:.6e} stepped {window + step:.6e}")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_every_sum_centred(tmp_path):
    code, figures = run(tmp_path, log_lines({}))
    assert code == 0
    assert figures["centring_counts"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("high, low", [(3, 12), (12, 3)])
def test_worst_sum_in_either_order(tmp_path, high, low):
    code, figures = run(tmp_path, log_lines({high: 0.58, low: 0.45}))
    assert code == 0
    assert figures["centring_counts"] == pytest.approx(0.08, abs=1e-4)


def test_residue_below_half_counts_as_far_as_above(tmp_path):
    code, figures = run(tmp_path, log_lines({16: 0.43}))
    assert code == 0
    assert figures["centring_counts"] == pytest.approx(0.07, abs=1e-4)


def test_count_comes_from_the_run(tmp_path):
    code, figures = run(tmp_path, log_lines({5: 0.6}, count=2 * COUNT))
    assert code == 0
    assert figures["centring_counts"] == pytest.approx(0.1, abs=1e-4)


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------
def test_step_of_wrong_sign_fails(tmp_path):
    code, figures = run(tmp_path, log_lines({}, flip={7}))
    assert code != 0
    assert "centring_counts" not in figures


def test_missing_sum_fails(tmp_path):
    text = "".join(line + "\n" for line in log_lines({}).splitlines() if not line.startswith("column: sum 9 "))
    code, figures = run(tmp_path, text)
    assert code != 0
    assert figures == {}


def test_repeated_sum_fails(tmp_path):
    text = log_lines({}) + "column: sum 4 window 1e-2 stepped -1e-2\n"
    code, figures = run(tmp_path, text)
    assert code != 0


def test_garbled_line_fails(tmp_path):
    text = log_lines({}).replace("column: sum 2 window", "column: sum 2 window nan?")
    code, figures = run(tmp_path, text)
    assert code != 0


def test_missing_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode != 0
    assert "centring_counts" not in result.stdout
