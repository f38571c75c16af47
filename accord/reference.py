import csv
import fcntl
import io
import json
import math
import os
import re
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

from . import kits, measure
from .errors import AccordError
from .fitting import (RING_STAGES, FitError, ac_coefficient, array_line, ceff_ring, delay_split, fanout3_ratio,
                      logical_effort, parasitic_capacitance, ring_current_model, ring_delay_model)

RAW = "raw.json"
ERROR = "error.txt"
REFERENCE = "reference.csv"
MANIFEST = "cells.json"
LOCK = ".lock"
OUTSIDE_GIT = "outside a git checkout"

ROW_KEY = ("cell", "pin", "when", "edge")
# tau of every library is T1 of this cell, per edge
INVERTER = "inv_1"
EDGES = ("rise", "fall")
DIGITS = 6
LISTED_DIFFERENCES = 10
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ReferenceError(AccordError):
    pass


# build tree

def library_folder(build, corner, library):
    return Path(build) / corner / library


def cell_folder(build, corner, library, cell):
    return library_folder(build, corner, library) / cell


def raw_path(build, corner, library, cell):
    return cell_folder(build, corner, library, cell) / RAW


def reference_path(build, corner, library):
    return library_folder(build, corner, library) / REFERENCE


# reading and writing files

def _reason(error):
    return error.strerror or str(error)


def read_text(path):
    """Text of a file; a missing, unreadable or undecodable file fails with its name and line."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ReferenceError(f"{path}: cannot be read ({_reason(error)})") from None
    try:
        text = data.decode()
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise ReferenceError(f"{path}:{line}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    return text.replace("\r\n", "\n").replace("\r", "\n")


def write_atomic(path, text):
    """Write to a temporary file beside the target and rename it, so a reader never sees half a file."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        try:
            temporary.write_text(text)
            os.replace(temporary, path)
        finally:
            temporary.unlink(missing_ok=True)
    except OSError as error:
        raise ReferenceError(f"{path}: cannot be written ({_reason(error)})") from None


def make_folder(folder):
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ReferenceError(f"{error.filename or folder}: cannot be made ({_reason(error)})") from None
    return folder


def writable(folder):
    """Make the folder and try a file in it, so a read-only folder fails before anything is cleared."""
    folder = make_folder(folder)
    try:
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise ReferenceError(f"{folder}: cannot be written ({_reason(error)})") from None
    return folder


def write_raw(path, raw):
    write_atomic(path, json.dumps(raw))


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"{path}: no raw measurements")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ReferenceError(f"{path}: cannot be read ({error})") from None
    except json.JSONDecodeError as error:
        raise ReferenceError(f"{path}:{error.lineno}: not valid JSON ({error.msg} at column {error.colno})") from None


# locks

def _lock_file(folder, shared):
    path = folder / LOCK
    try:
        return open(path, "a")
    except OSError as error:
        if not shared:
            raise ReferenceError(f"{folder}: cannot be written ({_reason(error)})") from None
        failure = error
    # a reader may lock a read-only folder through a lock file that a writer left there
    try:
        return open(path)
    except OSError:
        raise ReferenceError(f"{path}: cannot be opened to lock the build folder ({_reason(failure)})") from None


@contextmanager
def locked(folders, shared=False):
    """Hold a lock on each build folder, or refuse at once when another command holds one.

    Writers take an exclusive lock and readers a shared one, so readers run together but never beside a writer.
    """
    handles = []
    try:
        for folder in sorted({Path(folder) for folder in folders}):
            make_folder(folder)
            handle = _lock_file(folder, shared)
            handles.append(handle)
            try:
                fcntl.flock(handle, (fcntl.LOCK_SH if shared else fcntl.LOCK_EX) | fcntl.LOCK_NB)
            except BlockingIOError:
                if shared:
                    raise ReferenceError(f"{folder}: another accord command is writing this build folder") from None
                raise ReferenceError(f"{folder}: another accord command is reading or writing this build "
                                     "folder") from None
            if not shared:
                writable(folder)
        yield
    finally:
        for handle in handles:
            handle.close()


# cells of the runs on a build folder

def manifest_path(build, corner, library):
    return library_folder(build, corner, library) / MANIFEST


def read_manifest(build, corner, library):
    """Cells of the runs on a build folder, each with the command and commit of its latest run."""
    path = manifest_path(build, corner, library)
    if not path.is_file():
        raise ReferenceError(f"{path}: no run has written this build folder")
    try:
        cells = json.loads(path.read_text())["cells"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReferenceError(f"{path}: not a table of cells ({error})") from None
    if not isinstance(cells, dict) or not cells:
        raise ReferenceError(f"{path}: not a table of cells")
    for cell, run in cells.items():
        if not isinstance(run, dict) or not all(isinstance(run.get(key), str) for key in ("command", "commit")):
            raise ReferenceError(f"{path}: cell {cell} has no command and commit")
    return cells


def add_to_manifest(build, corner, library, cells, command, commit):
    """Record the cells a run was asked for; later commands expect raw data for each."""
    path = manifest_path(build, corner, library)
    known = read_manifest(build, corner, library) if path.is_file() else {}
    known.update({cell: {"command": command, "commit": commit} for cell in cells})
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps({"cells": dict(sorted(known.items()))}, indent=1) + "\n")
    return known


def commit():
    """The commit of the checkout that holds this package, marked when tracked files differ from it."""
    checkout = Path(__file__).resolve().parent.parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=checkout, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=checkout,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return OUTSIDE_GIT
    return f"{head} with uncommitted changes" if dirty else head


# reference rows

def reference_rows(raw):
    """Reference data per arc and edge from one cell's raw measurements."""
    rows = []
    pincap = raw["pincap"]
    greatest = pin_capacitances([{"cell": raw["cell"], "pin": arc["pin"], "when": arc["when"],
                                  **{f"pin_{edge}_ff": pincap["measured"][arc["key"]][edge] * 1e15 for edge in EDGES}}
                                 for arc in raw["arcs"]])
    for arc in raw["arcs"]:
        key = arc["key"]
        array = raw["array"][key]
        rings = raw["rings"][key]
        stage = raw["stage"][key]
        v_high, v_low = array["v_high"], array["v_low"]
        elrs = {edge: measure.elr_windows(raw["elr"][key][edge]["v"], raw["elr"][key][edge]["i"], v_low, v_high,
                                          edge) for edge in EDGES}
        splits = {edge: delay_split({int(fanout): ring[f"delay_{edge}"] for fanout, ring in rings.items()})
                  for edge in EDGES}
        arc_figures = extension_figures(raw, key, elrs, splits) if "array_frequency" in raw else {}
        pins = pin_figures(pincap, key)
        pin = greatest[(raw["cell"], arc["pin"])]
        pins.update(rise_capacitance_ff=pin["rise"], fall_capacitance_ff=pin["fall"],
                    capacitance_ff=pin["capacitance"])
        for edge in EDGES:
            row = {
                "library": raw["library"],
                "cell": raw["cell"],
                "corner": raw["corner"],
                "pin": arc["pin"],
                "when": arc["when"],
                "sense": arc["sense"],
                "edge": edge,
                "v_high_v": v_high,
                "v_low_v": v_low,
                "iddq_na": array["iddq"] * 1e9,
            }
            for window, value in elrs[edge].items():
                row[f"elr_{_column(window)}_kohm"] = value / 1e3
            if "step" in raw:
                measured = raw["step"]["measured"][key][edge]
                expected = raw["step"]["expected"][key][edge]
                row["step_load_pf"] = raw["step"]["load"] * 1e12
                row["step_ps"] = measured * 1e12
                row["step_from_elr_ps"] = expected * 1e12
                row["step_error_pct"] = 100 * (measured - expected) / expected
            row.update(pins)
            for fanout_text, ring in sorted(rings.items(), key=lambda item: int(item[0])):
                fanout = int(fanout_text)
                row[f"tpd_fo{fanout}_ps"] = ring[f"delay_{edge}"] * 1e12
                row[f"slew_fo{fanout}_ps"] = ring[f"slew_{edge}"] * 1e12
                row[f"period_fo{fanout}_ps"] = ring["period"] * 1e12
                row[f"idda_fo{fanout}_ua"] = ring["idda"] * 1e6
                row[f"ceff_fo{fanout}_ff"] = ceff_ring(ring["idda"], array["iddq"], ring["period"], raw["vdd"]) * 1e15
            split = splits[edge]
            measured = stage[f"delay_{edge}"]
            row["t0_ps"] = split.t0 * 1e12
            row["t1_ps"] = split.t1 * 1e12
            row["fo3_predicted_ps"] = split.predict(3) * 1e12
            row["fo3_stage_ps"] = measured * 1e12
            # the ratio refuses a stage delay that is not positive, so it comes before the division below
            ratio = fanout3_ratio(split, measured)
            row["fo3_error_pct"] = 100 * (split.predict(3) - measured) / measured
            row["fo3_ratio"] = ratio

            # the first transition from rest is reported beside the gated figure and never gated
            rest = stage[f"rest_{edge}"]
            row["fo3_rest_ps"] = rest * 1e12
            row["fo3_rest_ratio"] = fanout3_ratio(split, rest)
            row["fo3_rest_error_pct"] = 100 * (split.predict(3) - rest) / rest
            row.update(arc_figures.get("arc", {}))
            row.update(arc_figures.get(edge, {}))
            rows.append(row)
    return rows


def pin_figures(pincap, key):
    """Settings of the pincap bench and the input capacitance of one arc's pin per input edge.

    The capacitance takes the charge until the output has settled; the charge within the input ramp alone is
    reported beside it.
    """
    figures = {"pincap_slew_ps": pincap["slew"] * 1e12, "pincap_load_ff": pincap["load"] * 1e15}
    for edge in EDGES:
        figures[f"pin_{edge}_ff"] = pincap["measured"][key][edge] * 1e15
    for edge in EDGES:
        figures[f"pin_swing_{edge}_ff"] = pincap["swing"][key][edge] * 1e15
    return figures


def pin_capacitances(rows):
    """Per cell and pin, the greatest rise and fall input capacitance over the pin's states and the greater of the two.

    A row without a number for either edge fails, because a missing state could hide the greatest.
    """
    found = {}
    for row in rows:
        if not row.get("cell") or not row.get("pin"):
            raise ReferenceError(f"{describe(row)} names no cell and pin")
        pin = found.setdefault((row["cell"], row["pin"]), {})
        for edge in EDGES:
            value = row.get(f"pin_{edge}_ff")
            if not is_number(value) or not math.isfinite(value):
                raise ReferenceError(f"pin_{edge}_ff of {describe(row)} is {value!r}, not a number")
            pin[edge] = max(pin.get(edge, value), value)
    for pin in found.values():
        pin["capacitance"] = max(pin["rise"], pin["fall"])
    return found


def _column(window):
    return window.replace("-", "_")


def extension_figures(raw, key, elrs, splits):
    """Array line, ring model with its leak term, k_AC and CL0/CL1 of one arc.

    Figures shared by both edges are under "arc", the edge's own k_AC under the edge.
    """
    vdd = raw["vdd"]
    array = raw["array"][key]
    swing = array["v_high"] - array["v_low"]
    sweeps = raw["elr"][key]
    idsn = measure.saturation_current(sweeps["fall"]["v"], sweeps["fall"]["i"], "fall", vdd)
    idsp = measure.saturation_current(sweeps["rise"]["v"], sweeps["rise"]["i"], "rise", vdd)
    shared = {
        "idsn_ua": idsn * 1e6,
        "idsp_ua": idsp * 1e6,
        "cl0_ff": parasitic_capacitance([splits[edge].t0 for edge in EDGES], idsn, idsp, vdd) * 1e15,
        "cl1_ff": parasitic_capacitance([splits[edge].t1 for edge in EDGES], idsn, idsp, vdd) * 1e15,
    }
    per_edge = {edge: {} for edge in EDGES}
    runs = raw["array_frequency"][key]
    rings = raw["rings"][key]
    if set(runs) != set(rings):
        raise ReferenceError(f"{key}: the array ran at fanouts {sorted(runs)}, the rings at {sorted(rings)}")
    for fanout_text, run in sorted(runs.items(), key=lambda item: int(item[0])):
        fanout = int(fanout_text)
        ring = rings[fanout_text]
        try:
            line = array_line([1 / period for period in run["periods"]], run["currents"], swing, run["stages"])
        except FitError as error:
            raise ReferenceError(f"{key} at fanout {fanout}: {error}") from None
        shared[f"c_l_array_fo{fanout}_ff"] = line.c_l * 1e15
        shared[f"i_l_fo{fanout}_na"] = line.i_l * 1e9
        shared[f"i_l_error_fo{fanout}_na"] = line.i_l_error * 1e9
        shared[f"array_residual_fo{fanout}_pct"] = 100 * line.residual
        delay = (ring["delay_rise"] + ring["delay_fall"]) / 2
        ring_current = ring["ring_current"]
        shared[f"ring_current_fo{fanout}_ua"] = ring_current * 1e6
        shared[f"leak_share_fo{fanout}_pct"] = 100 * line.i_l * RING_STAGES / ring_current
        shared[f"iddq_share_fo{fanout}_pct"] = 100 * array["iddq"] * RING_STAGES / ring_current
        for window, coefficient in measure.ELR_WINDOWS.items():
            r_up, r_down = elrs["rise"][window], elrs["fall"][window]
            modelled_delay = ring_delay_model(line.c_l, r_up, r_down)
            modelled_current = ring_current_model(swing, r_up, r_down, line.i_l)
            name = _column(window)
            shared[f"tpd_model_error_{name}_fo{fanout}_pct"] = 100 * (modelled_delay - delay) / delay
            shared[f"ring_current_error_{name}_fo{fanout}_pct"] = 100 * (modelled_current - ring_current) / ring_current
            for edge in EDGES:
                integral = elrs[edge][window] / coefficient
                per_edge[edge][f"k_ac_{name}_fo{fanout}"] = ac_coefficient(ring[f"delay_{edge}"], line.c_l, integral)
    return {"arc": shared, **per_edge}


def describe(row):
    return f"{row.get('cell', '?')} {row.get('pin', '?')} when {row.get('when') or '-'} {row.get('edge', '?')}"


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def cell_rows(path):
    """Reference rows of one cell, computed from its raw.json alone."""
    raw = read_raw(path)
    try:
        rows = reference_rows(raw)
    except KeyError as error:
        raise ReferenceError(f"{path}: the raw measurements lack {error.args[0]!r}") from None
    except (TypeError, ValueError, IndexError, AttributeError, ArithmeticError) as error:
        raise ReferenceError(f"{path}: the raw measurements do not reduce to reference data ({error})") from None
    except AccordError as error:
        raise ReferenceError(f"{path}: {error}") from None
    if not rows:
        raise ReferenceError(f"{path}: the raw measurements hold no arcs")
    for row in rows:
        for column, value in row.items():
            if is_number(value) and not math.isfinite(value):
                raise ReferenceError(f"{path}: {column} of {describe(row)} comes out as {value}")
    return rows


def effort_figures(rows):
    """tau, g and p of every row against the library's inv_1, with the edge average of each arc.

    Rows without an inv_1 among them are returned as they are, because tau is then unknown.
    """
    inverters = [row for row in rows if row["cell"].split("__", 1)[-1] == INVERTER]
    if not inverters:
        return rows
    tau = {}
    for row in inverters:
        if row["edge"] in tau:
            raise ReferenceError(f"{row['cell']} has more than one {row['edge']} row, so tau is not one delay")
        tau[row["edge"]] = row["t1_ps"] * 1e-12
    missing = [edge for edge in EDGES if edge not in tau]
    if missing:
        raise ReferenceError(f"{inverters[0]['cell']} has no {' or '.join(missing)} row, so tau is unknown")

    figured = []
    for row in rows:
        try:
            effort, parasitic = logical_effort(row["t0_ps"] * 1e-12, row["t1_ps"] * 1e-12, tau[row["edge"]])
        except FitError as error:
            raise ReferenceError(f"{describe(row)}: {error}") from None
        figured.append({**row, "tau_ps": tau[row["edge"]] * 1e12, "g": effort, "p": parasitic})
    arcs = {}
    for row in figured:
        arcs.setdefault((row["cell"], row["pin"], row["when"]), []).append(row)
    for (cell, pin, when), arc_rows in arcs.items():
        if sorted(row["edge"] for row in arc_rows) != sorted(EDGES):
            raise ReferenceError(f"{cell} {pin} when {when or '-'} has edges "
                                 f"{[row['edge'] for row in arc_rows]}, not one of each")
        for name in ("g", "p"):
            mean = sum(row[name] for row in arc_rows) / len(arc_rows)
            for row in arc_rows:
                row[f"{name}_mean"] = mean
    return figured


def recompute(build, corner, library):
    """Reference rows of every cell in the manifest, from the raw data alone."""
    rows = []
    for cell in read_manifest(build, corner, library):
        path = raw_path(build, corner, library, cell)
        found = cell_rows(path)
        expected = (kits.library(library).cell_name(cell), library, corner)
        for row in found:
            if (row["cell"], row["library"], row["corner"]) != expected:
                raise ReferenceError(f"{path}: holds {row['cell']} of {row['library']} at {row['corner']}, "
                                     f"but lies in the folder of {expected[0]} of {library} at {corner}")
        rows += found
    return effort_figures(rows)


# reference tables

def format_value(value):
    return f"{value:.{DIGITS}g}" if is_number(value) else value


def columns(rows):
    return list(dict.fromkeys(column for row in rows for column in row))


def reference_text(rows):
    handle = io.StringIO()
    # csv ends lines in CR LF by default, and the committed tables are read with LF alone
    writer = csv.DictWriter(handle, fieldnames=columns(rows), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({column: format_value(value) for column, value in row.items()})
    return handle.getvalue()


def write_reference(build, corner, library, rows):
    path = reference_path(build, corner, library)
    write_atomic(path, reference_text(rows))
    return path


def read_reference(path):
    """Header and rows of a reference.csv, each row with its line in the file."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"{path}: no reference data (accord extract writes it)")
    line = 1
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle, strict=True)
            header = next(reader, None)
            if not header:
                raise ReferenceError(f"{path}:1: no header")
            rows = []
            for fields in reader:
                line = reader.line_num
                if len(fields) != len(header):
                    raise ReferenceError(f"{path}:{line}: {len(fields)} fields under a header of {len(header)}")
                rows.append((line, dict(zip(header, fields))))
    except csv.Error as error:
        raise ReferenceError(f"{path}:{line}: not CSV ({error})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReferenceError(f"{path}: cannot be read ({error})") from None
    repeated = sorted({column for column in header if header.count(column) > 1})
    if repeated:
        raise ReferenceError(f"{path}:1: column {', '.join(repeated)} appears more than once")
    if not rows:
        raise ReferenceError(f"{path}: holds no arcs")
    return header, rows


# checks against the raw data

def differences(path, header, stored, rows):
    """Every place where a reference.csv disagrees with rows computed from the raw data."""
    found = []
    expected = columns(rows)
    found += [f"{path}:1: no column {column}" for column in expected if column not in header]
    found += [f"{path}:1: column {column} is not computed from the raw data" for column in header
              if column not in expected]

    by_key = {}
    for line, row in stored:
        key = tuple(row.get(name) for name in ROW_KEY)
        if key in by_key:
            found.append(f"{path}:{line}: {describe(row)} again, first on line {by_key[key][0]}")
        else:
            by_key[key] = (line, row)

    for computed in rows:
        key = tuple(format_value(computed[name]) for name in ROW_KEY)
        if key not in by_key:
            found.append(f"{path}: no row for {describe(computed)}")
            continue
        line, row = by_key.pop(key)
        for column in header:
            if column not in expected:
                continue
            text = row[column]
            value = computed.get(column, "")
            if is_number(value):
                if not NUMBER.fullmatch(text):
                    found.append(f"{path}:{line}: {column} of {describe(computed)} is {text!r}, not a number")
                    continue
                text = format_value(float(text))
            if text != format_value(value):
                found.append(f"{path}:{line}: {column} of {describe(computed)} reads {row[column]!r}, "
                             f"the raw data give {format_value(value)!r}")

    found += [f"{path}:{line}: {describe(row)} is not in the raw data" for line, row in by_key.values()]
    return found


def checked_rows(build, corner, library):
    """Rows computed from the raw data, once the reference.csv beside them agrees to its written digits."""
    rows = recompute(build, corner, library)
    path = reference_path(build, corner, library)
    header, stored = read_reference(path)
    found = differences(path, header, stored, rows)
    if found:
        listed = found[:LISTED_DIFFERENCES]
        if len(found) > LISTED_DIFFERENCES:
            listed.append(f"and {len(found) - LISTED_DIFFERENCES} more")
        raise ReferenceError(f"{path} disagrees with the raw measurements (accord extract rewrites it):\n  "
                             + "\n  ".join(listed))
    return rows
