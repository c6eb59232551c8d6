# ==============================================================================
# test_halve_step.py
# Tests of the halved-step deck copies
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("halve_step", ROOT / "benches" / "halve_step.py")
halve_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(halve_step)
halve_deck = halve_step.halve_deck
main = halve_step.main


def test_largest_step_halved():
    deck = "title\n.control\ntran 0.5n 710n 0 0.5n\n  tran 20p 15n 0 20p\n.endc\n"
    lines = halve_deck(deck).splitlines()
    assert lines[2] == "tran 0.5n 710n 0 2.5e-10"
    assert lines[3] == "  tran 20p 15n 0 1e-11"


def test_other_lines_untouched():
    deck = "title\nmeas tran q find v(q) at=5n\n.tran 1n 10n 0 1n\n"
    lines = halve_deck(deck).splitlines()
    assert lines[1] == "meas tran q find v(q) at=5n"
    assert lines[2] == ".tran 1n 10n 0 5e-10"


def test_transient_without_largest_step_fails():
    with pytest.raises(ValueError, match="largest step"):
        halve_deck("title\ntran 0.5n 710n\n")


def test_garbled_step_fails():
    with pytest.raises(ValueError, match="not a time"):
        halve_deck("title\ntran 0.5n 710n 0 fast\n")


def test_deck_without_transient_copied():
    deck = "title\nnoise v(out) vin dec 10 1 1g\n"
    assert halve_deck(deck) == deck


def test_configuration_copy(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/one.sp").write_text("one\ntran 1n 10n 0 1n\n")
    (tmp_path / "abolut.toml").write_text('[[bench]]\nname = "one"\ndeck = "benches/one.sp"\n')
    assert main(["abolut.toml", "--out", "copy"]) == 0
    assert 'deck = "copy/benches/one.sp"' in (tmp_path / "copy/abolut.toml").read_text()
    assert "tran 1n 10n 0 5e-10" in (tmp_path / "copy/benches/one.sp").read_text()


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "abolut.toml").write_text('[[bench]]\nname = "one"\ndeck = "benches/none.sp"\n')
    with pytest.raises(FileNotFoundError):
        main(["abolut.toml", "--out", "copy"])


# ------------------------------------------------------------------------------
# Side-by-side figures
# ------------------------------------------------------------------------------
HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return path


def test_compare_gives_the_change_of_each_figure(tmp_path):
    full = values(tmp_path, "full.csv", "count,tt_1v20_27c,20.0,mV,schematic\ndelay,tt_1v20_27c,1.0,ns,schematic\n")
    half = values(tmp_path, "half.csv", "delay,tt_1v20_27c,2.0,ns,schematic\ncount,tt_1v20_27c,20.0,mV,schematic\n")
    lines = halve_step.compare(full, half)
    assert lines[0].split()[:2] == ["count", "tt_1v20_27c"] and lines[0].endswith("+0.00 %")
    assert lines[1].split()[:2] == ["delay", "tt_1v20_27c"] and lines[1].endswith("+50.00 %")
    # the other order gives the sign of the change
    assert halve_step.compare(half, full)[1].endswith("-50.00 %")


def test_compare_fails_on_a_figure_in_one_run_only(tmp_path):
    full = values(tmp_path, "full.csv", "count,tt_1v20_27c,20.0,mV,schematic\n")
    half = values(tmp_path, "half.csv", "")
    assert main(["--compare", str(full), str(half)]) == 1


@pytest.mark.parametrize("text", ["count,tt_1v20_27c,fast,mV,schematic\n", "count,tt_1v20_27c\n"])
def test_compare_fails_on_a_garbled_file(tmp_path, text):
    full = values(tmp_path, "full.csv", text)
    assert main(["--compare", str(full), str(full)]) == 1


def test_compare_fails_on_a_missing_file(tmp_path):
    assert main(["--compare", str(tmp_path / "none.csv"), str(tmp_path / "none.csv")]) == 1
