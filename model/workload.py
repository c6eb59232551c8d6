# ==============================================================================
# workload.py
# Code-error rate of the model over mismatch draws
# ==============================================================================
"""Code-error rate of a random MAC workload on the column model.

The model's parameters come from a `signoff sim` run of the bench model, the
comparator offset sigma and noise from one of the benches comparator_offset
and comparator_noise, both at the same corner.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

from model import figures
from model.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# cap_cmim matching, 1 %/sqrt(area in um2), on the 2.5 um square unit
CAP_MISMATCH_PCT_UM = 1.0
UNIT_AREA_UM2 = 2.5 * 2.5

DONE = re.compile(r"^workload_tb: done, conversions (\d+) errors (\d+)\s*$", re.MULTILINE)
DRAW = re.compile(r"^workload_tb: draw (\d+) conversions (\d+) errors (\d+)\s*$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def offset_sigma_mv(values_path, corner):
    """The comparator_offset row's figure (sigma over its samples) at the corner."""
    path = Path(values_path)
    if not path.is_file():
        raise FigureError(f"no values file {path}")
    found = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise FigureError(f"{path}: not a values file")
        for fields in reader:
            if len(fields) >= 3 and fields[0] == "comparator_offset" \
                    and fields[1].replace(",", " ").split()[0] == corner:
                found.append(fields[2])
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} comparator_offset figures at {corner}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{path}: comparator_offset figure '{found[0]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FigureError(f"{path}: comparator_offset sigma of {value:g} mV")
    return value


def noise_uv(log_text):
    """Comparator noise and reset kT/C in uV rms from comparator_noise's log."""
    values = figures.read_figures(log_text, ["noise_uv", "ktc_uv"], "comparator_noise")
    for name, value in values.items():
        if value <= 0:
            raise FigureError(f"comparator_noise: {name} is {value:g}")
    return values["noise_uv"], values["ktc_uv"]


def code_error_rate(text, conversions):
    """(errors, rate) from workload_tb's output, which must account for every
    conversion asked for."""
    done = DONE.findall(text)
    if len(done) != 1:
        raise FigureError("workload: the testbench did not finish")
    total, errors = int(done[0][0]), int(done[0][1])
    if total != conversions:
        raise FigureError(f"workload: {total} conversions made, {conversions} asked for")
    draws = DRAW.findall(text)
    if not draws:
        raise FigureError("workload: no draw reported")
    if sum(int(d[1]) for d in draws) != total or sum(int(d[2]) for d in draws) != errors:
        raise FigureError("workload: the draws do not add up to the total")
    if errors > total:
        raise FigureError(f"workload: {errors} errors in {total} conversions")
    return errors, errors / total


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(args):
    parameters = Path(args.model_run) / "spec" / "model" / args.corner / "model_params.txt"
    if not parameters.is_file():
        raise FigureError(f"no model parameters {parameters}")
    comparator_run = Path(args.comparator_run)
    offset_mv = offset_sigma_mv(comparator_run / "spec" / "values.csv", args.corner)
    noise_log = comparator_run / "spec" / "comparator_noise" / args.corner / "run.log"
    if not noise_log.is_file():
        raise FigureError(f"no comparator_noise log {noise_log}")
    comparator_uv, ktc_uv = noise_uv(noise_log.read_text())
    cap_sigma = CAP_MISMATCH_PCT_UM / 100 / math.sqrt(UNIT_AREA_UM2)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    image = out / "workload_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "control_outputs.sv",
                                                     MODEL / "column_model.sv", MODEL / "column_system.sv",
                                                     MODEL / "workload_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "workload_tb", "-o", str(image)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FigureError(f"iverilog failed:\n{compiled.stderr.strip()}")

    plusargs = [f"+model_params={parameters}", f"+conversions={args.conversions}",
                f"+draws={args.draws}", f"+seed={args.seed}", f"+cap_sigma={cap_sigma:.6g}",
                f"+offset_v={offset_mv * 1e-3:.6g}", f"+noise_v={comparator_uv * 1e-6:.6g}",
                f"+ktc_v={ktc_uv * 1e-6:.6g}"]
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True)
    (out / "workload.log").write_text(" ".join(plusargs) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FigureError(f"workload_tb failed:\n{(result.stdout + result.stderr).strip()[-800:]}")
    errors, rate = code_error_rate(result.stdout, args.conversions)

    print(f"workload: {args.conversions} conversions over {args.draws} draws at {args.corner}, "
          f"seed {args.seed}")
    print(f"workload: unit capacitor sigma {100 * cap_sigma:.3g} %, comparator offset sigma "
          f"{offset_mv:.4g} mV, noise {comparator_uv:.4g} uV and reset kT/C {ktc_uv:.4g} uV rms")
    print(f"code_errors = {errors}")
    print(f"code_error_rate = {rate:.6g}")
    return rate


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--model-run", required=True, help="signoff sim folder of the bench model")
    parser.add_argument("--comparator-run", required=True,
                        help="signoff sim folder of the benches comparator_offset and comparator_noise")
    parser.add_argument("--corner", default="tt_1v20_27c")
    parser.add_argument("--conversions", type=int, default=100000)
    parser.add_argument("--draws", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/model/workload/icarus")
    args = parser.parse_args(argv)
    if args.draws < 1 or args.conversions < args.draws or args.conversions % args.draws:
        parser.error("the conversions must split evenly into the draws")
    try:
        run(args)
    except (FigureError, OSError) as error:
        print(f"workload: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
