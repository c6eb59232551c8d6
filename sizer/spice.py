# ==============================================================================
# spice.py
# ngspice runs, kit model lines and raw files
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .errors import SizerError, SimulationError

# ------------------------------------------------------------------------------
# Kit and corners
# ------------------------------------------------------------------------------

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Locked corners of the specification, by process
CORNER_TEMPS = {"tt": 27.0, "ss": 0.0, "ff": 85.0}

DEVICE_TYPES = ("nmos", "pmos")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizerError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise SizerError(f"no ngspice kit directory at {kit}")
    return kit


def corner_header(process, temp, mismatch=False):
    """Model lines of one process corner at one temperature."""
    if process not in CORNER_TEMPS and process not in ("sf", "fs"):
        raise SizerError(f"unknown process corner '{process}'")
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    library = kit_root() / "models" / "cornerMOSlv.lib"
    return f".lib {library} {section}\n.temp {temp:g}\n"


def mismatch_header(header):
    """Swap the lv MOS section of a header for its mismatch twin."""
    swapped, count = re.subn(r"(cornerMOSlv\.lib\s+mos_(tt|ss|ff|sf|fs))\b(?!_)",
                             r"\1_mismatch", header)
    if count != 1:
        raise SizerError("the model header has no single cornerMOSlv.lib section")
    return swapped


def device_model(kind):
    if kind not in DEVICE_TYPES:
        raise SizerError(f"unknown device type '{kind}' (nmos or pmos)")
    return f"sg13_lv_{kind}", f"nsg13_lv_{kind}"


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

# Lines in an ngspice log that void a run even when it exits with 0
FAILURE_PATTERNS = (
    r"\berror\b",
    r"timestep too small",
    r"singular matrix",
    r"gmin stepping failed",
    r"source stepping failed",
    r"no convergence",
    r"doanalyses",
    r"could not find",
    r"unknown (model|subckt|parameter)",
)


def write_spiceinit(folder):
    kit = kit_root()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI_MODELS]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(deck_text, folder, name):
    """Run one deck in batch mode inside folder, return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    for stale in folder.glob(f"{name}*.raw"):
        stale.unlink()

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on the PATH") from exc
    text = result.stdout + result.stderr
    log.write_text(text)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, text, re.IGNORECASE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise SimulationError(f"ngspice failed on {deck}: '{line.strip()}' (see {log})")
    return text


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def _vector_name(name):
    # ngspice writes device outputs as i(@dev[ids]) or v(@dev[sid])
    match = re.fullmatch(r"[iv]\((@.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Read every plot of a binary ngspice raw file as (plotname, {vector: array})."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no raw file {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise SimulationError(f"raw file {path} is truncated (no binary section)")
        header = data[position:marker].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        for index, line in enumerate(header):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
            if key.strip() == "Variables":
                count = int(fields["No. Variables"])
                names = [_vector_name(entry.split()[1]) for entry in header[index + 1:index + 1 + count]]
                break
        if "complex" in fields.get("Flags", ""):
            raise SimulationError(f"raw file {path} holds complex data")
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = marker + len(b"Binary:\n")
        size = count * points * 8
        if start + size > len(data):
            raise SimulationError(f"raw file {path} is truncated")
        block = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
        block = block.reshape(points, count)
        plots.append((fields.get("Plotname", ""), {n: block[:, k].copy() for k, n in enumerate(names)}))
        position = start + size
    if not plots:
        raise SimulationError(f"raw file {path} holds no plot")
    return plots


def save_lines(vectors, per_line=16, prefix="save "):
    return [prefix + " ".join(vectors[k:k + per_line]) for k in range(0, len(vectors), per_line)]
