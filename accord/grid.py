import json
import math
import re
import time
from pathlib import Path

import numpy as np

from . import benches, catalogue, grid_bench, kits, logic, measure, nldm, reference, workers
from .errors import AccordError
from .fitting import FitError, delay_split

MODEL = "model.json"
FOLDER = Path("libs/models")
REFERENCE_FOLDER = Path("runs/reference")
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")
PS = 1e-12
FF = 1e-15
LINE_FANOUTS = (1, 2, 4)


class GridError(AccordError):
    pass


def model_path(build, corner, library, cell):
    return reference.cell_folder(build, corner, library, cell) / MODEL


def committed_path(root, corner, library, cell):
    return Path(root) / FOLDER / library / corner / f"{cell}.json"


def reference_table(root, corner, library):
    return Path(root) / REFERENCE_FOLDER / f"{library}.{corner}.csv"


# training grid

def arc_index(indices, arc, cell_name):
    """The shipped timing group whose index trains an arc: the group of its state, else the pin's only group."""
    groups = [index for index in indices if index.related_pin == arc.pin]
    # hd ships a positive and a negative unconditional group on each pin of xor2_1 and mux2i_1
    unconditional = [index for index in groups if index.when is None and index.sense in (arc.sense, "")]
    if len(groups) == len([index for index in groups if index.when is None]) and len(unconditional) == 1:
        return unconditional[0]
    matches = [index for index in groups if index.when is not None and _same_state(index.when, arc)
               and index.sense in (arc.sense, "")]
    if len(matches) != 1:
        shipped = ", ".join(index.when or "-" for index in groups) or "none"
        raise GridError(f"{cell_name} {arc.pin} when {arc.when_string or '-'}: {len(matches)} shipped timing "
                        f"groups match (shipped states {shipped})")
    return matches[0]


def _same_state(text, arc):
    """A shipped when string that holds exactly at the arc's side state, over the same side pins."""
    try:
        function = logic.parse(text)
    except logic.LogicError:
        return False
    sides = [pin for pin, _ in arc.when]
    if set(function.pins) != set(sides):
        return False
    state = dict(arc.when)
    for levels in np.ndindex(*([2] * len(sides))):
        values = dict(zip(sides, (int(level) for level in levels)))
        if bool(function(values)) != (values == state):
            return False
    return True


# effort lines from the committed reference data

def reference_lines(table, cell_full_name):
    """Delay and slew lines of every arc and output edge of a cell, keyed (pin, when, edge)."""
    lines = {}
    for row in table.rows:
        if row.texts["cell"] != cell_full_name:
            continue
        numbers, edge = row.numbers, row.texts["edge"]
        # the next stage's input edge equals this output edge, so its capacitance is the unit load of T1
        c_in = numbers[f"pin_{edge}_ff"] * FF
        try:
            slew = delay_split({fanout: numbers[f"slew_fo{fanout}_ps"] * PS for fanout in LINE_FANOUTS},
                               LINE_FANOUTS)
        except FitError as error:
            raise GridError(f"{row}: no slew line ({error})") from None
        lines[(row.texts["pin"], row.texts["when"], edge)] = {
            "delay": nldm.Line(numbers["t0_ps"] * PS, numbers["t1_ps"] * PS, c_in),
            "slew": nldm.Line(slew.t0, slew.t1, c_in),
        }
    return lines


def arc_lines(lines, arc, label):
    found = {}
    for edge in EDGES:
        key = (arc.pin, arc.when_string, edge)
        if key not in lines:
            raise GridError(f"{label} {arc.pin} when {arc.when_string or '-'} {edge} has no row in the reference data")
        found[edge] = lines[key]
    return found


# the grid stage of one cell

def _estimate(delay, slew):
    return abs(delay) + slew


def _points(arc, slews, loads, estimates):
    return [grid_bench.GridPoint(arc, edge, slew, load, estimates(edge, slew, load))
            for edge in EDGES for slew in slews for load in loads]


def _by_edge(points, results):
    values = {(edge, quantity): [] for edge in EDGES for quantity in QUANTITIES}
    for point, result in zip(points, results):
        for quantity in QUANTITIES:
            values[(point.edge, quantity)].append(result[quantity])
    return values


def characterise_grid(deck, cell, thresholds, lines, step=grid_bench.GRID_STEP, repeat=None):
    """Training grid, fitted surfaces, refined grid and unseen points of every arc of a cell.

    repeat maps an arc key to the unseen points of a committed run, which are then simulated in place of
    the chosen ones, so that a fresh run repeats the committed values point for point.
    """
    indices = kits.read_timing_indices(cell.library, cell.corner.name, cell.name)
    arcs = []

    # training points of every arc in one batch
    plans, training = [], []
    for arc in cell.arcs:
        index = arc_index(indices, arc, cell.full_name)
        arc_line = arc_lines(lines, arc, cell.full_name)

        def estimates(edge, slew, load, arc_line=arc_line):
            return _estimate(arc_line[edge]["delay"](load), arc_line[edge]["slew"](load))

        points = _points(arc, index.slews, index.loads, estimates)
        plans.append((arc, index, arc_line, len(training), len(points)))
        training += points
    results, cost = grid_bench.grid(deck, training, thresholds, step=step, label=cell.full_name)
    costs = [cost]
    reruns = sum(result["runs"] > 1 for result in results)

    # surfaces, refinement and unseen points per arc
    unseen_plans, unseen = [], []
    for arc, index, arc_line, first, size in plans:
        values = _by_edge(training[first:first + size], results[first:first + size])
        shape = (len(index.slews), len(index.loads))
        surfaces = {(edge, quantity): nldm.Surface.fit(arc_line[edge][quantity], index.slews, index.loads,
                                                       np.reshape(values[(edge, quantity)], shape))
                    for edge in EDGES for quantity in QUANTITIES}
        ordered = [surfaces[(edge, quantity)] for edge in EDGES for quantity in QUANTITIES]
        slews, loads = nldm.refine(ordered)
        key = f"{cell.library.name}/{cell.name}/{benches.arc_key(arc)}"
        if repeat is None:
            chosen = nldm.unseen_points(ordered, slews, loads, index.slews, index.loads, key)
        elif benches.arc_key(arc) in repeat:
            chosen = [tuple(point) for point in repeat[benches.arc_key(arc)]]
        else:
            raise GridError(f"{cell.full_name} {benches.arc_key(arc)} has no committed unseen points to repeat")

        def estimates(edge, slew, load, surfaces=surfaces):
            return _estimate(float(surfaces[(edge, "delay")](slew, load)), float(surfaces[(edge, "slew")](slew, load)))

        points = [grid_bench.GridPoint(arc, edge, slew, load, estimates(edge, slew, load))
                  for edge in EDGES for slew, load in chosen]
        unseen_plans.append((arc, index, surfaces, slews, loads, chosen, len(unseen), len(points)))
        unseen += points
    results, cost = grid_bench.grid(deck, unseen, thresholds, step=step, label=cell.full_name)
    costs.append(cost)
    reruns += sum(result["runs"] > 1 for result in results)

    for arc, index, surfaces, slews, loads, chosen, first, size in unseen_plans:
        directs = _by_edge(unseen[first:first + size], results[first:first + size])
        arcs.append(arc_record(arc, index, surfaces, slews, loads, chosen, directs))
    return arcs, {"transients": sum(cost["transients"] for cost in costs), "point_edges": len(training) + len(unseen),
                  "reruns": reruns, "simulated_ns": round(sum(cost["simulated_s"] for cost in costs) * 1e9, 3)}


def tables(surfaces, slews, loads):
    return {key: (slews, loads, nldm.table(surface, slews, loads)) for key, surface in surfaces.items()}


def arc_record(arc, index, surfaces, slews, loads, chosen, directs):
    results, worst = nldm.gate(chosen, directs, tables(surfaces, slews, loads))
    return {
        "key": benches.arc_key(arc),
        "pin": arc.pin,
        "when": arc.when_string,
        "sense": arc.sense,
        "shipped_when": index.when,
        "surfaces": {edge: {quantity: surfaces[(edge, quantity)].record() for quantity in QUANTITIES}
                     for edge in EDGES},
        "refined": {"slews": list(slews), "loads": list(loads)},
        "unseen": {"points": [list(point) for point in chosen], "bends": nldm.BEND_POINTS,
                   "direct": {edge: {quantity: list(directs[(edge, quantity)]) for quantity in QUANTITIES}
                              for edge in EDGES}},
        "gate": {"worst": worst, "passes": nldm.passes(worst)},
    }


# files

def _compact(data):
    """JSON with one key a line and every list of numbers on one line, so that a diff stays readable."""
    text = json.dumps(data, indent=1)
    return re.sub(r"\[\s*([-+0-9.eE,\s]+?)\s*\]", lambda match: "[" + ", ".join(
        part.strip() for part in match.group(1).split(",")) + "]", text) + "\n"


def write_model(path, model):
    reference.write_atomic(path, _compact(model))


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise GridError(f"{path}: no model file")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GridError(f"{path}:{error.lineno}: not valid JSON ({error.msg} at column {error.colno})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: not a model file ({error})") from None
    if not isinstance(model, dict):
        raise GridError(f"{path}: not a model file")
    return model


# worker

def committed_unseen(root, corner, library, cell):
    path = committed_path(root, corner, library, cell)
    model = read_model(path)
    try:
        found = {record["key"]: record["unseen"]["points"] for record in model["arcs"]}
    except (KeyError, TypeError) as error:
        raise GridError(f"{path}: no unseen points to repeat ({error})") from None
    for key, points in found.items():
        try:
            pairs = [(float(slew), float(load)) for slew, load in points]
        except (TypeError, ValueError):
            raise GridError(f"{path}: the unseen points of {key} are not a list of (slew, load) pairs") from None
        if not pairs or not all(math.isfinite(value) and value > 0 for pair in pairs for value in pair):
            raise GridError(f"{path}: the unseen points of {key} are none, or one is not positive and finite")
    return found


def check_inputs(reference_root, corner_name, pairs, repeat=False):
    """Read every committed input of a grid run, so that a missing or garbled one stops it before any worker starts."""
    from .published import read_table

    tables = {}
    for library, cell_name in pairs:
        if library not in tables:
            tables[library] = read_table(reference_table(reference_root, corner_name, library))
        table = tables[library]
        cell = catalogue.load(library, corner_name, cell_name)
        lines = reference_lines(table, cell.full_name)
        if not lines:
            raise GridError(f"{table.path}: no rows of {cell.full_name}, so its grid would have no delay and slew "
                            "lines")
        indices = kits.read_timing_indices(cell.library, corner_name, cell.name)
        for arc in cell.arcs:
            arc_lines(lines, arc, f"{table.path}: {cell.full_name}")
            arc_index(indices, arc, cell.full_name)
        if repeat:
            path = committed_path(reference_root, corner_name, library, cell.name)
            points = committed_unseen(reference_root, corner_name, library, cell.name)
            missing = [benches.arc_key(arc) for arc in cell.arcs if benches.arc_key(arc) not in points]
            if missing:
                raise GridError(f"{path}: no unseen points of {', '.join(missing)} to repeat")


def verdict(path, corner_name):
    """The unseen-point line of a written model file, and the worst point of every arc past the gate."""
    from .models import describe_miss

    model = read_model(path)
    try:
        gates = {record["key"]: record["gate"] for record in model["arcs"]}
        worst = max(float(gate["worst"]["ratio"]) for gate in gates.values())
        misses = [describe_miss(key, gate["worst"]) for key, gate in gates.items() if gate["passes"] is not True]
    except (KeyError, TypeError, ValueError) as error:
        raise GridError(f"{path}: no gate for every arc ({error!r})") from None
    line = (f"unseen points {model.get('cell')} {corner_name}: {len(gates) - len(misses)} of {len(gates)} arcs "
            f"within {nldm.GATE_PCT:g} % or {nldm.GATE_PS:g} ps, worst {worst:.3f} of the bound")
    return line, misses


def _worker(build, library_name, corner_name, cell_name, reference_root, invocation, commit, progress=None,
            repeat=False):
    from .characterise import cell_deck_of
    from .deck import kit_source
    from .simulator import NgSpice

    library = kits.library(library_name)
    folder = reference.cell_folder(build, corner_name, library.name, cell_name)

    def measure_and_write():
        from .published import read_table

        corner = kits.corner(corner_name)
        cell = catalogue.load(library, corner_name, cell_name)
        table_path = reference_table(reference_root, corner_name, library.name)
        lines = reference_lines(read_table(table_path), cell.full_name)
        thresholds = measure.Thresholds.from_header(kits.read_header(library, corner_name))
        started = time.perf_counter()
        spice = NgSpice(label=cell.full_name)
        source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
        deck = cell_deck_of(spice, cell, corner, source)
        loaded = time.perf_counter()
        if progress is not None:
            progress("load", loaded - started)
        repeated = committed_unseen(reference_root, corner_name, library.name, cell.name) if repeat else None
        arcs, counts = characterise_grid(deck, cell, thresholds, lines, repeat=repeated)
        seconds = time.perf_counter() - loaded
        if progress is not None:
            progress("grid", seconds)
        model = {
            "generated_by": f"`{invocation}` at commit {commit}; do not edit",
            "library": library.name,
            "cell": cell.full_name,
            "corner": corner_name,
            "reference": str(REFERENCE_FOLDER / table_path.name),
            "step_ps": grid_bench.GRID_STEP / PS,
            "repeats_committed_points": repeat,
            "cost": {"load_seconds": round(loaded - started, 1), "grid_seconds": round(seconds, 1), **counts},
            "arcs": arcs,
        }
        write_model(folder / MODEL, model)

    error = workers.work(folder, (MODEL,), measure_and_write)
    return error


def run_grid(build, corner_name, pairs, jobs, reference_root, invocation, since=None, repeat=False):
    # workers run in their own folders, so every path they get is absolute
    build = Path(build).resolve()
    reference_root = Path(reference_root).resolve()
    since = time.time() if since is None else since
    commit = reference.commit()
    tasks = []
    for library, cell in pairs:
        command = workers.accord_command("grid-worker", "--build", str(build), "--corner", corner_name,
                                         "--library", library, "--cell", cell, "--reference", str(reference_root),
                                         "--run-command", invocation, "--commit", commit, "--since", repr(since),
                                         *(["--repeat"] if repeat else []))
        tasks.append(workers.Job(name=f"grid {library} {cell} {corner_name}", command=command,
                                 folder=reference.cell_folder(build, corner_name, library, cell), outputs=(MODEL,)))
    workers.run(tasks, jobs, since)
    return [(library, cell, job) for (library, cell), job in zip(pairs, tasks)]
