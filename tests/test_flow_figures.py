# ==============================================================================
# test_flow_figures.py
# Tests of the flow's figure parser
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

SLOW = (CASES / "timing_slow.log").read_text()
FAST = (CASES / "timing_fast.log").read_text()
DELAYS = ("# CMPOUT after CMPCLK rises at the comparator, written by flow/decision.py\n"
          "cmpout_max_ns = 1.3414\n"
          "cmpout_min_ns = 0.3372\n")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def paths(text):
    """The log's head, its path blocks and its tail."""
    head, *blocks = text.split("Startpoint: ")
    tail_at = blocks[-1].index("Design area")
    tail = blocks[-1][tail_at:]
    blocks[-1] = blocks[-1][:tail_at]
    return head, ["Startpoint: " + block for block in blocks], tail


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_figures(tmp_path, capsys):
    slow = write(tmp_path, "slow.log", SLOW)
    fast = write(tmp_path, "fast.log", FAST)
    delays = write(tmp_path, "cmpout_delay.txt", DELAYS)
    code = figures.main(["figures.py", str(CASES / "route.json"), str(slow), str(fast), str(delays)])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "setup_slack_slow_ns = 0.2927",
        "hold_slack_slow_ns = 0.2342",
        "setup_slack_fast_ns = 0.6541",
        "hold_slack_fast_ns = -0.0125",
        "area_um2 = 3680",
        "cmpout_max_ns = 1.3414",
        "cmpout_min_ns = 0.3372",
    ]


def test_worst_path_in_both_orders(tmp_path):
    head, blocks, tail = paths(SLOW)
    forward = write(tmp_path, "forward.log", head + "".join(blocks) + tail)
    backward = write(tmp_path, "backward.log", head + "".join(reversed(blocks)) + tail)
    assert figures.timing(forward, "slow") == (0.2927, 0.2342, 3680.0)
    assert figures.timing(backward, "slow") == (0.2927, 0.2342, 3680.0)


def test_setup_and_hold_kept_apart(tmp_path):
    # A hold path with less slack than every setup path must not become the setup figure
    text = SLOW.replace("0.2342   slack (MET)", "0.0100   slack (MET)")
    assert figures.timing(write(tmp_path, "slow.log", text), "slow")[:2] == (0.2927, 0.01)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_log_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.timing(tmp_path / "absent.log", "slow")


def test_missing_route_count_fails():
    with pytest.raises(figures.FigureError):
        figures.route_violations(CASES / "route_unfinished.json")


def test_garbled_route_metrics_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.route_violations(write(tmp_path, "route.json", '{"detailedroute__route__drc'))
    with pytest.raises(figures.FigureError):
        figures.route_violations(
            write(tmp_path, "route.json", '{"detailedroute__route__drc_errors": "none"}'))


@pytest.mark.parametrize("old, new", [
    ("0.2927   slack (MET)", "0.29x7   slack (MET)"),
    ("0.2927   slack (MET)", "0.2927   slack (VIOLATED)"),
    ("Path Type: max\n\n    Delay      Time   Description\n---"
     "----------------------------------------------------------\n   2.5000",
     "\n\n    Delay      Time   Description\n---"
     "----------------------------------------------------------\n   2.5000"),
    ("             0.6288   slack (MET)\n", ""),
    (" time 1ns", " time 1ps"),
    ("corner slow", "corner fast"),
    ("Design area 3680 um^2 43% utilization.", ""),
])
def test_garbled_log_fails(tmp_path, old, new):
    assert old in SLOW
    with pytest.raises(figures.FigureError):
        figures.timing(write(tmp_path, "slow.log", SLOW.replace(old, new, 1)), "slow")


def test_log_without_paths_fails(tmp_path):
    head, _, tail = paths(SLOW)
    with pytest.raises(figures.FigureError):
        figures.timing(write(tmp_path, "slow.log", head + "No paths found.\n" + tail), "slow")


def test_log_without_hold_paths_fails(tmp_path):
    head, blocks, tail = paths(SLOW)
    text = head + "".join(block for block in blocks if "Path Type: max" in block) + tail
    with pytest.raises(figures.FigureError):
        figures.timing(write(tmp_path, "slow.log", text), "slow")


def test_swapped_corner_logs_fail(tmp_path, capsys):
    slow = write(tmp_path, "slow.log", SLOW)
    fast = write(tmp_path, "fast.log", FAST)
    delays = write(tmp_path, "cmpout_delay.txt", DELAYS)
    code = figures.main(["figures.py", str(CASES / "route.json"), str(fast), str(slow), str(delays)])
    assert code == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# CMPOUT delays from the decision deck
# ------------------------------------------------------------------------------
def test_cmpout_delays_known(tmp_path):
    assert figures.cmpout_delays(write(tmp_path, "d.txt", DELAYS)) == {
        "cmpout_max_ns": 1.3414, "cmpout_min_ns": 0.3372}


def test_cmpout_delays_missing_file_fails(tmp_path, capsys):
    slow = write(tmp_path, "slow.log", SLOW)
    fast = write(tmp_path, "fast.log", FAST)
    code = figures.main(["figures.py", str(CASES / "route.json"), str(slow), str(fast),
                         str(tmp_path / "absent.txt")])
    assert code == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("old, new", [
    ("cmpout_min_ns = 0.3372\n", ""),
    ("cmpout_max_ns = 1.3414\n", ""),
    ("0.3372", "0.33x2"),
    ("0.3372", "-0.3372"),
    ("cmpout_min_ns = 0.3372", "cmpout_min_ns = 0.3372 ns"),
    ("cmpout_min_ns = 0.3372\n", "cmpout_min_ns = 0.3372\ncmpout_min_ns = 0.3000\n"),
    ("cmpout_min_ns = 0.3372\n", "cmpout_min_ns = 0.3372\ncmpout_typ_ns = 0.5000\n"),
    # earliest and latest swapped
    ("cmpout_max_ns = 1.3414\ncmpout_min_ns = 0.3372", "cmpout_max_ns = 0.3372\ncmpout_min_ns = 1.3414"),
])
def test_cmpout_delays_garbled_fail(tmp_path, old, new):
    assert old in DELAYS
    with pytest.raises(figures.FigureError):
        figures.cmpout_delays(write(tmp_path, "d.txt", DELAYS.replace(old, new)))
