# ==============================================================================
# test_make_stimulus.py
# Tests of the whole-column stimulus files
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_stimulus", CASES / "make_stimulus.py")
make_stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_stimulus)


def conversion_lines(stimulus):
    return [index for index, line in enumerate(stimulus.lines) if line.expect is not None]


@pytest.mark.parametrize("case", sorted(make_stimulus.CASES))
def test_committed_files_match_the_script(case):
    stimulus = make_stimulus.CASES[case]()
    assert (CASES / f"{case}.stim").read_text() == stimulus.render(case)


def test_function_sums_of_both_patterns():
    stimulus = make_stimulus.function_case()
    assert stimulus.expected() == [12, 7, 6, 5, 8, 4, 1, 2, 3, 0]


def test_transfer_runs_back_to_back_with_sixteen_first():
    stimulus = make_stimulus.transfer_case()
    lines = conversion_lines(stimulus)
    assert stimulus.expected()[:3] == [16, 0, 1]
    assert sorted(stimulus.expected()) == list(range(17))
    assert all(later - earlier == 7 for earlier, later in zip(lines, lines[1:]))
    for index in lines:
        line = stimulus.lines[index]
        assert bin(line.act).count("1") == line.expect


def test_wake_samples_one_cycle_after_release():
    stimulus = make_stimulus.wake_case()
    release = next(index for index, line in enumerate(stimulus.lines)
                   if index and not line.pd and stimulus.lines[index - 1].pd)
    assert conversion_lines(stimulus)[0] == release + 1
    assert stimulus.expected() == [9, 9, 9]
    assert stimulus.lines[release].start == 1


def test_leakage_ends_in_power_down_with_bit_lines_high():
    last = make_stimulus.leakage_case().lines[-1]
    assert (last.pd, last.wwl, last.bl, last.blb) == (1, 0, 1, 1)


def test_write_during_a_conversion_fails():
    stimulus = make_stimulus.Stimulus()
    stimulus.reset()
    stimulus.write(0xFFFF)
    stimulus.convert([0x00FF])
    stimulus.lines[-3].wwl = 1
    with pytest.raises(make_stimulus.StimulusError, match="write during a conversion"):
        stimulus.finish()


def test_read_before_write_fails():
    stimulus = make_stimulus.Stimulus()
    stimulus.reset()
    stimulus.idle(3)
    stimulus.convert([0x0001])
    with pytest.raises(make_stimulus.StimulusError, match="read before written"):
        stimulus.finish()


def test_start_in_power_down_fails():
    stimulus = make_stimulus.Stimulus()
    stimulus.reset(pd=1)
    stimulus.write(0xFFFF)
    stimulus.convert([0x0001])
    with pytest.raises(make_stimulus.StimulusError, match="START not taken"):
        stimulus.finish()


def test_unknown_case_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as error:
        make_stimulus.main([str(tmp_path / "nothing.stim")])
    assert error.value.code != 0


# The controller leaves reset two edges after RST_N rises, raises READY at the
# third and takes a START at the fourth.
@pytest.mark.parametrize("idle, taken", [(2, False), (3, True)])
def test_start_after_reset_waits_for_the_synchroniser(idle, taken):
    stimulus = make_stimulus.Stimulus()
    stimulus.preset_weights(0x0001)
    stimulus.reset()
    stimulus.idle(idle)
    stimulus.convert([0x0001])
    if taken:
        assert stimulus.finish().expected() == [1]
    else:
        with pytest.raises(make_stimulus.StimulusError, match="START not taken"):
            stimulus.finish()


def test_preset_weights_give_the_codes_and_a_header_line():
    stimulus = make_stimulus.Stimulus()
    stimulus.preset_weights(0x00F0)
    stimulus.reset()
    stimulus.idle(3)
    stimulus.convert([0x0FF0, 0x000F])
    assert stimulus.finish().expected() == [4, 0]
    assert "# preset 00f0\n" in stimulus.render("preset")


def test_preset_after_the_first_line_fails():
    stimulus = make_stimulus.Stimulus()
    stimulus.reset()
    with pytest.raises(make_stimulus.StimulusError, match="preset"):
        stimulus.preset_weights(0xFFFF)
