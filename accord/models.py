import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import bisplev

from . import catalogue, kits, nldm, published, reference
from .benches import arc_key
from .errors import AccordError
from .grid import (EDGES, FF, FOLDER, MODEL, PS, QUANTITIES, GridError, arc_index, committed_path, read_model,
                   reference_lines, reference_table, tables)

# the files whose change alters a grid value, so committed models must come from their committed state
GRID_FILES = (*published.MEASUREMENT_FILES, "accord/grid_bench.py")
GENERATED = re.compile(r"^`(?P<command>accord (?:grid|run)\b[^`]*)` at commit (?P<commit>[0-9a-f]{7,40})"
                       r"(?P<uncommitted> with uncommitted changes)?; do not edit$")
# a fresh run must repeat a committed value as closely as halving the step moves it
REPEAT = {"delay": (0.1, 0.05), "slew": (0.5, 0.1)}
# stored floats are written in full, so a recomputed value must match to rounding
EXACT = 1e-9


def liberty_key(library, cell):
    return f"accord:liberty:{library}/{cell.split('__', 1)[-1]}"


def timed_key(library, cell):
    """The pending row of a cell whose timed path missed, which leaves it out of the written library."""
    return f"accord:timed:{library}/{cell.split('__', 1)[-1]}"


def _close(first, second, tolerance=EXACT):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    return first.shape == second.shape and bool(np.all(np.abs(first - second) <= tolerance * np.abs(second)))


def _points(record, what):
    try:
        points = [(float(slew), float(load)) for slew, load in record]
    except (TypeError, ValueError):
        raise GridError(f"{what} is not a list of (slew, load) pairs") from None
    if not all(math.isfinite(value) and value > 0 for point in points for value in point):
        raise GridError(f"{what} holds a point that is not positive and finite")
    return points


def _directs(record, count, what):
    directs = {}
    for edge in EDGES:
        for quantity in QUANTITIES:
            try:
                values = [float(value) for value in record[edge][quantity]]
            except (KeyError, TypeError, ValueError):
                raise GridError(f"{what} has no {edge} {quantity} values that are numbers") from None
            if len(values) != count or not all(math.isfinite(value) for value in values):
                raise GridError(f"{what} has {len(values)} {edge} {quantity} values for {count} points, or one "
                                "that is not finite")
            directs[(edge, quantity)] = values
    return directs


class ModelEdited(GridError):
    """Stored figures that a model file does not give again from its own values, each named by its place."""

    def __init__(self, problems, summary=()):
        self.problems = list(problems)
        self.summary = list(summary)
        more = len(self.problems) - 1
        super().__init__(self.problems[0] + (f", and {more} more problems" if more else ""))


def _place(slew, load):
    return f"{slew / PS:.4g} ps and {load / FF:.4g} fF"


def _surface(record, what):
    """A stored surface refitted from its training values, and every training point that its stored spline misses.

    A record that cannot be refitted, or whose spline has another shape than the refit's, raises GridError.
    """
    try:
        return nldm.Surface.from_record(record), []
    except nldm.NldmError as error:
        failure = f"{what}: {error}"
    except (TypeError, ValueError) as error:
        raise GridError(f"{what}: {error}") from None

    # a record that passes once its spline is replaced by the refit's holds an edited value
    try:
        line = record["line"]
        refit = nldm.Surface(nldm.Line(float(line["intercept"]), float(line["slope"]), float(line["c_in"])),
                             record["slews"], record["loads"], record["values"])
        nldm.Surface.from_record({**record, "knots": [list(knots) for knots in refit.knots],
                                  "coefficients": list(refit.coefficients)})
        knots = [np.asarray(stored, dtype=float) for stored in record["knots"]]
        coefficients = np.asarray(record["coefficients"], dtype=float)
    except (KeyError, TypeError, ValueError, nldm.NldmError):
        raise GridError(failure) from None
    shapes = [np.shape(knots) for knots in refit.knots]
    if [stored.shape for stored in knots] != shapes or coefficients.shape != np.shape(refit.coefficients):
        raise GridError(failure)

    stored = bisplev(*nldm._axes(refit.slews, refit.loads), (*knots, coefficients, 3, 3))
    stored = np.reshape(stored, refit.values.shape) + refit.line(refit.loads)[np.newaxis, :]
    scale = np.max(np.abs(refit.values))
    places = [f"{what} at {_place(refit.slews[i], refit.loads[j])}: stored {refit.values[i, j] / PS:.4f} ps, its "
              f"stored spline gives {stored[i, j] / PS:.4f} ps"
              for i, j in np.argwhere(~(np.abs(stored - refit.values) <= EXACT * scale))]
    return refit, places or [f"{what}: the stored knots and coefficients are not the spline through the stored "
                             "values"]


def _axis(name, stored, expected, scale, unit, what, source):
    """A problem where a stored axis differs from the one that its source gives, or None."""
    if len(stored) != len(expected):
        return f"{what}: {len(stored)} {name}s, {source} gives {len(expected)}"
    for number, (value, wanted) in enumerate(zip(stored, expected), 1):
        if not _close([value], [wanted]):
            return f"{what}: {name} {number} is {value / scale:.6g} {unit}, {source} gives {wanted / scale:.6g} {unit}"
    return None


def _numbers(values, what):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise GridError(f"{what} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in numbers):
        raise GridError(f"{what} holds a value that is not finite")
    return numbers


def _gate_edits(stored, results, worst, what):
    """Places where the unseen values differ from the stored gate; a gate that cannot be read raises GridError."""
    try:
        stored_worst = stored["worst"]
        place = (stored_worst["edge"], stored_worst["quantity"])
        at = [float(stored_worst["slew"]), float(stored_worst["load"])]
        figures = {name: float(stored_worst[name]) for name in ("direct", "table", "ratio")}
        passes = stored["passes"]
    except (KeyError, TypeError, ValueError) as error:
        raise GridError(f"{what}: the stored gate is incomplete ({error!r})") from None
    if not isinstance(passes, bool):
        raise GridError(f"{what}: the stored gate's passes is {passes!r}, not true or false")

    # the stored worst bounds every other point, so a point past it or a worst that moved was edited
    problems = []
    per_point = len(EDGES) * len(QUANTITIES)
    for number, result in enumerate(results):
        where = (f"{what} {result['edge']} {result['quantity']} at unseen point {number // per_point + 1} "
                 f"({_place(result['slew'], result['load'])})")
        if (result["edge"], result["quantity"]) == place and _close([result["slew"], result["load"]], at):
            problems += [f"{where}: {name} {result[name] / PS:.4f} ps, the stored gate holds {figures[name] / PS:.4f} "
                         "ps" for name in ("direct", "table") if not _close([result[name]], [figures[name]])]
        elif result["ratio"] > figures["ratio"] and not _close([result["ratio"]], [figures["ratio"]]):
            problems.append(f"{where}: direct {result['direct'] / PS:.4f} ps against {result['table'] / PS:.4f} ps "
                            f"in the table is {result['ratio']:.3f} of the bound, past the stored worst "
                            f"{figures['ratio']:.3f}")
    if not problems and (passes is not nldm.passes(worst) or not _close([worst["ratio"]], [figures["ratio"]])):
        problems.append(f"{what}: the stored gate gives {figures['ratio']:.4f} of the bound and passes {passes}, its "
                        f"unseen points {worst['ratio']:.4f} and passes {nldm.passes(worst)}")
    return problems


def recompute_arc(record, lines, index, cell_name, label):
    """Every stored figure of one arc recomputed from its stored values.

    A record that cannot be read raises GridError, and stored figures that the recomputation does not repeat raise
    ModelEdited, which names each place.
    """
    what = f"{label}: {record.get('key')}"
    surfaces, edited = {}, []
    for edge in EDGES:
        for quantity in QUANTITIES:
            try:
                stored = record["surfaces"][edge][quantity]
            except (KeyError, TypeError) as error:
                raise GridError(f"{what}: no {edge} {quantity} surface ({error})") from None
            surface, places = _surface(stored, f"{what} training {edge} {quantity}")
            edited += places
            line = lines[edge][quantity]
            if not (_close([surface.line.intercept, surface.line.slope, surface.line.c_in],
                           [line.intercept, line.slope, line.c_in])):
                edited.append(f"{what} {edge} {quantity} line: {surface.line.intercept / PS:.6g} ps + "
                              f"{surface.line.slope / PS:.6g} ps per {surface.line.c_in / FF:.6g} fF, the committed "
                              f"reference data gives {line.intercept / PS:.6g} ps + {line.slope / PS:.6g} ps per "
                              f"{line.c_in / FF:.6g} fF")
            training, shipped = f"{what} training {edge} {quantity}", "the shipped index"
            axes = (_axis("slew", surface.slews, index.slews, PS, "ps", training, shipped),
                    _axis("load", surface.loads, index.loads, FF, "fF", training, shipped))
            edited += [problem for problem in axes if problem is not None]
            surfaces[(edge, quantity)] = surface
    if edited:
        raise ModelEdited(edited)
    ordered = [surfaces[(edge, quantity)] for edge in EDGES for quantity in QUANTITIES]

    try:
        slews, loads = nldm.refine(ordered)
        stored = record["refined"]
        for name, axis, scale, unit in (("slew", slews, PS, "ps"), ("load", loads, FF, "fF")):
            problem = _axis(name, _numbers(stored[f"{name}s"], f"{what} refined {name}s"), axis, scale, unit,
                            f"{what} refined grid", "the model")
            if problem is not None:
                edited.append(problem)
        points = _points(record["unseen"]["points"], f"{what} unseen points")
        library, _, short = cell_name.partition("__")
        chosen = nldm.unseen_points(ordered, slews, loads, index.slews, index.loads,
                                    f"{library}/{short}/{record['key']}")
        if len(points) != len(chosen):
            edited.append(f"{what}: {len(points)} unseen points, the model and the seed give {len(chosen)}")
        else:
            edited += [f"{what} unseen point {number} is at {_place(*point)}, the model and the seed give "
                       f"{_place(*wanted)}" for number, (point, wanted) in enumerate(zip(points, chosen), 1)
                       if not _close(point, wanted)]
        if edited:
            raise ModelEdited(edited)
        directs = _directs(record["unseen"]["direct"], len(points), f"{what} unseen points")
        results, worst = nldm.gate(points, directs, tables(surfaces, slews, loads))
    except (KeyError, TypeError) as error:
        raise GridError(f"{what}: incomplete record ({error})") from None
    except nldm.NldmError as error:
        raise GridError(f"{what}: {error}") from None
    edited = _gate_edits(record.get("gate"), results, worst, what)
    if edited:
        raise ModelEdited(edited)
    return {"results": results, "worst": worst, "passes": nldm.passes(worst), "refined": (len(slews), len(loads)),
            "surfaces": surfaces}


def check_model(path, library, corner, cell_name, lines, fresh=False):
    """One model file read and recomputed, with the recomputed gate of every arc.

    A file that cannot be read, or that is of another library, cell or corner, raises GridError, and edited values
    raise ModelEdited with the place of each. Only a fresh model of a build may come from a checkout with
    uncommitted changes.
    """
    model = read_model(path)
    cell = catalogue.load(library, corner, cell_name)
    label = f"{path}"
    for field, expected in (("library", library), ("cell", cell.full_name), ("corner", corner)):
        if model.get(field) != expected:
            raise GridError(f"{label}: {field} reads {model.get(field)!r}, not {expected}")
    generated = GENERATED.match(str(model.get("generated_by", "")))
    if not generated:
        raise GridError(f"{label}: does not name the command and commit that wrote it")
    if generated.group("uncommitted") and not fresh:
        raise GridError(f"{label}: made from a checkout with uncommitted changes at {generated.group('commit')}, so "
                        "no commit holds the code that made it")
    records = model.get("arcs")
    if not isinstance(records, list) or not records:
        raise GridError(f"{label}: holds no arcs")
    by_key = {}
    for record in records:
        if not isinstance(record, dict) or "key" not in record:
            raise GridError(f"{label}: an arc without a key")
        if record["key"] in by_key:
            raise GridError(f"{label}: arc {record['key']} appears twice")
        by_key[record["key"]] = record
    expected = [arc_key(arc) for arc in cell.arcs]
    if sorted(by_key) != sorted(expected):
        raise GridError(f"{label}: arcs {sorted(by_key)}, the cell has {sorted(expected)}")

    indices = kits.read_timing_indices(library, corner, cell_name)
    checked, edited = {}, []
    for arc in cell.arcs:
        record = by_key[arc_key(arc)]
        arc_lines = {edge: lines.get((arc.pin, arc.when_string, edge)) for edge in EDGES}
        if any(value is None for value in arc_lines.values()):
            raise GridError(f"{label}: {arc_key(arc)} has no rows in the committed reference data")
        try:
            checked[arc_key(arc)] = recompute_arc(record, arc_lines, arc_index(indices, arc, cell.full_name),
                                                  cell.full_name, label)
        except ModelEdited as error:
            edited += error.problems
    if edited:
        raise ModelEdited(edited)
    return model, checked


def describe_miss(key, worst):
    pct = "" if worst["pct"] is None else f" ({worst['pct']:+.2f} %)"
    return (f"{key} {worst['edge']} {worst['quantity']} at {worst['slew'] / PS:.4g} ps and "
            f"{worst['load'] / 1e-15:.4g} fF: table {worst['table'] / PS:.3f} ps, direct {worst['direct'] / PS:.3f} ps"
            f"{pct}, {worst['ratio']:.3f} of the bound")


def committed_cells(root, corner, library):
    """Cells of the committed reference data, which must each have a committed model."""
    table = published.read_table(reference_table(root, corner, library))
    return table, list(dict.fromkeys(row.texts["cell"] for row in table.rows))


def run_commit(model):
    return GENERATED.match(model["generated_by"]).group("commit")


def _read_checked(path, library, corner, cell_name, lines, changed):
    """A model file recomputed, with the measurement files changed since its run; an edited file gives no model and
    the places of its edits."""
    try:
        model, checked = check_model(path, library, corner, cell_name, lines)
    except ModelEdited as error:
        return None, None, error.problems
    try:
        older = changed(run_commit(model))
    except AccordError as error:
        raise GridError(f"{path}: {error}") from None
    return model, checked, [f"{path}: the run at {run_commit(model)} measured with an older {name}" for name in older]


def check(root, corner, libraries, build=None, cells=None, changed=None):
    """Problems of every committed model at a corner, their gates, the listing rule and a fresh build.

    A model file that is missing, garbled or of another cell, a cell named that no committed table holds, and a run
    commit that git cannot compare raise GridError. Edited values raise ModelEdited, which carries every problem and
    the summary of the other files.
    """
    root = Path(root)
    changed = changed or (lambda commit: published.stale(commit, root, GRID_FILES))
    kits.pdk_root()
    pending = published.pending_keys(root / published.PENDING)
    tables = {library: committed_cells(root, corner, library) for library in kits.library_names(libraries)}
    if cells is not None:
        known = {name.split("__", 1)[-1] for _, names in tables.values() for name in names}
        for cell in cells:
            if cell not in known:
                raise GridError(f"unknown cell {cell}: no committed model can be compared with the build, because "
                                f"{' and '.join(str(table.path) for table, _ in tables.values())} hold no row of it")
    problems, summary, edited = [], [], []
    for library, (table, names) in tables.items():
        for full_name in names:
            cell_name = full_name.split("__", 1)[-1]
            path = committed_path(root, corner, library, cell_name)
            if not path.is_file():
                raise GridError(f"{path}: no model file for the committed {full_name}")
            model, checked, found = _read_checked(path, library, corner, cell_name, reference_lines(table, full_name),
                                                  changed)
            if model is None:
                edited += found
                continue
            problems += found
            misses = {key: found["worst"] for key, found in checked.items() if not found["passes"]}
            listed = liberty_key(library, full_name) in pending
            if misses and not listed:
                problems += [f"{path}: {describe_miss(key, worst)}, and {full_name} is not listed as "
                             f"{liberty_key(library, full_name)} in signoff/pending" for key, worst in misses.items()]
            if listed and not misses:
                problems.append(f"{path}: every arc of {full_name} is within the unseen-point bound, but "
                                f"{liberty_key(library, full_name)} stands in signoff/pending")
            summary.append((library, full_name, model, checked))
            # a build's model of any committed cell is compared, and the cells named must be there
            if build is not None:
                fresh = reference.cell_folder(build, corner, library, cell_name) / MODEL
                if fresh.is_file():
                    problems += compare_fresh(read_model(fresh), model, f"{fresh}")
                elif cells is not None and cell_name in cells:
                    raise GridError(f"{fresh}: no fresh model for {full_name}")
        for extra in sorted((root / FOLDER / library / corner).glob("*.json")):
            if f"{library}__{extra.stem}" not in names:
                problems.append(f"{extra}: {extra.stem} has no rows in {table.path}")
    if edited:
        raise ModelEdited(edited + problems, summary)
    return problems, summary


def check_build(build, root, corner, libraries, changed=None):
    """Every model file of a build read and recomputed as a committed one is, before any of them is published.

    Returns the files found, each as (library, cell, path), and the problems of the files, edited values among them.
    A file that cannot be read, or that is not of its folder's library, cell and corner, raises GridError.
    """
    root = Path(root)
    changed = changed or (lambda commit: published.stale(commit, root, GRID_FILES))
    found, problems = [], []
    for library in kits.library_names(libraries):
        paths = sorted(reference.library_folder(build, corner, library).glob(f"*/{MODEL}"))
        if not paths:
            continue
        table = published.read_table(reference_table(root, corner, library))
        for path in paths:
            cell = catalogue.load(library, corner, path.parent.name)
            model, _, stale = _read_checked(path, library, corner, cell.name, reference_lines(table, cell.full_name),
                                            changed)
            problems += stale
            if model is not None:
                found.append((library, cell.name, path))
    return found, problems


def _values(record, what):
    """Points, training values and unseen values of one arc record, read as check_model reads them."""
    try:
        points = _points(record["unseen"]["points"], f"{what} unseen points")
        values = {}
        for edge in EDGES:
            for quantity in QUANTITIES:
                surface = nldm.Surface.from_record(record["surfaces"][edge][quantity])
                values[("training", edge, quantity)] = np.ravel(surface.values)
        for (edge, quantity), direct in _directs(record["unseen"]["direct"], len(points), what).items():
            values[("unseen", edge, quantity)] = np.asarray(direct)
    except (KeyError, TypeError) as error:
        raise GridError(f"{what}: incomplete record ({error})") from None
    except nldm.NldmError as error:
        raise GridError(f"{what}: {error}") from None
    return points, values


def compare_fresh(fresh, committed, label):
    """Every direct value of a fresh run against the committed one, within what halving the step allows.

    A fresh file that cannot be read as a model raises GridError.
    """
    problems = []
    old = {record["key"]: record for record in committed["arcs"]}
    records = fresh.get("arcs") if isinstance(fresh, dict) else None
    if not isinstance(records, list) or not all(isinstance(record, dict) for record in records):
        raise GridError(f"{label}: holds no arcs")
    made = {record.get("key") for record in records}
    problems += [f"{label}: {key} has no fresh record" for key in old if key not in made]
    for record in records:
        key = record.get("key")
        if key not in old:
            problems.append(f"{label}: {key} has no committed record")
            continue
        points, new_values = _values(record, f"{label} {key}")
        old_points, old_values = _values(old[key], f"committed {key}")
        if not _close(points, old_points, 1e-6):
            problems.append(f"{label}: {key} chose other unseen points than the committed run")
            continue
        for (kind, edge, quantity), new in new_values.items():
            written = old_values[(kind, edge, quantity)]
            what = f"{kind} {edge} {quantity}"
            pct, ps = REPEAT[quantity]
            if new.shape != written.shape:
                problems.append(f"{label}: {key} {what} has {new.size} values, the committed run {written.size}")
                continue
            ratio = np.abs(new - written) / np.maximum(pct / 100 * np.abs(written), ps * PS)
            worst = int(np.argmax(ratio))
            if ratio[worst] > 1:
                problems.append(f"{label}: {key} {what} value {worst + 1} is {new[worst] / PS:.4f} ps, committed "
                                f"{written[worst] / PS:.4f} ps, past {pct:g} % or {ps:g} ps")
    return problems
