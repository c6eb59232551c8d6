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
