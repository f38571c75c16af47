import math
import re
from pathlib import Path

import numpy as np

from . import catalogue, kits, nldm, published, reference
from .benches import arc_key
from .errors import AccordError
from .grid import (EDGES, FOLDER, MODEL, PS, QUANTITIES, GridError, arc_index, committed_path, read_model,
                   reference_lines, reference_table, tables)

# the files whose change alters a grid value, so committed models must come from their committed state
GRID_FILES = (*published.MEASUREMENT_FILES, "accord/grid_bench.py")
GENERATED = re.compile(r"^`(?P<command>accord grid[^`]*)` at commit (?P<commit>[0-9a-f]{7,40}); do not edit$")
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


def recompute_arc(record, lines, index, label):
    """Every stored figure of one arc recomputed from its stored direct values; a mismatch fails."""
    what = f"{label} {record.get('key')}"
    surfaces = {}
    for edge in EDGES:
        for quantity in QUANTITIES:
            try:
                surface = nldm.Surface.from_record(record["surfaces"][edge][quantity])
            except (KeyError, TypeError) as error:
                raise GridError(f"{what}: no {edge} {quantity} surface ({error})") from None
            except nldm.NldmError as error:
                raise GridError(f"{what}: {edge} {quantity} surface: {error}") from None
            line = lines[edge][quantity]
            if not (_close([surface.line.intercept, surface.line.slope, surface.line.c_in],
                           [line.intercept, line.slope, line.c_in])):
                raise GridError(f"{what}: the {edge} {quantity} line differs from the committed reference data")
            if not (_close(surface.slews, index.slews) and _close(surface.loads, index.loads)):
                raise GridError(f"{what}: the {edge} {quantity} training grid is not the shipped index")
            surfaces[(edge, quantity)] = surface
    ordered = [surfaces[(edge, quantity)] for edge in EDGES for quantity in QUANTITIES]

    try:
        slews, loads = nldm.refine(ordered)
        stored = record["refined"]
        if not (_close(slews, stored["slews"]) and _close(loads, stored["loads"])):
            raise GridError(f"{what}: the refined grid differs from the one that the model gives")
        points = _points(record["unseen"]["points"], f"{what} unseen points")
        chosen = nldm.unseen_points(ordered, slews, loads, index.slews, index.loads,
                                    f"{label.split('__', 1)[0]}/{label.split('__', 1)[-1]}/{record['key']}")
        if not _close(points, chosen):
            raise GridError(f"{what}: the unseen points differ from the ones that the model and the seed give")
        directs = _directs(record["unseen"]["direct"], len(points), f"{what} unseen points")
        results, worst = nldm.gate(points, directs, tables(surfaces, slews, loads))
    except (KeyError, TypeError) as error:
        raise GridError(f"{what}: incomplete record ({error})") from None
    except nldm.NldmError as error:
        raise GridError(f"{what}: {error}") from None
    return {"results": results, "worst": worst, "passes": nldm.passes(worst), "refined": (len(slews), len(loads)),
            "surfaces": surfaces}


def check_model(path, library, corner, cell_name, lines):
    """Problems of one committed model file and its recomputed gate per arc."""
    model = read_model(path)
    cell = catalogue.load(library, corner, cell_name)
    label = f"{path}"
    for field, expected in (("library", library), ("cell", cell.full_name), ("corner", corner)):
        if model.get(field) != expected:
            raise GridError(f"{label}: {field} reads {model.get(field)!r}, not {expected}")
    if not GENERATED.match(str(model.get("generated_by", ""))):
        raise GridError(f"{label}: does not name the command and commit that wrote it")
    records = model.get("arcs")
    if not isinstance(records, list):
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
    checked = {}
    for arc in cell.arcs:
        record = by_key[arc_key(arc)]
        arc_lines = {edge: lines.get((arc.pin, arc.when_string, edge)) for edge in EDGES}
        if any(value is None for value in arc_lines.values()):
            raise GridError(f"{label}: {arc_key(arc)} has no rows in the committed reference data")
        found = recompute_arc(record, arc_lines, arc_index(indices, arc, cell.full_name), cell.full_name)
        stored = record.get("gate", {})
        if stored.get("passes") is not found["passes"] or not _close(
                [stored.get("worst", {}).get("ratio", math.nan)], [found["worst"]["ratio"]]):
            raise GridError(f"{label}: {arc_key(arc)} stores a gate that its own unseen points do not give")
        checked[arc_key(arc)] = found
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


def check(root, corner, libraries, build=None, cells=None, changed=None):
    """Problems of every committed model at a corner, their gates, the listing rule and a fresh build.

    A model file that is missing, garbled or out of step with its own stored figures raises GridError.
    """
    root = Path(root)
    changed = changed or (lambda commit: published.stale(commit, root, GRID_FILES))
    kits.pdk_root()
    pending = published.pending_keys(root / published.PENDING)
    problems, summary = [], []
    for library in kits.library_names(libraries):
        table, names = committed_cells(root, corner, library)
        for full_name in names:
            cell_name = full_name.split("__", 1)[-1]
            path = committed_path(root, corner, library, cell_name)
            if not path.is_file():
                raise GridError(f"{path}: no model file for the committed {full_name}")
            model, checked = check_model(path, library, corner, cell_name, reference_lines(table, full_name))
            try:
                problems += [f"{path}: the run at {run_commit(model)} measured with an older {name}"
                             for name in changed(run_commit(model))]
            except AccordError as error:
                problems.append(f"{path}: {error}")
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
    return problems, summary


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
