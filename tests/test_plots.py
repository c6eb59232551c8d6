# ==============================================================================
# test_plots.py
# Tests of the datasheet plot readers
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PERIOD = 5e-9
VDD = 1.2

# Two conversions, sampled at lines 1 and 8, of sums 3 and 11
STIMULUS = """\
# rst_n pd start act wwl bl blb expect
1 0 0 0000 0000 1 1 -
1 0 1 0007 0000 1 1 3
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 1 07ff 0000 1 1 11
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
1 0 0 0000 0000 1 1 -
"""


def write_run(tmp_path, lines=16, levels=((1, 0.030), (8, -0.110))):
    """CLK rises at (k + 0.5) periods. SL holds level from S+1.25 until 0.2 ns
    after the CLK fall at S+1.5, then 0 V until S+2, and 0.4 V elsewhere, so
    only the fall after S+1 reads the level."""
    time = np.arange(0, lines * PERIOD, 0.01e-9)
    phase = (time / PERIOD - 0.5) % 1.0
    clk = np.where(phase < 0.5, VDD, 0.0)
    sl = np.full_like(time, 0.4)
    for line, level in levels:
        rise = (line + 1.5) * PERIOD
        step = (time > rise + 0.25 * PERIOD) & (time < rise + 0.5 * PERIOD + 0.2e-9)
        sl[step] = 0.4 + level
        sl[(time >= rise + 0.5 * PERIOD + 0.2e-9) & (time < rise + PERIOD)] = 0.0
    ref = np.full_like(time, 0.4)
    data = tmp_path / "column.dat"
    with data.open("w") as handle:
        handle.write(" time v(clk) v(sl) v(ref)\n")
        np.savetxt(handle, np.column_stack([time, clk, sl, ref]))
    stimulus = tmp_path / "plots.stim"
    stimulus.write_text(STIMULUS)
    return stimulus, data


def test_first_trial_level_is_read_at_the_fall_after_s_plus_one(tmp_path):
    levels = plots.first_trial_levels(*write_run(tmp_path))
    assert [total for total, _ in levels] == [3, 11]
    assert levels[0][1] == pytest.approx(0.030, abs=1e-4)
    assert levels[1][1] == pytest.approx(-0.110, abs=1e-4)


def test_levels_come_sorted_by_sum_in_either_order(tmp_path):
    stimulus, data = write_run(tmp_path, levels=((1, -0.110), (8, 0.030)))
    stimulus.write_text(STIMULUS.replace(" 3\n", " 12\n"))
    levels = plots.first_trial_levels(stimulus, data)
    assert [total for total, _ in levels] == [11, 12]
    assert levels[0][1] == pytest.approx(0.030, abs=1e-4)
    assert levels[1][1] == pytest.approx(-0.110, abs=1e-4)


def test_run_that_ends_before_the_trial_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="ends before"):
        plots.first_trial_levels(*write_run(tmp_path, lines=9))


def test_missing_waveforms_fail(tmp_path):
    stimulus, data = write_run(tmp_path)
    data.unlink()
    with pytest.raises(plots.PlotError, match="no waveform file"):
        plots.first_trial_levels(stimulus, data)


def write_offsets(tmp_path, texts):
    for number, text in enumerate(texts, start=1):
        folder = tmp_path / "comparator_offset" / f"tt_1v20_27c_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def test_sample_offsets_known_values(tmp_path):
    write_offsets(tmp_path, ["x\noffset_mv = -1.25\n", "offset_mv = 0.5\ny\n"])
    offsets = plots.sample_offsets(tmp_path, "tt_1v20_27c")
    assert sorted(offsets) == [-1.25, 0.5]


@pytest.mark.parametrize("text", ["offset_mv = abc\n", "nothing\n",
                                  "offset_mv = 1\noffset_mv = 2\n"])
def test_garbled_offset_log_fails(tmp_path, text):
    write_offsets(tmp_path, ["offset_mv = 0.5\n", text])
    with pytest.raises(plots.PlotError):
        plots.sample_offsets(tmp_path, "tt_1v20_27c")


def test_no_offset_samples_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no samples"):
        plots.sample_offsets(tmp_path, "tt_1v20_27c")
