import dataclasses
import os
import resource
import time
from pathlib import Path

from . import benches, catalogue, fitting, grid, kits, measure, netlists, reference, workers
from .deck import CellDeck, kit_source
from .simulator import NgSpice

# a fanout-1 stage of hd inv_1 carries about 4 fF for the 1.65 um of gate on its input
FIRST_PERIOD_CAPACITANCE = 4e-15
FIRST_PERIOD_GATE_WIDTH = 1.65
INVERTER = "inv_1"
RAIL_TOLERANCE = 1e-6


def _clock(costs, name, start, progress=None):
    costs[name] = round(time.perf_counter() - start, 3)
    if progress is not None:
        progress(name, costs[name])
    return time.perf_counter()


def logic_levels(held, vdd, sense="negative_unate"):
    """V_H and V_L of the measured stages, from the array held at either rail."""
    if sense not in ("negative_unate", "positive_unate"):
        raise benches.BenchError(f"unknown timing sense {sense}")
    highs, lows = [], []
    for rail, state in held.items():
        for stage, volts in state["outputs"].items():
            # outputs alternate along an inverting chain and follow the held rail along a positive one
            if sense == "negative_unate":
                high = (int(stage) % 2 == 0) == (rail == "low")
            else:
                high = rail == "high"
            (highs if high else lows).append(volts)
    if not highs or not lows:
        raise benches.BenchError("the held array shows no high and low stage outputs")
    v_high, v_low = sum(highs) / len(highs), sum(lows) / len(lows)
    # a static output passes a rail only by the solver's voltage tolerance
    if v_high > vdd + RAIL_TOLERANCE or v_low < -RAIL_TOLERANCE:
        raise benches.BenchError(f"the held array's levels {v_low:.9g} V and {v_high:.9g} V lie outside the rails "
                                 f"0 V and {vdd:g} V")
    return v_high, v_low


def fanout3_period(rings):
    """Period of the arc's fanout-3 ring, or the mean of fanouts 2 and 4 where it was not run."""
    if "3" in rings:
        return rings["3"]["period"]
    if "2" in rings and "4" in rings:
        return (rings["2"]["period"] + rings["4"]["period"]) / 2
    raise benches.BenchError(f"no fanout-3 ring period from the rings at fanouts {', '.join(sorted(rings)) or 'none'}")


def first_period(resistance, subckt, pin):
    """Fanout-1 ring period guessed from the mean ELR and the gate width on the arc's pin."""
    width = sum(device.w * device.m * device.mult for device in subckt.devices if device.gate == pin)
    if not width > 0:
        raise benches.BenchError(f"pin {pin} of {subckt.name} drives no gate")
    return 10 * 0.69 * resistance * FIRST_PERIOD_CAPACITANCE * width / FIRST_PERIOD_GATE_WIDTH


def output_transitions(sweeps, levels, arcs, load):
    """The 50 to 100 % ELR of the output edge that each input edge of an arc drives, times the load."""
    transitions = {}
    for arc in arcs:
        key = benches.arc_key(arc)
        transitions[key] = {}
        for edge in benches.EDGES:
            output_edge = measure.input_edge(edge, arc.sense)
            sweep = sweeps[key][output_edge]
            resistance = measure.elr_windows(sweep["v"], sweep["i"], *levels[key], output_edge)["50-100"]
            transitions[key][edge] = resistance * load
    return transitions


def quiescent_current(held):
    return sum(sum(state["currents"].values()) / len(state["currents"]) for state in held.values()) / len(held)


def array_fit(run, held, label):
    try:
        return fitting.array_line([1 / period for period in run["periods"]], run["currents"],
                                  held["v_high"] - held["v_low"], run["stages"])
    except fitting.FitError as error:
        raise benches.BenchError(f"array frequency bench of {label}: {error}") from None


def closing_inverter(cell, corner_name):
    """The library's inv_1 where a pin of the cell has no inverting state to close its rings with."""
    if not benches.needs_inverter(cell.arcs):
        return None
    closing = [benches.closing_state(cell.arcs, arc) is None for arc in cell.arcs]
    if not all(closing):
        raise benches.BenchError(f"{cell.full_name} has pins with and without an inverting state, and stage 5 of "
                                 "its deck can hold only one of the cell and the inverter")
    return catalogue.load(cell.library, corner_name, INVERTER).subckt


def cell_deck_of(spice, cell, corner, source):
    return CellDeck(spice, cell.full_name, corner.name, source, cell.subckt, cell.inputs, cell.output, corner.vdd,
                    inverter=closing_inverter(cell, corner.name))


def measure_cell(spice, cell, corner, source, fanouts=benches.RING_FANOUTS, step=True, frequency=True,
                 progress=None, deck=None):
    """Every bench of one cell on one loaded deck, which is loaded here unless the caller holds it."""
    header = kits.read_header(cell.library, corner.name)
    thresholds = measure.Thresholds.from_header(header)
    costs = {}
    clock = time.perf_counter()
    if deck is None:
        deck = cell_deck_of(spice, cell, corner, source)
        clock = _clock(costs, "load", clock, progress)
    raw = {
        "library": cell.library.name,
        "cell": cell.full_name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "source": source.label,
        "arcs": [
            {"key": benches.arc_key(arc), "pin": arc.pin, "when": arc.when_string, "sense": arc.sense}
            for arc in cell.arcs
        ],
        "thresholds": thresholds.__dict__,
    }

    raw["elr"] = benches.elr(deck, cell.arcs)
    clock = _clock(costs, "elr", clock, progress)

    raw["array"] = {}
    levels = {}
    for arc in cell.arcs:
        held = benches.array(deck, arc, cell.arcs)
        v_high, v_low = logic_levels(held, corner.vdd, arc.sense)
        raw["array"][benches.arc_key(arc)] = {"held": held, "v_high": v_high, "v_low": v_low,
                                              "iddq": quiescent_current(held)}
        levels[benches.arc_key(arc)] = (v_low, v_high)
    clock = _clock(costs, "array", clock, progress)

    if step:
        expected = {}
        for arc in cell.arcs:
            key = benches.arc_key(arc)
            sweeps = raw["elr"][key]
            expected[key] = {
                edge: benches.STEP_LOAD * measure.resistance_integral(
                    sweeps[edge]["v"], sweeps[edge]["i"],
                    *measure.elr_window("50-100", measure.pull(edge), *levels[key]))
                for edge in benches.EDGES
            }
        raw["step"] = {"load": benches.STEP_LOAD, "expected": expected,
                       "measured": benches.step_discharge(deck, cell.arcs, levels, expected)}
        clock = _clock(costs, "step", clock, progress)

    transitions = output_transitions(raw["elr"], levels, cell.arcs, benches.PINCAP_LOAD)
    raw["pincap"] = benches.pincap(deck, cell.arcs, thresholds, transitions=transitions, label=cell.full_name)
    clock = _clock(costs, "pincap", clock, progress)

    raw["rings"] = {}
    first_ring = None
    for arc in cell.arcs:
        key = benches.arc_key(arc)
        sweeps = raw["elr"][key]
        resistance = sum(measure.elr_windows(sweeps[edge]["v"], sweeps[edge]["i"], *levels[key], edge)["50-100"]
                         for edge in benches.EDGES) / 2
        period = first_period(resistance, cell.subckt, arc.pin)
        # an arc's first ring starts up as the previous arc's first did
        rings, previous = {}, first_ring
        for fanout, following in zip(fanouts, (*fanouts[1:], None)):
            rings[fanout] = previous = benches.ring(deck, arc, fanout, period, thresholds,
                                                    benches.start_allowance(previous), arcs=cell.arcs)
            if fanout == fanouts[0]:
                first_ring = previous
            if following is not None:
                period = rings[fanout]["period"] * (following + 1) / (fanout + 1)
        raw["rings"][key] = {str(fanout): result for fanout, result in rings.items()}
        clock = _clock(costs, f"ring {key}", clock, progress)

    if frequency:
        raw["array_frequency"] = {}
        for arc in cell.arcs:
            key = benches.arc_key(arc)
            runs = {}
            for fanout, ring in raw["rings"][key].items():
                runs[fanout] = benches.array_frequency(deck, arc, int(fanout), ring, thresholds, cell.arcs)
                # a current that misses its line fails the arc here, so the other cells carry on
                array_fit(runs[fanout], raw["array"][key], f"{cell.full_name} {key} at fanout {fanout}")
            raw["array_frequency"][key] = runs
        clock = _clock(costs, "array frequency", clock, progress)

    raw["stage"] = {}
    for arc in cell.arcs:
        key = benches.arc_key(arc)
        raw["stage"][key] = benches.stage_chain(deck, arc, fanout3_period(raw["rings"][key]), thresholds,
                                                arcs=cell.arcs)
    clock = _clock(costs, "stage", clock, progress)

    raw["model_loads"] = spice.model_loads
    raw["costs"] = costs
    raw["worker_memory_mb"] = round(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024, 1)
    return raw


def elr_figures(library, corner_name, cell_name, netlist_path, folder):
    """ELR in both windows for every arc and edge of one netlist of a cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, cell_name)
    if netlist_path is not None:
        subckt = netlists.parse_subckt(Path(netlist_path).read_text(), netlist_path)
        cell = dataclasses.replace(cell, subckt=subckt)
    spice = NgSpice(label=f"{cell.full_name} {netlist_path or 'kit'}")
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    deck = cell_deck_of(spice, cell, corner, source)
    sweeps = benches.elr(deck, cell.arcs)
    figures = {}
    for arc in cell.arcs:
        key = benches.arc_key(arc)
        v_high, v_low = logic_levels(benches.array(deck, arc, cell.arcs), corner.vdd, arc.sense)
        for edge in benches.EDGES:
            sweep = sweeps[key][edge]
            for window, value in measure.elr_windows(sweep["v"], sweep["i"], v_low, v_high, edge).items():
                figures[f"{key} {edge} {window}"] = value
    return figures


def _worker(build, library_name, corner_name, cell_name, progress=None, stamp=None):
    """Characterise one cell in its own run folder; raw.json appears only when every bench has ended.

    With stamp (a grid.Stamp) the worker then extracts its own rows from raw.json and runs the grid on the deck that
    it already holds, so the models are loaded once, and model.json appears when the grid has ended.
    """
    library = kits.library(library_name)
    folder = reference.cell_folder(build, corner_name, library.name, cell_name)
    outputs = (reference.RAW,) if stamp is None else (reference.RAW, grid.MODEL)

    def measure_and_write():
        corner = kits.corner(corner_name)
        cell = catalogue.load(library, corner_name, cell_name)
        spice = NgSpice(label=cell.full_name)
        source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
        started = time.perf_counter()
        deck = cell_deck_of(spice, cell, corner, source)
        loaded = time.perf_counter() - started
        if progress is not None:
            progress("load", loaded)
        raw = measure_cell(spice, cell, corner, source, progress=progress, deck=deck)
        raw["costs"] = {"load": round(loaded, 3), **raw["costs"], "total": round(time.perf_counter() - started, 3)}
        reference.write_raw(folder / reference.RAW, raw)
        if stamp is None:
            return

        # the rows that extract writes, at its digits
        rows = reference.cell_rows(folder / reference.RAW)
        lines = grid.reference_lines(grid.written_rows(reference.reference_path(build, corner.name, library.name),
                                                       rows), cell.full_name)
        thresholds = measure.Thresholds.from_header(kits.read_header(library, corner.name))
        # the grid bench sets its own reltol and method for each transient and restores the deck's after it
        model = grid.cell_model(deck, cell, thresholds, lines, stamp, grid.own_reference(corner.name, library.name),
                                loaded, progress)
        grid.write_model(folder / grid.MODEL, model)

    error = workers.work(folder, outputs, measure_and_write)
    result = {"cell": cell_name, "library": library.name, "folder": str(folder)}
    if error is None:
        return {**result, "status": "ok"}
    return {**result, "status": "failed", "error": error}


def characterise(build, corner_name, pairs, jobs, since=None, stamp=None):
    """One worker process per (library, cell) pair, at most jobs at once, each with its own libngspice and run folder.

    Names must have been checked by the caller, and cells are the names of their run folders. With stamp every
    worker also makes its cell's model.
    """
    build = Path(build).resolve()
    since = time.time() if since is None else since
    tasks = []
    for library, cell in pairs:
        command = workers.accord_command("worker", "--build", str(build), "--corner", corner_name,
                                         "--library", library, "--cell", cell, "--since", repr(since))
        outputs = (reference.RAW,)
        if stamp is not None:
            command += ["--run-command", stamp.invocation, "--commit", stamp.commit]
            outputs += (grid.MODEL,)
        tasks.append(workers.Job(name=f"{library} {cell} {corner_name}", command=command,
                                 folder=reference.cell_folder(build, corner_name, library, cell), outputs=outputs))
    workers.run(tasks, jobs, since)

    results = []
    for (library, cell), job in zip(pairs, tasks):
        result = {"cell": cell, "library": library, "folder": str(job.folder)}
        results.append({**result, "status": "ok"} if job.ok else {**result, "status": "failed", "error": job.message})
    return results
