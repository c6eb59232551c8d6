# ==============================================================================
# mismatch.py
# Pelgrom fit of sigma VT from mismatch runs
# ==============================================================================

import json
from pathlib import Path

import numpy as np

from . import spice
from .errors import CornerError, SimulationError, SizerError, TableError

# Geometries (W, L in um) stay off minimum length, where the 2 nm length
# mismatch adds a roll-off term that Pelgrom's law does not hold.
GEOMETRIES = ((0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (0.6, 2.4), (2.4, 0.6))
SAMPLES = 150

# One fixed seed per corner, so that the corners' fits draw independent samples
SEEDS = {"tt": 20150930, "ss": 20150931, "ff": 20150932}

VDS = 0.05
VGS_SWEEP = (0.0, 1.0, 0.005)

# Constant-current threshold, in A per square (W/L)
CRITICAL_CURRENT = {"nmos": 100e-9, "pmos": 30e-9}


def corner_seed(corner):
    if corner not in SEEDS:
        raise SizerError(f"no mismatch seed for corner '{corner}' (known: {', '.join(SEEDS)})")
    return SEEDS[corner]


def mismatch_deck(kind, header, raw_name, seed):
    model, inner = spice.device_model(kind)
    sign = 1 if kind == "nmos" else -1
    lines = [f"sizer mismatch runs of {model}", header.rstrip(), f".option seed={seed}", ""]
    lines += ["vg g 0 0", f"vd d 0 {sign * VDS:g}", ""]
    saves = ["v(g)"]
    for group, (width, length) in enumerate(GEOMETRIES):
        for sample in range(SAMPLES):
            name = f"xm_{group}_{sample}"
            lines.append(f"{name} d g 0 0 {model} w={width:g}u l={length:g}u ng=1")
            saves.append(f"@n.{name}.{inner}[ids]")
    start, stop, step = VGS_SWEEP
    lines += ["", ".control", "set num_threads=1"]
    lines += spice.save_lines(saves)
    lines += [f"dc vg {sign * start:g} {sign * stop:g} {sign * step:g}",
              f"write {raw_name}", ".endc", ".end", ""]
    return "\n".join(lines)


def threshold(vgs, ids, critical):
    """VGS at which ids first reaches critical, by interpolation in ln(ids)."""
    above = np.nonzero(ids >= critical)[0]
    if len(above) == 0 or above[0] == 0:
        return np.nan
    k = above[0]
    low, high = np.log(ids[k - 1]), np.log(ids[k])
    return vgs[k - 1] + (np.log(critical) - low) / (high - low) * (vgs[k] - vgs[k - 1])


def pelgrom_fit(areas, sigmas):
    """A_VT (V um) of sigma = A_VT / sqrt(W L), least squares through the origin."""
    areas = np.asarray(areas, float)
    sigmas = np.asarray(sigmas, float)
    if len(areas) < 2 or np.any(areas <= 0) or not np.all(np.isfinite(sigmas)):
        raise SimulationError("Pelgrom fit needs two or more geometries with finite sigma")
    x = 1.0 / np.sqrt(areas)
    return float(np.sum(x * sigmas) / np.sum(x * x))


def run(kind, header, folder, corner):
    _, inner = spice.device_model(kind)
    seed = corner_seed(corner)
    folder = Path(folder)
    name = f"mismatch_{kind}"
    spice.run_deck(mismatch_deck(kind, spice.mismatch_header(header), f"{name}.raw", seed), folder, name)
    plotname, vectors = spice.read_raw(folder / f"{name}.raw")[-1]
    if "DC" not in plotname:
        raise SimulationError(f"mismatch run of {kind} gave a '{plotname}' plot")

    vgs = np.abs(vectors["v(g)"])
    groups = []
    for group, (width, length) in enumerate(GEOMETRIES):
        critical = CRITICAL_CURRENT[kind] * width / length
        thresholds = np.array([
            threshold(vgs, np.abs(vectors[f"@n.xm_{group}_{sample}.{inner}[ids]"]), critical)
            for sample in range(SAMPLES)])
        if not np.all(np.isfinite(thresholds)):
            raise SimulationError(f"mismatch run of {kind}: a {width:g}/{length:g} device never "
                                  f"reached {critical:g} A")
        groups.append({"width": width, "length": length, "samples": SAMPLES,
                       "vt_mean": float(np.mean(thresholds)),
                       "sigma_vt": float(np.std(thresholds, ddof=1))})

    avt = pelgrom_fit([g["width"] * g["length"] for g in groups], [g["sigma_vt"] for g in groups])
    return {"device": kind, "corner": corner, "avt_v_um": avt, "seed": seed, "vds": VDS,
            "critical_current_per_square": CRITICAL_CURRENT[kind], "geometries": groups}


def save(results, folder):
    path = Path(folder) / "mismatch.json"
    path.write_text(json.dumps(results, indent=2) + "\n")
    return path


def load_avt(folder, kind, corner):
    """A_VT (V um) of one device type from the Pelgrom fit of a corner's tables."""
    path = Path(folder) / "mismatch.json"
    if not path.is_file():
        raise TableError(f"no Pelgrom fit at {path}; fill the tables with 'make tables'")
    try:
        fit = json.loads(path.read_text())[kind]
        avt = fit["avt_v_um"]
        fitted_at = fit["corner"]
    except (ValueError, KeyError, TypeError, UnicodeDecodeError) as exc:
        raise TableError(f"Pelgrom fit {path} is unreadable ({type(exc).__name__}: {exc}); "
                         f"fill the tables again") from exc
    if fitted_at != corner:
        raise CornerError(f"Pelgrom fit {path} was made at corner '{fitted_at}', not '{corner}'")
    if isinstance(avt, bool) or not isinstance(avt, (int, float)) or not np.isfinite(avt) or avt <= 0:
        raise TableError(f"Pelgrom fit {path} holds A_VT {avt!r} for {kind}, not a positive number")
    return float(avt)
