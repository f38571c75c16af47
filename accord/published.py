import csv
import math
import re
import subprocess
from dataclasses import dataclass
from functools import lru_cache, partial
from pathlib import Path
from typing import Callable

from . import catalogue, kits, measure, reference
from .errors import AccordError
from .measure import ELR_TOLERANCE
from .fitting import (FIT_FANOUTS, RING_STAGES, ac_coefficient, ceff_ring, delay_split, fanout3_ratio,
                      logical_effort, parasitic_capacitance, ring_current_model, ring_delay_model)

FOLDER = Path("runs/reference")
RELEASE = "release"
RELEASED = "yes"
WITHHELD = "withheld"
PENDING = Path("signoff/pending")
# the corner of the main job, at which every cell of the specification must be committed or listed alone
MAIN_CORNER = "tt_025C_1v80"
# the files whose change alters a measured figure, so committed data must come from their committed state
MEASUREMENT_FILES = ("accord/benches.py", "accord/deck.py", "accord/decks/cell.sp", "accord/measure.py",
                     "accord/characterise.py", "accord/netlists.py", "accord/simulator.py")
# a run line of a table of several runs names the cells that the run made
RUN_LINE = re.compile(r"^# run: `(?P<command>[^`]+)` at commit (?P<commit>[0-9a-f]{7,40})"
                      r"(?: for (?P<cells>\w+(?: \w+)*))?$")
EDGES = ("rise", "fall")
FANOUTS = (1, 2, 3, 4)
WINDOWS = {window.replace("-", "_"): coefficient for window, coefficient in measure.ELR_WINDOWS.items()}
PS = 1e-12
FF = 1e-15
# rows read from another arc: tau comes from the library's inverter
INVERTER = "inverter"
# rows read from another state of the same pin, keyed (STATE, when)
STATE = "state"


class PublishedError(AccordError):
    pass


# fresh-build tolerances

@dataclass(frozen=True)
class Tolerance:
    amount: float
    relative: bool
    reason: str
    unit: str = ""

    def allows(self, committed, fresh):
        limit = self.amount * abs(committed) if self.relative else self.amount
        return abs(fresh - committed) <= limit

    def __str__(self):
        return f"{100 * self.amount:g} %" if self.relative else f"{self.amount:g} {self.unit}"


# each reason names what the runs of the reference data at d5bbe04 and 50683da, whose benches differ only in the
# step load, showed for the column; two runs at 50683da agree exactly, and absolute amounts are in the column's unit
AGREEMENT = Tolerance(1e-3, True, "the two runs agree within 9.7e-6 (exactly on ELR, Idda, stage delays, Idsn and "
                                  "Idsp), and 0.1 % leaves a hundredfold margin for a host whose libm rounds otherwise")
LEVEL = Tolerance(1e-6, False, "the two runs agree exactly; the array accepts logic levels within 1 uV of the rails",
                  "V")
IDDQ = Tolerance(1e-3, False, "the two runs agree exactly; Iddq lies at the current tolerance of ngspice (abstol, "
                              "1 pA), row accord:figure:iddq-resolution", "nA")
LEAK = Tolerance(1.2, False, "the two runs agree within 12.8 pA; I_L lies at the resolution of the array's intercept, "
                             "-644 to +1155 pA over fanouts 1 to 4 on the arcs with no floating inner node", "nA")
RESIDUAL = Tolerance(0.01, False, "the two runs agree within 0.00024 points; 0.01 points is a twenty-fifth of the "
                                  "widest residual (0.255 %)", "percentage points")
PIN = Tolerance(1e-3, True, "two runs of inv_1 and nand3_1 of both libraries at tt_025C_1v80 and commit ea30fbc "
                             "agree exactly in both windows, and 0.1 % leaves the margin of the other measured "
                             "columns for a host whose libm rounds otherwise")
SETTING = Tolerance(1e-6, True, "a setting of the bench, which every run repeats exactly; the tolerance admits no "
                                "more than the written digits")


# derived columns
# each is recomputed from measured columns alone: CL0, CL1 and the step error refit T0 and T1 or redo the step from
# the ELR instead of reading those written columns, so an edit within a column's tolerance moves no other column

def _split(value, edge, source=None):
    return _fit(tuple(value(f"tpd_fo{fanout}_ps", edge, source) * PS for fanout in FIT_FANOUTS))


# the fit is asked for the same delays by several columns and their tolerances
@lru_cache(maxsize=4096)
def _fit(delays):
    return delay_split(dict(zip(FIT_FANOUTS, delays)))


def _t0(value, edge, vdd):
    return _split(value, edge).t0 / PS


def _t1(value, edge, vdd):
    return _split(value, edge).t1 / PS


def _predicted(value, edge, vdd):
    return _split(value, edge).predict(3) / PS


def _stage_error(value, edge, vdd, stage):
    measured = value(stage, edge) * PS
    return 100 * (_split(value, edge).predict(3) - measured) / measured


def _stage_ratio(value, edge, vdd, stage):
    return fanout3_ratio(_split(value, edge), value(stage, edge) * PS)


def _step_from_elr(value, edge, vdd):
    return value("step_load_pf", edge) * PS * value("elr_50_100_kohm", edge) * 1e3 / WINDOWS["50_100"] / PS


def _step_error(value, edge, vdd):
    expected = _step_from_elr(value, edge, vdd)
    return 100 * (value("step_ps", edge) - expected) / expected


def _ceff(value, edge, vdd, fanout):
    return ceff_ring(value(f"idda_fo{fanout}_ua", edge) * 1e-6, value("iddq_na", edge) * 1e-9,
                     value(f"period_fo{fanout}_ps", edge) * PS, vdd) / FF


def _parasitic(value, edge, vdd, component):
    delays = [getattr(_split(value, side), component) for side in EDGES]
    return parasitic_capacitance(delays, value("idsn_ua", edge) * 1e-6, value("idsp_ua", edge) * 1e-6, vdd) / FF


def _tau(value, edge, vdd):
    return _split(value, edge, INVERTER).t1 / PS


def _effort(value, edge, vdd, component):
    split = _split(value, edge)
    effort, parasitic = logical_effort(split.t0, split.t1, _split(value, edge, INVERTER).t1)
    return effort if component == "g" else parasitic


def _effort_mean(value, edge, vdd, component):
    return sum(_effort(value, side, vdd, component) for side in EDGES) / len(EDGES)


def _pin_greatest(value, edge, vdd, input_edge):
    """The greatest capacitance of the pin over its states for one input edge, or over both edges with None."""
    edges = EDGES if input_edge is None else (input_edge,)
    sources = [None] + [(STATE, when) for when in value.states]
    return max(value(f"pin_{side}_ff", edge, source) for side in edges for source in sources)


def _share(value, edge, vdd, fanout, current):
    share = value(current.format(fanout=fanout), edge) * 1e-9 * RING_STAGES
    return 100 * share / (value(f"ring_current_fo{fanout}_ua", edge) * 1e-6)


def _resistances(value, window):
    return tuple(value(f"elr_{window}_kohm", side) * 1e3 for side in EDGES)


def _delay_error(value, edge, vdd, fanout, window):
    delay = sum(value(f"tpd_fo{fanout}_ps", side) for side in EDGES) / 2 * PS
    modelled = ring_delay_model(value(f"c_l_array_fo{fanout}_ff", edge) * FF, *_resistances(value, window))
    return 100 * (modelled - delay) / delay


def _current_error(value, edge, vdd, fanout, window):
    swing = value("v_high_v", edge) - value("v_low_v", edge)
    current = value(f"ring_current_fo{fanout}_ua", edge) * 1e-6
    modelled = ring_current_model(swing, *_resistances(value, window), value(f"i_l_fo{fanout}_na", edge) * 1e-9)
    return 100 * (modelled - current) / current


def _k_ac(value, edge, vdd, fanout, window):
    integral = value(f"elr_{window}_kohm", edge) * 1e3 / WINDOWS[window]
    return ac_coefficient(value(f"tpd_fo{fanout}_ps", edge) * PS, value(f"c_l_array_fo{fanout}_ff", edge) * FF,
                          integral)


# the published columns

IDENTITY = "identity"
MEASURED = "measured"
DERIVED = "derived"


@dataclass(frozen=True)
class Column:
    name: str
    kind: str
    arc: bool = False
    tolerance: "Tolerance | None" = None
    recompute: "Callable | None" = None

    def expand(self):
        """The columns of a pattern, one per fanout and ELR window that its name holds."""
        fanouts = FANOUTS if "{fanout}" in self.name else (None,)
        windows = WINDOWS if "{window}" in self.name else (None,)
        for fanout in fanouts:
            for window in windows:
                bound = {key: value for key, value in (("fanout", fanout), ("window", window)) if value is not None}
                recompute = partial(self.recompute, **bound) if self.recompute and bound else self.recompute
                yield Column(self.name.format(**bound), self.kind, self.arc, self.tolerance, recompute)


def identity(name):
    return Column(name, IDENTITY)


def measured(name, tolerance, arc=False):
    return Column(name, MEASURED, arc, tolerance=tolerance)


def derived(name, recompute, arc=False):
    return Column(name, DERIVED, arc, recompute=recompute)


# arc=True marks a column that both edge rows of an arc carry with one value
TABLE = (
    identity(RELEASE),
    identity("library"),
    identity("cell"),
    identity("corner"),
    identity("pin"),
    identity("when"),
    identity("sense"),
    identity("edge"),
    measured("v_high_v", LEVEL, arc=True),
    measured("v_low_v", LEVEL, arc=True),
    measured("iddq_na", IDDQ, arc=True),
    measured("elr_{window}_kohm", AGREEMENT),
    measured("step_load_pf", SETTING, arc=True),
    measured("step_ps", AGREEMENT),
    derived("step_from_elr_ps", _step_from_elr),
    derived("step_error_pct", _step_error),
    measured("pincap_slew_ps", SETTING, arc=True),
    measured("pincap_load_ff", SETTING, arc=True),
    measured("pin_rise_ff", PIN, arc=True),
    measured("pin_fall_ff", PIN, arc=True),
    measured("pin_swing_rise_ff", PIN, arc=True),
    measured("pin_swing_fall_ff", PIN, arc=True),
    derived("rise_capacitance_ff", partial(_pin_greatest, input_edge="rise"), arc=True),
    derived("fall_capacitance_ff", partial(_pin_greatest, input_edge="fall"), arc=True),
    derived("capacitance_ff", partial(_pin_greatest, input_edge=None), arc=True),
    measured("tpd_fo{fanout}_ps", AGREEMENT),
    measured("slew_fo{fanout}_ps", AGREEMENT),
    measured("period_fo{fanout}_ps", AGREEMENT, arc=True),
    measured("idda_fo{fanout}_ua", AGREEMENT, arc=True),
    derived("ceff_fo{fanout}_ff", _ceff, arc=True),
    derived("t0_ps", _t0),
    derived("t1_ps", _t1),
    derived("fo3_predicted_ps", _predicted),
    measured("fo3_stage_ps", AGREEMENT),
    derived("fo3_error_pct", partial(_stage_error, stage="fo3_stage_ps")),
    derived("fo3_ratio", partial(_stage_ratio, stage="fo3_stage_ps")),
    measured("fo3_rest_ps", AGREEMENT),
    derived("fo3_rest_ratio", partial(_stage_ratio, stage="fo3_rest_ps")),
    derived("fo3_rest_error_pct", partial(_stage_error, stage="fo3_rest_ps")),
    measured("idsn_ua", AGREEMENT, arc=True),
    measured("idsp_ua", AGREEMENT, arc=True),
    derived("cl0_ff", partial(_parasitic, component="t0"), arc=True),
    derived("cl1_ff", partial(_parasitic, component="t1"), arc=True),
    measured("c_l_array_fo{fanout}_ff", AGREEMENT, arc=True),
    measured("i_l_fo{fanout}_na", LEAK, arc=True),
    measured("i_l_error_fo{fanout}_na", LEAK, arc=True),
    measured("array_residual_fo{fanout}_pct", RESIDUAL, arc=True),
    measured("ring_current_fo{fanout}_ua", AGREEMENT, arc=True),
    derived("leak_share_fo{fanout}_pct", partial(_share, current="i_l_fo{fanout}_na"), arc=True),
    derived("iddq_share_fo{fanout}_pct", partial(_share, current="iddq_na"), arc=True),
    derived("tpd_model_error_{window}_fo{fanout}_pct", _delay_error, arc=True),
    derived("ring_current_error_{window}_fo{fanout}_pct", _current_error, arc=True),
    derived("k_ac_{window}_fo{fanout}", _k_ac),
    derived("tau_ps", _tau),
    derived("g", partial(_effort, component="g")),
    derived("p", partial(_effort, component="p")),
    derived("g_mean", partial(_effort_mean, component="g"), arc=True),
    derived("p_mean", partial(_effort_mean, component="p"), arc=True),
)

COLUMNS = {column.name: column for pattern in TABLE for column in pattern.expand()}


def half_unit(text):
    """Half a unit in the last of the written digits of a number, which is how far its rounding can move it."""
    value = abs(float(text))
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(value)) - (reference.DIGITS - 1))


# writing

def check_columns(rows):
    """Refuse rows whose columns are not exactly those of the published table."""
    found = reference.columns(rows)
    unknown = [column for column in found if column not in COLUMNS]
    if unknown:
        raise PublishedError(f"column {', '.join(unknown)} is not in the published table, so it is neither "
                             "recomputed nor compared and cannot be published")
    missing = [column for column in COLUMNS if column not in found]
    if missing:
        raise PublishedError(f"the rows lack column {', '.join(missing)} of the published table")


def published_path(root, corner, library):
    return Path(root) / FOLDER / f"{library}.{corner}.csv"


def short_name(cell):
    return cell.split("__", 1)[-1]


def _cells(rows):
    return list(dict.fromkeys(row["cell"] for row in rows))


def _passes(cell_rows):
    return all(row["fo3_ratio"] <= 1 for row in cell_rows)


def run_line(command, commit, cells=()):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise PublishedError(f"the run `{command}` was made at {commit!r}, not at a commit, so its data cannot be "
                             "published")
    line = f"# run: `{command}` at commit {commit}"
    return f"{line} for {' '.join(cells)}" if cells else line


def publish_text(rows, runs, command, kept=(), header=None):
    """The committed table: the build's rows, those of a cell with any arc past the gate marked withheld, and the
    rows in kept as they are.

    Each run is a command and commit, with the cells it made as a third item where the table names them. With
    header, the rows are ordered by cell and their columns as the header gives them.
    """
    if not rows:
        raise PublishedError("no reference rows to publish")
    lines = [f"# generated by `{command}`; do not edit"] + [run_line(*run) for run in runs]
    marked = []
    for cell in _cells(rows):
        cell_rows = [row for row in rows if row["cell"] == cell]
        state = RELEASED if _passes(cell_rows) else WITHHELD
        marked += [{RELEASE: state, **row} for row in cell_rows]
    marked += kept
    if not any(short_name(row["cell"]) == reference.INVERTER for row in marked):
        raise PublishedError(f"the rows hold no {reference.INVERTER}, whose T1 is the tau of g and p, so they "
                             "cannot be published")
    check_columns(marked)
    if header:
        marked = [{column: row[column] for column in header} for row in sorted(marked, key=lambda row: row["cell"])]
    return "\n".join(lines) + "\n" + reference.reference_text(marked)


# tau, g and p read the library's inverter, so they are what a merged table must recompute
EFFORT_COLUMNS = ("tau_ps", "g", "p", "g_mean", "p_mean")


def _written(texts, line=0):
    """A row as a table holds it, from the text of each column."""
    numbers = {column: float(text) for column, text in texts.items()
               if column in COLUMNS and COLUMNS[column].kind != IDENTITY}
    return Row(line, texts, numbers)


def _efforts(rows, inverter, vdd, table=None):
    """tau, g and p with their edge means of every arc of the rows, against the edge rows of the inverter.

    Both come from the written digits, as check-published recomputes them.
    """
    arcs = {}
    for row in rows:
        arcs.setdefault((row.texts["cell"], row.texts["pin"], row.texts["when"]), {})[row.texts["edge"]] = row
    found = {}
    for key, edges in arcs.items():
        arc = Arc(edges, vdd, {INVERTER: inverter})
        for edge, row in edges.items():
            try:
                found[(*key, edge)] = {name: arc.evaluate(name, edge)[0] for name in EFFORT_COLUMNS}
            except (AccordError, ArithmeticError, KeyError) as error:
                text = f"{row}: tau, g and p cannot be recomputed against {reference.INVERTER} ({error})"
                raise PublishedError(table.at(row.line, "tau_ps", text) if table else text) from None
    return found


def _key(row):
    return tuple(row[name] for name in reference.ROW_KEY)


def merge(rows, table, library, corner):
    """The build's rows with the committed rows of every cell that the build does not hold, and the run of each
    kept cell.

    tau, g and p follow the one inverter of the merged table: the kept cells' are recomputed when the build
    replaces the inverter, and the build's when the inverter is kept.
    """
    built = set(_cells(rows))
    kept = [row for row in table.rows if row.texts["cell"] not in built]
    if not kept:
        return rows, [], {}
    for row in kept:
        for column, expected in (("library", library), ("corner", corner)):
            if row.texts[column] != expected:
                raise PublishedError(table.at(row.line, column, f"{row} is in {row.texts[column]}, not {expected}, "
                                                                "so it cannot be kept"))
    owners = table.cell_runs()
    runs = {short_name(row.texts["cell"]): owners[short_name(row.texts["cell"])] for row in kept}

    inverter = kits.library(library).cell_name(reference.INVERTER)
    vdd = kits.corner(corner).vdd
    texts = [dict(row.texts) for row in kept]
    if inverter in built:
        written = {row["edge"]: _written({column: reference.format_value(value) for column, value in row.items()})
                   for row in rows if row["cell"] == inverter}
        figures = _efforts(kept, written, vdd, table)
        for row in texts:
            row.update({name: reference.format_value(value) for name, value in figures[_key(row)].items()})
        return rows, texts, runs

    written = {row.texts["edge"]: row for row in kept if row.texts["cell"] == inverter}
    if written:
        figures = _efforts([_written({column: reference.format_value(value) for column, value in row.items()})
                            for row in rows], written, vdd)
        rows = [{**row, **figures[_key(row)]} for row in rows]
    return rows, texts, runs


def publish(build, corner, library, root, command):
    """Write the build's cells into the committed table, keeping every other committed cell with its run."""
    path, text, withheld, kept = prepare(build, corner, library, root, command)
    reference.make_folder(path.parent)
    reference.write_atomic(path, text)
    return path, withheld, kept


def prepare(build, corner, library, root, command):
    """The committed table that publishing the build gives, its text, the build's cells marked withheld and the
    committed cells kept; nothing is written."""
    rows = reference.checked_rows(build, corner, library)
    manifest = reference.read_manifest(build, corner, library)
    path = published_path(root, corner, library)
    table = read_table(path) if path.exists() else None
    kept, runs = [], {}
    if table is not None:
        rows, kept, runs = merge(rows, table, library, corner)
    for cell in _cells(rows):
        run = manifest.get(short_name(cell))
        if run is None:
            raise PublishedError(f"{reference.manifest_path(build, corner, library)}: no run of {cell}, whose rows "
                                 "the build holds")
        runs[short_name(cell)] = (run["command"], run["commit"])
    grouped = {}
    for cell, run in sorted(runs.items()):
        grouped.setdefault(run, []).append(cell)
    # a table of one run names no cells, so that it reads as every earlier table of one run does
    named = [(*run, tuple(cells) if len(grouped) > 1 else ()) for run, cells in sorted(grouped.items())]
    text = publish_text(rows, named, command, kept, table.header if kept else None)
    withheld = [cell for cell in _cells(rows) if not _passes([row for row in rows if row["cell"] == cell])]
    return path, text, withheld, _cells(kept)


# reading

@dataclass
class Row:
    line: int
    texts: dict
    numbers: dict

    def __str__(self):
        return reference.describe(self.texts)


@dataclass
class Table:
    path: Path
    runs: list
    run_lines: list
    header: list
    header_line: int
    rows: list
    # the cells of each run, or None where the run lines name none
    run_cells: list = None

    def at(self, line, column, text):
        return f"{self.path}:{line}: {column}: {text}"

    def cell_runs(self):
        """The command and commit of the run that made each cell of the table.

        A table whose run lines name no cells holds one run, or the run of each cell is unknown.
        """
        cells = [short_name(cell) for cell in dict.fromkeys(row.texts["cell"] for row in self.rows)]
        if not any(self.run_cells or ()):
            if len(self.runs) != 1:
                raise PublishedError(f"{self.path}:{self.run_lines[0]}: {len(self.runs)} run lines that name no "
                                     "cells, so the run of each committed cell is unknown")
            return {cell: self.runs[0] for cell in cells}
        return {cell: run for run, named in zip(self.runs, self.run_cells) for cell in named}


def _fields(line):
    return next(csv.reader([line], strict=True))


def _place(text, offset):
    """Line of a character of the file, and the column it falls in when the line is a row or the header."""
    line = text.count("\n", 0, offset) + 1
    start = text.rfind("\n", 0, offset) + 1
    if text.startswith("#", start):
        return line, None
    header = next((candidate for candidate in text.split("\n") if not candidate.startswith("#")), "")
    names = header.split(",")
    index = text.count(",", start, offset)
    return line, names[index] if index < len(names) else f"field {index + 1}"


def _where(path, line, column):
    return f"{path}:{line}: {column}:" if column else f"{path}:{line}:"


def read_table(path):
    """A committed table with the line of every row; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise PublishedError(f"{path}: no committed reference data")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PublishedError(f"{path}: cannot be read ({error})") from None
    if not data:
        raise PublishedError(f"{path}:1: empty")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line, column = _place(data.decode("utf-8", "replace"), len(data[:error.start].decode("utf-8", "replace")))
        raise PublishedError(f"{_where(path, line, column)} byte {data[error.start]:#04x} is not UTF-8") from None
    if "\r" in text:
        line, column = _place(text, text.index("\r"))
        raise PublishedError(f"{_where(path, line, column)} a CR in the line ending; every line must end in LF "
                             "alone")
    if not text.endswith("\n"):
        line, column = _place(text, len(text))
        raise PublishedError(f"{_where(path, line, column)} the file ends inside this line, so it is truncated")

    lines = text[:-1].split("\n")
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    if not lines[0].startswith("# generated by `"):
        raise PublishedError(f"{path}:1: does not name the command that wrote it")
    runs, run_lines, run_cells = [], [], []
    for number, line in enumerate(lines[1:comments], 2):
        match = RUN_LINE.match(line)
        if not match:
            raise PublishedError(f"{path}:{number}: unreadable run line {line!r}")
        runs.append((match.group("command"), match.group("commit")))
        run_lines.append(number)
        run_cells.append(tuple(match.group("cells").split()) if match.group("cells") else None)
    if not runs:
        raise PublishedError(f"{path}:{comments + 1}: names no run and commit")
    owners = _run_owners(path, run_lines, run_cells)
    if comments == len(lines):
        raise PublishedError(f"{path}:{comments + 1}: no header")

    header_line = comments + 1
    try:
        header = _fields(lines[comments])
    except csv.Error as error:
        raise PublishedError(f"{path}:{header_line}: the header is not CSV ({error})") from None
    table = Table(path, runs, run_lines, header, header_line, [], run_cells)
    for column in header:
        if header.count(column) > 1:
            raise PublishedError(table.at(header_line, column, "appears more than once in the header"))
        if column not in COLUMNS:
            raise PublishedError(table.at(header_line, column, "is not a column of the published table, so "
                                                               "it is neither recomputed nor compared"))
    for column in COLUMNS:
        if column not in header:
            raise PublishedError(table.at(header_line, column, "is missing from the header"))

    for number, line in enumerate(lines[comments + 1:], header_line + 1):
        if line == lines[comments]:
            raise PublishedError(table.at(number, header[0], f"the header again, first on line {header_line}"))
        if not line.strip():
            raise PublishedError(table.at(number, header[0], "an empty line among the rows"))
        if line.startswith("#"):
            raise PublishedError(table.at(number, header[0], "a comment among the rows"))
        try:
            fields = _fields(line)
        except csv.Error as error:
            index = line[:line.index('"')].count(",") if '"' in line else 0
            raise PublishedError(table.at(number, header[min(index, len(header) - 1)], f"not CSV ({error})")) from None
        if len(fields) < len(header):
            raise PublishedError(table.at(number, header[len(fields)],
                                          f"missing: {len(fields)} fields under a header of {len(header)}"))
        if len(fields) > len(header):
            raise PublishedError(table.at(number, f"field {len(header) + 1}", f"beyond the last column "
                                          f"{header[-1]}: {len(fields)} fields under a header of {len(header)}"))
        texts = dict(zip(header, fields))
        numbers = {}
        for column, field in texts.items():
            if COLUMNS[column].kind == IDENTITY:
                if not field and column != "when":
                    raise PublishedError(table.at(number, column, "is blank"))
                continue
            if not reference.NUMBER.fullmatch(field) or not math.isfinite(float(field)):
                raise PublishedError(table.at(number, column, f"{reference.describe(texts)} is {field!r}, "
                                                              "not a number"))
            numbers[column] = float(field)
        table.rows.append(Row(number, texts, numbers))
    if not table.rows:
        raise PublishedError(f"{path}:{header_line + 1}: holds no rows")
    if owners:
        cells = {}
        for row in table.rows:
            cells.setdefault(short_name(row.texts["cell"]), row)
        for cell, row in cells.items():
            if cell not in owners:
                raise PublishedError(table.at(row.line, "cell", f"{row.texts['cell']} is named on no run line, so "
                                                                "its run is unknown"))
        for cell, line in owners.items():
            if cell not in cells:
                raise PublishedError(f"{path}:{line}: the run made {cell}, which has no rows")
    return table


def _run_owners(path, run_lines, run_cells):
    """The run line of every cell that the run lines name; either every run line names its cells or none does."""
    named = [line for line, cells in zip(run_lines, run_cells) if cells]
    if not named:
        return {}
    owners = {}
    for line, cells in zip(run_lines, run_cells):
        if not cells:
            raise PublishedError(f"{path}:{line}: names no cells, and the run line on line {named[0]} does, so the "
                                 "run of each cell is unknown")
        for cell in cells:
            if cell in owners:
                raise PublishedError(f"{path}:{line}: names {cell} again, first on line {owners[cell]}")
            owners[cell] = line
    return owners


def read_published(path):
    """Run lines and rows of a committed table, each row as written."""
    table = read_table(path)
    return table.runs, [row.texts for row in table.rows]


# derived columns of one arc

class Arc:
    """The two edge rows of an arc, with each derived column recomputed from the written numbers it comes from.

    others maps a source to the edge rows of another arc that some columns read: INVERTER for the library's
    inv_1, and (STATE, when) for each other state of the same pin.
    """

    def __init__(self, rows, vdd, others=None):
        self.rows = rows
        self.vdd = vdd
        self.others = others or {}
        self.states = [source[1] for source in self.others if isinstance(source, tuple) and source[0] == STATE]
        self.figures = {}

    def _rows(self, source):
        if source is None:
            return self.rows
        if source not in self.others:
            raise PublishedError(f"no rows of the {source} to read")
        return self.others[source]

    def evaluate(self, column, edge, moved=None):
        read = []

        def value(name, side, source=None):
            read.append((name, side, source))
            return (self._rows(source)[side].numbers[name]
                    + (moved.get((name, side, source), 0.0) if moved else 0.0))

        value.states = self.states
        return COLUMNS[column].recompute(value, edge, self.vdd), list(dict.fromkeys(read))

    def figure(self, column, edge):
        """The recomputed value, its tolerance and its inputs.

        The tolerance adds up how far each input, moved either way by half its last written digit, moves the
        value, and half the last written digit of the column itself.
        """
        key = (column, edge)
        if key not in self.figures:
            value, read = self.evaluate(column, edge)
            spread = half_unit(self.rows[edge].texts[column])
            for name, side, source in read:
                step = half_unit(self._rows(source)[side].texts[name])
                spread += max(abs(self.evaluate(column, edge, {(name, side, source): sign * step})[0] - value)
                              for sign in (1, -1))
            self.figures[key] = (value, spread, read)
        return self.figures[key]

    def inputs(self, read, edge):
        return ", ".join(name if side == edge and source is None
                         else f"{name} on line {self._rows(source)[side].line}" for name, side, source in read)


# recomputed figures that the table's own checks judge
JUDGED = ("fo3_ratio", "step_error_pct")


def check_arc(table, rows, vdd, others=None):
    """Problems of the derived and arc-wide columns of one arc, and its recomputed judged figures per edge."""
    problems, judged = [], {name: {} for name in JUDGED}
    arc = Arc(rows, vdd, others)
    for column in COLUMNS.values():
        if column.kind == DERIVED:
            for edge in EDGES:
                row = rows[edge]
                try:
                    value, tolerance, read = arc.figure(column.name, edge)
                except (AccordError, ArithmeticError) as error:
                    problems.append(table.at(row.line, column.name, f"{row} cannot be recomputed ({error})"))
                    continue
                written = row.numbers[column.name]
                if abs(written - value) > tolerance:
                    problems.append(table.at(row.line, column.name,
                                             f"{row} reads {row.texts[column.name]}, its written "
                                             f"{arc.inputs(read, edge)} give {value:.7g} (tolerance "
                                             f"{tolerance:.2g})"))
                if column.name in judged:
                    judged[column.name][edge] = value
        if column.arc:
            first, second = sorted((rows[edge] for edge in EDGES), key=lambda row: row.line)
            if first.numbers[column.name] != second.numbers[column.name]:
                problems.append(table.at(second.line, column.name,
                                         f"{second} reads {second.texts[column.name]}, the other edge on line "
                                         f"{first.line} reads {first.texts[column.name]}, and an arc has one value"))
    return problems, judged


# the committed table against the kit

def cell_key(library, cell):
    return f"accord:cell:{library}/{cell.split('__', 1)[-1]}"


def _git(root, arguments, failure):
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise PublishedError(f"git could not run ({error})") from None
    if result.returncode != 0:
        raise PublishedError(f"{failure} ({result.stderr.strip()})")
    return result.stdout


def stale(commit, root, files=MEASUREMENT_FILES):
    """Measurement files that differ from their state at commit; a comparison that cannot run fails."""
    return _git(root, ["diff", "--name-only", commit, "--", *files],
                f"git cannot compare {root} with commit {commit}").split()


def check_commit(commit, root):
    """Refuse a commit that the checkout at root does not hold; a lookup that cannot run fails as well."""
    _git(root, ["cat-file", "-e", f"{commit}^{{commit}}"], f"git knows no commit {commit} in {root}")


# the cells' Liberty groups take a quarter of a second each to parse, and tables repeat them
@lru_cache(maxsize=None)
def _cell(library, corner, name):
    return catalogue.load(library, corner, name)


def inverter_rows(table, library, by_cell):
    """The edge rows of the library's inverter, which tau, g and p read, or a problem where there are none."""
    name = kits.library(library).cell_name(reference.INVERTER)
    rows = by_cell.get(name, [])
    edges = [row.texts["edge"] for row in rows]
    if sorted(edges) != sorted(EDGES):
        line = rows[0].line if rows else table.header_line
        return {}, [table.at(line, "cell", f"{name} has rows for edges {edges}, not one for each of "
                                           f"{' and '.join(EDGES)}, so tau, g and p cannot be recomputed")]
    return {INVERTER: {row.texts["edge"]: row for row in rows}}, []


def check_library(root, corner, library, pending, changed=None):
    """Every problem of one library's committed table, and the table; a garbled table fails."""
    changed = changed or stale
    table = read_table(published_path(root, corner, library))
    vdd = kits.corner(corner).vdd
    problems = []
    for (command, commit), line in zip(table.runs, table.run_lines):
        try:
            names = changed(commit, root)
        except PublishedError as error:
            raise PublishedError(f"{table.path}:{line}: {error}") from None
        problems += [f"{table.path}:{line}: the run at {commit} measured with an older {name}" for name in names]

    by_cell = {}
    for row in table.rows:
        for column, expected in (("library", library), ("corner", corner)):
            if row.texts[column] != expected:
                problems.append(table.at(row.line, column, f"{row} is in {row.texts[column]}, not {expected}"))
        if row.texts["library"] == library and row.texts["corner"] == corner:
            by_cell.setdefault(row.texts["cell"], []).append(row)

    others, problem = inverter_rows(table, library, by_cell)
    problems += problem

    for cell_name, cell_rows in by_cell.items():
        first = cell_rows[0]
        try:
            cell = _cell(library, corner, cell_name.split("__", 1)[-1])
        except AccordError as error:
            raise PublishedError(table.at(first.line, "cell", f"{cell_name} cannot be read from the kit "
                                                              f"({error})")) from None
        arcs = {(arc.pin, arc.when_string): arc for arc in cell.arcs}
        keyed = {}
        for row in cell_rows:
            key = (row.texts["pin"], row.texts["when"], row.texts["edge"])
            arc = arcs.get(key[:2])
            if arc is None or key[2] not in EDGES:
                problems.append(table.at(row.line, "pin" if arc is None else "edge",
                                         f"{row} is not an arc and edge of the cell"))
                continue
            if key in keyed:
                problems.append(table.at(row.line, "edge", f"{row} again, first on line {keyed[key].line}"))
                continue
            keyed[key] = row
            if row.texts["sense"] != arc.sense:
                problems.append(table.at(row.line, "sense", f"{row} reads {row.texts['sense']}, the function "
                                                            f"{cell.function!r} gives {arc.sense}"))
        for pin, when in arcs:
            for edge in EDGES:
                if (pin, when, edge) not in keyed:
                    other = keyed.get((pin, when, EDGES[1 - EDGES.index(edge)]))
                    problems.append(table.at((other or first).line, "edge" if other else "pin",
                                             f"{cell_name} {pin} when {when or '-'} {edge} has no row"))

        states = {row.texts[RELEASE] for row in cell_rows}
        if len(states) != 1 or not states <= {RELEASED, WITHHELD}:
            problems.append(table.at(first.line, RELEASE, f"{cell_name} is marked {sorted(states)}, not "
                                                          f"{RELEASED} or {WITHHELD}"))
            continue

        misses = []
        complete = {(pin, when): {edge: keyed[(pin, when, edge)] for edge in EDGES} for pin, when in arcs
                    if all((pin, when, edge) in keyed for edge in EDGES)}
        for (pin, when), rows in complete.items():
            siblings = {(STATE, other): other_rows for (other_pin, other), other_rows in complete.items()
                        if other_pin == pin and other != when}
            found, judged = check_arc(table, rows, vdd, {**others, **siblings})
            problems += found
            misses += [(rows[edge], ratio) for edge, ratio in judged["fo3_ratio"].items() if ratio > 1]
            problems += [table.at(rows[edge].line, "step_ps", f"{rows[edge]} steps {error:+.3f} % off C times the "
                                                              f"50 to 100 % integral, past the "
                                                              f"{100 * ELR_TOLERANCE:g} % ELR tolerance")
                         for edge, error in judged["step_error_pct"].items() if abs(error) > 100 * ELR_TOLERANCE]
        if states == {RELEASED}:
            problems += [table.at(row.line, "fo3_ratio", f"released {row} misses the fanout-3 bound, "
                                                         f"{ratio:.3f} of it") for row, ratio in misses]
        else:
            if not misses:
                problems.append(table.at(first.line, RELEASE, f"{cell_name} is withheld, but every arc is within "
                                                              "the fanout-3 bound"))
            if cell_key(library, cell_name) not in pending:
                problems.append(table.at(first.line, RELEASE, f"withheld {cell_name} is not listed as "
                                                              f"{cell_key(library, cell_name)} in signoff/pending"))
    return problems, table


def corner_key(library, corner):
    return f"accord:corner:{library}/{corner}"


def check_specification(table, library, pending, corner=MAIN_CORNER, reasons=None):
    """Every cell of the specification is committed or listed as not built.

    Away from the main job's corner, one row for the library and corner may list the cells not built there, and
    its reason must name each of them.
    """
    present = {row.texts["cell"].split("__", 1)[-1] for row in table.rows if row.texts["library"] == library}
    absent = [cell for cell in kits.CHARACTERISED_CELLS
              if cell not in present and cell_key(library, cell) not in pending]
    key = corner_key(library, corner)
    if corner == MAIN_CORNER or key not in pending:
        return [table.at(table.header_line, "cell", f"{library} {cell} is neither committed nor listed as "
                                                    f"{cell_key(library, cell)} in signoff/pending")
                for cell in absent]
    reason = (reasons or {}).get(key, "")
    if not absent:
        return [table.at(table.header_line, "cell", f"every cell of the specification is committed at {corner}, "
                                                    f"but {key} stands in signoff/pending")]
    return [table.at(table.header_line, "cell", f"{library} {cell} is not committed at {corner}, and the reason of "
                                                f"{key} in signoff/pending does not name it")
            for cell in absent if not re.search(rf"(?<![\w]){re.escape(cell)}(?![\w])", reason)]


# the committed table against a fresh build

def check_fresh(table, rows, build="the build"):
    """Every measured column of the rows just built agrees with the committed row within its tolerance."""
    problems = []
    committed = {}
    for row in table.rows:
        committed.setdefault(tuple(row.texts[name] for name in reference.ROW_KEY), row)
    built = set()
    for fresh in rows:
        key = tuple(str(fresh.get(name, "")) for name in reference.ROW_KEY)
        built.add(key)
        old = committed.get(key)
        if old is None:
            line = next((row.line for row in table.rows if row.texts["cell"] == key[0]), table.header_line)
            problems.append(table.at(line, "cell", f"no committed row for {reference.describe(fresh)} of {build}"))
            continue
        for column in COLUMNS.values():
            if column.kind != MEASURED:
                continue
            new = fresh.get(column.name)
            if not reference.is_number(new):
                raise PublishedError(f"{build}: {column.name} of {reference.describe(fresh)} is {new!r}, "
                                     "not a number")
            written = old.numbers[column.name]
            if not column.tolerance.allows(written, new):
                change = f"{100 * (new - written) / written:+.3g} %" if written else f"{new - written:+.3g}"
                problems.append(table.at(old.line, column.name,
                                         f"{old} reads {old.texts[column.name]}, {build} gives {new:.7g} "
                                         f"({change}, past {column.tolerance})"))
    cells = {key[0] for key in built}
    problems += [table.at(row.line, "edge", f"{row} has no row in {build}") for row in table.rows
                 if row.texts["cell"] in cells and tuple(row.texts[name] for name in reference.ROW_KEY) not in built]
    return problems


# pending list

def pending_rows(text, name="signoff/pending"):
    """Key and reason of every row of a pending list; a row without either fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PublishedError(f"{name}:{number}: a row without a reason: {line!r}")
        if ":" not in parts[0]:
            raise PublishedError(f"{name}:{number}: a row without a NAME:CHECK key: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_keys(path):
    return set(pending_reasons(path))


def pending_reasons(path):
    path = Path(path)
    if not path.is_file():
        raise PublishedError(f"{path}: no pending list")
    return dict(pending_rows(reference.read_text(path), str(path)))


def check(root, corner, libraries, build=None):
    """Problems of every committed table at a corner, with the fresh build compared where it holds rows.

    Every table is read and checked before the build is, so a garbled table fails the same way with or without it.
    """
    kits.pdk_root()
    reasons = pending_reasons(Path(root) / PENDING)
    pending = set(reasons)
    tables, problems = {}, []
    for library in kits.library_names(libraries):
        found, table = check_library(root, corner, library, pending)
        tables[library] = table
        problems += found + check_specification(table, library, pending, corner, reasons)
    if build is not None:
        for library, table in tables.items():
            problems += check_fresh(table, reference.checked_rows(build, corner, library), build)
    return problems
