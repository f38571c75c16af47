import math
import numbers
import zlib
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline

from .errors import AccordError

GATE_PCT = 5.0
GATE_PS = 2.0
TARGET_PCT = 1.0
TARGET_PS = 0.5
AXIS_LIMIT = 25
BEND_POINTS = 8
RANDOM_POINTS = 8
UNSEEN_SEED = 20261219

EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")
MIN_INDEX = 4
RECORD_TOLERANCE = 1e-9

# a point this close outside the training range (relative) is rounding in a
# geometric centre or a log-uniform draw, not a request to extrapolate
RANGE_TOLERANCE = 1e-12


class NldmError(AccordError):
    pass


@dataclass(frozen=True)
class Line:
    intercept: float
    slope: float
    c_in: float

    def __post_init__(self):
        for name in ("intercept", "slope", "c_in"):
            value = getattr(self, name)
            if not _is_number(value) or not math.isfinite(value):
                raise NldmError(f"effort line {name} {value!r} is not a finite number")
        if not self.c_in > 0:
            raise NldmError(f"effort line input capacitance {self.c_in} F is not positive")

    def __call__(self, load):
        value = self.intercept + self.slope * np.asarray(load, dtype=float) / self.c_in
        return float(value) if value.ndim == 0 else value


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _index(values, name, minimum=MIN_INDEX):
    try:
        index = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NldmError(f"{name} index is not a list of numbers: {error}") from None
    if index.ndim != 1 or index.size < minimum:
        raise NldmError(f"{name} index needs at least {minimum} points, got shape {index.shape}")
    if not np.all(np.isfinite(index)) or np.any(index <= 0):
        raise NldmError(f"{name} index must be positive and finite, got {index.tolist()}")
    if np.any(np.diff(index) <= 0):
        raise NldmError(f"{name} index must be strictly increasing, got {index.tolist()}")
    return index


def _grid(slews, loads, table, minimum=2):
    slews = _index(slews, "slew", minimum)
    loads = _index(loads, "load", minimum)
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise NldmError(f"table is not numeric: {error}") from None
    if table.shape != (slews.size, loads.size):
        raise NldmError(f"table shape {table.shape} does not match the index ({slews.size}, {loads.size})")
    if not np.all(np.isfinite(table)):
        raise NldmError("table holds a value that is not finite")
    return slews, loads, table


# the spline's axes: a cubic in the cube root of the load holds a term linear in the load exactly
AXES = ("ln slew", "cbrt load")


def _axes(slew, load):
    return np.log(slew), np.cbrt(load)


class Surface:
    def __init__(self, line, slews, loads, values):
        if not isinstance(line, Line):
            raise NldmError(f"surface needs an effort Line, got {type(line).__name__}")
        self.line = line
        self.slews, self.loads, self.values = _grid(slews, loads, values, MIN_INDEX)
        correction = self.values - line(self.loads)[np.newaxis, :]
        self.spline = RectBivariateSpline(*_axes(self.slews, self.loads), correction, kx=3, ky=3, s=0)
        self.knots = tuple(knots.tolist() for knots in self.spline.get_knots())
        self.coefficients = self.spline.get_coeffs().tolist()

    @classmethod
    def fit(cls, line, slews, loads, values):
        return cls(line, slews, loads, values)

    def __call__(self, slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, dtype=float), np.asarray(load, dtype=float))
        _inside(slew, self.slews, "slew")
        _inside(load, self.loads, "load")
        slew = np.clip(slew, self.slews[0], self.slews[-1])
        load = np.clip(load, self.loads[0], self.loads[-1])
        value = self.line(load) + self.spline.ev(*_axes(slew, load))
        return float(value) if value.ndim == 0 else value

    def record(self):
        return {
            "axes": list(AXES),
            "line": {"intercept": self.line.intercept, "slope": self.line.slope, "c_in": self.line.c_in},
            "slews": self.slews.tolist(),
            "loads": self.loads.tolist(),
            "values": self.values.tolist(),
            "knots": [list(knots) for knots in self.knots],
            "coefficients": list(self.coefficients),
        }

    @classmethod
    def from_record(cls, record):
        if not isinstance(record, dict):
            raise NldmError(f"surface record is a {type(record).__name__}, not a mapping")
        for key in ("axes", "line", "slews", "loads", "values", "knots", "coefficients"):
            if key not in record:
                raise NldmError(f"surface record has no {key!r}")
        if record["axes"] != list(AXES):
            raise NldmError(f"surface record is a spline in {record['axes']!r}, not in {list(AXES)!r}")
        line = record["line"]
        if not isinstance(line, dict):
            raise NldmError("surface record 'line' is not a mapping")
        for key in ("intercept", "slope", "c_in"):
            if key not in line:
                raise NldmError(f"surface record line has no {key!r}")
            _numbers(line[key], f"line {key}", 0)

        surface = cls(
            Line(float(line["intercept"]), float(line["slope"]), float(line["c_in"])),
            _numbers(record["slews"], "slews", 1),
            _numbers(record["loads"], "loads", 1),
            _numbers(record["values"], "values", 2),
        )

        # refit and compare, so a garbled or stale file is refused
        stored_knots = record["knots"]
        if not isinstance(stored_knots, list) or len(stored_knots) != 2:
            raise NldmError("surface record 'knots' must hold two lists")
        for axis, stored, refit in zip(("slew", "load"), stored_knots, surface.knots):
            _agree(_numbers(stored, f"{axis} knots", 1), np.array(refit), f"{axis} knots")
        # the coefficients of a correction near zero are rounding noise, so they are
        # compared on the scale of the values
        _agree(
            _numbers(record["coefficients"], "coefficients", 1),
            np.array(surface.coefficients),
            "coefficients",
            np.max(np.abs(surface.values)),
        )
        return surface


def _inside(points, index, name):
    low = index[0] * (1 - RANGE_TOLERANCE)
    high = index[-1] * (1 + RANGE_TOLERANCE)
    outside = (points < low) | (points > high) | ~np.isfinite(points)
    if np.any(outside):
        value = points[outside].flat[0]
        raise NldmError(f"{name} {value:.6g} is outside the training range {index[0]:.6g} to {index[-1]:.6g}")


def _numbers(value, name, depth):
    def check(item, level):
        if level == 0:
            if not _is_number(item):
                raise NldmError(f"surface record {name} holds {item!r}, which is not a number")
            if not math.isfinite(item):
                raise NldmError(f"surface record {name} holds {item!r}, which is not finite")
            return
        if not isinstance(item, list):
            raise NldmError(f"surface record {name} is not a list of {'lists' if level > 1 else 'numbers'}")
        for element in item:
            check(element, level - 1)

    check(value, depth)
    try:
        return np.array(value, dtype=float)
    except ValueError:
        raise NldmError(f"surface record {name} has rows of unequal length") from None


def _agree(stored, refit, name, floor=0.0):
    if stored.shape != refit.shape:
        raise NldmError(f"surface record {name} has {stored.size} entries, the refit has {refit.size}")
    scale = max(np.max(np.abs(refit)) if refit.size else 0.0, floor)
    difference = np.max(np.abs(stored - refit)) if refit.size else 0.0
    if difference > RECORD_TOLERANCE * scale:
        raise NldmError(f"surface record {name} differ from the refit by {difference:.3g} (scale {scale:.3g})")


def bilinear(slews, loads, table, slew, load):
    slews, loads, table = _grid(slews, loads, table)
    slew, load = np.broadcast_arrays(np.asarray(slew, dtype=float), np.asarray(load, dtype=float))

    # edge interval outside the index, as OpenSTA extrapolates
    i = np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, slews.size - 2)
    j = np.clip(np.searchsorted(loads, load, side="right") - 1, 0, loads.size - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])

    low = table[i, j] + u * (table[i + 1, j] - table[i, j])
    high = table[i, j + 1] + u * (table[i + 1, j + 1] - table[i, j + 1])
    value = low + v * (high - low)
    return float(value) if value.ndim == 0 else value


def within(model, value, pct, ps):
    bound = np.maximum(pct / 100 * np.abs(model), ps * 1e-12)
    ratio = np.abs(np.asarray(value, dtype=float) - model) / bound
    return float(ratio) if np.ndim(ratio) == 0 else ratio


def table(surface, slews, loads):
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    return np.asarray(surface(slews[:, np.newaxis], loads[np.newaxis, :]), dtype=float)


def _shared_grid(surfaces):
    if not surfaces:
        raise NldmError("no surfaces given")
    first = surfaces[0]
    for surface in surfaces[1:]:
        if not (np.array_equal(surface.slews, first.slews) and np.array_equal(surface.loads, first.loads)):
            raise NldmError("the surfaces of one arc do not share a training grid")
    return first.slews, first.loads


def _error(surfaces, tables, slews, loads, slew, load, pct, ps):
    return np.max(
        [within(surface(slew, load), bilinear(slews, loads, values, slew, load), pct, ps)
         for surface, values in zip(surfaces, tables)],
        axis=0,
    )


def refine(surfaces, target_pct=TARGET_PCT, target_ps=TARGET_PS, limit=AXIS_LIMIT):
    training_slews, training_loads = _shared_grid(surfaces)
    slews = training_slews.copy()
    loads = training_loads.copy()

    while True:
        tables = [table(surface, slews, loads) for surface in surfaces]
        mid_slews = np.sqrt(slews[:-1] * slews[1:])
        mid_loads = np.sqrt(loads[:-1] * loads[1:])

        def error(slew, load):
            return _error(surfaces, tables, slews, loads, slew, load, target_pct, target_ps)

        # centres, slew-side midpoints and load-side midpoints of every cell
        centre = error(mid_slews[:, np.newaxis], mid_loads[np.newaxis, :])
        slew_side = error(mid_slews[:, np.newaxis], loads[np.newaxis, :])
        slew_side = np.maximum(slew_side[:, :-1], slew_side[:, 1:])
        load_side = error(slews[:, np.newaxis], mid_loads[np.newaxis, :])
        load_side = np.maximum(load_side[:-1, :], load_side[1:, :])

        cells = sorted(zip(*np.nonzero(centre > 1)), key=lambda cell: (-centre[cell], cell[0], cell[1]))
        split = None
        for i, j in cells:
            split_slew = slew_side[i, j] > 1
            split_load = load_side[i, j] > 1
            if not split_slew and not split_load:
                split_slew = split_load = True
            split_slew = split_slew and slews.size < limit
            split_load = split_load and loads.size < limit
            if split_slew or split_load:
                split = (i, j, split_slew, split_load)
                break
        if split is None:
            return slews.tolist(), loads.tolist()

        i, j, split_slew, split_load = split
        if split_slew:
            slews = np.insert(slews, i + 1, mid_slews[i])
        if split_load:
            loads = np.insert(loads, j + 1, mid_loads[j])


def _cell_centres(surfaces, slews, loads, pct, ps):
    slews = _index(slews, "slew", 2)
    loads = _index(loads, "load", 2)
    tables = [table(surface, slews, loads) for surface in surfaces]
    mid_slews = np.sqrt(slews[:-1] * slews[1:])
    mid_loads = np.sqrt(loads[:-1] * loads[1:])
    score = _error(surfaces, tables, slews, loads, mid_slews[:, np.newaxis], mid_loads[np.newaxis, :], pct, ps)
    return mid_slews, mid_loads, score


def bends(surfaces, slews, loads, count=BEND_POINTS):
    if not surfaces:
        raise NldmError("no surfaces given")
    mid_slews, mid_loads, score = _cell_centres(surfaces, slews, loads, GATE_PCT, GATE_PS)
    if score.size < count:
        raise NldmError(f"the grid has {score.size} cells, fewer than the {count} bend points")
    cells = sorted(np.ndindex(score.shape), key=lambda cell: (-score[cell], cell[0], cell[1]))
    return [(float(mid_slews[i]), float(mid_loads[j])) for i, j in cells[:count]]


def random_points(slews, loads, key, count=RANDOM_POINTS, seed=UNSEEN_SEED):
    if not isinstance(key, str) or not key:
        raise NldmError(f"random point key {key!r} is not a name")
    slews = _index(slews, "slew", 2)
    loads = _index(loads, "load", 2)
    rng = np.random.default_rng(np.random.SeedSequence(seed, spawn_key=(zlib.crc32(key.encode()),)))
    points = []
    for _ in range(count):
        slew = math.exp(rng.uniform(math.log(slews[0]), math.log(slews[-1])))
        load = math.exp(rng.uniform(math.log(loads[0]), math.log(loads[-1])))

        # exp of the log can land one rounding step past either end
        slew = min(max(slew, float(slews[0])), float(slews[-1]))
        load = min(max(load, float(loads[0])), float(loads[-1]))
        points.append((slew, load))
    return points


def unseen_points(surfaces, slews, loads, training_slews, training_loads, key):
    return bends(surfaces, slews, loads) + random_points(training_slews, training_loads, key)


def gate(points, directs, tables):
    if not points:
        raise NldmError("no unseen points to gate")
    for point in points:
        if not isinstance(point, (tuple, list)) or len(point) != 2:
            raise NldmError(f"unseen point {point!r} is not a (slew, load) pair")
        slew, load = point
        if not (_is_number(slew) and _is_number(load) and math.isfinite(slew) and math.isfinite(load)):
            raise NldmError(f"unseen point ({slew!r}, {load!r}) is not a pair of finite numbers")

    # every edge and quantity, checked before any lookup
    lookups = {}
    for edge in EDGES:
        for quantity in QUANTITIES:
            name = f"{edge} {quantity}"
            if (edge, quantity) not in directs:
                raise NldmError(f"no direct {name} values")
            if (edge, quantity) not in tables:
                raise NldmError(f"no {name} table")
            values = directs[edge, quantity]
            if len(values) != len(points):
                raise NldmError(f"{len(values)} direct {name} values for {len(points)} points")
            for value in values:
                if not _is_number(value) or not math.isfinite(value):
                    raise NldmError(f"direct {name} value {value!r} is not a finite number")
            try:
                slews, loads, values_table = tables[edge, quantity]
                lookups[edge, quantity] = [
                    bilinear(slews, loads, values_table, slew, load) for slew, load in points
                ]
            except (NldmError, TypeError, ValueError) as error:
                raise NldmError(f"{name} table: {error}") from None

    results = []
    worst = None
    for number, (slew, load) in enumerate(points):
        for edge in EDGES:
            for quantity in QUANTITIES:
                direct = float(directs[edge, quantity][number])
                lookup = lookups[edge, quantity][number]
                error = lookup - direct
                result = {
                    "slew": float(slew),
                    "load": float(load),
                    "edge": edge,
                    "quantity": quantity,
                    "direct": direct,
                    "table": lookup,
                    "error": error,
                    "pct": 100 * error / direct if direct != 0 else None,
                    "ratio": within(direct, lookup, GATE_PCT, GATE_PS),
                }
                results.append(result)
                if worst is None or result["ratio"] > worst["ratio"]:
                    worst = result
    return results, worst


def passes(worst):
    return worst["ratio"] <= 1
