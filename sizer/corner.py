# ==============================================================================
# corner.py
# Table fill of one corner and its summary
# ==============================================================================

import json
import time
from pathlib import Path

import numpy as np

from . import mismatch, spice, tables
from .errors import TableError

DEFAULT_BUILD = Path("build/sizer")


def corner_folder(corner, root=DEFAULT_BUILD):
    return Path(root) / corner


def fill_corner(corner, header, folder, with_mismatch=True):
    """Fill both device tables (and the Pelgrom fit) of one corner into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    summary = {"corner": corner, "devices": {}}

    for kind in spice.DEVICE_TYPES:
        table = tables.fill(kind, header, corner, folder)
        tables.save(table, folder)
        summary["devices"][kind] = {
            "fill_seconds": table.meta["fill_seconds"],
            "finger_error": table.meta["finger_error"],
            "width_spread": width_spread(table),
        }
        # The sweep raws are large and read once
        for raw in (folder / "spice").glob(f"sweep_{kind}_*.raw"):
            raw.unlink()

    if with_mismatch:
        fits = {kind: mismatch.run(kind, header, folder / "spice", corner) for kind in spice.DEVICE_TYPES}
        mismatch.save(fits, folder)
        for kind, fit in fits.items():
            summary["devices"][kind]["avt_v_um"] = fit["avt_v_um"]

    summary["seconds"] = round(time.monotonic() - started, 1)
    (folder / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    return summary


def width_spread(table, vgs=0.6, vds=0.6):
    """Per-um IDS at each length, widest over narrowest finger width."""
    lengths = table.axes["length"]
    widths = table.axes["width"]
    grid_l, grid_w = np.meshgrid(lengths, widths, indexing="ij")
    per_um = table.lookup(vgs, vds, grid_l, grid_w)["ids"] / grid_w
    ratio = per_um.max(axis=1) / per_um.min(axis=1)
    return {"vgs": vgs, "vds": vds, "least": float(ratio.min()), "greatest": float(ratio.max())}


def load_corner(folder, kind, corner):
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"no tables at {folder}; fill them with 'make tables'")
    return tables.load(folder, kind, corner)


def format_summary(summary):
    lines = [f"corner {summary['corner']}: tables filled in {summary['seconds']:.1f} s"]
    lines.append(f"  {'device':<6} {'sweep s':>8} {'finger err':>11} {'IDS/um spread':>14} {'A_VT mV um':>11}")
    for kind, item in summary["devices"].items():
        spread = item["width_spread"]
        avt = item.get("avt_v_um")
        avt_text = f"{avt * 1e3:11.2f}" if avt is not None else f"{'-':>11}"
        lines.append(f"  {kind:<6} {item['fill_seconds']:8.1f} {item['finger_error']:11.1e} "
                     f"{spread['least']:6.2f} to {spread['greatest']:4.2f} {avt_text}")
    return "\n".join(lines)
