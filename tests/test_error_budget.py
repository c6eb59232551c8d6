# ==============================================================================
# test_error_budget.py
# Tests of the datasheet error budget
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("error_budget", ROOT / "doc" / "error_budget.py")
error_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(error_budget)

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, kickback="-0.02", skip=None, extra=""):
    lines = []
    for index, corner in enumerate(error_budget.CORNERS):
        count = 20.0 + index
        rows = {"count": f"{count}", "comparator_offset": "1.5", "comparator_noise": "0.06",
                "kickback_residue": kickback, "reset_residue": "0.001"}
        for row, value in rows.items():
            if row == skip:
                continue
            where = f'"{corner}, sigma of 100 samples"' if row == "comparator_offset" else corner
            lines.append(f"{row},{where},{value},x,schematic")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n" + extra)
    return path


def totals(path, sigma=0.4):
    table = error_budget.budget(error_budget.results_table.read_values(path), sigma)
    return {corner: dict(lines) for corner, lines in table.items()}


def test_known_budget(tmp_path):
    table = totals(values_file(tmp_path))
    tt = table["tt_1v20_27c"]
    assert tt["comparator offset, 3 sigma"] == pytest.approx(3 * 1.5 / 20.0)
    assert tt["capacitor mismatch, 3 sigma"] == pytest.approx(3 * 0.004 * math.sqrt(33.5))
    assert tt["switch injection and kickback residue"] == pytest.approx(0.021)
    assert tt["total"] == pytest.approx(0.225 + 0.06 + 0.021 + 0.0698 + 3 / 128, abs=1e-3)
    # the offset is held in each corner's own count
    assert table["fs_1v08_85c"]["comparator offset, 3 sigma"] == pytest.approx(4.5 / 24.0)


@pytest.mark.parametrize("kickback", ["-0.02", "0.02"])
def test_residue_adds_whatever_its_sign(tmp_path, kickback):
    table = totals(values_file(tmp_path, kickback=kickback))
    assert table["ss_1v08_0c"]["switch injection and kickback residue"] == pytest.approx(0.021)


def test_total_over_half_a_count_is_marked(tmp_path, capsys):
    path = values_file(tmp_path)
    assert error_budget.main([str(path), "--unit-sigma-pct", "3"]) == 0
    assert " over" in capsys.readouterr().out
    assert error_budget.main([str(path), "--unit-sigma-pct", "0.4"]) == 0
    assert " over" not in capsys.readouterr().out


@pytest.mark.parametrize("skip", ["count", "comparator_offset", "comparator_noise",
                                  "kickback_residue", "reset_residue"])
def test_missing_row_fails(tmp_path, capsys, skip):
    assert error_budget.main([str(values_file(tmp_path, skip=skip)), "--unit-sigma-pct", "0.4"]) == 1
    assert skip in capsys.readouterr().err


def test_second_value_at_a_corner_fails(tmp_path, capsys):
    path = values_file(tmp_path, extra="count,tt_1v20_27c,21.0,mV,schematic\n")
    assert error_budget.main([str(path), "--unit-sigma-pct", "0.4"]) == 1
    assert "instead of one" in capsys.readouterr().err


def test_garbled_values_fail(tmp_path, capsys):
    path = values_file(tmp_path, extra="count,tt_1v20_27c,abc,mV,schematic\n")
    assert error_budget.main([str(path), "--unit-sigma-pct", "0.4"]) == 1


def test_missing_values_file_fails(tmp_path, capsys):
    assert error_budget.main([str(tmp_path / "none.csv"), "--unit-sigma-pct", "0.4"]) == 1
