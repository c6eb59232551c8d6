# ==============================================================================
# test_flow_decision.py
# Tests of the CMPOUT delays from the decision deck
# ==============================================================================

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "flow" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


decision = load("decision")
figures = load("figures")

LOG = """Circuit: * flow_decision: CLK to OUT of strongarm
vdda_v = 1.08
out_slow_rise_v = 1.07999
out_slow_fall_v = 2.1e-06
out_top_rise_v = 1.08
out_bottom_fall_v = 1.3e-06
slow_rise_ns = 1.3414
slow_fall_ns = 1.181
top_rise_ns = 0.9616
bottom_fall_ns = 0.776
Note: Simulation executed from .control section
"""


def run_times(slow_rise, slow_fall, top_rise, bottom_fall):
    return {"slow_rise_ns": slow_rise, "slow_fall_ns": slow_fall, "top_rise_ns": top_rise,
            "bottom_fall_ns": bottom_fall}


# ------------------------------------------------------------------------------
# Decision times of one run
# ------------------------------------------------------------------------------
def test_times_known():
    assert decision.figures(LOG, "slow") == run_times(1.3414, 1.181, 0.9616, 0.776)


@pytest.mark.parametrize("old, new, message", [
    ("slow_fall_ns = 1.181\n", "", "slow_fall_ns"),
    ("slow_rise_ns = 1.3414", "slow_rise_ns = -1e+09", "slow_rise_ns"),
    ("top_rise_ns = 0.9616", "top_rise_ns = 2.6", "top_rise_ns"),
    ("bottom_fall_ns = 0.776", "bottom_fall_ns = 0.7x6", "bottom_fall_ns"),
    ("out_top_rise_v = 1.08", "out_top_rise_v = 4e-06", "rising decision"),
    ("out_slow_fall_v = 2.1e-06", "out_slow_fall_v = 1.07", "falling decision"),
    ("vdda_v = 1.08\n", "vdda_v = 1.08\nError: measure  top_rise  trig(TARG) : out of interval\n",
     "simulator error"),
])
def test_garbled_run_fails(old, new, message):
    assert old in LOG
    with pytest.raises(decision.DecisionError, match=message):
        decision.figures(LOG.replace(old, new), "slow")


def test_repeated_figure_fails():
    with pytest.raises(decision.DecisionError, match="slow_rise_ns"):
        decision.figures(LOG + "slow_rise_ns = 1.2\n", "slow")


# ------------------------------------------------------------------------------
# Latest and earliest
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall", [(1.34, 1.18), (1.18, 1.34)])
def test_latest_is_the_slower_sign_at_1_mv(rise, fall):
    slow = run_times(rise, fall, 2.0, 2.0)
    fast = [run_times(0.5, 0.5, 0.41, 0.37)]
    assert decision.delays(slow, fast) == (1.34, 0.37)


@pytest.mark.parametrize("hot, cold", [
    (run_times(0.58, 0.49, 0.41, 0.37), run_times(0.52, 0.44, 0.37, 0.34)),
    (run_times(0.52, 0.44, 0.34, 0.37), run_times(0.58, 0.49, 0.41, 0.37)),
])
def test_earliest_is_the_faster_swing_end_over_the_fast_runs(hot, cold):
    slow = run_times(1.34, 1.18, 0.96, 0.78)
    assert decision.delays(slow, [hot, cold]) == (1.34, 0.34)
    assert decision.delays(slow, [cold, hot]) == (1.34, 0.34)


def test_no_fast_run_fails():
    with pytest.raises(decision.DecisionError):
        decision.delays(run_times(1.34, 1.18, 0.96, 0.78), [])


def test_written_delays_read_back(tmp_path):
    path = tmp_path / "cmpout_delay.txt"
    path.write_text(decision.delay_text(1.34142, 0.33718))
    assert figures.cmpout_delays(path) == {"cmpout_max_ns": 1.3414, "cmpout_min_ns": 0.3372}


# ------------------------------------------------------------------------------
# Deck and corners
# ------------------------------------------------------------------------------
INCLUDES = {"header.spice": "/run/h.spice", "strongarm.sp": "/c/s.sp", "sg13g2_stdcell.spice": "/k/s.spice"}


def test_deck_of_the_flow():
    text = decision.deck_text(decision.DECK.read_text(), INCLUDES)
    assert text.startswith("* flow_decision:")
    assert "set num_threads=1" in text
    assert ".include /run/h.spice" in text
    assert "tran 5p 25.2n 0 1e-11" in text
    assert "tran 5p 25.2n 0 5e-12" in decision.deck_text(decision.DECK.read_text(), INCLUDES, 0.5)


def test_deck_with_unknown_include_fails():
    with pytest.raises(decision.DecisionError, match="other.sp"):
        decision.deck_text("* t\n.include other.sp\n", INCLUDES)


def test_deck_without_largest_step_fails():
    with pytest.raises(decision.DecisionError, match="largest step"):
        decision.deck_text("* t\ntran 5p 25n\n", INCLUDES)


def test_headers_of_the_corners(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    slow = decision.header(decision.corner("ss_1v08_0c"), "trtol=1").splitlines()
    assert "/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in slow[1]
    assert slow[2].endswith("cap_wcs") and slow[3].endswith("res_wcs")
    assert slow[4:] == [".option trtol=1", ".temp 0", ".param vdd=1.08"]
    cold = decision.header(decision.corner("ff_1v32_85c", -40), "trtol=1").splitlines()
    assert cold[1].endswith("mos_ff") and cold[2].endswith("cap_bcs")
    assert cold[4:] == [".option trtol=1", ".temp -40", ".param vdd=1.32"]


def test_unknown_corner_fails():
    with pytest.raises(decision.DecisionError, match="nocorner"):
        decision.corner("nocorner")


# ------------------------------------------------------------------------------
# The SDC's reader
# ------------------------------------------------------------------------------
def tcl(tmp_path, path):
    """tclsh on a script file, which exits non-zero on an error as the flow does."""
    script = tmp_path / "read.tcl"
    script.write_text(f"source {ROOT / 'flow' / 'cmpout_delay.tcl'}\n"
                      f"puts [read_cmpout_delays {path}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def read_in_tcl(tmp_path, text):
    path = tmp_path / "cmpout_delay.txt"
    path.write_text(text)
    return tcl(tmp_path, path)


def test_tcl_reader_known(tmp_path):
    result = read_in_tcl(tmp_path, decision.delay_text(1.3414, 0.3372))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1.3414", "0.3372"]


@pytest.mark.parametrize("text", [
    "cmpout_max_ns = 1.3414\n",
    "cmpout_max_ns = 1.3414\ncmpout_min_ns = 0.33x2\n",
    "cmpout_max_ns = 1.3414\ncmpout_min_ns = 0.3372\ncmpout_min_ns = 0.3000\n",
    "cmpout_max_ns = 0.3372\ncmpout_min_ns = 1.3414\n",
    "cmpout_max_ns = 1.3414\ncmpout_min_ns = 0.3372\nset_input_delay 0\n",
    "",
])
def test_tcl_reader_garbled_fails(tmp_path, text):
    result = read_in_tcl(tmp_path, text)
    assert result.returncode != 0
    assert "cmpout_delay.txt" in result.stderr


def test_tcl_reader_missing_file_fails(tmp_path):
    result = tcl(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "absent.txt" in result.stderr
