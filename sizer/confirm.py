# ==============================================================================
# confirm.py
# Operating points and noise of sized devices in ngspice
# ==============================================================================

from pathlib import Path

import numpy as np

from . import spice
from .errors import SimulationError

OUTPUTS = ("gm", "gds", "sid", "sfl")


def op_deck(devices, header, raw_name, noise_frequency=None, noise_raw="noise.raw"):
    """One deck that biases every device from its own gate and drain sources.

    With a noise frequency, a 1 Ohm transresistance copies each drain current
    onto a node of its own, whose .noise output is the drain-current noise.
    """
    lines = ["sizer operating-point confirmation", header.rstrip(), ""]
    saves = []
    for index, device in enumerate(devices):
        model, inner = spice.device_model(device["type"])
        sign = 1 if device["type"] == "nmos" else -1
        lines.append(f"vg{index} g{index} 0 dc {sign * device['vgs']:.9g} ac 1")
        lines.append(f"vd{index} d{index} 0 dc {sign * device['vds']:.9g}")
        lines.append(f"xm{index} d{index} g{index} 0 0 {model} "
                     f"w={device['w']:.6g}u l={device['l']:.6g}u ng={device['ng']}")
        if noise_frequency is not None:
            lines.append(f"hn{index} n{index} 0 vd{index} 1")
        saves += [f"i(vd{index})"] + [f"@n.xm{index}.{inner}[{name}]" for name in OUTPUTS]
    lines += ["", ".control", "set num_threads=1"]
    if noise_frequency is not None:
        saves.append("onoise_spectrum")
    lines += spice.save_lines(saves)
    lines += ["op", f"write {raw_name}"]
    if noise_frequency is not None:
        # Every noise plot is appended to one raw file, in device order
        lines.append("set appendwrite")
        for index in range(len(devices)):
            lines += [f"noise v(n{index}) vg{index} lin 1 {noise_frequency:.9g} {noise_frequency:.9g}",
                      f"write {noise_raw} onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_points(devices, header, folder, name="confirm", noise_frequency=None):
    """IDS (A, magnitude), gm, gds (S), sid and sfl (A^2/Hz) of each device from one .op.

    With a noise frequency, each result also holds noise, the drain-current
    noise density (A/sqrt(Hz)) of a .noise analysis at that frequency.
    """
    if not devices:
        return []
    folder = Path(folder)
    raw_name = f"{name}.raw"
    noise_raw = f"{name}_noise.raw"
    spice.run_deck(op_deck(devices, header, raw_name, noise_frequency, noise_raw), folder, name)
    plotname, vectors = spice.read_raw(folder / raw_name)[-1]
    if "operating point" not in plotname.lower():
        raise SimulationError(f"confirmation gave a '{plotname}' plot, not an operating point")

    results = []
    for index, device in enumerate(devices):
        _, inner = spice.device_model(device["type"])
        try:
            # The drain source sinks the drain current, so its branch current is -IDS
            ids = -vectors[f"i(vd{index})"][0]
            values = {key: float(vectors[f"@n.xm{index}.{inner}[{key}]"][0]) for key in OUTPUTS}
        except KeyError as exc:
            raise SimulationError(f"confirmation wrote no vector {exc}") from exc
        ids = ids if device["type"] == "nmos" else -ids
        if not (np.isfinite(ids) and all(np.isfinite(v) for v in values.values())) or ids <= 0:
            raise SimulationError(f"confirmation of device {index} gave IDS {ids:g} A and "
                                  + ", ".join(f"{key} {value:g}" for key, value in values.items()))
        results.append(dict(values, ids=float(ids)))

    if noise_frequency is not None:
        plots = spice.read_raw(folder / noise_raw)
        if len(plots) != len(devices):
            raise SimulationError(f"confirmation wrote {len(plots)} noise plots for {len(devices)} devices")
        for index, (plotname, vectors) in enumerate(plots):
            spectrum = vectors.get("onoise_spectrum")
            if "noise" not in plotname.lower() or spectrum is None or len(spectrum) != 1:
                raise SimulationError(f"noise plot {index} ('{plotname}') holds no single onoise_spectrum")
            noise = float(spectrum[0])
            if not np.isfinite(noise) or noise <= 0:
                raise SimulationError(f"noise of device {index} is {noise:g} A/sqrt(Hz)")
            results[index]["noise"] = noise
    return results
