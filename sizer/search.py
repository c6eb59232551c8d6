# ==============================================================================
# search.py
# Minimal-area device search over the tables
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

from .errors import CornerError, RangeError, SizerError

# The search follows the sizer of Y. Statter and T. Chen, "A novel high-throughput
# method for table look-up based analog design automation" (INTEGRATION, the VLSI
# journal, 2015), section 1: VDS, IDS and optional limits in, the minimal-area
# device out, confirmed by a simulation that reports the error of the tables.

GRID_UM = 0.01
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13
FINGER_STEPS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)

WIDTH_SAMPLES = 64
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


def _low_points(area):
    """Indices where area is finite and no larger than either neighbour."""
    padded = np.concatenate([[np.inf], area, [np.inf]])
    low = (area <= padded[:-2]) & (area <= padded[2:]) & np.isfinite(area)
    return np.flatnonzero(low)


def _one_sided(name, limit):
    """A limit split into conditions of one bound each, (name, side, bound)."""
    return [(name, side, bound) for side, bound in (("min", limit.min), ("max", limit.max))
            if bound is not None]


class Search:
    def __init__(self, table, query, avt=None):
        if table.kind != query.type:
            raise SizerError(f"table holds {table.kind}, query asks for {query.type}")
        if table.meta.get("corner") != query.corner:
            raise CornerError(f"table was filled at corner '{table.meta.get('corner')}', "
                              f"query asks for '{query.corner}'")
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

        # Length and width are ranges of the search, VGS a range of the solve
        self.conditions = [("vgs", "max", self.vgs_range[1]), ("vgs", "min", self.vgs_range[0])]
        for name in sorted(limits):
            if name not in ("length", "width", "vgs"):
                self.conditions += _one_sided(name, limits[name])

    # Every metric of a set of devices
    def evaluate(self, length, finger, ng):
        query = self.query
        length = np.asarray(length, float)
        finger = np.asarray(finger, float)
        vgs, reaches, floor = self.slice.solve_vgs(query.ids / ng, length, finger, *self.vgs_range,
                                                   edges=True)
        inside = np.isfinite(vgs)
        metrics = {name: np.full(vgs.shape, np.nan) for name in ("ids", "gm", "gds", "noise_psd")}
        if np.any(inside):
            values = self.slice.evaluate(vgs[inside], length[inside], finger[inside])
            for name in metrics:
                metrics[name][inside] = ng * values[name]
        result = {
            "vgs": vgs,
            "ids": metrics["ids"],
            "gm": metrics["gm"],
            "ro": 1.0 / metrics["gds"],
            "noise": np.sqrt(metrics["noise_psd"]),
            "vgs_ok": inside,
            "vgs_max_ok": reaches,
            "vgs_min_ok": floor,
            "length": length,
            "width": ng * finger,
        }
        with np.errstate(divide="ignore", invalid="ignore"):
            result["vnoise"] = np.where(result["gm"] > 0, result["noise"] / result["gm"], np.nan)
        if self.avt is not None:
            result["sigma_vt"] = self.avt / np.sqrt(ng * finger * length)
        return result

    def passes(self, metrics):
        """One row per condition: where it holds (never where VGS can't carry IDS)."""
        rows = []
        for name, side, bound in self.conditions:
            if name == "vgs":
                rows.append(metrics[f"vgs_{side}_ok"])
            else:
                limit = Limit(min=bound) if side == "min" else Limit(max=bound)
                rows.append(metrics["vgs_ok"] & limit.holds(metrics[name]))
        return np.array(rows)

    def feasible(self, metrics):
        return np.all(self.passes(metrics), axis=0)

    def _smallest_width(self, lengths, ng):
        """Least feasible finger width (grid units) at each length, or -1.

        The least feasible width either is the narrowest or is where one
        condition turns true. Each condition's turns are found between width
        samples and refined by bisection, so a window that two conditions leave
        between samples is found too. A condition is taken to turn at most once
        between neighbouring samples, about 7 % apart.
        """
        low, high = self.table.bounds("width")
        first, last = _grid_range(max(low, self.width_range[0] / ng), min(high, self.width_range[1] / ng))
        found = np.full(len(lengths), -1)
        if first > last:
            return found
        samples = _spread(first, last, WIDTH_SAMPLES)

        grid_l, grid_w = np.meshgrid(np.arange(len(lengths)), samples, indexing="ij")
        passes = self.passes(self.evaluate(lengths[grid_l], grid_w * GRID_UM, ng))

        # Turns from failing to holding, one row each
        condition, row, column = np.nonzero(~passes[:, :, :-1] & passes[:, :, 1:])
        lower = samples[column]
        upper = samples[column + 1]
        while np.any(upper - lower > 1):
            middle = (lower + upper) // 2
            step = upper - lower > 1
            metrics = self.evaluate(lengths[row[step]], middle[step] * GRID_UM, ng)
            holds = self.passes(metrics)[condition[step], np.arange(np.count_nonzero(step))]
            moved = np.zeros(len(row), bool)
            moved[step] = holds
            upper = np.where(step & moved, middle, upper)
            lower = np.where(step & ~moved, middle, lower)

        # Candidates: the narrowest width and every turn
        rows = np.concatenate([np.arange(len(lengths)), row])
        widths = np.concatenate([np.full(len(lengths), first), upper])
        ok = self.feasible(self.evaluate(lengths[rows], widths * GRID_UM, ng))
        for index, width in zip(rows[ok], widths[ok]):
            if found[index] < 0 or width < found[index]:
                found[index] = width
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
            widths = self._smallest_width(coarse * GRID_UM, ng)
            area = np.where(widths > 0, widths * coarse, np.inf)
            if not np.any(np.isfinite(area)):
                continue

            # Area over L can dip twice, where one limit sets W at short L and
            # another at long L. The least coarse sample need not lie in the
            # deeper dip, and every grid length between the neighbours of each
            # low point is searched.
            last = len(coarse) - 1
            near = np.unique(np.concatenate([np.arange(coarse[max(k - 1, 0)], coarse[min(k + 1, last)] + 1)
                                             for k in _low_points(area)]))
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


def measured_metrics(measured):
    """ngspice results as the quantities of the limits."""
    metrics = {"ids": measured["ids"], "gm": measured["gm"]}
    if "gds" in measured:
        metrics["ro"] = 1.0 / measured["gds"]
    if "noise" in measured:
        metrics["noise"] = measured["noise"]
        metrics["vnoise"] = measured["noise"] / measured["gm"] if measured["gm"] > 0 else math.nan
    return metrics


def errors(answer, measured):
    """Relative errors of table against ngspice, in percent, of every quantity simulated."""
    table = {"ids": answer.ids, "gm": answer.gm, "ro": answer.ro, "noise": answer.noise,
             "vnoise": answer.vnoise}
    return {f"{name}_error_pct": 100.0 * (table[name] / value - 1.0)
            for name, value in measured_metrics(measured).items()}


def limit_misses(query, measured):
    """How far ngspice lies outside each simulated limit, in percent (0 where it holds)."""
    metrics = measured_metrics(measured)
    misses = {}
    for name, limit in query.limits.items():
        if name not in metrics:
            continue
        value = metrics[name]
        miss = 0.0
        if not math.isfinite(value):
            miss = math.inf
        elif limit.min is not None and value < limit.min:
            miss = 100.0 * (1.0 - value / limit.min)
        elif limit.max is not None and value > limit.max:
            miss = 100.0 * (value / limit.max - 1.0)
        misses[name] = miss
    return misses
