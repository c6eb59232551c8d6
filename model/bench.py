# ==============================================================================
# bench.py
# Command bench of the column model against transistors
# ==============================================================================
"""Column model against the transistor column's MAC phase at one corner.

signoff runs it from the project's root as `python3 -m model.bench`. With
--levels it runs only the MAC and line decks and compares V(SL), without the
comparator's decks or codes.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import figures
from model.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# Decks, in two chains that run side by side, each one ngspice thread: the MAC
# phase of the column (about 70% of the bench's time) beside the block decks
# that give the model its parameters. A planted fault reruns this bench at
# every corner on two cores, so the two chains shorten that check by a third.
BLOCK_DECKS = ("mac", "line", "decision", "offset")
CHAINS = (("mac",), ("line", "decision", "offset"))

# V(SL) alone needs the MAC phase and the line's parameters.
LEVEL_DECKS = ("mac", "line")
LEVEL_CHAINS = (("mac",), ("line",))

RTL_TOP = "model_tb"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise BenchError(f"not a time: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def deck_text(template, includes, step_scale=1.0):
    """The deck with its include lines pointing at the run's files and every
    transient's largest step scaled. A transient without one is an error."""
    lines = []
    for line in template.splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include:
            name = include.group(1)
            if name not in includes:
                raise BenchError(f"deck includes {name}, which the bench does not supply")
            line = f".include {includes[name]}"
        elif re.match(r"^\s*tran\s", line, re.IGNORECASE):
            match = TRAN.match(line)
            if not match:
                raise BenchError(f"transient without a largest step: {line.strip()}")
            if step_scale != 1.0:
                line = f"{match.group(1)}{seconds(match.group(2)) * step_scale:.4g}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def includes_from_environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    files = {
        "header.spice": Path(header),
        "cells.spice": Path(netlist),
        "abolut.sp": ROOT / "circuits" / "abolut.sp",
        "sg13g2_stdcell.spice": Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                                / "spice" / "sg13g2_stdcell.spice",
    }
    for name, path in files.items():
        if not path.is_file():
            raise BenchError(f"{name}: no file {path}")
    return {name: str(path.resolve()) for name, path in files.items()}


def check_netlist(path):
    """The column must be the extracted one, flat, with the latch nodes that
    the decks probe."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt\s+cim_column\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("the netlist holds no cim_column")
    for row in range(16):
        if not re.search(rf"\bxrow{row}_q\b", body.group(0)) or not re.search(rf"\bxrow{row}_qb\b", body.group(0)):
            raise BenchError(f"cim_column in the netlist has no flat latch nodes of row {row}")


def run_ngspice(name, deck, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    # wait4 gives each deck's own CPU time while the chains run side by side
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    print(f"model: deck {name} took {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    text = log.read_text()
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"{name}: ngspice exited with {process.returncode}\n{tail}")
    figures.check_log(text, name)
    return text


def run_chain(names, folder, includes, step_scale):
    logs = {}
    for name in names:
        deck = deck_text((MODEL / f"{name}.sp").read_text(), includes, step_scale)
        logs[name] = run_ngspice(name, deck, folder)
    return logs


def run_decks(folder, includes, step_scale, chains=CHAINS):
    """Every deck of the chains, which run side by side. A chain stops at its
    first failure, and the bench fails if any chain failed."""
    logs = {}
    errors = []
    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        futures = [pool.submit(run_chain, chain, folder, includes, step_scale) for chain in chains]
        for future in futures:
            try:
                logs.update(future.result())
            except (BenchError, FigureError) as exc:
                errors.append(str(exc))
    if errors:
        raise BenchError("\n".join(errors))
    missing = [name for chain in chains for name in chain if name not in logs]
    if missing:
        raise BenchError(f"decks not run: {', '.join(missing)}")
    return logs


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def run_model(folder, parameters_path, activations):
    """Compile and run model_tb; returns its output."""
    activations_path = folder / "activations.txt"
    activations_path.write_text("".join(f"{pattern:04x}\n" for pattern in activations))
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "control_outputs.sv",
                                                     MODEL / "column_model.sv", MODEL / "column_system.sv",
                                                     MODEL / "model_tb.sv"]
    image = folder / "model_tb.vvp"
    compile_log = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", RTL_TOP, "-o", str(image)]
                                 + [str(source) for source in sources],
                                 capture_output=True, text=True)
    (folder / "model_tb.compile.log").write_text(compile_log.stdout + compile_log.stderr)
    if compile_log.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_log.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters_path}",
                          f"+activations={activations_path}"], capture_output=True, text=True)
    (folder / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"model_tb failed:\n{(run.stdout + run.stderr).strip()[-800:]}")
    return run.stdout


def thermometer(total):
    """Rows 0 to total-1 active, as model/mac.sp drives them."""
    return (1 << total) - 1


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def bench(folder, corner, step_scale=1.0, levels=False):
    includes = includes_from_environment()
    check_netlist(includes["cells.spice"])
    folder.mkdir(parents=True, exist_ok=True)

    logs = run_decks(folder, includes, step_scale, LEVEL_CHAINS if levels else CHAINS)
    parameters = figures.line_parameters(logs["line"])
    if not levels:
        parameters.update(figures.decision_parameters(logs["decision"]))
        parameters.update(figures.offset_parameters(logs["offset"]))
    transistor = figures.transistor_levels(logs["mac"])

    parameters_path = folder / "model_params.txt"
    parameters_path.write_text(figures.parameter_text(parameters, corner, comparator=not levels))
    output = run_model(folder, parameters_path, [thermometer(total) for total in range(figures.SUMS)])
    model, codes = figures.model_levels(output)

    count = parameters["cell_mv"]
    error, worst = figures.largest_error(transistor, model, count)

    for total, (level, modelled) in enumerate(zip(transistor, model)):
        print(f"model: sum {total:2d} transistors {level:.6f} V, model {modelled:.6f} V, "
              f"{(modelled - level) * 1e3 / count:+.4f} counts, code {codes[total]}")
    print(f"model: largest error at sum {worst}")

    results = {"sum_line_error_counts": error, "worst_sum": worst}
    if not levels:
        results["code_errors"] = sum(1 for total, code in enumerate(codes) if code != total)
    results.update({
        "count_mv": count,
        "count_vrst_mv": parameters["cell_vrst_mv"],
        "attenuation_pct": 100 * count * 1e-3 / parameters["vdda_v"],
        "pedestal_mv": parameters["pedestal_mv"],
        "ref_pedestal_mv": parameters["ref_pedestal_mv"],
        "ref_coupling_pct": 100 * parameters["ref_coupling"],
        "half_counts": parameters["half_mv"] / count,
    })
    for bit in range(figures.DAC_BITS):
        results[f"dac{bit}_counts"] = parameters[f"dac{bit}_mv"] / count
    for plate in figures.SETTLE_STEPS:
        results[f"{plate}_tau_ns"] = parameters[f"{plate}_tau_ns"]
    if not levels:
        results.update({
            "offset_mv": parameters["offset_mv"],
            "decision_ns": parameters["decision_ns"],
            "fast_decision_ns": parameters["fast_decision_ns"],
            "regeneration_ns": parameters["regeneration_ns"],
        })
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="factor on every transient's largest step (0.5 halves it)")
    parser.add_argument("--levels", action="store_true",
                        help="V(SL) alone, from the MAC and line decks")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        print("model: SIGNOFF_CORNER and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    if not 0 < args.step_scale <= 1:
        parser.error("--step-scale must lie in (0, 1]")
    try:
        bench(Path(folder), corner, args.step_scale, args.levels)
    except (BenchError, FigureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
