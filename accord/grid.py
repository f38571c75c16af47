import json
import math
import re
import time
from dataclasses import dataclass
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


# effort lines from a build's own reference data

TEXT_COLUMNS = ("library", "cell", "corner", "pin", "when", "sense", "edge")


@dataclass(frozen=True)
class Rows:
    """Reference rows read as a committed table holds them, each with its texts and numbers."""

    path: Path
    rows: list


def written_rows(path, rows):
    """Rows of reference_rows at the digits that reference.csv holds, so that lines from either agree exactly."""
    from .published import Row

    found = []
    for number, row in enumerate(rows, 2):
        texts = {column: str(reference.format_value(value)) for column, value in row.items()}
        numbers = {column: float(texts[column]) for column, value in row.items() if reference.is_number(value)}
        found.append(Row(number, texts, numbers))
    return Rows(Path(path), found)


def build_rows(path):
    """The rows of a build's reference.csv; a field that should be a number and is not fails with its line."""
    from .published import Row

    _, stored = reference.read_reference(path)
    found = []
    for line, texts in stored:
        numbers = {}
        for column, text in texts.items():
            if column in TEXT_COLUMNS:
                continue
            if not reference.NUMBER.fullmatch(text) or not math.isfinite(float(text)):
                raise GridError(f"{path}:{line}: {column} of {reference.describe(texts)} is {text!r}, not a number")
            numbers[column] = float(text)
        found.append(Row(line, texts, numbers))
    return Rows(Path(path), found)


def own_reference(corner, library):
    """The reference data of a model made on its build's own rows, as its model file names it."""
    return f"{corner}/{library}/{reference.REFERENCE}"


def lines_table(build, reference_root, corner, library):
    """The rows that give a grid its lines: the build's own, or a checkout's committed table."""
    from .published import read_table

    if reference_root is None:
        return build_rows(reference.reference_path(build, corner, library))
    return read_table(reference_table(reference_root, corner, library))


# the grid stage of one cell

def _estimate(delay, slew):
    return abs(delay) + slew


def _points(arc, slews, loads, estimates, timing):
    return [grid_bench.GridPoint(arc, edge, slew, load, estimates(edge, slew, load), timing.estimate(edge, slew, load))
            for edge in EDGES for slew in slews for load in loads]


def training_points(cell, lines, indices, shipped):
    """Every training point-edge of every arc of a cell, and per arc its index, lines, shipped timing and place."""
    plans, training = [], []
    for arc in cell.arcs:
        index = arc_index(indices, arc, cell.full_name)
        arc_line = arc_lines(lines, arc, cell.full_name)
        timing = shipped[(index.related_pin, index.when, index.sense)]

        def estimates(edge, slew, load, arc_line=arc_line):
            return _estimate(arc_line[edge]["delay"](load), arc_line[edge]["slew"](load))

        points = _points(arc, index.slews, index.loads, estimates, timing)
        plans.append((arc, index, arc_line, timing, len(training), len(points)))
        training += points
    return plans, training


def _by_edge(points, results):
    values = {(edge, quantity): [] for edge in EDGES for quantity in QUANTITIES}
    for point, result in zip(points, results):
        for quantity in QUANTITIES:
            values[(point.edge, quantity)].append(result[quantity])
    return values


def characterise_grid(deck, cell, thresholds, lines, step=None, repeat=None):
    """Training grid, fitted surfaces, refined grid and unseen points of every arc of a cell.

    Each point runs at the largest step that its shipped timing gives, or at step where one is given.
    repeat maps an arc key to the unseen points of a committed run, which are then simulated in place of
    the chosen ones, so that a fresh run repeats the committed values point for point.
    """
    indices = kits.read_timing_indices(cell.library, cell.corner.name, cell.name)
    shipped = grid_bench.shipped_timing(cell.library, cell.corner.name, cell.name)
    arcs = []

    # training points of every arc in one batch
    plans, training = training_points(cell, lines, indices, shipped)
    results, cost = grid_bench.grid(deck, training, thresholds, step=step, label=cell.full_name)
    costs = [cost]
    reruns = sum(result["runs"] > 1 for result in results)

    # surfaces, refinement and unseen points per arc
    unseen_plans, unseen = [], []
    for arc, index, arc_line, timing, first, size in plans:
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

        points = [grid_bench.GridPoint(arc, edge, slew, load, estimates(edge, slew, load),
                                       timing.estimate(edge, slew, load))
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


def repeated_points(root, corner_name, library, cell):
    """The committed unseen points of every arc of a cell, which a repeating run simulates."""
    path = committed_path(root, corner_name, library, cell.name)
    points = committed_unseen(root, corner_name, library, cell.name)
    missing = [benches.arc_key(arc) for arc in cell.arcs if benches.arc_key(arc) not in points]
    if missing:
        raise GridError(f"{path}: no unseen points of {', '.join(missing)} to repeat")
    return points


def check_inputs(build, reference_root, corner_name, pairs, repeat=None):
    """Read every input of a grid run, so that a missing or garbled one stops it before any worker starts.

    The lines come from the build's own reference data, or with reference_root from that checkout's committed table.
    """
    tables = {}
    for library, cell_name in pairs:
        if library not in tables:
            tables[library] = lines_table(build, reference_root, corner_name, library)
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
        if repeat is not None:
            repeated_points(repeat, corner_name, library, cell)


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


@dataclass(frozen=True)
class Stamp:
    """The run that a model file names, and the checkout whose committed unseen points it repeats, if any."""

    invocation: str
    commit: str
    repeat: "Path | None" = None


def cell_model(deck, cell, thresholds, lines, stamp, reference_name, load_seconds, progress=None):
    """Grid, fitted model and unseen points of one cell on a loaded deck, as its model file holds them."""
    repeated = None
    if stamp.repeat is not None:
        repeated = repeated_points(stamp.repeat, cell.corner.name, cell.library.name, cell)
    started = time.perf_counter()
    arcs, counts = characterise_grid(deck, cell, thresholds, lines, repeat=repeated)
    seconds = time.perf_counter() - started
    if progress is not None:
        progress("grid", seconds)
    return {
        "generated_by": f"`{stamp.invocation}` at commit {stamp.commit}; do not edit",
        "library": cell.library.name,
        "cell": cell.full_name,
        "corner": cell.corner.name,
        "reference": reference_name,
        "step": {"method": grid_bench.GRID_METHOD, "reltol": grid_bench.GRID_RELTOL,
                 "ladder_base_ps": grid_bench.LADDER_BASE / PS, "steps_per_run": grid_bench.RUN_STEPS},
        "repeats_committed_points": repeated is not None,
        "cost": {"load_seconds": round(load_seconds, 1), "grid_seconds": round(seconds, 1),
                 "model_loads": deck.spice.model_loads, **counts},
        "arcs": arcs,
    }


def _worker(build, library_name, corner_name, cell_name, reference_root, stamp, progress=None):
    from .characterise import cell_deck_of
    from .deck import kit_source
    from .simulator import NgSpice

    library = kits.library(library_name)
    folder = reference.cell_folder(build, corner_name, library.name, cell_name)

    def measure_and_write():
        corner = kits.corner(corner_name)
        cell = catalogue.load(library, corner_name, cell_name)
        table = lines_table(build, reference_root, corner_name, library.name)
        lines = reference_lines(table, cell.full_name)
        thresholds = measure.Thresholds.from_header(kits.read_header(library, corner_name))
        started = time.perf_counter()
        spice = NgSpice(label=cell.full_name)
        source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
        deck = cell_deck_of(spice, cell, corner, source)
        loaded = time.perf_counter() - started
        if progress is not None:
            progress("load", loaded)
        if reference_root is None:
            name = own_reference(corner_name, library.name)
        else:
            name = str(REFERENCE_FOLDER / table.path.name)
        write_model(folder / MODEL, cell_model(deck, cell, thresholds, lines, stamp, name, loaded, progress))

    return workers.work(folder, (MODEL,), measure_and_write)


def run_grid(build, corner_name, pairs, jobs, reference_root, invocation, since=None, repeat=None):
    """One grid worker per cell; lines from the build's own reference data unless reference_root names a checkout,
    and with repeat the unseen points of that checkout's committed models."""
    # workers run in their own folders, so every path they get is absolute
    build = Path(build).resolve()
    since = time.time() if since is None else since
    commit = reference.commit()
    tasks = []
    for library, cell in pairs:
        command = workers.accord_command("grid-worker", "--build", str(build), "--corner", corner_name,
                                         "--library", library, "--cell", cell, "--run-command", invocation,
                                         "--commit", commit, "--since", repr(since))
        if reference_root is not None:
            command += ["--reference", str(Path(reference_root).resolve())]
        if repeat is not None:
            command += ["--repeat", str(Path(repeat).resolve())]
        tasks.append(workers.Job(name=f"grid {library} {cell} {corner_name}", command=command,
                                 folder=reference.cell_folder(build, corner_name, library, cell), outputs=(MODEL,)))
    workers.run(tasks, jobs, since)
    return [(library, cell, job) for (library, cell), job in zip(pairs, tasks)]
