# ==============================================================================
# test_model_figures.py
# Tests of the model bench's measurements
# ==============================================================================

import math
from pathlib import Path

import pytest

from model import bench, figures
from model.bench import BenchError
from model.figures import FigureError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Settling times of the line deck, in the order it prints them
SETTLE_LINES = ("settle_cell_ns = 0.64\nsettle_half_ns = 0.76\nsettle_dac0_ns = 0.63\n"
                "settle_dac1_ns = 1.04\nsettle_dac2_ns = 1.19\nsettle_dac4_ns = 1.2\n"
                "settle_dac3_ns = 1.35\n")


def line_log():
    """The line deck's case log with its settling times."""
    return replaced(case("model_line.log"), "latch_errors = 0\n", SETTLE_LINES + "latch_errors = 0\n")


def without(text, prefix):
    """The text with the line that starts with prefix taken out."""
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(prefix)]
    assert len(kept) == len(lines) - 1, prefix
    return "\n".join(kept) + "\n"


def replaced(text, old, new):
    assert old in text, old
    return text.replace(old, new)


# ------------------------------------------------------------------------------
# Reading figures
# ------------------------------------------------------------------------------
def test_figures_read_by_name():
    values = figures.read_figures("a = 1.5\nb_mv = -2E-03\nlevel    =  4.0e-02\n", ["a", "b_mv"], "t")
    assert values == {"a": 1.5, "b_mv": -0.002}


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="no figure b"):
        figures.read_figures("a = 1\n", ["a", "b"], "t")


@pytest.mark.parametrize("value", ["-1.#IND", "nan", "1.2.3", "", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(FigureError):
        figures.read_figures(f"a = {value}\n", ["a"], "t")


def test_repeated_figure_fails():
    with pytest.raises(FigureError, match="2 times"):
        figures.read_figures("a = 1\na = 2\n", ["a"], "t")


@pytest.mark.parametrize("line", [
    "Error: measure  slow_rise  trig(TARG) : out of interval",
    'doAnalyses: TRAN:  Timestep too small; time = 7e-08, timestep = 2.5e-23: trouble with node "vbnch#branch"',
    "tran simulation(s) aborted",
])
def test_simulator_error_fails(line):
    with pytest.raises(FigureError, match="simulator error"):
        figures.check_log(f"vdda_v = 1.2\n{line}\nsl_0 = 0.4\n", "line")


def test_clean_log_passes():
    figures.check_log(line_log(), "line")
    figures.check_log("latch_errors = 0\nrange_errors = 0\n", "line")


# ------------------------------------------------------------------------------
# Sum line
# ------------------------------------------------------------------------------
def test_line_parameters_known():
    parameters = figures.line_parameters(line_log())
    expected = {
        "vdda_v": 1.2, "vrst_v": 0.4, "pedestal_mv": -3.0, "ref_pedestal_mv": -2.9,
        "cell_vrst_mv": 23.0, "cell_mv": 22.8, "half_mv": 12.0,
        "dac0_mv": 23.0, "dac1_mv": 46.0, "dac2_mv": 92.0, "dac3_mv": 184.0, "dac4_mv": 368.0,
        "ref_coupling": 0.0125,
        "cell_tau_ns": 0.131667, "half_tau_ns": 0.180515, "dac0_tau_ns": 0.129609,
        "dac1_tau_ns": 0.187255, "dac2_tau_ns": 0.190490, "dac3_tau_ns": 0.194519,
        "dac4_tau_ns": 0.157205,
    }
    assert parameters.keys() == expected.keys()
    for name, value in expected.items():
        tolerance = 1e-5 if name.endswith("_tau_ns") else 1e-9
        assert parameters[name] == pytest.approx(value, rel=tolerance, abs=1e-9), name


def test_line_missing_window_fails():
    with pytest.raises(FigureError, match="no figure sl_12"):
        figures.line_parameters(without(line_log(), "sl_12 "))


def test_line_lost_latch_fails():
    with pytest.raises(FigureError, match="latches"):
        figures.line_parameters(replaced(line_log(), "latch_errors = 0", "latch_errors = 1"))


def test_line_failed_measure_fails():
    # a failed measure leaves -1 V, which lies outside the rails
    with pytest.raises(FigureError, match="outside the rails"):
        figures.line_parameters(replaced(line_log(), "sl_9 = 0.064", "sl_9 = -1"))


@pytest.mark.parametrize("old, new, step", [
    ("sl_9 = 0.064", "sl_9 = 0.5", "dac4_mv"),
    ("sl_12 = 0.2708", "sl_12 = 0.2252", "cell_mv"),
])
def test_line_step_of_wrong_sign_fails(old, new, step):
    with pytest.raises(FigureError, match=step):
        figures.line_parameters(replaced(line_log(), old, new))


def test_settling_constant_meets_the_band_when_the_column_does():
    # 16 counts of 22.8 mV settle to 1/128 count in 1.2 ns: e^(-1.2 / tau) is
    # the band over the step
    parameters = figures.line_parameters(line_log())
    band = 22.8 / 128
    assert 368.0 * math.exp(-1.2 / parameters["dac4_tau_ns"]) == pytest.approx(band)


def test_step_within_the_band_settles_at_once():
    # a half unit of 0.15 mV against a band of 22.8/128 = 0.178 mV, as when its
    # midpoint is held at VSS; the other plates keep their constants
    parameters = figures.line_parameters(line_log())
    figures_in = {f"settle_{plate}_ns": 1.2 for plate in figures.SETTLE_STEPS}
    constants = figures.settling(figures_in, dict(parameters, half_mv=0.15))
    assert constants["half_tau_ns"] == 0.0
    assert constants["dac4_tau_ns"] == pytest.approx(1.2 / math.log(368.0 / (22.8 / 128)))
    constants = figures.settling(figures_in, dict(parameters, half_mv=0.2))
    assert constants["half_tau_ns"] == pytest.approx(1.2 / math.log(0.2 / (22.8 / 128)))


@pytest.mark.parametrize("value", ["-1E+09", "0", "2.5", "-1.2"])
def test_settling_outside_the_reading_window_fails(value):
    text = replaced(line_log(), "settle_dac4_ns = 1.2", f"settle_dac4_ns = {value}")
    with pytest.raises(FigureError, match="dac4 settles"):
        figures.line_parameters(text)


def test_settling_missing_fails():
    with pytest.raises(FigureError, match="no figure settle_half_ns"):
        figures.line_parameters(without(line_log(), "settle_half_ns"))


def test_line_step_within_the_band_has_no_time_constant():
    # DAC0 at 0.1 mV: a step the band already holds is taken at once
    parameters = figures.line_parameters(replaced(line_log(), "sl_3 = 0.409", "sl_3 = 0.4319"))
    assert parameters["dac0_mv"] == pytest.approx(0.1, abs=1e-6)
    assert parameters["dac0_tau_ns"] == 0.0
    assert parameters["dac1_tau_ns"] > 0.1


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def test_decision_known():
    parameters = figures.decision_parameters(case("model_decision.log"))
    assert parameters["decision_ns"] == pytest.approx(0.8)
    assert parameters["fast_decision_ns"] == pytest.approx(0.62)
    assert parameters["regeneration_ns"] == pytest.approx(0.18 / math.log(25))


@pytest.mark.parametrize("rise, fall", [("0.8", "0.7"), ("0.7", "0.8")])
def test_decision_slower_edge_either_way(rise, fall):
    text = replaced(case("model_decision.log"), "slow_fall_ns = 0.7", f"slow_fall_ns = {fall}")
    text = replaced(text, "slow_rise_ns = 0.8", f"slow_rise_ns = {rise}")
    assert figures.decision_parameters(text)["decision_ns"] == pytest.approx(0.8)


@pytest.mark.parametrize("rise, fall", [("0.62", "0.55"), ("0.55", "0.62")])
def test_fast_decision_slower_edge_either_way(rise, fall):
    text = replaced(case("model_decision.log"), "fast_rise_ns = 0.62", f"fast_rise_ns = {rise}")
    text = replaced(text, "fast_fall_ns = 0.55", f"fast_fall_ns = {fall}")
    assert figures.decision_parameters(text)["fast_decision_ns"] == pytest.approx(0.62)


def test_decision_failed_measure_fails():
    text = replaced(case("model_decision.log"), "slow_rise_ns = 0.8", "slow_rise_ns = -1E+09")
    with pytest.raises(FigureError, match="slow_rise_ns"):
        figures.decision_parameters(text)


def test_decision_wrong_way_fails():
    text = replaced(case("model_decision.log"), "out_slow_rise_v = 1.19999", "out_slow_rise_v = 4.7E-06")
    with pytest.raises(FigureError, match="rising decision"):
        figures.decision_parameters(text)


def test_decision_missing_line_fails():
    with pytest.raises(FigureError, match="no figure fast_fall_ns"):
        figures.decision_parameters(without(case("model_decision.log"), "fast_fall_ns"))


def test_offset_known_and_signed():
    assert figures.offset_parameters(case("model_offset.log")) == {"offset_mv": -0.125}


def test_offset_out_of_range_fails():
    with pytest.raises(FigureError, match="range"):
        figures.offset_parameters(replaced(case("model_offset.log"), "range_errors = 0", "range_errors = 1"))


# ------------------------------------------------------------------------------
# Transistor levels, model levels and the error
# ------------------------------------------------------------------------------
def test_transistor_levels_known():
    levels = figures.transistor_levels(case("model_mac.log"))
    assert levels == pytest.approx([0.077 + 0.02 * total for total in range(17)])


def test_transistor_missing_sum_fails():
    with pytest.raises(FigureError, match="no figure sl_16"):
        figures.transistor_levels(without(case("model_mac.log"), "sl_16 "))


def test_model_levels_known():
    levels, codes = figures.model_levels(case("model_tb.out"))
    assert levels[9] == pytest.approx(0.077 + 0.02 * 9 + 0.001)
    assert levels[8] == pytest.approx(0.077 + 0.02 * 8)
    assert codes == list(range(17))


@pytest.mark.parametrize("prefix", ["model_tb: sum 7 v_sl", "model_tb: sum 16 code", "model_tb: done"])
def test_model_output_with_a_line_missing_fails(prefix):
    with pytest.raises(FigureError):
        figures.model_levels(without(case("model_tb.out"), prefix))


def test_model_output_with_garbled_level_fails():
    text = replaced(case("model_tb.out"), "model_tb: sum 3 v_sl 0.137000000", "model_tb: sum 3 v_sl 0.13x")
    with pytest.raises(FigureError, match="no V\\(SL\\) for sum 3"):
        figures.model_levels(text)


def test_unknown_code_is_kept_as_none():
    text = replaced(case("model_tb.out"), "model_tb: sum 4 code 4", "model_tb: sum 4 code X")
    assert figures.model_levels(text)[1][4] is None


def test_error_known_from_the_cases():
    transistor = figures.transistor_levels(case("model_mac.log"))
    model, _ = figures.model_levels(case("model_tb.out"))
    error, worst = figures.largest_error(transistor, model, 20.0)
    assert error == pytest.approx(0.05)
    assert worst == 9


@pytest.mark.parametrize("model, worst", [
    ([0.104, 0.2, 0.301], 0),
    ([0.101, 0.2, 0.304], 2),
    ([0.1, 0.196, 0.301], 1),
])
def test_largest_error_either_order_and_sign(model, worst):
    error, found = figures.largest_error([0.1, 0.2, 0.3], model, 20.0)
    assert error == pytest.approx(0.2)
    assert found == worst


def test_error_lengths_must_agree():
    with pytest.raises(FigureError):
        figures.largest_error([0.1, 0.2], [0.1], 20.0)


def test_parameter_text_missing_key_fails():
    with pytest.raises(FigureError, match="decision_ns"):
        figures.parameter_text({key: 1.0 for key in figures.MODEL_KEYS if key != "decision_ns"}, "tt")
    with pytest.raises(FigureError, match="dac3_tau_ns"):
        figures.parameter_text({key: 1.0 for key in figures.MODEL_KEYS if key != "dac3_tau_ns"}, "tt",
                               comparator=False)


def test_parameter_text_without_the_comparator():
    parameters = {key: 1.0 for key in figures.LINE_KEYS}
    keys = [line.split()[0] for line in figures.parameter_text(parameters, "tt", comparator=False).splitlines()
            if not line.startswith("#")]
    assert keys == list(figures.LINE_KEYS)
    assert not set(keys) & set(figures.COMPARATOR_KEYS)


# ------------------------------------------------------------------------------
# Decks and netlist
# ------------------------------------------------------------------------------
INCLUDES = {"header.spice": "/run/header.spice", "cells.spice": "/run/cells.spice"}


def test_deck_includes_and_step():
    deck = "* t: title\n.include header.spice\n.include cells.spice\n.control\ntran 20p 180.5n 0 20p\n.endc\n"
    lines = bench.deck_text(deck, INCLUDES).splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert lines[4] == "tran 20p 180.5n 0 20p"
    halved = bench.deck_text(deck, INCLUDES, 0.5).splitlines()
    assert halved[4] == "tran 20p 180.5n 0 1e-11"


def test_deck_with_unknown_include_fails():
    with pytest.raises(BenchError, match="other.sp"):
        bench.deck_text("* t\n.include other.sp\n", INCLUDES)


def test_deck_transient_without_largest_step_fails():
    with pytest.raises(BenchError, match="largest step"):
        bench.deck_text("* t\ntran 20p 180n\n", INCLUDES)


def test_decks_of_the_bench_are_complete():
    supplied = dict(INCLUDES, **{"abolut.sp": "/a", "sg13g2_stdcell.spice": "/s"})
    for name in bench.BLOCK_DECKS:
        text = bench.deck_text((bench.MODEL / f"{name}.sp").read_text(), supplied)
        assert text.startswith(f"* model_{name}:")
        assert "set num_threads=1" in text


def test_chains_hold_every_deck_once():
    names = [name for chain in bench.CHAINS for name in chain]
    assert sorted(names) == sorted(bench.BLOCK_DECKS)
    assert len(names) == len(set(names))
    levels = [name for chain in bench.LEVEL_CHAINS for name in chain]
    assert sorted(levels) == sorted(bench.LEVEL_DECKS)
    assert set(levels) < set(bench.BLOCK_DECKS)


def test_levels_run_only_their_decks(monkeypatch, tmp_path):
    supplied = dict(INCLUDES, **{"abolut.sp": "/a", "sg13g2_stdcell.spice": "/s"})
    run = []
    monkeypatch.setattr(bench, "run_ngspice", lambda name, deck, folder: run.append(name) or f"log of {name}")
    logs = bench.run_decks(tmp_path, supplied, 1.0, bench.LEVEL_CHAINS)
    assert sorted(run) == ["line", "mac"]
    assert logs == {"mac": "log of mac", "line": "log of line"}


@pytest.mark.parametrize("failing", ["mac", "line", "offset"])
def test_failure_in_either_chain_fails_the_decks(monkeypatch, tmp_path, failing):
    supplied = dict(INCLUDES, **{"abolut.sp": "/a", "sg13g2_stdcell.spice": "/s"})

    def fake(name, deck, folder):
        if name == failing:
            raise BenchError(f"{name}: ngspice exited with 1")
        return f"log of {name}"

    monkeypatch.setattr(bench, "run_ngspice", fake)
    with pytest.raises(BenchError, match=failing):
        bench.run_decks(tmp_path, supplied, 1.0)


def test_decks_return_every_log(monkeypatch, tmp_path):
    supplied = dict(INCLUDES, **{"abolut.sp": "/a", "sg13g2_stdcell.spice": "/s"})
    monkeypatch.setattr(bench, "run_ngspice", lambda name, deck, folder: f"log of {name}")
    logs = bench.run_decks(tmp_path, supplied, 1.0)
    assert logs == {name: f"log of {name}" for name in bench.BLOCK_DECKS}


def test_schematic_column_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cim_column A B\nxrow0 a b cim_cell\n.ends cim_column\n")
    with pytest.raises(BenchError, match="row 0"):
        bench.check_netlist(netlist)


def test_flat_column_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    nodes = " ".join(f"xrow{row}_q xrow{row}_qb" for row in range(16))
    netlist.write_text(f".subckt cim_column A B\n* {nodes}\n.ends cim_column\n")
    bench.check_netlist(netlist)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
@pytest.mark.ngspice
def test_ngspice_exit_status_fails(tmp_path):
    deck = "* quits with an error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n"
    with pytest.raises(BenchError, match="exited with 1"):
        bench.run_ngspice("quits", deck, tmp_path)


@pytest.mark.ngspice
@pytest.mark.parametrize("line", ["print v(b)", 'let x = v(b)'])
def test_ngspice_error_with_exit_zero_fails(tmp_path, line):
    deck = f"* reads a vector that does not exist\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{line}\n.endc\n.end\n"
    with pytest.raises(FigureError, match="simulator error"):
        bench.run_ngspice("missing", deck, tmp_path)


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_without_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v20_27c")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main([]) == 1
    assert "no file" in capsys.readouterr().err
