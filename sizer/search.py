# ==============================================================================
# search.py
# Minimal-area device search over the tables
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

from .errors import RangeError, SizerError

# The search follows the sizer of Y. Statter and T. Chen, "A novel high-throughput
# method for table look-up based analog design automation" (INTEGRATION, the VLSI
# journal, 2015), section 1: VDS, IDS and optional limits in, the minimal-area
# device out, confirmed by a simulation that reports the error of the tables.

GRID_UM = 0.01
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13
FINGER_STEPS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)

COARSE_WIDTHS = 64
COARSE_LENGTHS = 40

# Quantities that a limit can bound, with their units
LIMITS = {
    "gm": "S",
    "ro": "Ohm",
    "noise": "A/sqrt(Hz)",
    "vnoise": "V/sqrt(Hz)",
    "sigma_vt": "V",
    "vgs": "V",
    "length": "um",
    "width": "um",
}


# ------------------------------------------------------------------------------
# Limits and queries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    min: float = None
    max: float = None

    def __post_init__(self):
        for bound in (self.min, self.max):
            if bound is not None and not (isinstance(bound, (int, float)) and math.isfinite(bound)):
                raise SizerError(f"bound {bound!r} is not a finite number")
        if self.min is not None and self.max is not None and self.min > self.max:
            raise SizerError(f"min {self.min:g} is larger than its max {self.max:g}")

    @classmethod
    def parse(cls, name, value):
        """A number fixes the quantity; a table takes min and max in any order."""
        if name not in LIMITS:
            raise SizerError(f"unknown limit '{name}' (known: {', '.join(LIMITS)})")
        if isinstance(value, Limit):
            return value
        try:
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                return cls(float(value), float(value))
            if isinstance(value, dict):
                unknown = set(value) - {"min", "max"}
                if unknown or not value:
                    raise SizerError(f"takes only min and max, got {sorted(value)}")
                bounds = [value.get(key) for key in ("min", "max")]
                if any(isinstance(b, bool) or not isinstance(b, (int, float, type(None))) for b in bounds):
                    raise SizerError("has a bound that is not a number")
                return cls(*(None if b is None else float(b) for b in bounds))
            raise SizerError(f"must be a number or a min/max table, got {value!r}")
        except SizerError as exc:
            raise SizerError(f"limit '{name}' {exc}") from exc

    def holds(self, values):
        values = np.asarray(values, float)
        ok = np.isfinite(values)
        if self.min is not None:
            ok &= values >= self.min * (1 - 1e-12)
        if self.max is not None:
            ok &= values <= self.max * (1 + 1e-12)
        return ok

    def as_dict(self):
        return {key: value for key, value in (("min", self.min), ("max", self.max)) if value is not None}


@dataclass
class Query:
    type: str
    corner: str
    vds: float
    ids: float
    limits: dict = field(default_factory=dict)
    fingers: int = None

    def __post_init__(self):
        if self.type not in ("nmos", "pmos"):
            raise SizerError(f"unknown device type '{self.type}' (nmos or pmos)")
        for name, value in (("vds", self.vds), ("ids", self.ids)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizerError(f"{name} must be a positive number, got {value!r}")
        self.limits = {name: Limit.parse(name, value) for name, value in self.limits.items()}
        if self.fingers is not None and (int(self.fingers) != self.fingers or self.fingers < 1):
            raise SizerError(f"fingers must be a positive whole number, got {self.fingers!r}")


@dataclass
class Answer:
    w: float
    l: float
    ng: int
    vgs: float
    ids: float
    gm: float
    ro: float
    noise: float
    vnoise: float
    sigma_vt: float = None

    @property
    def area(self):
        return self.w * self.l

    def device(self, query):
        return {"type": query.type, "vgs": self.vgs, "vds": query.vds,
                "w": self.w, "l": self.l, "ng": self.ng}


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def _grid_range(low, high):
    """Whole multiples of the 10 nm grid from low to high (um)."""
    first = math.ceil(low / GRID_UM - 1e-9)
    last = math.floor(high / GRID_UM + 1e-9)
    return first, last


def _spread(first, last, count):
    if last - first + 1 <= count:
        return np.arange(first, last + 1)
    return np.unique(np.round(np.geomspace(first, last, count)).astype(int))


class Search:
    def __init__(self, table, query, avt=None):
        if table.kind != query.type:
            raise SizerError(f"table holds {table.kind}, query asks for {query.type}")
        self.table = table
        self.query = query
        self.avt = avt
        limits = query.limits

        self.slice = table.at_vds(query.vds)
        if "sigma_vt" in limits and avt is None:
            raise SizerError("a sigma_vt limit needs the Pelgrom fit of the tables")

        low, high = table.bounds("length")
        length = limits.get("length", Limit())
        self.length_range = (max(low, MIN_LENGTH_UM) if length.min is None else length.min,
                             high if length.max is None else length.max)
        table.check_range("length", self.length_range)

        vgs = limits.get("vgs", Limit())
        low, high = table.bounds("vgs")
        self.vgs_range = (low if vgs.min is None else max(low, vgs.min),
                          high if vgs.max is None else min(high, vgs.max))
        if vgs.min is not None and vgs.min == vgs.max:
            raise SizerError("a fixed vgs can't be met on the width grid; give a vgs max instead "
                             "(the device then carries IDS at or just below it)")
        if self.vgs_range[0] >= self.vgs_range[1]:
            raise RangeError(f"the vgs limit leaves nothing of the table's {low:g} to {high:g} V")

        width = limits.get("width", Limit())
        self.width_range = (MIN_WIDTH_UM if width.min is None else width.min,
                            math.inf if width.max is None else width.max)
        if self.width_range[1] < MIN_WIDTH_UM:
            raise RangeError(f"the width limit lies below the {MIN_WIDTH_UM} um minimum")

    # Every metric of a set of devices
    def evaluate(self, length, finger, ng):
        query = self.query
        length = np.asarray(length, float)
        finger = np.asarray(finger, float)
        vgs = self.slice.solve_vgs(query.ids / ng, length, finger, *self.vgs_range)
        inside = np.isfinite(vgs)
        metrics = {name: np.full(vgs.shape, np.nan) for name in ("ids", "gm", "gds", "sid")}
        if np.any(inside):
            values = self.slice.evaluate(vgs[inside], length[inside], finger[inside])
            for name in metrics:
                metrics[name][inside] = ng * values[name]
        result = {
            "vgs": vgs,
            "ids": metrics["ids"],
            "gm": metrics["gm"],
            "ro": 1.0 / metrics["gds"],
            "noise": np.sqrt(metrics["sid"]),
            "vgs_ok": inside,
            "length": length,
            "width": ng * finger,
        }
        with np.errstate(divide="ignore", invalid="ignore"):
            result["vnoise"] = np.where(result["gm"] > 0, result["noise"] / result["gm"], np.nan)
        if self.avt is not None:
            result["sigma_vt"] = self.avt / np.sqrt(ng * finger * length)
        return result

    def feasible(self, metrics):
        ok = metrics["vgs_ok"].copy()
        for name, limit in self.query.limits.items():
            if name == "vgs":
                continue
            ok &= limit.holds(metrics[name])
        return ok

    def _smallest_width(self, lengths, ng):
        """Least feasible finger width (grid units) at each length, or -1."""
        low, high = self.table.bounds("width")
        first, last = _grid_range(max(low, self.width_range[0] / ng), min(high, self.width_range[1] / ng))
        found = np.full(len(lengths), -1)
        if first > last:
            return found
        coarse = _spread(first, last, COARSE_WIDTHS)

        grid_l, grid_w = np.meshgrid(lengths, coarse, indexing="ij")
        ok = self.feasible(self.evaluate(grid_l, grid_w * GRID_UM, ng))
        any_ok = ok.any(axis=1)
        index = np.argmax(ok, axis=1)

        upper = coarse[index]
        lower = np.where(index > 0, coarse[np.maximum(index - 1, 0)], upper)
        active = any_ok & (index > 0)
        # Bisection between the last coarse miss and the first hit
        while np.any(active & (upper - lower > 1)):
            middle = (lower + upper) // 2
            step = active & (upper - lower > 1)
            ok_middle = self.feasible(self.evaluate(lengths[step], middle[step] * GRID_UM, ng))
            moved = np.zeros(len(lengths), bool)
            moved[step] = ok_middle
            upper = np.where(step & moved, middle, upper)
            lower = np.where(step & ~moved, middle, lower)
        found[any_ok] = upper[any_ok]
        return found

    def _best(self, lengths, ng):
        widths = self._smallest_width(lengths, ng)
        valid = widths > 0
        if not np.any(valid):
            return None
        area = np.where(valid, widths * lengths, np.inf)
        k = int(np.argmin(area))
        return k, int(widths[k])

    def run(self):
        first, last = _grid_range(*self.length_range)
        if first > last:
            raise RangeError(f"no length on the {GRID_UM * 1000:g} nm grid lies within "
                             f"{self.length_range[0]:g} to {self.length_range[1]:g} um")
        coarse = _spread(first, last, COARSE_LENGTHS)

        # Fingers only where one finger can't meet the limits, so that the
        # search never trades a wide finger for many narrow ones.
        fingers = (self.query.fingers,) if self.query.fingers else FINGER_STEPS
        for ng in fingers:
            found = self._best(coarse * GRID_UM, ng)
            if found is None:
                continue
            # Every grid length between the neighbours of the coarse optimum
            k = found[0]
            near = np.arange(coarse[max(k - 1, 0)], coarse[min(k + 1, len(coarse) - 1)] + 1)
            k, finger = self._best(near * GRID_UM, ng)
            return self._answer(int(near[k]), finger, ng)
        raise SizerError(self._explain())

    def _answer(self, length, finger, ng):
        metrics = self.evaluate(np.array([length * GRID_UM]), np.array([finger * GRID_UM]), ng)
        pick = {name: float(value[0]) for name, value in metrics.items()}
        return Answer(w=round(ng * finger * GRID_UM, 6), l=round(length * GRID_UM, 6), ng=ng,
                      vgs=pick["vgs"], ids=pick["ids"], gm=pick["gm"], ro=pick["ro"],
                      noise=pick["noise"], vnoise=pick["vnoise"], sigma_vt=pick.get("sigma_vt"))

    def _explain(self):
        query = self.query
        bounds = ", ".join(f"{name} {limit.as_dict()}" for name, limit in query.limits.items())
        return (f"no {query.type} device of the tables carries {query.ids:g} A at VDS {query.vds:g} V "
                f"within {bounds or 'no other limits'} (VGS {self.vgs_range[0]:g} to "
                f"{self.vgs_range[1]:g} V, widths up to {FINGER_STEPS[-1]} fingers of "
                f"{self.table.bounds('width')[1]:g} um)")


def size(table, query, avt=None):
    return Search(table, query, avt).run()


def errors(answer, measured):
    """Relative errors of table against ngspice, in percent."""
    return {
        "ids_error_pct": 100.0 * (answer.ids / measured["ids"] - 1.0),
        "gm_error_pct": 100.0 * (answer.gm / measured["gm"] - 1.0),
    }
