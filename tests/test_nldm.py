import json
import math

import numpy as np
import pytest

from accord import nldm
from accord.nldm import Line, NldmError, Surface

PS = 1e-12
FF = 1e-15

# the hd inv_1 index at tt, in seconds and farads
SLEWS = np.array([0.01, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5]) * 1e-9
LOADS = np.array([0.0005, 0.0013351650, 0.0035653330, 0.0095206180, 0.0254232000, 0.0678883500, 0.1812843000]) * 1e-12
LINE = Line(5 * PS, 5 * PS, 2 * FF)
KEY = "sky130_fd_sc_hd/nand3_1/C:A&B"

# off the grid in both axes, and in the last interval
OFF_GRID = [(37e-12, 6.1 * FF), (1.1e-9, 0.12e-12), (15e-12, 0.9 * FF)]


def polynomial(x, y):
    return PS * (3 + 2 * x - 1.5 * y + 0.7 * x * y + 0.4 * x**2 - 0.3 * y**3 + 0.2 * x**3 * y)


def cubic(slew, load):
    return LINE(load) + polynomial(np.log(slew / 100e-12), np.cbrt(load / (10 * FF)))


def fitted(function, slews=SLEWS, loads=LOADS, line=LINE):
    return Surface.fit(line, slews, loads, function(slews[:, None], loads[None, :]))


def effort(slew, load):
    return 5 * PS + 2500 * load + 0.15 * slew


# line

def test_line():
    assert LINE(4 * FF) == pytest.approx(5 * PS + 5 * PS * 2, rel=1e-12)


@pytest.mark.parametrize("c_in", [0.0, -1 * FF, math.nan])
def test_line_bad_capacitance(c_in):
    with pytest.raises(NldmError):
        Line(5 * PS, 5 * PS, c_in)


# spline surface

@pytest.mark.parametrize("slew, load", OFF_GRID)
def test_surface_reproduces_cubic(slew, load):
    surface = fitted(cubic)
    assert surface(slew, load) == pytest.approx(cubic(slew, load), rel=1e-9)


def test_surface_corners_differ_and_arrays_broadcast():
    surface = fitted(cubic)
    corners = surface.values[[0, 0, -1, -1], [0, -1, 0, -1]]
    assert len(set(corners.tolist())) == 4
    slews = np.array([point[0] for point in OFF_GRID])
    loads = np.array([point[1] for point in OFF_GRID])
    np.testing.assert_allclose(surface(slews, loads), cubic(slews, loads), rtol=1e-9)
    assert surface(SLEWS[:, None], LOADS[None, :]).shape == (7, 7)


def test_surface_swapped_axes_give_a_wrong_value():
    # one index for both axes, so a transposed table fits and only its value is wrong
    index = SLEWS
    line = Line(5 * PS, 5 * PS, 0.1e-9)

    def square(slew, load):
        return line(load) + polynomial(np.log(slew / 100e-12), np.log(load / 100e-12))

    values = square(index[:, None], index[None, :])
    good = Surface.fit(line, index, index, values)
    swapped = Surface.fit(line, index, index, values.T)
    slew, load = 37e-12, 1.1e-9
    expected = square(slew, load)
    assert good(slew, load) == pytest.approx(expected, rel=1e-9)
    assert abs(swapped(slew, load) - expected) > 0.05 * abs(expected)


@pytest.mark.parametrize(
    "slew, load", [(9.9e-12, 1 * FF), (1.51e-9, 1 * FF), (0.1e-9, 0.49 * FF), (0.1e-9, 0.19e-12)]
)
def test_surface_refuses_points_outside_training(slew, load):
    with pytest.raises(NldmError):
        fitted(cubic)(slew, load)


def test_surface_accepts_the_training_corners():
    surface = fitted(cubic)
    assert surface(SLEWS[-1], LOADS[-1]) == pytest.approx(surface.values[-1, -1], rel=1e-9)
    assert surface(SLEWS[0], LOADS[0]) == pytest.approx(surface.values[0, 0], rel=1e-9)


@pytest.mark.parametrize(
    "slews, loads, values",
    [
        (SLEWS[:3], LOADS, None),
        (SLEWS, LOADS[:3], None),
        (SLEWS[::-1], LOADS, None),
        (np.r_[SLEWS[:3], SLEWS[2], SLEWS[4:]], LOADS, None),
        (np.r_[-SLEWS[0], SLEWS[1:]], LOADS, None),
        (SLEWS, LOADS, np.zeros((7, 6))),
        (SLEWS, LOADS, np.full((7, 7), np.nan)),
    ],
)
def test_surface_bad_training(slews, loads, values):
    if values is None:
        values = np.ones((len(slews), len(loads))) * PS
    with pytest.raises(NldmError):
        Surface.fit(LINE, slews, loads, values)


# record

def test_record_round_trip():
    surface = fitted(cubic)
    record = json.loads(json.dumps(surface.record()))
    again = Surface.from_record(record)
    assert again.record() == surface.record()
    slew, load = OFF_GRID[0]
    assert again(slew, load) == surface(slew, load)


def garble(record, change):
    record = json.loads(json.dumps(record))
    change(record)
    return record


@pytest.mark.parametrize(
    "change",
    [
        lambda record: record["coefficients"].__setitem__(5, record["coefficients"][5] * 1.001),
        lambda record: record["knots"][0].__setitem__(4, record["knots"][0][4] + 0.01),
        lambda record: record["values"][3].__setitem__(3, record["values"][3][3] + 0.1 * PS),
        lambda record: record["coefficients"].pop(),
        lambda record: record.pop("knots"),
        lambda record: record["line"].pop("c_in"),
        lambda record: record["values"][2].__setitem__(2, "12e-12"),
        lambda record: record["line"].__setitem__("slope", "5e-12"),
        lambda record: record["slews"].__setitem__(1, None),
        lambda record: record["values"][1].pop(),
        lambda record: record.__setitem__("axes", ["ln slew", "ln load"]),
        lambda record: record.pop("axes"),
    ],
    ids=["coefficient", "knot", "stale value", "short", "no knots", "no c_in", "string value", "string slope",
         "null slew", "ragged", "other axes", "no axes"],
)
def test_garbled_record(change):
    record = garble(fitted(cubic).record(), change)
    with pytest.raises(NldmError):
        Surface.from_record(record)


# bilinear lookup

def plane(slew, load):
    return 4 * PS + 0.2 * slew + 3000 * load + 2e8 * slew * load


@pytest.mark.parametrize(
    "slew, load",
    OFF_GRID + [(SLEWS[-1], LOADS[-1]), (SLEWS[0], LOADS[3]), (2.5e-9, 0.3e-12), (5e-12, 0.2 * FF), (0.1e-9, 0.4e-12)],
)
def test_bilinear_reproduces_bilinear_function(slew, load):
    values = plane(SLEWS[:, None], LOADS[None, :])
    assert nldm.bilinear(SLEWS, LOADS, values, slew, load) == pytest.approx(plane(slew, load), rel=1e-12)


def test_bilinear_arrays_and_swapped_axes():
    values = plane(SLEWS[:, None], LOADS[None, :])
    slews = np.array([point[0] for point in OFF_GRID])
    loads = np.array([point[1] for point in OFF_GRID])
    np.testing.assert_allclose(nldm.bilinear(SLEWS, LOADS, values, slews, loads), plane(slews, loads), rtol=1e-12)

    index = SLEWS
    square = plane(index[:, None], index[None, :] * 1e-3)
    slew, load = 37e-12, 1.1e-9
    expected = plane(slew, load * 1e-3)
    assert nldm.bilinear(index, index, square, slew, load) == pytest.approx(expected, rel=1e-12)
    assert abs(nldm.bilinear(index, index, square.T, slew, load) - expected) > 0.05 * expected


def test_bilinear_is_linear_in_the_index_not_the_log():
    values = np.array([[1.0, 1.0], [3.0, 3.0]]) * PS
    assert nldm.bilinear([1e-12, 4e-12], [1 * FF, 2 * FF], values, 2e-12, 1.5 * FF) == pytest.approx(
        1.0 * PS + 2.0 * PS / 3, rel=1e-12
    )


def test_bilinear_bad_table():
    with pytest.raises(NldmError):
        nldm.bilinear(SLEWS, LOADS, np.zeros((7, 6)), 0.1e-9, 1 * FF)
    with pytest.raises(NldmError):
        nldm.bilinear(SLEWS, LOADS, np.full((7, 7), np.nan), 0.1e-9, 1 * FF)


# within

@pytest.mark.parametrize(
    "model, value, ratio",
    [
        (100 * PS, 104 * PS, 0.8),
        (100 * PS, 96 * PS, 0.8),
        (10 * PS, 11 * PS, 0.5),
        (105 * PS, 100 * PS, 5 / 5.25),
        (100 * PS, 105 * PS, 1.0),
        (-20 * PS, -21.5 * PS, 0.75),
    ],
)
def test_within(model, value, ratio):
    assert nldm.within(model, value, 5.0, 2.0) == pytest.approx(ratio, rel=1e-9)


# refine

def both_edges(*functions):
    return [fitted(function) for function in functions]


def target_ratio(surfaces, slews, loads):
    slews, loads = np.array(slews), np.array(loads)
    tables = [nldm.table(surface, slews, loads) for surface in surfaces]
    mid_slews = np.sqrt(slews[:-1] * slews[1:])
    mid_loads = np.sqrt(loads[:-1] * loads[1:])
    worst = 0.0
    for probe_slews, probe_loads in [(mid_slews, mid_loads), (mid_slews, loads), (slews, mid_loads)]:
        slew, load = probe_slews[:, None], probe_loads[None, :]
        for surface, values in zip(surfaces, tables):
            ratio = nldm.within(surface(slew, load), nldm.bilinear(slews, loads, values, slew, load), 1.0, 0.5)
            worst = max(worst, np.max(ratio))
    return worst


def mild(slew, load):
    return effort(slew, load) + 1 * PS * np.log(slew / SLEWS[0]) * np.log(load / LOADS[0])


def test_refine_meets_target_on_smooth_surface():
    surfaces = both_edges(mild, lambda slew, load: 2 * mild(slew, load))
    slews, loads = nldm.refine(surfaces)
    assert all(isinstance(value, float) for value in slews + loads)
    assert set(SLEWS.tolist()) <= set(slews) and set(LOADS.tolist()) <= set(loads)
    assert len(slews) + len(loads) > 14
    assert len(slews) < 25 and len(loads) < 25
    assert target_ratio(surfaces, slews, loads) <= 1
    assert target_ratio(surfaces, SLEWS, LOADS) > 1


def test_refine_leaves_a_plane_alone():
    assert nldm.refine(both_edges(effort)) == (SLEWS.tolist(), LOADS.tolist())


# the spline is cubic in ln slew, so a term linear in slew leaves a small wiggle in slew,
# and the bend-only surfaces below have none
def test_refine_slew_bend_splits_slew_only():
    def bend(slew, load):
        return LINE(load) + 3 * PS * np.log(slew / SLEWS[0]) ** 2

    slews, loads = nldm.refine(both_edges(bend))
    assert len(slews) > 7
    assert loads == LOADS.tolist()


def test_refine_load_bend_splits_load_only():
    def bend(slew, load):
        return LINE(load) + 3 * PS * np.log(load / LOADS[0]) ** 2 + 0 * slew

    slews, loads = nldm.refine(both_edges(bend))
    assert len(loads) > 7
    assert slews == SLEWS.tolist()


def test_refine_caps_each_axis():
    def slew_only(slew, load):
        return LINE(load) + 20 * PS * np.log(slew / SLEWS[0]) ** 3

    def both(slew, load):
        return effort(slew, load) + 20 * PS * np.log(slew / SLEWS[0]) ** 2 * np.log(load / LOADS[0])

    slews, loads = nldm.refine(both_edges(slew_only), target_pct=0.01, target_ps=0.001)
    assert len(slews) == 25 and loads == LOADS.tolist()

    slews, loads = nldm.refine(both_edges(both), target_pct=0.01, target_ps=0.001, limit=12)
    assert len(slews) == 12 and len(loads) == 12


def test_refine_different_grids():
    surfaces = [fitted(effort), fitted(effort, slews=SLEWS * 1.1)]
    with pytest.raises(NldmError):
        nldm.refine(surfaces)


# bends

def centre(slews, loads, i, j):
    return (math.sqrt(slews[i] * slews[i + 1]), math.sqrt(loads[j] * loads[j + 1]))


class Bumps:
    """A plane with a bump at chosen cell centres, so each cell's score is known."""

    def __init__(self, slews, loads, bumps):
        self.centres = {centre(slews, loads, i, j): height for (i, j), height in bumps.items()}

    def __call__(self, slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, dtype=float), np.asarray(load, dtype=float))
        value = 100 * PS + 0 * slew
        for (centre_slew, centre_load), height in self.centres.items():
            hit = np.isclose(slew, centre_slew, rtol=1e-9, atol=0) & np.isclose(load, centre_load, rtol=1e-9, atol=0)
            value = value + np.where(hit, height, 0.0)
        return value


@pytest.mark.parametrize("first, second", [(30 * PS, 10 * PS), (10 * PS, 30 * PS)])
def test_bends_largest_first(first, second):
    slews, loads = SLEWS[:4], LOADS[:4]
    surface = Bumps(slews, loads, {(0, 2): first, (2, 1): second})
    centres = nldm.bends([surface], slews, loads, count=3)
    big, small = ((0, 2), (2, 1)) if first > second else ((2, 1), (0, 2))
    assert centres[0] == pytest.approx(centre(slews, loads, *big), rel=1e-12)
    assert centres[1] == pytest.approx(centre(slews, loads, *small), rel=1e-12)

    # unbent cells by (i, j)
    assert centres[2] == pytest.approx(centre(slews, loads, 0, 0), rel=1e-12)


def test_bends_take_the_worst_surface():
    slews, loads = SLEWS[:4], LOADS[:4]
    surfaces = [Bumps(slews, loads, {(1, 1): 10 * PS}), Bumps(slews, loads, {(2, 2): 20 * PS})]
    assert nldm.bends(surfaces, slews, loads, count=2)[0] == pytest.approx(centre(slews, loads, 2, 2), rel=1e-12)


def test_bends_too_few_cells():
    with pytest.raises(NldmError):
        nldm.bends([fitted(effort)], SLEWS[:3], LOADS[:4])


# random points

def test_random_points_fixed_and_keyed():
    points = nldm.random_points(SLEWS, LOADS, KEY)
    assert len(points) == 8
    assert points == nldm.random_points(SLEWS, LOADS, KEY)
    assert points != nldm.random_points(SLEWS, LOADS, "sky130_fd_sc_hd/nand3_1/B:A&C")
    assert points != nldm.random_points(SLEWS, LOADS, KEY, seed=1)


def test_random_points_log_uniform_inside():
    points = np.array(nldm.random_points(SLEWS, LOADS, KEY, count=4000))
    assert np.all((points[:, 0] >= SLEWS[0]) & (points[:, 0] <= SLEWS[-1]))
    assert np.all((points[:, 1] >= LOADS[0]) & (points[:, 1] <= LOADS[-1]))
    centre_slew = math.sqrt(SLEWS[0] * SLEWS[-1])
    centre_load = math.sqrt(LOADS[0] * LOADS[-1])
    assert abs(math.log(np.median(points[:, 0]) / centre_slew)) < 0.05 * math.log(SLEWS[-1] / SLEWS[0])
    assert abs(math.log(np.median(points[:, 1]) / centre_load)) < 0.05 * math.log(LOADS[-1] / LOADS[0])


def test_unseen_points():
    surfaces = both_edges(mild)
    slews, loads = nldm.refine(surfaces)
    points = nldm.unseen_points(surfaces, slews, loads, SLEWS, LOADS, KEY)
    assert points == nldm.bends(surfaces, slews, loads) + nldm.random_points(SLEWS, LOADS, KEY)
    assert len(points) == 16


# gate

KEYS = [(edge, quantity) for edge in ("rise", "fall") for quantity in ("delay", "slew")]


def flat(value):
    return (SLEWS, LOADS, np.full((7, 7), value))


def run_gate(directs, lookups, points=((0.1e-9, 5 * FF),)):
    tables = {key: flat(lookups.get(key, 50 * PS)) for key in KEYS}
    values = {key: [directs.get(key, 50 * PS)] * len(points) for key in KEYS}
    return nldm.gate(list(points), values, tables)


@pytest.mark.parametrize("quantity", ["delay", "slew"])
@pytest.mark.parametrize(
    "direct, lookup, passing",
    [
        (100 * PS, 104.99 * PS, True),
        (100 * PS, 105.01 * PS, False),
        (100 * PS, 94.99 * PS, False),
        (20 * PS, 21.99 * PS, True),
        (20 * PS, 22.01 * PS, False),
        (20 * PS, 17.99 * PS, False),
    ],
    ids=["pct inside", "pct past", "pct past below", "ps inside", "ps past", "ps past below"],
)
def test_gate_bound(quantity, direct, lookup, passing):
    key = ("fall", quantity)
    results, worst = run_gate({key: direct}, {key: lookup})
    assert (worst["edge"], worst["quantity"]) == key
    assert worst["direct"] == direct
    assert worst["table"] == pytest.approx(lookup, rel=1e-12)
    assert worst["error"] == pytest.approx(lookup - direct, rel=1e-9)
    assert worst["pct"] == pytest.approx(100 * (lookup - direct) / direct, rel=1e-9)
    assert nldm.passes(worst) is passing
    assert len(results) == 4


@pytest.mark.parametrize("first, second", [(3 * PS, 4 * PS), (4 * PS, 3 * PS)])
def test_gate_worst_in_both_orders(first, second):
    points = [(0.1e-9, 5 * FF), (0.3e-9, 20 * FF)]
    tables = {key: flat(20 * PS) for key in KEYS}
    directs = {key: [20 * PS, 20 * PS] for key in KEYS}
    directs["rise", "slew"] = [20 * PS - first, 20 * PS - second]
    results, worst = nldm.gate(points, directs, tables)
    assert worst["ratio"] == pytest.approx(max(first, second) / (2 * PS), rel=1e-9)
    assert (worst["slew"], worst["load"]) == points[0 if first > second else 1]
    assert len(results) == 8


def test_gate_tie_keeps_the_first():
    results, worst = run_gate({("rise", "slew"): 47 * PS, ("fall", "delay"): 47 * PS}, {})
    assert (worst["edge"], worst["quantity"]) == ("rise", "slew")


def test_gate_zero_direct_has_no_pct():
    results, worst = run_gate({("rise", "delay"): 0.0}, {("rise", "delay"): 1 * PS})
    assert worst["pct"] is None and worst["ratio"] == pytest.approx(0.5)


def test_gate_refuses_bad_input():
    points = [(0.1e-9, 5 * FF), (0.3e-9, 20 * FF)]
    tables = {key: flat(20 * PS) for key in KEYS}
    directs = {key: [20 * PS, 20 * PS] for key in KEYS}

    missing = dict(directs)
    del missing["fall", "slew"]
    short = dict(directs)
    short["rise", "delay"] = [20 * PS]
    nan = dict(directs)
    nan["fall", "delay"] = [20 * PS, math.nan]
    no_table = dict(tables)
    del no_table["rise", "slew"]
    bad_table = dict(tables)
    bad_table["rise", "slew"] = (SLEWS, LOADS, np.full((7, 7), math.nan))

    for arguments in [
        (points, missing, tables),
        (points, short, tables),
        (points, nan, tables),
        (points, directs, no_table),
        (points, directs, bad_table),
        ([], {key: [] for key in KEYS}, tables),
        ([(0.1e-9,), (0.3e-9, 20 * FF)], directs, tables),
        (points, directs, tables | {("fall", "delay"): (SLEWS, LOADS)}),
    ]:
        with pytest.raises(NldmError):
            nldm.gate(*arguments)
