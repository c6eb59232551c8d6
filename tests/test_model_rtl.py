# ==============================================================================
# test_model_rtl.py
# Icarus tests of the column model and its testbenches
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

from model import figures, workload
from model.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# The round parameters of the case file with settling time constants added
SETTLING = ("cell_tau_ns = 0.1\nhalf_tau_ns = 0.1\ndac0_tau_ns = 0.1\ndac1_tau_ns = 0.1\n"
            "dac2_tau_ns = 0.1\ndac3_tau_ns = 0.1\ndac4_tau_ns = 0.2\n")
RTL = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "control_outputs.sv"]

@pytest.fixture(scope="module")
def parameters(tmp_path_factory):
    path = tmp_path_factory.mktemp("parameters") / "model_params.txt"
    path.write_text((CASES / "model_params.txt").read_text() + SETTLING)
    return path


def compile_top(tmp_path, top, sources):
    image = tmp_path / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                            + [str(source) for source in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return image


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def model_tb(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_tb")
    return compile_top(folder, "model_tb", RTL + [ROOT / "model" / "column_model.sv",
                                                  ROOT / "model" / "column_system.sv",
                                                  ROOT / "model" / "model_tb.sv"])


@pytest.fixture
def thermometer(tmp_path):
    path = tmp_path / "activations.txt"
    path.write_text("".join(f"{(1 << total) - 1:04x}\n" for total in range(17)))
    return path


# ------------------------------------------------------------------------------
# Model at its ports
# ------------------------------------------------------------------------------
def test_column_model_ports(tmp_path, parameters):
    image = compile_top(tmp_path, "column_model_tb", [ROOT / "model" / "column_model.sv",
                                                      ROOT / "tests" / "rtl" / "column_model_tb.sv"])
    code, output = run(image, f"+model_params={parameters}")
    assert code == 0, output
    assert "0 failures" in output


# ------------------------------------------------------------------------------
# Model under the SAR control
# ------------------------------------------------------------------------------
def test_model_tb_levels_and_codes(model_tb, thermometer, parameters):
    code, output = run(model_tb, f"+model_params={parameters}", f"+activations={thermometer}")
    assert code == 0, output
    levels, codes = figures.model_levels(output)

    # VRST + pedestal + (N + 1/2 - 16) counts of 20 mV, read 2.45 ns after the
    # plates moved: the DAC's 0.2 ns leaves e^-12.25 of its 320 mV to come
    remainder = 0.320 * math.exp(-2.45 / 0.2)
    assert levels == pytest.approx([0.4 - 0.003 + 0.020 * total + 0.010 - 0.320 + remainder
                                    for total in range(17)], abs=1e-9)
    assert codes == list(range(17))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("decision_ns        = 0.8\n", ""), "no key decision_ns"),
    (lambda text: text.replace("half_mv            = 10", "half_mv            10"), "garbled"),
    (lambda text: text + "trim_mv = 1\n", "unknown key"),
])
def test_bad_parameter_file_fails(model_tb, thermometer, tmp_path, edit, message, parameters):
    path = tmp_path / "params.txt"
    path.write_text(edit(parameters.read_text()))
    code, output = run(model_tb, f"+model_params={path}", f"+activations={thermometer}")
    assert message in output
    assert "FATAL" in output or code != 0
    with pytest.raises(FigureError):
        figures.model_levels(output)


def test_sum_line_alone_without_the_comparator(model_tb, thermometer, parameters, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("".join(line + "\n" for line in parameters.read_text().splitlines()
                            if line.split(" ")[0] not in figures.COMPARATOR_KEYS))
    code, output = run(model_tb, f"+model_params={path}", f"+activations={thermometer}")
    assert code == 0, output
    levels, codes = figures.model_levels(output)
    remainder = 0.320 * math.exp(-2.45 / 0.2)
    assert levels[5] == pytest.approx(0.4 - 0.003 + 0.100 + 0.010 - 0.320 + remainder, abs=1e-9)
    assert codes == [None] * 17


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("offset_mv          = 0.5\n", ""), "no key offset_mv"),
    (lambda text: text.replace("dac2_tau_ns = 0.1\n", ""), "no key dac2_tau_ns"),
    (lambda text: text.replace("dac2_tau_ns = 0.1", "dac2_tau_ns = -0.1"), "negative time"),
])
def test_bad_settling_or_partial_comparator_fails(model_tb, thermometer, parameters, tmp_path, edit, message):
    path = tmp_path / "params.txt"
    text = parameters.read_text()
    assert edit(text) != text
    path.write_text(edit(text))
    code, output = run(model_tb, f"+model_params={path}", f"+activations={thermometer}")
    assert message in output
    assert "FATAL" in output or code != 0


def test_missing_parameter_file_fails(model_tb, thermometer, tmp_path):
    code, output = run(model_tb, f"+model_params={tmp_path / 'absent.txt'}", f"+activations={thermometer}")
    assert "cannot open parameter file" in output
    with pytest.raises(FigureError):
        figures.model_levels(output)


# ------------------------------------------------------------------------------
# Workload
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def workload_tb(tmp_path_factory):
    folder = tmp_path_factory.mktemp("workload_tb")
    return compile_top(folder, "workload_tb", RTL + [ROOT / "model" / "column_model.sv",
                                                     ROOT / "model" / "column_system.sv",
                                                     ROOT / "model" / "workload_tb.sv"])


def test_workload_without_mismatch_makes_no_error(workload_tb, parameters):
    code, output = run(workload_tb, f"+model_params={parameters}", "+conversions=60", "+draws=3", "+seed=5")
    assert code == 0, output
    assert workload.code_error_rate(output, 60) == (0, 0.0)


def test_workload_with_large_offset_makes_errors(workload_tb, parameters):
    # a 30 mV offset sigma is 1.5 counts, so most draws misread most sums
    code, output = run(workload_tb, f"+model_params={parameters}", "+conversions=60", "+draws=3",
                       "+seed=5", "+offset_v=0.03")
    assert code == 0, output
    errors, rate = workload.code_error_rate(output, 60)
    assert errors > 10


def test_workload_rate_known():
    text = (CASES / "model_workload.out").read_text()
    assert workload.code_error_rate(text, 1000) == (5, 0.005)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("workload_tb: done, conversions 1000 errors 5\n", ""),
    lambda text: text.replace("draw 1 conversions 500 errors 3", "draw 1 conversions 500 errors 4"),
    lambda text: text.replace("workload_tb: draw 0 conversions 500 errors 2\n", ""),
])
def test_workload_garbled_output_fails(edit):
    with pytest.raises(FigureError):
        workload.code_error_rate(edit((CASES / "model_workload.out").read_text()), 1000)


def test_workload_short_run_fails():
    with pytest.raises(FigureError, match="asked for"):
        workload.code_error_rate((CASES / "model_workload.out").read_text(), 100000)


def test_offset_sigma_by_corner():
    assert workload.offset_sigma_mv(CASES / "model_values.csv", "tt_1v20_27c") == 1.725
    assert workload.offset_sigma_mv(CASES / "model_values.csv", "ss_1v08_0c") == 1.334


def test_offset_sigma_missing_corner_fails():
    with pytest.raises(FigureError, match="0 comparator_offset"):
        workload.offset_sigma_mv(CASES / "model_values.csv", "ff_1v32_85c")


def test_offset_sigma_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "model_values.csv").read_text().replace("1.725", "n/a"))
    with pytest.raises(FigureError, match="not a number"):
        workload.offset_sigma_mv(path, "tt_1v20_27c")


def test_noise_known_and_missing():
    text = (CASES / "model_noise.log").read_text()
    assert workload.noise_uv(text) == (250.0, 200.0)
    with pytest.raises(FigureError, match="ktc_uv"):
        workload.noise_uv(text.replace("ktc_uv = 200\n", ""))


# ------------------------------------------------------------------------------
# Routed output delays
# ------------------------------------------------------------------------------
CONTROL_OUTPUTS = ROOT / "benches" / "cosim" / "control_outputs.sv"
HARNESS = ROOT / "benches" / "include" / "column_harness.sp"
DELAY_MODELS = {"REGISTER": "delay_register", "RESET": "delay_reset", "COMPARE": "delay_compare"}


def routed_delays(verilog, spice):
    """{name: ns} of control_outputs.sv, after checking that the harness's
    d_buffer of the same name delays both edges by exactly as much."""
    found = dict(re.findall(r"^\s*localparam\s+realtime\s+(\w+)\s*=\s*(\S+?)\s*;", verilog, re.MULTILINE))
    buffers = {}
    for line in spice.splitlines():
        if re.match(r"^\.model\s+delay_\w+\s+d_buffer\b", line):
            match = re.fullmatch(r"\.model\s+(delay_\w+)\s+d_buffer\s+rise_delay=(\S+)n\s+fall_delay=(\S+)n"
                                 r"\s+input_load=\S+\s*", line)
            if not match:
                raise ValueError(f"unread delay model: {line}")
            buffers[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    delays = {}
    for name, model in DELAY_MODELS.items():
        if name not in found:
            raise ValueError(f"control_outputs.sv has no {name}")
        if model not in buffers:
            raise ValueError(f"the harness has no {model}")
        delays[name] = float(found[name])
        if buffers[model] != (delays[name], delays[name]):
            raise ValueError(f"{name} is {delays[name]} ns, {model} {buffers[model]} ns")
    return delays


def test_routed_delays_match_the_harness():
    assert routed_delays(CONTROL_OUTPUTS.read_text(), HARNESS.read_text()) == {
        "REGISTER": 1.17, "RESET": 1.10, "COMPARE": 0.49}


@pytest.mark.parametrize("old, new", [
    (".model delay_reset    d_buffer rise_delay=1.10n fall_delay=1.10n input_load=1e-15\n", ""),
    ("rise_delay=0.49n fall_delay=0.49n", "rise_delay=0.49n fall_delay=0.50n"),
    ("delay_register d_buffer rise_delay=1.17n", "delay_register d_buffer rise_delay=1.71n"),
    ("delay_compare  d_buffer rise_delay=0.49n fall_delay=0.49n",
     "delay_compare  d_buffer rise_delay=0.49 fall_delay=0.49n"),
])
def test_harness_delay_missing_or_unequal_fails(old, new):
    spice = HARNESS.read_text()
    assert old in spice
    with pytest.raises(ValueError):
        routed_delays(CONTROL_OUTPUTS.read_text(), spice.replace(old, new))


def test_control_delay_missing_fails():
    verilog = CONTROL_OUTPUTS.read_text()
    old = "localparam realtime RESET    = 1.10;"
    assert old in verilog
    with pytest.raises(ValueError, match="no RESET"):
        routed_delays(verilog.replace(old, ""), HARNESS.read_text())


def test_routed_delays_pass_a_short_pulse(tmp_path):
    # RSTL is high for 0.5 ns between back-to-back conversions, as in the
    # transistor benches' XSPICE buffers
    image = compile_top(tmp_path, "control_outputs_tb", [CONTROL_OUTPUTS, ROOT / "tests" / "rtl" / "control_outputs_tb.sv"])
    code, output = run(image)
    assert code == 0, output
    assert "control_outputs_tb: 0 failures" in output, output
