import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kits, models, nldm, published, reference
from .errors import AccordError
from .grid import EDGES, FOLDER, QUANTITIES, reference_lines, reference_table

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
FIELDS = HEADER.split(",")
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INDEX = re.compile(r"\d+ \d+")

# bins are [low, high), and a value below the first edge or at or above the last is counted apart
UNSEEN_EDGES = tuple(step / 10 for step in range(-15, 16))
KIT_EDGES = tuple(float(step) for step in range(-60, 65, 5))

FIGURE_SIZE = (12.0, 3.6)
DPI = 80
CAPTION = (f"unseen points: (table - direct) / max({nldm.GATE_PCT:g} % of direct, {nldm.GATE_PS:g} ps), "
           "the gate is -1 to 1.   kit tables: (own - kit) / kit in %")


class HistogramError(AccordError):
    pass


@dataclass(frozen=True)
class Histogram:
    edges: tuple
    bins: tuple
    below: int
    above: int
    # entries that have no error to count, such as a kit delay at or below zero
    left_out: int = 0

    @property
    def total(self):
        return sum(self.bins) + self.below + self.above


def count(values, edges, left_out=0):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise HistogramError("a value to count is not finite")
    edges = np.asarray(edges, dtype=float)
    slots = np.searchsorted(edges, values, side="right") - 1
    inside = (slots >= 0) & (slots < edges.size - 1)
    bins = np.bincount(slots[inside], minlength=edges.size - 1)
    return Histogram(tuple(edges.tolist()), tuple(int(number) for number in bins), int(np.sum(slots < 0)),
                     int(np.sum(slots >= edges.size - 1)), left_out)


# unseen points of the committed models

def unseen_points(root, corner, library):
    """Every unseen point, edge and quantity of every committed model of a library, as check-models gates it."""
    folder = Path(root) / FOLDER / library / corner
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise HistogramError(f"{folder}: no committed models")
    table = published.read_table(reference_table(root, corner, library))

    points = []
    for path in paths:
        _, checked = models.check_model(path, library, corner, path.stem,
                                        reference_lines(table, f"{library}__{path.stem}"))
        for key, found in checked.items():
            for result in found["results"]:
                points.append({**result, "cell": path.stem, "arc": key,
                               "signed": math.copysign(result["ratio"], result["error"])})
    return points


# kit tables of a saved signoff run

def signoff_table(build, name, corner):
    return Path(build) / "signoff" / name / "models" / f"reference.{corner}.csv"


def _number(text, path, line, column):
    if not NUMBER.fullmatch(text):
        raise HistogramError(f"{path}:{line}: {column} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise HistogramError(f"{path}:{line}: {column} {text!r} is not finite")
    return value


def kit_rows(path):
    """Library and rows of a signoff reference table, each with its error in % of the kit's value."""
    path = Path(path)
    text = reference.read_text(path)
    if not text.strip():
        raise HistogramError(f"{path}:1: empty")
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    if lines[0] != HEADER:
        raise HistogramError(f"{path}:1: the header reads {lines[0]!r}, not {HEADER!r}")
    if len(lines) == 1:
        raise HistogramError(f"{path}:2: no rows under the header")

    library, rows, seen = None, [], set()
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(FIELDS):
            raise HistogramError(f"{path}:{number}: {len(fields)} fields, not {len(FIELDS)}")
        row = dict(zip(FIELDS, fields))
        prefix, _, cell = row["cell"].partition("__")
        try:
            [found] = kits.library_names([prefix])
        except AccordError as error:
            raise HistogramError(f"{path}:{number}: cell {row['cell']!r} ({error})") from None
        if found != prefix or not cell:
            raise HistogramError(f"{path}:{number}: cell {row['cell']!r} is not written LIBRARY__CELL")
        if library is None:
            library = found
        elif found != library:
            raise HistogramError(f"{path}:{number}: {row['cell']} is not in {library}, the library of the rows above")
        if not row["arc"] or not row["timing_type"]:
            raise HistogramError(f"{path}:{number}: no arc or timing type")
        if row["table"] not in KINDS:
            raise HistogramError(f"{path}:{number}: table {row['table']!r} is not one of {', '.join(KINDS)}")
        if not INDEX.fullmatch(row["index"]):
            raise HistogramError(f"{path}:{number}: index {row['index']!r} is not two whole numbers")
        key = tuple(fields[:5])
        if key in seen:
            raise HistogramError(f"{path}:{number}: {' '.join(key)} appears twice")
        seen.add(key)
        own = _number(row["own_ps"], path, number, "own_ps")
        kit = _number(row["kit_ps"], path, number, "kit_ps")

        # the kit's delay tables hold negative delays where a slow input meets a light load, which have no
        # error in %, so they are counted apart; a transition at or below zero is a broken table
        kind = KINDS[row["table"]]
        if kit <= 0 and kind == "transition":
            raise HistogramError(f"{path}:{number}: kit transition {kit:g} ps is not positive")
        rows.append({"cell": cell, "arc": row["arc"], "table": row["table"], "index": row["index"], "kind": kind,
                     "own_ps": own, "kit_ps": kit, "line": number,
                     "pct": 100 * (own - kit) / kit if kit > 0 else None})
    return library, rows


# histograms and summary

def histograms(unseen, rows):
    found = {}
    for quantity in QUANTITIES:
        for edge in EDGES:
            found[f"unseen {quantity} {edge}"] = count(
                [point["signed"] for point in unseen if point["quantity"] == quantity and point["edge"] == edge],
                UNSEEN_EDGES)
    for kind in ("delay", "transition"):
        chosen = [row for row in rows if row["kind"] == kind]
        found[f"kit {kind}"] = count([row["pct"] for row in chosen if row["pct"] is not None], KIT_EDGES,
                                     sum(row["pct"] is None for row in chosen))
    return found


def worst_unseen(points):
    return max(points, key=lambda point: point["ratio"])


def worst_kit(rows):
    return max((row for row in rows if row["pct"] is not None), key=lambda row: abs(row["pct"]))


def _median(values):
    values = [abs(value) for value in values if value is not None]
    return f"{np.median(values):.2f} %" if values else "-"


def summary(library, corner, unseen, rows, found):
    parts = []
    for quantity in QUANTITIES:
        chosen = [point for point in unseen if point["quantity"] == quantity]
        outside = sum(found[f"unseen {quantity} {edge}"].below + found[f"unseen {quantity} {edge}"].above
                      for edge in EDGES)
        worst = worst_unseen(chosen)
        pct = "-" if worst["pct"] is None else f"{worst['pct']:+.2f} %"
        median = _median(point["pct"] for point in chosen)
        parts.append(f"unseen {quantity} {len(chosen)} values, {outside} outside, median {median}, "
                     f"worst {worst['ratio']:.3f} of the bound ({pct}, {worst['cell']} {worst['arc']} "
                     f"{worst['edge']})")
    for kind in ("delay", "transition"):
        chosen = [row for row in rows if row["kind"] == kind]
        histogram = found[f"kit {kind}"]
        left_out = f", {histogram.left_out} at or below 0 ps left out" if histogram.left_out else ""
        shown = "-"
        if any(row["pct"] is not None for row in chosen):
            worst = worst_kit(chosen)
            shown = f"{worst['pct']:+.1f} % ({worst['cell']} {worst['table']} {worst['index']})"
        parts.append(f"kit {kind} {len(chosen)} entries, {histogram.below + histogram.above} outside{left_out}, "
                     f"median {_median(row['pct'] for row in chosen)}, worst {shown}")
    return f"{library} {corner}: " + "; ".join(parts)


# figure

def _panel(axes, series, title, label, bounds=()):
    notes = []
    for number, (name, histogram) in enumerate(series.items()):
        if number == 0:
            axes.stairs(histogram.bins, histogram.edges, label=name, fill=True, alpha=0.5)
        else:
            axes.stairs(histogram.bins, histogram.edges, label=name)
        note = f"{name}: {histogram.below} below, {histogram.above} above"
        if histogram.left_out:
            note += f", {histogram.left_out} left out"
        notes.append(note)
    for bound in bounds:
        axes.axvline(bound, color="black", linestyle="--", linewidth=0.8)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(label, fontsize=8)
    axes.set_ylabel("count", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7, loc="upper left")
    axes.text(0.98, 0.97, "\n".join(notes), transform=axes.transAxes, fontsize=6, ha="right", va="top")


def figure_of(library, corner, found):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    delay, slew, kit = figure.subplots(1, 3)
    _panel(delay, {edge: found[f"unseen delay {edge}"] for edge in EDGES}, "unseen points, delay",
           "signed error / bound", (-1, 1))
    _panel(slew, {edge: found[f"unseen slew {edge}"] for edge in EDGES}, "unseen points, slew",
           "signed error / bound", (-1, 1))
    _panel(kit, {kind: found[f"kit {kind}"] for kind in ("delay", "transition")}, "Liberty against the kit tables",
           "error (%)")
    figure.suptitle(f"{library} {corner}", fontsize=10)
    figure.text(0.5, 0.01, CAPTION, ha="center", va="bottom", fontsize=7)
    figure.subplots_adjust(left=0.05, right=0.99, top=0.85, bottom=0.2, wspace=0.25)
    return figure


def save(figure, path, metadata):
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        try:
            figure.savefig(temporary, format="png", metadata=metadata)
            os.replace(temporary, path)
        finally:
            temporary.unlink(missing_ok=True)
    except OSError as error:
        raise HistogramError(f"{path}: cannot be written ({error.strerror or error})") from None


def draw(root, corner, paths, output, command, commit):
    """One PNG per library from its committed models and its signoff reference table; the counts of each."""
    tables = {}
    for path in paths:
        library, rows = kit_rows(path)
        if library in tables:
            raise HistogramError(f"{path}: {library} is also in {tables[library][0]}")
        tables[library] = (Path(path), rows)

    # every input is read before any figure is written
    found = {}
    for library, (path, rows) in tables.items():
        unseen = unseen_points(root, corner, library)
        found[library] = (path, unseen, rows, histograms(unseen, rows))

    folder = reference.make_folder(output)
    counts = {}
    for library, (path, unseen, rows, histogram) in found.items():
        target = folder / f"{library}.{corner}.png"
        metadata = {"Title": f"{library} {corner} unseen-point and kit-table errors",
                    "Description": f"written by `{command}` at commit {commit}; do not edit",
                    "Source": f"{Path(root) / FOLDER / library / corner}, {path}"}
        save(figure_of(library, corner, histogram), target, metadata)
        print(f"wrote {target}")
        print(summary(library, corner, unseen, rows, histogram))
        counts[library] = histogram
    return counts
