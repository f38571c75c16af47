import math
from dataclasses import dataclass
from importlib import resources

import numpy as np

from . import measure
from .benches import PINCAP_SETTLED, BenchError, arc_key, passes
from .deck import GMIN, SUPPLY_PORTS, render

GRID_START = 20e-12
# halving this step moved no delay by more than 0.1 % or 0.05 ps and no slew by more than 0.5 % or 0.1 ps
GRID_STEP = 1e-12
GRID_METHOD = "trap"
# the run lasts the ramp and this many times the expected output edge
GRID_MARGIN = 2
GRID_RERUNS = 3
GRID_CROSSING_ORDER = 3


def _save(spice, vectors):
    spice.command("delete all")
    spice.command("save " + " ".join(vectors))


@dataclass(frozen=True)
class GridPoint:
    """One point-edge of the grid bench: an arc's output edge at a table slew and load.

    estimate is the expected time from the input's threshold to the output's far slew threshold, which
    sets the length of the run.
    """

    arc: object
    edge: str
    slew: float
    load: float
    estimate: float


def ramp_start(ramp, step=GRID_STEP):
    """The ramp's start, moved by less than a step so that its end falls on a whole step.

    A ramp that ended between steps has made ngspice stop on a time step too small at the end of the run
    (hd inv_1 at 3762.301 ps, ss_n40C_1v44).
    """
    return math.ceil((GRID_START + ramp) / step - 1e-6) * step - ramp


def grid_stop(ramp, estimate, margin=GRID_MARGIN):
    return GRID_START + ramp + margin * abs(estimate)


def _grid_levels(point, thresholds, vdd):
    in_edge = measure.input_edge(point.edge, point.arc.sense)
    ramp = measure.ramp_duration(point.slew, thresholds, in_edge)
    v_start = 0.0 if in_edge == "rise" else vdd
    return in_edge, ramp, v_start, vdd - v_start


def grid_figures(time, vin, vout, vdd, thresholds, edge, in_edge, order=GRID_CROSSING_ORDER):
    """Delay and written slew of one from-DC edge, or None where the output has not passed its far slew threshold.

    Crossings count from the ramp's start, so a delay may come out negative. An output that crosses its
    threshold more than once, starts away from its rail, or gives a slew of zero or less fails.
    """
    time = np.asarray(time, dtype=float)
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    start_rail = vdd if edge == "fall" else 0.0
    if not abs(vout[0] - start_rail) <= PINCAP_SETTLED * vdd:
        raise BenchError(f"the output starts at {vout[0]:.6g} V, not at its rail of {start_rail:g} V")
    after = time > GRID_START
    in_level = vdd * (thresholds.input_rise if in_edge == "rise" else thresholds.input_fall)
    out_level = vdd * (thresholds.output_rise if edge == "rise" else thresholds.output_fall)
    causes = measure.crossings(time, vin, in_level, in_edge)
    causes = causes[causes > GRID_START]
    if causes.size != 1:
        raise BenchError(f"the input crosses its threshold {causes.size} times on its ramp")
    lower = thresholds.slew_lower_rise if edge == "rise" else thresholds.slew_lower_fall
    upper = thresholds.slew_upper_rise if edge == "rise" else thresholds.slew_upper_fall
    near, far = (lower, upper) if edge == "rise" else (upper, lower)
    reached = measure.crossings(time[after], vout[after], vdd * far, edge)
    if reached.size == 0:
        return None
    effects = measure.crossings(time, vout, out_level, edge, order)
    effects = effects[effects > GRID_START]
    back = measure.crossings(time, vout, out_level, measure.opposite(edge), order)
    back = back[back > GRID_START]
    if effects.size != 1 or back.size:
        raise BenchError(f"the output crosses its threshold {effects.size} times {edge} and {back.size} times "
                         f"{measure.opposite(edge)} after the ramp starts")
    firsts = measure.crossings(time, vout, vdd * near, edge, order)
    firsts = firsts[firsts > GRID_START]
    seconds = measure.crossings(time, vout, vdd * far, edge, order)
    if firsts.size == 0:
        raise BenchError("the output passes its far slew threshold without its near one")
    seconds = seconds[seconds > firsts[0]]
    if seconds.size == 0:
        return None
    slew = (seconds[0] - firsts[0]) / thresholds.derate
    if not slew > 0:
        raise BenchError(f"a slew of {slew:.4g} s is not positive")
    return {"delay": float(effects[0] - causes[0]), "slew": float(slew)}


def grid(deck, points, thresholds, step=GRID_STEP, label=None):
    """Delay and output slew of every point-edge, each on its own instance, ramp and load, from its DC state.

    Point-edges are sorted by run length and run as many at a time as the deck holds cell instances, each
    transient ending with its longest run. A point whose output has not passed its far slew threshold at
    the end runs again at twice the length, at most GRID_RERUNS times. Returns one result per point in
    the given order, and the count of transients with the time that they simulated.
    """
    label = label or "the cell"
    vdd = deck.vdd
    results = [None] * len(points)
    lengths = {}
    for number, point in enumerate(points):
        _, ramp, _, _ = _grid_levels(point, thresholds, vdd)
        lengths[number] = grid_stop(ramp, point.estimate)
    runs = {number: 0 for number in lengths}
    waiting = sorted(lengths, key=lambda number: (lengths[number], number))
    transients, simulated = 0, 0.0
    while waiting:
        again = []
        for group in passes(waiting, deck.cell_instances):
            deck.idle()
            deck.method(GRID_METHOD)
            vectors = []
            for index, number in group:
                point = points[number]
                _, ramp, v_start, v_end = _grid_levels(point, thresholds, vdd)
                deck.set_side(index, point.arc.when)
                deck.connect(index, point.arc.pin, "source")
                deck.load(index, point.load)
                start = ramp_start(ramp, step)
                deck.drive(index, [(0, v_start), (start, v_start), (start + ramp, v_end)])
                vectors += [f"a{index}_{point.arc.pin.lower()}", f"y{index}"]
            # a stop time a hair past a whole step has made ngspice end on a step too small at ff
            stop = math.ceil(max(lengths[number] for _, number in group) / step - 1e-6) * step
            _save(deck.spice, vectors)
            deck.spice.command(f"tran {step:.4g} {stop:.12g} 0 {step:.4g}")
            transients += 1
            simulated += stop
            time = deck.spice.vector("time")
            for index, number in group:
                point = points[number]
                in_edge, _, _, _ = _grid_levels(point, thresholds, vdd)
                what = (f"grid point of {label} {arc_key(point.arc)} {point.edge} at {point.slew * 1e12:.4g} ps "
                        f"and {point.load * 1e15:.4g} fF")
                try:
                    found = grid_figures(time, deck.spice.vector(f"a{index}_{point.arc.pin.lower()}"),
                                         deck.spice.vector(f"y{index}"), vdd, thresholds, point.edge, in_edge)
                except (BenchError, measure.MeasurementError) as error:
                    raise BenchError(f"{what}: {error}") from None
                runs[number] += 1
                if found is None:
                    if runs[number] > GRID_RERUNS:
                        raise BenchError(f"{what}: the output has not passed its far slew threshold after "
                                         f"{runs[number]} runs, the last {stop * 1e12:.1f} ps long")
                    lengths[number] = GRID_START + 2 * (lengths[number] - GRID_START)
                    again.append(number)
                    continue
                results[number] = {**found, "stop": float(stop), "runs": runs[number]}
            deck.spice.clear()
            deck.method("gear")
        waiting = sorted(again, key=lambda number: (lengths[number], number))
    return results, {"transients": transients, "simulated_s": simulated}


def point_deck(cell, corner_name, source, point, thresholds, vdd):
    """A deck of one cell instance for one point-edge, as a characteriser that writes a deck per point has it."""
    _, ramp, v_start, v_end = _grid_levels(point, thresholds, vdd)
    levels = dict(point.arc.when)
    nodes, sides = [], []
    for port in cell.subckt.ports:
        if port == point.arc.pin:
            nodes.append("source")
        elif port in levels:
            nodes.append(f"side_{port.lower()}")
            sides.append(f"vside_{port.lower()} side_{port.lower()} 0 {vdd if levels[port] else 0:g}")
        elif port == cell.output:
            nodes.append("output")
        elif SUPPLY_PORTS.get(port) == "supply":
            nodes.append("supply")
        elif SUPPLY_PORTS.get(port) == "ground":
            nodes.append("0")
        else:
            raise BenchError(f"port {port} of {cell.full_name} is neither a pin of the arc nor a supply")
    template = resources.files("accord").joinpath("decks/point.sp").read_text()
    return render(template, {
        "cell": cell.full_name, "pin": point.arc.pin, "edge": point.edge, "slew": f"{point.slew:.6g}",
        "load": f"{point.load:.6g}", "corner": corner_name, "models": source.models, "method": GRID_METHOD,
        "reltol": "0.0001", "gmin": f"{GMIN:g}", "netlist": source.netlist, "vdd": f"{vdd:g}",
        "start_level": f"{v_start:g}", "start": f"{ramp_start(ramp):.12g}", "end": f"{ramp_start(ramp) + ramp:.12g}",
        "end_level": f"{v_end:g}", "sides": "\n".join(sides), "nodes": " ".join(nodes),
    }).splitlines()


def single_point(spice, cell, corner_name, source, point, thresholds, vdd, step=GRID_STEP):
    """Delay and slew of one point-edge in its own deck, with its own model load."""
    spice.load(point_deck(cell, corner_name, source, point, thresholds, vdd))
    in_edge, ramp, _, _ = _grid_levels(point, thresholds, vdd)
    length = grid_stop(ramp, point.estimate)
    for run in range(GRID_RERUNS + 1):
        stop = math.ceil(length / step - 1e-6) * step
        _save(spice, ["source", "output"])
        spice.command(f"tran {step:.4g} {stop:.12g} 0 {step:.4g}")
        found = grid_figures(spice.vector("time"), spice.vector("source"), spice.vector("output"), vdd, thresholds,
                             point.edge, in_edge)
        spice.command("destroy all")
        if found is not None:
            return found
        length = GRID_START + 2 * (length - GRID_START)
    raise BenchError(f"point deck of {cell.full_name} {arc_key(point.arc)} {point.edge}: the output has not passed "
                     f"its far slew threshold after {GRID_RERUNS + 1} runs")
