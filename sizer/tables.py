# ==============================================================================
# tables.py
# Device tables: ngspice sweeps, storage and interpolation
# ==============================================================================

import hashlib
import json
import math
import time
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import BSpline, NdBSpline, make_interp_spline

from . import confirm, spice
from .errors import CornerError, RangeError, SimulationError, TableError

FORMAT = 3

QUANTITIES = ("ids", "gm", "gds", "sid", "sfl")
AXES = ("vgs", "vds", "length", "width")

UNITS = {
    "vgs": "V", "vds": "V", "length": "um", "width": "um",
    "ids": "A/um", "gm": "S/um", "gds": "S/um", "sid": "A^2/Hz/um", "sfl": "A^2/Hz/um",
}

# Drain noise of a noise limit: white plus flicker at this frequency
NOISE_FREQUENCY_HZ = 1e6

NOISE_NOTE = ("sid is the white drain-current noise PSD and sfl the flicker PSD at 1 Hz of the "
              "PSP model, per um of finger width; a noise limit takes sid + sfl / f at "
              "noise_frequency_hz, since the kit's flicker exponent is 1")

# ------------------------------------------------------------------------------
# Sweep grid
# ------------------------------------------------------------------------------
# VGS and VDS are magnitudes (PMOS is swept with negative gate and drain).
# VGS starts at 0.1 V because GIDL turns gm negative at VGS = 0 and high VDS.
# The VDS axis is finer below 0.1 V because ln(IDS) bends hard there.

VGS_SWEEP = (0.10, 1.32, 0.02)
VDS_SWEEPS = ((0.01, 0.10, 0.01), (0.12, 1.32, 0.04))
LENGTHS = (0.13, 0.16, 0.20, 0.26, 0.35, 0.50, 0.70, 1.0, 1.5, 2.3, 4.0, 6.5, 10.0)
WIDTHS = (0.15, 0.18, 0.22, 0.30, 0.42, 0.60, 0.90, 1.4, 2.2, 3.5, 6.0, 10.0)

# Finger check: ng fingers against one finger of the same width
FINGER_CHECK = {"width": 0.6, "length": 0.13, "fingers": 4}
FINGER_TOLERANCE = 1e-4

# Flicker check: .noise at the noise frequency and a decade below against sid + sfl / f
FLICKER_CHECK = {"width": 1.0, "lengths": (0.13, 1.0), "vgs": 0.6, "vds": 0.6}
FLICKER_TOLERANCE = 0.02


def sweep_points(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def grid():
    return {
        "vgs": sweep_points(*VGS_SWEEP),
        "vds": np.concatenate([sweep_points(*segment) for segment in VDS_SWEEPS]),
        "length": np.array(LENGTHS),
        "width": np.array(WIDTHS),
    }


# ------------------------------------------------------------------------------
# Fill by ngspice
# ------------------------------------------------------------------------------

def _instance(row, column):
    return f"xm_{row}_{column}"


def sweep_deck(kind, header, raw_stem):
    model, inner = spice.device_model(kind)
    sign = 1 if kind == "nmos" else -1
    axes = grid()

    lines = [f"sizer table sweep of {model}", header.rstrip(), ""]
    lines += ["vg g 0 0", "vd d 0 0", ""]
    for row, length in enumerate(axes["length"]):
        for column, width in enumerate(axes["width"]):
            lines.append(f"{_instance(row, column)} d g 0 0 {model} w={width:g}u l={length:g}u ng=1")
    check = FINGER_CHECK
    lines.append(f"xfinger d g 0 0 {model} w={check['width'] * check['fingers']:g}u "
                 f"l={check['length']:g}u ng={check['fingers']}")
    lines.append("")

    saves = ["v(g)", "v(d)"]
    devices = [_instance(r, c) for r in range(len(axes["length"])) for c in range(len(axes["width"]))]
    for device in devices + ["xfinger"]:
        saves += [f"@n.{device}.{inner}[{name}]" for name in ("ide", "gm", "gds", "sid", "sfl")]

    lines += [".control", "set num_threads=1"]
    lines += spice.save_lines(saves)
    vgs = VGS_SWEEP
    for index, (start, stop, step) in enumerate(VDS_SWEEPS):
        lines.append(f"dc vg {sign * vgs[0]:g} {sign * vgs[1]:g} {sign * vgs[2]:g} "
                     f"vd {sign * start:g} {sign * stop:g} {sign * step:g}")
        lines.append(f"write {raw_stem}_{index}.raw")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fill_device(kind, header, folder):
    """Sweep one device type, return ({quantity: 4-D array per um}, finger error)."""
    _, inner = spice.device_model(kind)
    axes = grid()
    stem = f"sweep_{kind}"
    spice.run_deck(sweep_deck(kind, header, stem), folder, stem)

    nvgs, nl, nw = len(axes["vgs"]), len(axes["length"]), len(axes["width"])
    pieces = {name: [] for name in QUANTITIES}
    finger = []
    vds_seen = []
    for index, (start, stop, step) in enumerate(VDS_SWEEPS):
        plots = spice.read_raw(Path(folder) / f"{stem}_{index}.raw")
        plotname, vectors = plots[-1]
        if "DC" not in plotname:
            raise SimulationError(f"sweep of {kind} gave a '{plotname}' plot, not a DC sweep")
        nvds = len(sweep_points(start, stop, step))
        if len(vectors["v(g)"]) != nvgs * nvds:
            raise SimulationError(f"sweep of {kind} gave {len(vectors['v(g)'])} points, "
                                  f"expected {nvgs * nvds}")

        # ngspice nests the second source outside: points run VGS fastest
        vg = np.abs(vectors["v(g)"].reshape(nvds, nvgs))
        vd = np.abs(vectors["v(d)"].reshape(nvds, nvgs))
        if np.max(np.abs(vg[0] - axes["vgs"])) > 1e-6:
            raise SimulationError(f"sweep of {kind} has an unexpected VGS grid")
        vds_seen.append(vd[:, 0])

        block = {name: np.empty((nvgs, nvds, nl, nw)) for name in QUANTITIES}
        for row in range(nl):
            for column, width in enumerate(axes["width"]):
                base = f"@n.{_instance(row, column)}.{inner}"
                # ide is the drain terminal current, as the confirming source sees it
                values = {
                    "ids": np.abs(vectors[f"{base}[ide]"]),
                    "gm": vectors[f"{base}[gm]"],
                    "gds": vectors[f"{base}[gds]"],
                    "sid": vectors[f"{base}[sid]"],
                    "sfl": vectors[f"{base}[sfl]"],
                }
                for name in QUANTITIES:
                    block[name][:, :, row, column] = values[name].reshape(nvds, nvgs).T / width
        for name in QUANTITIES:
            pieces[name].append(block[name])

        row = LENGTHS.index(FINGER_CHECK["length"])
        column = WIDTHS.index(FINGER_CHECK["width"])
        single = np.abs(vectors[f"@n.{_instance(row, column)}.{inner}[ide]"])
        several = np.abs(vectors[f"@n.xfinger.{inner}[ide]"])
        useful = single > 1e-9
        finger.append(np.max(np.abs(several[useful] / (FINGER_CHECK["fingers"] * single[useful]) - 1)))

    if np.max(np.abs(np.concatenate(vds_seen) - axes["vds"])) > 1e-6:
        raise SimulationError(f"sweep of {kind} has an unexpected VDS grid")
    values = {name: np.concatenate(pieces[name], axis=1) for name in QUANTITIES}
    return values, float(max(finger))


def flicker_error(kind, header, folder):
    """Largest error of sid + sfl / f against ngspice .noise, at f and a decade below."""
    check = FLICKER_CHECK
    devices = [{"type": kind, "vgs": check["vgs"], "vds": check["vds"], "w": check["width"],
                "l": length, "ng": 1} for length in check["lengths"]]
    worst = 0.0
    for frequency in (NOISE_FREQUENCY_HZ, NOISE_FREQUENCY_HZ / 10):
        measured = confirm.operating_points(devices, header, folder, f"flicker_{kind}",
                                            noise_frequency=frequency)
        for values in measured:
            predicted = values["sid"] + values["sfl"] / frequency
            worst = max(worst, abs(predicted / values["noise"] ** 2 - 1))
    return worst


def fill(kind, header, corner, folder):
    started = time.monotonic()
    values, finger_error = fill_device(kind, header, Path(folder) / "spice")
    # The search scales one finger by the finger count, so that must hold
    if finger_error > FINGER_TOLERANCE:
        raise TableError(f"{kind}: {FINGER_CHECK['fingers']} fingers differ from as many single "
                         f"fingers by {finger_error:.2g}, more than {FINGER_TOLERANCE:g}")
    # A noise limit takes flicker as sfl / f, which holds only for a flicker exponent of 1
    noise_error = flicker_error(kind, header, Path(folder) / "spice")
    if noise_error > FLICKER_TOLERANCE:
        raise TableError(f"{kind}: sid + sfl / f differs from the .noise drain noise by "
                         f"{noise_error:.2g}, more than {FLICKER_TOLERANCE:g}")
    meta = {
        "format": FORMAT,
        "device": kind,
        "corner": corner,
        "header": header,
        "noise": NOISE_NOTE,
        "noise_frequency_hz": NOISE_FREQUENCY_HZ,
        "units": UNITS,
        "finger_error": finger_error,
        "flicker_error": noise_error,
        "fill_seconds": round(time.monotonic() - started, 2),
    }
    return DeviceTable(grid(), values, meta)


# ------------------------------------------------------------------------------
# Storage
# ------------------------------------------------------------------------------

def _digest(axes, values, noise_frequency, corner):
    digest = hashlib.sha256()
    digest.update(repr(noise_frequency).encode())
    digest.update(repr(corner).encode())
    for name in AXES:
        digest.update(np.ascontiguousarray(axes[name], dtype="<f8").tobytes())
    for name in QUANTITIES:
        digest.update(np.ascontiguousarray(values[name], dtype="<f8").tobytes())
    return digest.hexdigest()


def table_path(folder, kind):
    return Path(folder) / f"{kind}.npz"


def save(table, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    meta = dict(table.meta, sha256=_digest(table.axes, table.values, table.meta.get("noise_frequency_hz"),
                                           table.meta.get("corner")))
    arrays = {f"axis_{name}": table.axes[name] for name in AXES}
    arrays.update({name: table.values[name] for name in QUANTITIES})
    path = table_path(folder, table.kind)
    partial = path.with_name(path.name + ".part.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), **arrays)
    partial.replace(path)
    return path


def load(folder, kind, corner):
    """The table of one device type, refused unless it was filled at corner."""
    path = table_path(folder, kind)
    if not path.is_file():
        raise TableError(f"no {kind} table at {path}; fill it with 'make tables' "
                         f"or 'python3 -m sizer tables'")
    try:
        with np.load(path, allow_pickle=False) as archive:
            meta = json.loads(str(archive["meta"]))
            axes = {name: np.array(archive[f"axis_{name}"], dtype=float) for name in AXES}
            values = {name: np.array(archive[name], dtype=float) for name in QUANTITIES}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as exc:
        raise TableError(f"table {path} is unreadable ({type(exc).__name__}: {exc}); fill it again") from exc

    if meta.get("format") != FORMAT:
        raise TableError(f"table {path} has format {meta.get('format')}, expected {FORMAT}; fill it again")
    if meta.get("device") != kind:
        raise TableError(f"table {path} holds '{meta.get('device')}', expected {kind}")
    if meta.get("sha256") != _digest(axes, values, meta.get("noise_frequency_hz"), meta.get("corner")):
        raise TableError(f"table {path} does not match its checksum; fill it again")
    if meta.get("corner") != corner:
        raise CornerError(f"table {path} was filled at corner '{meta.get('corner')}', not '{corner}'")
    return DeviceTable(axes, values, meta, source=path)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def _transform(values):
    """Interpolated forms: ln of IDS, gds and both noise PSDs per um, and gm/IDS as it is.

    gm/IDS stays linear because gm turns negative in deep triode at high VGS
    (mobility degradation at VDS = 10 mV, ff and 85 C), where ln(gm) fails.
    """
    return np.stack([np.log(values["ids"]), values["gm"] / values["ids"], np.log(values["gds"]),
                     np.log(values["sid"]), np.log(values["sfl"])], axis=-1)


def _restore(forms, log_width, shape, noise_frequency):
    ids = np.exp(forms[:, 0] + log_width)
    result = {"ids": ids, "gm": ids * forms[:, 1], "gds": np.exp(forms[:, 2] + log_width),
              "sid": np.exp(forms[:, 3] + log_width), "sfl": np.exp(forms[:, 4] + log_width)}
    result["noise_psd"] = drain_noise(result["sid"], result["sfl"], noise_frequency)
    return {name: value.reshape(shape) for name, value in result.items()}


def drain_noise(sid, sfl, frequency):
    """Drain-current noise PSD (A^2/Hz) at frequency, white plus 1/f flicker."""
    return sid + sfl / frequency


def _spline(coordinates, data):
    """Tensor-product cubic spline through data on a regular grid."""
    coefficients = data
    knots = []
    for axis, points in enumerate(coordinates):
        moved = np.moveaxis(coefficients, axis, 0)
        spline = make_interp_spline(points, moved, k=3, axis=0)
        coefficients = np.moveaxis(spline.c, 0, axis)
        knots.append(spline.t)
    return NdBSpline(tuple(knots), coefficients, 3)


class DeviceTable:
    """Per-um tables of one device type over VGS, VDS, L and finger width.

    Interpolation runs in ln of every quantity, over VGS, VDS, ln(L) and ln(W).
    """

    def __init__(self, axes, values, meta, source=None):
        self.axes = {name: np.asarray(axes[name], dtype=float) for name in AXES}
        self.values = {name: np.asarray(values[name], dtype=float) for name in QUANTITIES}
        self.meta = dict(meta)
        self.kind = self.meta.get("device")
        self.source = source
        self._check()
        self.noise_frequency = float(self.meta["noise_frequency_hz"])
        self._limits = {}
        for name in AXES:
            low, high = self.bounds(name)
            tolerance = 1e-9 * max(1.0, abs(high))
            self._limits[name] = (low - tolerance, high + tolerance)

        coordinates = [self.axes["vgs"], self.axes["vds"],
                       np.log(self.axes["length"]), np.log(self.axes["width"])]
        self._all = _spline(coordinates, _transform(self.values))
        self._current = _spline(coordinates, np.log(self.values["ids"]))

    def _check(self):
        where = self.source or "table"
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name in AXES:
            points = self.axes[name]
            if points.ndim != 1 or len(points) < 4:
                raise TableError(f"{where}: axis {name} needs at least 4 points")
            if not np.all(np.isfinite(points)) or np.any(np.diff(points) <= 0):
                raise TableError(f"{where}: axis {name} is not strictly increasing")
        if self.axes["length"][0] <= 0 or self.axes["width"][0] <= 0:
            raise TableError(f"{where}: length and width must be positive")
        for name in QUANTITIES:
            data = self.values[name]
            if data.shape != shape:
                raise TableError(f"{where}: {name} has shape {data.shape}, expected {shape}")
            if not np.all(np.isfinite(data)):
                raise TableError(f"{where}: {name} holds values that are not finite")
            if name != "gm" and np.any(data <= 0):
                raise TableError(f"{where}: {name} holds values that are not positive")
        frequency = self.meta.get("noise_frequency_hz")
        if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) \
                or not np.isfinite(frequency) or frequency <= 0:
            raise TableError(f"{where}: noise_frequency_hz {frequency!r} is not a positive frequency")

    # Range
    def bounds(self, name):
        points = self.axes[name]
        return float(points[0]), float(points[-1])

    def check_range(self, name, value):
        low, high = self.bounds(name)
        value = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(value)):
            raise RangeError(f"{name} holds a value that is not finite")
        tolerance = 1e-9 * max(1.0, abs(high))
        if np.any(value < low - tolerance) or np.any(value > high + tolerance):
            unit = UNITS[name]
            low_value, high_value = np.min(value), np.max(value)
            asked = f"{low_value:g}" if low_value == high_value else f"{low_value:g} to {high_value:g}"
            raise RangeError(f"{name} {asked} {unit} lies outside the table's {low:g} to {high:g} {unit}")

    def _points(self, vgs, vds, length, width):
        vgs, vds, length, width = np.broadcast_arrays(
            np.asarray(vgs, float), np.asarray(vds, float),
            np.asarray(length, float), np.asarray(width, float))
        return np.stack([vgs.ravel(), vds.ravel(), np.log(length.ravel()), np.log(width.ravel())],
                        axis=-1), vgs.shape

    def lookup(self, vgs, vds, length, width):
        """Values of one finger of width um: ids A, gm S, gds S, sid, sfl and noise_psd A^2/Hz."""
        point = (vgs, vds, length, width)
        if all(np.ndim(value) == 0 for value in point):
            return self._lookup_point(*(float(value) for value in point))
        for name, value in zip(AXES, point):
            self.check_range(name, value)
        return self.evaluate(vgs, vds, length, width)

    def _lookup_point(self, vgs, vds, length, width):
        # One point without broadcasting, because numpy's overhead dominates a single look-up
        for name, value in zip(AXES, (vgs, vds, length, width)):
            low, high = self._limits[name]
            if not low <= value <= high:
                self.check_range(name, value)
        log_width = math.log(width)
        forms = self._all(np.array([[vgs, vds, math.log(length), log_width]]))[0].tolist()
        ids = math.exp(forms[0] + log_width)
        sid = math.exp(forms[3] + log_width)
        sfl = math.exp(forms[4] + log_width)
        return {"ids": ids, "gm": ids * forms[1], "gds": math.exp(forms[2] + log_width),
                "sid": sid, "sfl": sfl, "noise_psd": drain_noise(sid, sfl, self.noise_frequency)}

    def evaluate(self, vgs, vds, length, width):
        """As lookup, for points already known to lie in range."""
        points, shape = self._points(vgs, vds, length, width)
        return _restore(self._all(points), points[:, 3], shape, self.noise_frequency)

    def current(self, vgs, vds, length, width):
        """ln of the drain current of one finger, without range checks."""
        points, shape = self._points(vgs, vds, length, width)
        return (self._current(points) + points[:, 3]).reshape(shape)

    def at_vds(self, vds):
        """The table at one VDS, three axes left, for fast repeated queries."""
        self.check_range("vds", vds)
        return VdsSlice(self, float(vds))

    def nbytes(self):
        sample = sum(data.nbytes for data in self.values.values())
        spline = self._all.c.nbytes + self._current.c.nbytes
        return sample, spline


def _contract(spline, axis, value):
    """Fix one axis of a tensor-product spline at value."""
    knots = spline.t[axis]
    basis = BSpline.design_matrix(np.array([value]), knots, spline.k[axis]).toarray()[0]
    coefficients = np.tensordot(spline.c, basis, axes=([axis], [0]))
    rest = tuple(t for k, t in enumerate(spline.t) if k != axis)
    return NdBSpline(rest, coefficients, 3)


class VdsSlice:
    """A DeviceTable at one VDS: splines over VGS, ln(L) and ln(W)."""

    BISECTIONS = 28

    def __init__(self, table, vds):
        self.table = table
        self.vds = vds
        self._all = _contract(table._all, 1, vds)
        self._current = _contract(table._current, 1, vds)

    @staticmethod
    def _points(vgs, length, width):
        vgs, length, width = np.broadcast_arrays(
            np.asarray(vgs, float), np.asarray(length, float), np.asarray(width, float))
        return np.stack([vgs.ravel(), np.log(length.ravel()), np.log(width.ravel())], axis=-1), vgs.shape

    def current(self, vgs, length, width):
        points, shape = self._points(vgs, length, width)
        return (self._current(points) + points[:, 2]).reshape(shape)

    def evaluate(self, vgs, length, width):
        points, shape = self._points(vgs, length, width)
        return _restore(self._all(points), points[:, 2], shape, self.table.noise_frequency)

    def solve_vgs(self, ids, length, width, low, high, edges=False):
        """VGS that gives ids per finger, NaN where it lies outside low..high.

        With edges, also whether the current at high reaches ids and whether
        the current at low stays at or below it.
        """
        target = np.log(np.asarray(ids, float))
        target, length, width = np.broadcast_arrays(target, length, width)
        lower = np.full(target.shape, float(low))
        upper = np.full(target.shape, float(high))

        floor = self.current(lower, length, width) <= target
        reaches = self.current(upper, length, width) >= target
        # ln(IDS) rises monotonically with VGS, so bisection is safe
        for _ in range(self.BISECTIONS):
            middle = 0.5 * (lower + upper)
            above = self.current(middle, length, width) > target
            upper = np.where(above, middle, upper)
            lower = np.where(above, lower, middle)
        vgs = np.where(reaches & floor, 0.5 * (lower + upper), np.nan)
        return (vgs, reaches, floor) if edges else vgs
