import math
from dataclasses import dataclass
from importlib import resources

import numpy as np

from . import kits, measure
from .benches import PINCAP_SETTLED, BenchError, arc_key, passes
from .deck import GMIN, SUPPLY_PORTS, render

GRID_START = 20e-12
# the fixed step of a point with no shipped estimate, and of the timed-path bench
GRID_STEP = 1e-12
GRID_METHOD = "trap"
GRID_RELTOL = 1e-6
# the cell deck's own, which every other bench expects
DECK_RELTOL = 1e-4
# largest steps are LADDER_BASE times a power of two, the largest that fits RUN_STEPS times into the run
LADDER_BASE = 0.25e-12
RUN_STEPS = 200
# the run lasts the ramp and this many times the expected output edge
GRID_MARGIN = 2
GRID_RERUNS = 3
GRID_CROSSING_ORDER = 3
SHIPPED_TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
                  ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}


def _save(spice, vectors):
    spice.command("delete all")
    spice.command("save " + " ".join(vectors))


@dataclass(frozen=True)
class GridPoint:
    """One point-edge of the grid bench: an arc's output edge at a table slew and load.

    estimate is the expected time from the input's threshold to the output's far slew threshold, which
    sets the length of the run. shipped is the same time from the kit's own tables, which sets the
    point's largest step. A point without it runs at GRID_STEP.
    """

    arc: object
    edge: str
    slew: float
    load: float
    estimate: float
    shipped: "float | None" = None


# step ladder

def ladder_step(run):
    """The largest step of the ladder that fits RUN_STEPS times into a run, and never less than LADDER_BASE."""
    if not (isinstance(run, (int, float)) and math.isfinite(run) and run > 0):
        raise BenchError(f"a run of {run!r} s has no step")
    rung = 0
    while LADDER_BASE * 2 ** (rung + 1) * RUN_STEPS <= run:
        rung += 1
    return LADDER_BASE * 2 ** rung


def point_step(point, ramp):
    """The largest step of a point, from its shipped estimate.

    The build's own lines may move by 1e-5 from host to host, and a point near a rung boundary would then
    change its step and its neighbours. The kit's tables read alike everywhere, so a build's lines
    never move a point to another rung.
    """
    if point.shipped is None:
        return GRID_STEP
    return ladder_step(grid_stop(ramp, point.shipped))


def whole_steps(length, step):
    return math.ceil(length / step - 1e-6) * step


# shipped timing

@dataclass(frozen=True)
class ShippedTiming:
    """The delay and transition tables of one shipped timing group, in seconds, on its slew and load index."""

    slews: tuple
    loads: tuple
    tables: dict

    def estimate(self, edge, slew, load):
        """The expected delay plus slew of an edge, bilinear in the index and held at its ends."""
        total = 0.0
        for quantity in ("delay", "slew"):
            table = self.tables[(edge, quantity)]
            along_load = [np.interp(load, self.loads, row) for row in table]
            total += abs(float(np.interp(slew, self.slews, along_load)))
        return total


def shipped_timing(library, corner_name, cell_name):
    """Every timing group of a cell's output in the kit's Liberty, keyed (related pin, when, sense) as
    read_timing_indices keys them."""
    kit = kits.library(library)
    name = kit.cell_name(cell_name)
    header = kits.read_header(kit, corner_name)
    group, path = kits._cell_group(kit, corner_name, name)
    time_scale = kits._unit(header.time_unit, path)
    indices = {(index.related_pin, index.when, index.sense): index
               for index in kits.read_timing_indices(kit, corner_name, cell_name)}
    found = {}
    for pin in group.get_groups("pin"):
        if kits._text_value(pin.get("direction", "")) != "output":
            continue
        for timing in pin.get_groups("timing"):
            when = timing.get("when")
            key = (kits._text_value(timing.get("related_pin", "")), kits._text_value(when) if when else None,
                   kits._text_value(timing.get("timing_sense", "")))
            what = f"the timing group from {key[0]} when {key[1] or '-'} ({key[2] or 'no sense'})"
            if key in found:
                raise BenchError(f"{name} in {path}: {what} comes twice")
            if key not in indices:
                raise BenchError(f"{name} in {path}: {what} has no index")
            index = indices[key]
            tables = {}
            for (edge, quantity), table_name in SHIPPED_TABLES.items():
                try:
                    values = np.array(timing.get_groups(table_name)[0].get_array("values"), dtype=float)
                except Exception as error:
                    raise BenchError(f"{name} in {path}: {what} has no readable {table_name} values "
                                     f"({error})") from None
                if values.shape != (len(index.slews), len(index.loads)) or not np.all(np.isfinite(values)):
                    raise BenchError(f"{name} in {path}: the {table_name} of {what} holds {values.shape} values, "
                                     f"not a finite {len(index.slews)} x {len(index.loads)} table")
                tables[(edge, quantity)] = values * time_scale
            found[key] = ShippedTiming(index.slews, index.loads, tables)
    return found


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


def grid(deck, points, thresholds, step=None, reltol=GRID_RELTOL, label=None):
    """Delay and output slew of every point-edge, each on its own instance, ramp and load, from its DC state.

    Each point runs at its own largest step, or at step where one is given. Only points of one step share a
    transient, as many as the deck holds cell instances, in the order of their shipped runs, and the
    transient ends with their longest run. A point whose output has not passed its far slew threshold at
    the end runs again at twice the length and the same step, at most GRID_RERUNS times. Returns one result
    per point in the given order, and the count of transients with the time that they simulated.
    """
    label = label or "the cell"
    vdd = deck.vdd
    results = [None] * len(points)
    lengths, steps, order = {}, {}, {}
    for number, point in enumerate(points):
        _, ramp, _, _ = _grid_levels(point, thresholds, vdd)
        lengths[number] = grid_stop(ramp, point.estimate)
        steps[number] = point_step(point, ramp) if step is None else step
        order[number] = lengths[number] if point.shipped is None else grid_stop(ramp, point.shipped)
    runs = {number: 0 for number in lengths}

    def batches(numbers):
        rungs = sorted({steps[number] for number in numbers})
        for rung in rungs:
            same = sorted((number for number in numbers if steps[number] == rung),
                          key=lambda number: (order[number], number))
            yield from passes(same, deck.cell_instances)

    waiting = list(lengths)
    transients, simulated = 0, 0.0
    while waiting:
        again = []
        for group in batches(waiting):
            rung = steps[group[0][1]]
            deck.idle()
            deck.method(GRID_METHOD)
            deck.spice.command(f"option reltol={reltol:g}")
            vectors = []
            for index, number in group:
                point = points[number]
                _, ramp, v_start, v_end = _grid_levels(point, thresholds, vdd)
                deck.set_side(index, point.arc.when)
                deck.connect(index, point.arc.pin, "source")
                deck.load(index, point.load)
                start = ramp_start(ramp, rung)
                deck.drive(index, [(0, v_start), (start, v_start), (start + ramp, v_end)])
                vectors += [f"a{index}_{point.arc.pin.lower()}", f"y{index}"]

            # a stop time a hair past a whole step has made ngspice end on a step too small at ff
            stop = whole_steps(max(lengths[number] for _, number in group), rung)
            # ngspice takes its first steps from the stop time where the run is short, so a run is never
            # shorter than RUN_STEPS steps, and a host whose lines differ starts with the same steps
            stop = max(stop, RUN_STEPS * rung)
            _save(deck.spice, vectors)
            deck.spice.command(f"tran {rung:.12g} {stop:.12g} 0 {rung:.12g}")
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
                    order[number] = GRID_START + 2 * (order[number] - GRID_START)
                    again.append(number)
                    continue
                results[number] = {**found, "stop": float(stop), "step": float(rung), "runs": runs[number]}
            deck.spice.clear()
            deck.spice.command(f"option reltol={DECK_RELTOL:g}")
            deck.method("gear")
        waiting = again
    return results, {"transients": transients, "simulated_s": simulated}


def point_deck(cell, corner_name, source, point, thresholds, vdd):
    """A deck of one cell instance for one point-edge, as a characteriser that writes a deck per point has it."""
    _, ramp, v_start, v_end = _grid_levels(point, thresholds, vdd)
    start = ramp_start(ramp, point_step(point, ramp))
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
        "reltol": f"{GRID_RELTOL:g}", "gmin": f"{GMIN:g}", "netlist": source.netlist, "vdd": f"{vdd:g}",
        "start_level": f"{v_start:g}", "start": f"{start:.12g}", "end": f"{start + ramp:.12g}",
        "end_level": f"{v_end:g}", "sides": "\n".join(sides), "nodes": " ".join(nodes),
    }).splitlines()


def single_point(spice, cell, corner_name, source, point, thresholds, vdd):
    """Delay and slew of one point-edge in its own deck, with its own model load, at the point's own step."""
    spice.load(point_deck(cell, corner_name, source, point, thresholds, vdd))
    in_edge, ramp, _, _ = _grid_levels(point, thresholds, vdd)
    step = point_step(point, ramp)
    length = grid_stop(ramp, point.estimate)
    for run in range(GRID_RERUNS + 1):
        stop = max(whole_steps(length, step), RUN_STEPS * step)
        _save(spice, ["source", "output"])
        spice.command(f"tran {step:.12g} {stop:.12g} 0 {step:.12g}")
        found = grid_figures(spice.vector("time"), spice.vector("source"), spice.vector("output"), vdd, thresholds,
                             point.edge, in_edge)
        spice.command("destroy all")
        if found is not None:
            return found
        length = GRID_START + 2 * (length - GRID_START)
    raise BenchError(f"point deck of {cell.full_name} {arc_key(point.arc)} {point.edge}: the output has not passed "
                     f"its far slew threshold after {GRID_RERUNS + 1} runs")
