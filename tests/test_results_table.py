# ==============================================================================
# test_results_table.py
# Tests of the README results table
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

CONFIG = """
[[spec]]
name   = "delay"
figure = "bench.delay_ns"
max    = 2
unit   = "ns"

[[spec]]
name   = "gain"
figure = "bench.gain_db"
min    = 40
unit   = "dB"

[[spec]]
name   = "offset"
figure = "bench.offset_mv"
min    = -1
max    = 1
unit   = "mV"
"""

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, values):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    csv = tmp_path / "values.csv"
    csv.write_text(HEADER + values)
    return config, csv


def line(text, name):
    return next(row for row in text.splitlines() if row.startswith(f"| {name} |"))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# delay has a maximum and gain a minimum; each pair comes in both orders
@pytest.mark.parametrize("row, corner, unit, samples, worst", [
    ("delay", "tt_1v20_27c", "ns", ("1.5", "2.5"), "2.5"),
    ("delay", "tt_1v20_27c", "ns", ("2.5", "1.5"), "2.5"),
    ("gain", "ss_1v08_0c", "dB", ("45", "38"), "38"),
    ("gain", "ss_1v08_0c", "dB", ("38", "45"), "38"),
])
def test_worst_sample_is_found_in_either_order(tmp_path, capsys, row, corner, unit, samples,
                                               worst):
    values = "".join(f"{row},{corner} sample {i + 1},{v},{unit},schematic\n"
                     for i, v in enumerate(samples))
    config, csv = write(tmp_path, values)
    assert results_table.main([str(config), str(csv)]) == 0
    assert f"| {worst} (worst of 2) unmet |" in line(capsys.readouterr().out, row)


def test_two_sided_limit_takes_the_furthest_from_the_middle(tmp_path, capsys):
    values = ("offset,ff_1v32_85c sample 1,0.4,mV,schematic\n"
              "offset,ff_1v32_85c sample 2,-0.9,mV,schematic\n")
    config, csv = write(tmp_path, values)
    assert results_table.main([str(config), str(csv)]) == 0
    row = line(capsys.readouterr().out, "offset")
    assert "| -0.9 (worst of 2) |" in row
    assert "unmet" not in row


def test_row_without_values_reads_not_run(tmp_path, capsys):
    config, csv = write(tmp_path, "delay,tt_1v20_27c,1.0,ns,schematic\n")
    assert results_table.main([str(config), str(csv)]) == 0
    assert "| gain | >= 40 dB | bench | not run |" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_values_fail(tmp_path, capsys):
    config, _ = write(tmp_path, "")
    assert results_table.main([str(config), str(tmp_path / "none.csv")]) != 0
    assert "no values file" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    config, csv = write(tmp_path, "delay,tt_1v20_27c,fast,ns,schematic\n")
    assert results_table.main([str(config), str(csv)]) != 0
    assert "not a number" in capsys.readouterr().err


def test_wrong_header_fails(tmp_path, capsys):
    config, csv = write(tmp_path, "")
    csv.write_text("name,value\ndelay,1\n")
    assert results_table.main([str(config), str(csv)]) != 0
    assert "not a values file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Extracted column
# ------------------------------------------------------------------------------
def runs_folder(tmp_path, extracted):
    runs = tmp_path / "spec"
    for bench, text in (("bench", "* cim_column, extracted by Magic\n" if extracted else "* schematic\n"),
                        ("other", "* schematic\n")):
        folder = runs / bench / "tt_1v20_27c"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    return runs


@pytest.mark.parametrize("extracted, label", [(True, "extracted column"), (False, "schematic")])
def test_a_bench_that_simulated_the_drawn_column_is_labelled_extracted(tmp_path, capsys, extracted,
                                                                       label):
    config, csv = write(tmp_path, "delay,tt_1v20_27c,1.0,ns,schematic\n")
    runs = runs_folder(tmp_path, extracted)
    assert results_table.main([str(config), str(csv), "--runs", str(runs)]) == 0
    assert f"| delay | <= 2 ns | bench | {label} |" in line(capsys.readouterr().out, "delay")


def test_a_missing_run_folder_fails(tmp_path, capsys):
    config, csv = write(tmp_path, "delay,tt_1v20_27c,1.0,ns,schematic\n")
    assert results_table.main([str(config), str(csv), "--runs", str(tmp_path / "none")]) == 1
    assert "no run folder" in capsys.readouterr().err


@pytest.mark.parametrize("command, label", [(False, "extracted column"),
                                            (True, "command on the drawn layout")])
def test_rows_of_a_drawn_cell_say_how_they_were_made(tmp_path, capsys, command, label):
    config, csv = write(tmp_path, "delay,tt_1v20_27c,1.0,ns,layout\n")
    if command:
        config.write_text(CONFIG + '\n[[bench]]\nname = "bench"\ncommand = "true"\n')
    # a command bench is handed the extracted netlist too, so its run folder holds it
    runs = runs_folder(tmp_path, extracted=True)
    assert results_table.main([str(config), str(csv), "--runs", str(runs)]) == 0
    assert f"| delay | <= 2 ns | bench | {label} |" in line(capsys.readouterr().out, "delay")


# ------------------------------------------------------------------------------
# Datasheet format and command benches
# ------------------------------------------------------------------------------
def test_rst_table_holds_the_same_cells(tmp_path, capsys):
    config, csv = write(tmp_path, "delay,tt_1v20_27c,2.5,ns,schematic\n"
                                  "gain,ss_1v08_0c,45,dB,schematic\n")
    assert results_table.main([str(config), str(csv), "--format", "rst"]) == 0
    text = capsys.readouterr().out
    assert text.startswith(".. list-table::\n   :header-rows: 1\n")
    lines = text.splitlines()
    delay = lines.index("   * - delay")
    assert lines[delay + 1:delay + 6] == ["     - <= 2 ns", "     - bench", "     - schematic",
                                          "     - 2.5 unmet", "     -"]
    gain = lines.index("   * - gain")
    assert lines[gain + 5] == "     - 45"


@pytest.mark.parametrize("bench, label", [("model", "model against extracted column"),
                                          ("model_levels", "model against extracted column"),
                                          ("logic", "RTL in Icarus"),
                                          ("flow", "routed control")])
def test_command_benches_name_their_source(tmp_path, capsys, bench, label):
    config, csv = write(tmp_path, "delay,tt_1v20_27c,1.0,ns,configured\n")
    config.write_text(CONFIG.replace("bench.delay_ns", f"{bench}.delay_ns")
                      + f'\n[[bench]]\nname = "{bench}"\ncommand = "true"\n')
    assert results_table.main([str(config), str(csv)]) == 0
    assert f"| delay | <= 2 ns | {bench} | {label} |" in line(capsys.readouterr().out, "delay")
