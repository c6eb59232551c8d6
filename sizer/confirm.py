# ==============================================================================
# confirm.py
# Operating points of sized devices in ngspice
# ==============================================================================

from pathlib import Path

import numpy as np

from . import spice
from .errors import SimulationError


def op_deck(devices, header, raw_name):
    """One deck that biases every device from its own gate and drain sources."""
    lines = ["sizer operating-point confirmation", header.rstrip(), ""]
    saves = []
    for index, device in enumerate(devices):
        model, inner = spice.device_model(device["type"])
        sign = 1 if device["type"] == "nmos" else -1
        lines.append(f"vg{index} g{index} 0 {sign * device['vgs']:.9g}")
        lines.append(f"vd{index} d{index} 0 {sign * device['vds']:.9g}")
        lines.append(f"xm{index} d{index} g{index} 0 0 {model} "
                     f"w={device['w']:.6g}u l={device['l']:.6g}u ng={device['ng']}")
        saves += [f"i(vd{index})", f"@n.xm{index}.{inner}[gm]"]
    lines += ["", ".control", "set num_threads=1"]
    lines += spice.save_lines(saves)
    lines += ["op", f"write {raw_name}", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_points(devices, header, folder, name="confirm"):
    """Drain current (A, magnitude) and gm (S) of each device from one ngspice .op."""
    if not devices:
        return []
    folder = Path(folder)
    raw_name = f"{name}.raw"
    spice.run_deck(op_deck(devices, header, raw_name), folder, name)
    plotname, vectors = spice.read_raw(folder / raw_name)[-1]
    if "operating point" not in plotname.lower():
        raise SimulationError(f"confirmation gave a '{plotname}' plot, not an operating point")

    results = []
    for index, device in enumerate(devices):
        _, inner = spice.device_model(device["type"])
        try:
            # The drain source sinks the drain current, so its branch current is -IDS
            ids = -vectors[f"i(vd{index})"][0]
            gm = vectors[f"@n.xm{index}.{inner}[gm]"][0]
        except KeyError as exc:
            raise SimulationError(f"confirmation wrote no vector {exc}") from exc
        ids = ids if device["type"] == "nmos" else -ids
        if not (np.isfinite(ids) and np.isfinite(gm)) or ids <= 0:
            raise SimulationError(f"confirmation of device {index} gave IDS {ids:g} A and gm {gm:g} S")
        results.append({"ids": float(ids), "gm": float(gm)})
    return results
