# ==============================================================================
# test_column_post.py
# Tests of the whole-column measurement
# ==============================================================================

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STIMULUS = CASES / "column.stim"

spec = importlib.util.spec_from_file_location("column", ROOT / "benches" / "post" / "column.py")
column = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column)


def run(capsys, *args):
    code = column.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", captured.out, flags=re.MULTILINE)}
    return code, figures, captured.err


def data(name):
    return ["--data", CASES / name]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["column_later_worst.dat", "column_earlier_worst.dat"])
def test_worst_of_two_conversions_in_either_order(capsys, name):
    code, figures, _ = run(capsys, STIMULUS, *data(name), "--wake")
    assert code == 0
    assert figures["errors"] == 0
    assert figures["code_errors"] == 0
    assert figures["conversion_ns"] == pytest.approx(30.9, abs=0.01)
    assert figures["energy_pj"] == pytest.approx(3.0, rel=0.005)
    assert figures["sl_ref_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["first_code_ns"] == pytest.approx(4.5, abs=0.01)
    assert figures["latch_errors"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["gated_rail_mv"] == pytest.approx(0.0, abs=1e-6)


# Each conversion draws 30% of its energy in its first nanosecond and 70% in its
# last, with 5 pJ just outside, so a window 0.1 ns off at either end misses by 3%.
@pytest.mark.parametrize("shift_start, shift_stop", [(0.1e-9, 0), (0, -0.1e-9), (-0.5e-9, 0),
                                                     (0, 0.5e-9)])
def test_energy_window_off_at_either_end_misses(monkeypatch, capsys, shift_start, shift_stop):
    original = column.Column.energy

    def shifted(self, conversion):
        power = -self.waves["vdda"] * self.waves["i(vvdda)"]
        start = conversion.sample + shift_start
        stop = self.edge(conversion.line + column.CYCLES_PER_CONVERSION) + shift_stop
        return column.integral(self.time, power, start, stop)

    code, figures, _ = run(capsys, STIMULUS, *data("column_later_worst.dat"))
    assert figures["energy_pj"] == pytest.approx(3.0, rel=0.005)
    monkeypatch.setattr(column.Column, "energy", shifted)
    code, figures, _ = run(capsys, STIMULUS, *data("column_later_worst.dat"))
    assert figures["energy_pj"] != pytest.approx(3.0, rel=0.005)
    monkeypatch.setattr(column.Column, "energy", original)


def test_wrong_code_counts_and_delays_the_first_good_code(capsys):
    code, figures, _ = run(capsys, STIMULUS, *data("column_wrong_code.dat"), "--wake")
    assert code == 0
    assert figures["errors"] == 1
    assert figures["code_errors"] == 1
    assert figures["first_code_ns"] == pytest.approx(39.5, abs=0.01)


# column_slow_code_wrong: the slower conversion reads wrong, so the faster one
#   sets the time
# column_all_codes_wrong: no conversion reads right, so none is timed
# column_late_valid: the second conversion goes without VALID within eight
#   cycles, and its late VALID counts as unexpected
# column_slow_valid: VALID within eight cycles is timed
@pytest.mark.parametrize("waves, errors, conversion_ns", [
    ("column_slow_code_wrong.dat", 1, 30.6),
    ("column_all_codes_wrong.dat", 2, None),
    ("column_late_valid.dat", 2, None),
    ("column_slow_valid.dat", 0, 39.5),
])
def test_conversion_time_counts_only_right_codes_within_eight_cycles(capsys, waves, errors,
                                                                     conversion_ns):
    code, figures, _ = run(capsys, STIMULUS, *data(waves))
    assert code == 0
    assert figures["errors"] == errors
    if conversion_ns is None:
        assert "conversion_ns" not in figures
    else:
        assert figures["conversion_ns"] == pytest.approx(conversion_ns, abs=0.01)


def test_wake_counts_from_the_last_release(capsys):
    code, figures, _ = run(capsys, STIMULUS, *data("column_two_releases.dat"), "--wake")
    assert code == 0
    assert figures["first_code_ns"] == pytest.approx(3.5, abs=0.01)


def test_charged_gated_rail_at_the_release_fails(capsys):
    code, figures, err = run(capsys, STIMULUS, *data("column_rail_charged.dat"), "--wake")
    assert code != 0
    assert figures["gated_rail_mv"] == pytest.approx(200, abs=0.5)
    assert "row 3 gated rail" in err


def test_run_that_ends_early_fails(capsys, tmp_path):
    text = (CASES / "column_later_worst.dat").read_text().splitlines()
    kept = [text[0]] + [line for line in text[1:]
                        if not line.startswith("#") and float(line.split()[0]) < 80e-9]
    short = tmp_path / "short.dat"
    short.write_text("\n".join(kept) + "\n")
    code, figures, err = run(capsys, STIMULUS, "--data", short)
    assert code != 0 and not figures
    assert "the run ends" in err


# ------------------------------------------------------------------------------
# Controller outputs
# ------------------------------------------------------------------------------
def test_unknown_code_on_the_controller_side_fails(capsys):
    # the pins read the right code; only the bridge shows the X
    code, figures, err = run(capsys, STIMULUS, *data("column_unknown_code.dat"))
    assert code != 0
    assert figures["errors"] == 0
    assert figures["unknown_outputs"] == 1
    assert "bridge_code1" in err


@pytest.mark.parametrize("name", ["v(bridge_valid)", "v(bridge_ready)", "v(bridge_pda_n)",
                                  "v(bridge_code4)"])
def test_every_controller_output_is_checked(capsys, tmp_path, name):
    # the output sits at VDDD/2 from 60 to 65 ns
    text = (CASES / "column_later_worst.dat").read_text().splitlines()
    index = text[0].split().index(name)
    rows = [text[0]]
    for line in text[1:]:
        if line.startswith("#"):
            continue
        fields = line.split()
        if 60e-9 <= float(fields[0]) <= 65e-9:
            fields[index] = "0.6"
        rows.append(" ".join(fields))
    broken = tmp_path / "unknown.dat"
    broken.write_text("\n".join(rows) + "\n")
    code, figures, err = run(capsys, STIMULUS, "--data", broken)
    assert code != 0
    assert figures["unknown_outputs"] == 1
    assert name[2:-1] in err


def test_edge_through_the_band_passes(capsys):
    code, figures, _ = run(capsys, STIMULUS, *data("column_code_glitch.dat"))
    assert code == 0
    assert figures["unknown_outputs"] == 0


def test_band_intervals_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.6, 0.6, 1.2, 1.2])
    # enters 0.24 at 0.4, leaves 0.96 at 2.6
    assert column.band_intervals(time, values, 0.24, 0.96) == [pytest.approx((0.4, 2.6))]
    assert column.band_intervals(time, values[::-1], 0.24, 0.96) == [pytest.approx((1.4, 3.6))]


def held_in_power_down(tmp_path, current, bl=0.0, blb=0.0):
    """column_later_worst.dat with PD high throughout, a given VDDA current and bit-line currents."""
    text = (CASES / "column_later_worst.dat").read_text().splitlines()
    header = text[0].split()
    pd, supply = header.index("v(pd)"), header.index("i(vvdda)")
    sense_bl, sense_blb = header.index("i(vsense_bl)"), header.index("i(vsense_blb)")
    rows = [text[0]]
    for line in text[1:]:
        if line.startswith("#"):
            continue
        fields = line.split()
        fields[pd] = "1.2"
        fields[supply] = f"{-current(float(fields[0]) * 1e9) * 1e-9:.9e}"
        fields[sense_bl] = f"{bl * 1e-9:.9e}"
        fields[sense_blb] = f"{blb * 1e-9:.9e}"
        rows.append(" ".join(fields))
    held = tmp_path / "held.dat"
    held.write_text("\n".join(rows) + "\n")
    return held


# A current ramp of 0.05 nA/ns averages 10.5 nA over 40 to 60 ns and 11.5 nA over
# 60 to 80 ns, in one order or the other.
@pytest.mark.parametrize("current, drift", [
    (lambda ns: 10.0 + 0.05 * (ns - 40), 100 * (11.5 / 10.5 - 1)),
    (lambda ns: 12.0 - 0.05 * (ns - 40), 100 * (1 - 10.5 / 11.5)),
])
def test_leakage_is_the_larger_window_mean(capsys, tmp_path, current, drift):
    held = held_in_power_down(tmp_path, current)
    code, figures, _ = run(capsys, STIMULUS, "--data", held, "--leakage", 40, 60, 80)
    assert code == 0
    assert figures["supply_na"] == pytest.approx(11.5, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(drift, rel=1e-3)


def test_leakage_adds_the_bit_line_pins(capsys, tmp_path):
    held = held_in_power_down(tmp_path, lambda ns: 10.0, bl=0.5, blb=0.25)
    code, figures, _ = run(capsys, STIMULUS, "--data", held, "--leakage", 40, 60, 80)
    assert code == 0
    assert figures["supply_na"] == pytest.approx(10.75, rel=1e-4)
    assert figures["vdda_na"] == pytest.approx(10.0, rel=1e-4)
    assert figures["bit_line_na"] == pytest.approx(0.75, rel=1e-4)


def test_leakage_window_may_end_with_the_run(capsys, tmp_path):
    held = held_in_power_down(tmp_path, lambda ns: 10.0)
    code, figures, _ = run(capsys, STIMULUS, "--data", held, "--leakage", 60, 80, 100.05)
    assert code == 0
    assert figures["supply_na"] == pytest.approx(10.0, rel=1e-6)
    assert figures["drift_pct"] == pytest.approx(0.0, abs=1e-6)


def test_leakage_window_past_the_run_fails(capsys, tmp_path):
    held = held_in_power_down(tmp_path, lambda ns: 10.0)
    code, figures, err = run(capsys, STIMULUS, "--data", held, "--leakage", 60, 80, 100.1)
    assert code != 0 and not figures
    assert "outside the run" in err


def test_leakage_windows_out_of_order_fail(capsys, tmp_path):
    held = held_in_power_down(tmp_path, lambda ns: 10.0)
    code, figures, err = run(capsys, STIMULUS, "--data", held, "--leakage", 60, 40, 80)
    assert code != 0 and not figures
    assert "time order" in err


def test_leakage_current_into_the_supply_fails(capsys, tmp_path):
    held = held_in_power_down(tmp_path, lambda ns: -10.0)
    code, figures, err = run(capsys, STIMULUS, "--data", held, "--leakage", 40, 60, 80)
    assert code != 0
    assert "not positive" in err


def test_leakage_needs_power_down(capsys):
    code, figures, err = run(capsys, STIMULUS, *data("column_later_worst.dat"),
                             "--leakage", 40, 60, 80)
    assert code != 0 and not figures
    assert "PD is not high" in err


def test_conversion_that_never_came_counts_and_leaves_no_latency(capsys, tmp_path):
    # A third conversion expected at line 5 finds no VALID of its own.
    lines = STIMULUS.read_text().splitlines()
    data_lines = [index for index, line in enumerate(lines) if not line.startswith("#")]
    lines[data_lines[5]] = "1 0 1 0007 0000 1 1 3"
    stimulus = tmp_path / "extra.stim"
    stimulus.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(capsys, stimulus, *data("column_later_worst.dat"))
    assert code == 0
    assert figures["errors"] == 1
    assert "conversion_ns" not in figures


def test_valid_nobody_expects_counts(capsys, tmp_path):
    lines = STIMULUS.read_text().splitlines()
    stimulus = tmp_path / "one.stim"
    stimulus.write_text("\n".join(line.replace("1 0 1 01ff 0000 1 1 9", "1 0 0 0000 0000 1 1 -")
                                   for line in lines) + "\n")
    code, figures, _ = run(capsys, stimulus, *data("column_later_worst.dat"))
    assert code == 0
    assert figures["errors"] == 1
    assert figures["conversion_ns"] == pytest.approx(30.6, abs=0.01)


# ------------------------------------------------------------------------------
# Latch check
# ------------------------------------------------------------------------------
# 11% off the rail fails and 9% passes, which pins the margin at 10% of VDDA.
@pytest.mark.parametrize("name, row", [("column_latch_lost.dat", 5),
                                       ("column_latch_zero_lost.dat", 12)])
def test_latch_off_its_rail_fails_and_names_the_row(capsys, name, row):
    code, figures, err = run(capsys, STIMULUS, *data(name))
    assert code != 0
    assert figures["latch_errors"] == 1
    assert f"row {row} latch" in err


@pytest.mark.parametrize("name", ["column_latch_kept.dat", "column_latch_zero_kept.dat"])
def test_latch_within_the_margin_passes(capsys, name):
    code, figures, _ = run(capsys, STIMULUS, *data(name))
    assert code == 0
    assert figures["latch_errors"] == 0


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_no_valid_fails(capsys):
    code, figures, err = run(capsys, STIMULUS, *data("column_no_valid.dat"))
    assert code != 0
    assert "VALID never rises" in err
    assert "errors" not in figures


def test_missing_waveform_file_fails(capsys, tmp_path):
    code, figures, err = run(capsys, STIMULUS, "--data", tmp_path / "none.dat")
    assert code != 0 and not figures
    assert "no waveform file" in err


def test_missing_stimulus_fails(capsys, tmp_path):
    code, figures, err = run(capsys, tmp_path / "none.stim", *data("column_later_worst.dat"))
    assert code != 0 and not figures
    assert "no stimulus file" in err


def test_missing_column_fails(capsys, tmp_path):
    text = (CASES / "column_later_worst.dat").read_text().splitlines()
    header = text[0].split()
    drop = header.index("v(code3)")
    rows = [" ".join(field for index, field in enumerate(line.split()) if index != drop)
            for line in text]
    broken = tmp_path / "broken.dat"
    broken.write_text("\n".join(rows) + "\n")
    code, figures, err = run(capsys, STIMULUS, "--data", broken)
    assert code != 0 and not figures
    assert "code3" in err


def test_nan_fails(capsys, tmp_path):
    text = (CASES / "column_later_worst.dat").read_text().splitlines()
    fields = text[40].split()
    fields[5] = "nan"
    text[40] = " ".join(fields)
    broken = tmp_path / "nan.dat"
    broken.write_text("\n".join(text) + "\n")
    code, figures, err = run(capsys, STIMULUS, "--data", broken)
    assert code != 0 and not figures
    assert "NaN" in err


def test_truncated_row_fails(capsys, tmp_path):
    text = (CASES / "column_later_worst.dat").read_text().splitlines()
    text[30] = " ".join(text[30].split()[:-3])
    broken = tmp_path / "short.dat"
    broken.write_text("\n".join(text) + "\n")
    code, figures, err = run(capsys, STIMULUS, "--data", broken)
    assert code != 0 and not figures


def test_garbled_stimulus_fails(capsys, tmp_path):
    stimulus = tmp_path / "garbled.stim"
    stimulus.write_text(STIMULUS.read_text().replace("1 0 1 001f 0000 1 1 5",
                                                     "1 0 1 001f 0000 1 5"))
    code, figures, err = run(capsys, stimulus, *data("column_later_worst.dat"))
    assert code != 0 and not figures
    assert "garbled" in err


def test_no_data_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, err = run(capsys, STIMULUS)
    assert code != 0 and not figures
    assert "SIGNOFF_DIR" in err


def test_command_line_exit_status():
    result = subprocess.run([sys.executable, ROOT / "benches" / "post" / "column.py",
                             STIMULUS, "--data", CASES / "column_no_valid.dat"],
                            capture_output=True, text=True)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Weights preset by the deck
# ------------------------------------------------------------------------------
def preset_stimulus(tmp_path, preset_lines):
    # The same weights as the write pulses of column.stim, given as a preset
    text = STIMULUS.read_text()
    text = text.replace("1 1 0 0000 00ff 1 0 -", "1 1 0 0000 0000 1 1 -")
    text = text.replace("1 0 0 0000 ff00 0 1 -", "1 0 0 0000 0000 1 1 -")
    text = "".join(f"{line}\n" for line in preset_lines) + text
    path = tmp_path / "preset.stim"
    path.write_text(text)
    return path


def test_preset_weights_stand_for_the_writes(capsys, tmp_path):
    stimulus = preset_stimulus(tmp_path, ["# preset 00ff"])
    code, figures, _ = run(capsys, stimulus, *data("column_later_worst.dat"))
    assert code == 0
    assert figures["latch_errors"] == 0
    code, figures, err = run(capsys, stimulus, *data("column_latch_lost.dat"))
    assert code != 0 and figures["latch_errors"] == 1
    assert "row 5 latch" in err


def test_preset_against_the_latches_fails(capsys, tmp_path):
    # Rows 0 to 7 sit at VDDA, so a preset of 0f0f is wrong in rows 4 to 11
    stimulus = preset_stimulus(tmp_path, ["# preset 0f0f"])
    code, figures, err = run(capsys, stimulus, *data("column_later_worst.dat"))
    assert code != 0
    assert figures["latch_errors"] == 8
    assert "row 4 latch" in err and "row 11 latch" in err


@pytest.mark.parametrize("lines", [["# preset 0ff"], ["# preset 00fg"], ["# preset"],
                                   ["# preset 00ff", "# preset 00ff"]])
def test_garbled_preset_fails(capsys, tmp_path, lines):
    code, figures, err = run(capsys, preset_stimulus(tmp_path, lines),
                             *data("column_later_worst.dat"))
    assert code != 0 and not figures
    assert "preset" in err


# ------------------------------------------------------------------------------
# Committed cases
# ------------------------------------------------------------------------------
def test_cases_match_their_script(tmp_path):
    generator = CASES / "make_column_cases.py"
    spec = importlib.util.spec_from_file_location("cases", generator)
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    assert (CASES / "column.stim").read_text() == cases.STIMULUS
    for name, text in cases.CASES.items():
        assert (CASES / name).read_text() == text, name
