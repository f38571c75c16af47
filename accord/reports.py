import json
import re
import tomllib
from pathlib import Path

import numpy as np

from . import kits, measure, reference
from .benches import STEP_LOAD
from .errors import AccordError
from .proofs import fanout3_misses


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def _number(row, column, digits=2):
    return f"{float(row[column]):.{digits}f}" if column in row else "-"


def _significant(row, column, scale=1.0, digits=3):
    if column not in row:
        return "-"
    return np.format_float_positional(float(row[column]) * scale, precision=digits, unique=False, fractional=False,
                                      trim="-")


def _short(cell):
    return cell.split("__", 1)[-1]


def _runs(build, corner, names):
    """Command and commit of the latest run of each cell, from the manifests."""
    runs = []
    for name in names:
        for cell, run in reference.read_manifest(build, corner, name).items():
            runs.append((name, cell, run["command"], run["commit"]))
    return runs


def _costs(build, corner, name):
    costs = []
    for cell in reference.read_manifest(build, corner, name):
        path = reference.raw_path(build, corner, name, cell)
        raw = reference.read_raw(path)
        try:
            costs.append((raw["cell"], dict(raw["costs"]), float(raw["worker_memory_mb"])))
        except (KeyError, TypeError, ValueError) as error:
            raise reference.ReferenceError(f"{path}: no bench costs ({error!r})") from None
    return costs


def _delay_table(rows):
    return _table(
        ["cell", "pin", "when", "edge", "ELR 10-90", "ELR 50-100", "step error %", "fo1", "fo2", "fo3",
         "fo4", "T0", "T1", "T0 + 3 T1", "stage fo3", "error %", "from rest", "error %"],
        [[_short(row["cell"]), row["pin"], row["when"] or "-", row["edge"], _number(row, "elr_10_90_kohm", 3),
          _number(row, "elr_50_100_kohm", 3), _number(row, "step_error_pct"), _number(row, "tpd_fo1_ps"),
          _number(row, "tpd_fo2_ps"), _number(row, "tpd_fo3_ps"), _number(row, "tpd_fo4_ps"),
          _number(row, "t0_ps"), _number(row, "t1_ps"), _number(row, "fo3_predicted_ps"),
          _number(row, "fo3_stage_ps"), _number(row, "fo3_error_pct"), _number(row, "fo3_rest_ps"),
          _number(row, "fo3_rest_error_pct")] for row in rows])


def _effort_table(rows):
    """g and p of every arc per output edge and their edge average, against the library's inv_1."""
    tau = {row["edge"]: row["tau_ps"] for row in rows}
    arcs = {}
    for row in rows:
        arcs.setdefault((row["cell"], row["pin"], row["when"]), {})[row["edge"]] = row
    body = []
    for (cell, pin, when), edges in arcs.items():
        rise, fall = edges["rise"], edges["fall"]
        body.append([_short(cell), pin, when or "-", rise["sense"].split("_")[0]]
                    + [_number(edge, column) for column in ("g", "p") for edge in (rise, fall)]
                    + [_number(rise, "g_mean"), _number(rise, "p_mean")])
    return "\n".join([f"tau = {float(tau['rise']):.2f} ps (rise) and {float(tau['fall']):.2f} ps (fall).", "",
                      _table(["cell", "pin", "when", "sense", "g rise", "g fall", "p rise", "p fall", "g mean",
                              "p mean"], body)])


def _pin_table(rows):
    """Per pin, the least and greatest input capacitance over its states for each input edge, and Liberty's three."""
    pins = {}
    for row in rows:
        pins.setdefault((row["cell"], row["pin"]), {})[row["when"]] = row
    body = []
    for (cell, pin), states in pins.items():
        first = next(iter(states.values()))
        spans = [f"{min(float(row[f'pin_{edge}_ff']) for row in states.values()):.3f} to "
                 f"{max(float(row[f'pin_{edge}_ff']) for row in states.values()):.3f}" for edge in ("rise", "fall")]
        body.append([_short(cell), pin, str(len(states)), *spans, _number(first, "rise_capacitance_ff", 3),
                     _number(first, "fall_capacitance_ff", 3), _number(first, "capacitance_ff", 3)])
    return _table(["cell", "pin", "states", "rise over states", "fall over states", "rise_capacitance",
                   "fall_capacitance", "capacitance"], body)


def _level_table(rows):
    arcs = [row for row in rows if row["edge"] == "rise"]
    return _table(
        ["cell", "pin", "V_H (V)", "V_L (V)", "Iddq", "period fo1", "Idda fo1", "Ceff fo1", "Ceff fo2",
         "Ceff fo3", "Ceff fo4"],
        [[_short(row["cell"]), row["pin"], _number(row, "v_high_v", 4), _number(row, "v_low_v", 4),
          _significant(row, "iddq_na", 1e3), _number(row, "period_fo1_ps"), _number(row, "idda_fo1_ua"),
          _number(row, "ceff_fo1_ff"), _number(row, "ceff_fo2_ff"), _number(row, "ceff_fo3_ff"),
          _number(row, "ceff_fo4_ff")] for row in arcs])


# column name, label and coefficient of each ELR window
WINDOWS = {window.replace("-", "_"): (window.replace("-", " to ") + " %", coefficient)
           for window, coefficient in measure.ELR_WINDOWS.items()}
FANOUTS = (1, 2, 3, 4)
REFERENCE_CELL = "inv_1"
# beyond this the three capacitances of inv_1 differ by a physical effect that the report must name
CAPACITANCE_SPREAD = 10.0


def _pairs(rows):
    """Rise and fall row of every arc, in table order."""
    pairs = {}
    for row in rows:
        pairs.setdefault((row["cell"], row["pin"], row["when"]), {})[row["edge"]] = row
    incomplete = [key for key, pair in pairs.items() if set(pair) != {"rise", "fall"}]
    if incomplete:
        cell, pin, when = incomplete[0]
        raise reference.ReferenceError(f"{cell} {pin} when {when or '-'} lacks a rise or a fall row")
    return list(pairs.values())


def _value(row, column):
    try:
        return float(row[column])
    except (KeyError, TypeError, ValueError):
        raise reference.ReferenceError(f"{reference.describe(row)} has no number in {column}") from None


def edge_mean_coefficient(pair, window, fanout):
    """k_AC of the mean of both edges' delays over C_L times the mean of their bare integrals."""
    coefficient = WINDOWS[window][1]
    delay = _value(pair["rise"], f"tpd_fo{fanout}_ps") + _value(pair["fall"], f"tpd_fo{fanout}_ps")
    integral = (_value(pair["rise"], f"elr_{window}_kohm") + _value(pair["fall"], f"elr_{window}_kohm")) / coefficient
    return delay / (_value(pair["rise"], f"c_l_array_fo{fanout}_ff") * integral)


def ac_coefficients(rows):
    """k_AC values per arc group, window and form (rise, fall, edge mean), over every arc and fanout.

    Positive-unate arcs pass through two stages of their cell and are kept apart.
    """
    found = {}
    for pair in _extended(rows):
        group = "two-stage" if pair["rise"]["sense"] == "positive_unate" else "single-stage"
        for window in WINDOWS:
            forms = found.setdefault(group, {}).setdefault(window, {"edge mean": [], "rise": [], "fall": []})
            for fanout in FANOUTS:
                for edge in ("rise", "fall"):
                    forms[edge].append(_value(pair[edge], f"k_ac_{window}_fo{fanout}"))
                forms["edge mean"].append(edge_mean_coefficient(pair, window, fanout))
    return found


def spread(values):
    """Median, least, greatest and (greatest - least) / median in %."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise reference.ReferenceError("no values to summarise")
    median = float(np.median(values))
    return median, float(values.min()), float(values.max()), 100 * float(values.max() - values.min()) / abs(median)


def _ac_table(rows):
    table = []
    for group, windows in ac_coefficients(rows).items():
        for window, forms in windows.items():
            name, thesis = WINDOWS[window]
            for form, values in forms.items():
                median, least, greatest, width = spread(values)
                table.append([group, name, f"{thesis:.3f}", form, str(len(values)), f"{median:.3f}", f"{least:.3f}",
                              f"{greatest:.3f}", f"{width:.1f}"])
    return _table(["arcs", "window", "thesis", "edge", "values", "median", "least", "greatest", "spread %"], table)


def reference_capacitances(rows, cell=REFERENCE_CELL):
    """Ceff (ring), C_L (array) and CL0 + n CL1 of one cell's arc at every fanout, with their spread."""
    pairs = [pair for pair in _pairs(rows) if _short(pair["rise"]["cell"]) == cell]
    if len(pairs) != 1:
        raise reference.ReferenceError(f"{cell} has {len(pairs)} arcs in the table, not one")
    row = pairs[0]["rise"]
    table = []
    for fanout in FANOUTS:
        values = (_value(row, f"ceff_fo{fanout}_ff"), _value(row, f"c_l_array_fo{fanout}_ff"),
                  _value(row, "cl0_ff") + fanout * _value(row, "cl1_ff"))
        table.append((f"fo{fanout}", *values, spread(values)[3]))
    # per fanout: the slopes through fanouts 1, 2 and 4, as T1 is fitted
    slopes = [float(np.polyfit((1, 2, 4), [_value(row, f"{column}_fo{fanout}_ff") for fanout in (1, 2, 4)], 1)[0])
              for column in ("ceff", "c_l_array")]
    values = (*slopes, _value(row, "cl1_ff"))
    table.append(("per fanout", *values, spread(values)[3]))
    return table


def _capacitance_part(rows):
    table = reference_capacitances(rows)
    parts = [_table(["load", "Ceff (ring)", "C_L (array)", "CL0 + n CL1", "spread %"],
                    [[name, f"{ring:.3f}", f"{array:.3f}", f"{gate:.3f}", f"{width:.1f}"]
                     for name, ring, array, gate, width in table])]
    widest = max(table, key=lambda line: line[4])
    if widest[4] > CAPACITANCE_SPREAD:
        parts += ["", f"The three capacitances differ by more than {CAPACITANCE_SPREAD:g} % ({widest[4]:.1f} % at "
                  f"{widest[0]}). CL0 and CL1 turn delay into capacitance with the saturation currents at "
                  "abs(Vgs) = abs(Vds) = VDD, while a switching stage never carries them for a whole edge: its input "
                  "is still ramping when the output starts to move, and the conducting device leaves saturation "
                  "as the output nears the far rail. Ceff (ring) and C_L (array) are charge per cycle and carry "
                  "no such conversion."]
    return parts


def _extended(rows):
    return [pair for pair in _pairs(rows) if f"c_l_array_fo{FANOUTS[0]}_ff" in pair["rise"]]


def _window(window):
    return window.replace("_", "-")


def _capacitance_table(rows):
    return _table(
        ["cell", "pin", "when"] + [f"C_L fo{fanout}" for fanout in FANOUTS]
        + [f"residual % fo{fanout}" for fanout in FANOUTS] + ["Idsn", "Idsp", "CL0", "CL1"],
        [[_short(pair["rise"]["cell"]), pair["rise"]["pin"], pair["rise"]["when"] or "-"]
         + [_number(pair["rise"], f"c_l_array_fo{fanout}_ff", 3) for fanout in FANOUTS]
         + [_number(pair["rise"], f"array_residual_fo{fanout}_pct", 4) for fanout in FANOUTS]
         + [_number(pair["rise"], "idsn_ua", 1), _number(pair["rise"], "idsp_ua", 1), _number(pair["rise"], "cl0_ff", 3),
            _number(pair["rise"], "cl1_ff", 3)]
         for pair in _extended(rows)])


def _leak_table(rows):
    lines = []
    for pair in _extended(rows):
        row = pair["rise"]
        line = [_short(row["cell"]), row["pin"], row["when"] or "-"]
        line += [f"{1e3 * _value(row, f'i_l_fo{fanout}_na'):.1f} +- {1e3 * _value(row, f'i_l_error_fo{fanout}_na'):.1f}"
                 for fanout in FANOUTS]
        line += [_significant(row, f"{kind}_share_fo{fanout}_pct", 1.0, 2) for kind in ("leak", "iddq")
                 for fanout in FANOUTS]
        lines.append(line)
    return _table(["cell", "pin", "when"] + [f"I_L fo{fanout}" for fanout in FANOUTS]
                  + [f"{kind} share % fo{fanout}" for kind in ("leak", "Iddq") for fanout in FANOUTS], lines)


def _model_table(rows):
    lines = []
    for pair in _extended(rows):
        row = pair["rise"]
        for window in WINDOWS:
            line = [_short(row["cell"]), row["pin"], row["when"] or "-", _window(window)]
            line += [_number(row, f"{kind}_{window}_fo{fanout}_pct", 1) for kind in ("tpd_model_error", "ring_current_error")
                     for fanout in FANOUTS]
            lines.append(line)
    return _table(["cell", "pin", "when", "window"] + [f"{kind} fo{fanout}" for kind in ("t_pd", "I_R")
                                                      for fanout in FANOUTS], lines)


def _coefficient_table(rows):
    lines = []
    for pair in _extended(rows):
        for edge in ("rise", "fall"):
            row = pair[edge]
            line = [_short(row["cell"]), row["pin"], row["when"] or "-", edge]
            line += [_number(row, f"k_ac_{window}_fo{fanout}", 3) for window in WINDOWS for fanout in FANOUTS]
            lines.append(line)
    return _table(["cell", "pin", "when", "edge"] + [f"{_window(window)} fo{fanout}" for window in WINDOWS
                                                    for fanout in FANOUTS], lines)


def _extension_section(rows):
    if not _extended(rows):
        return []
    parts = ["", _capacitance_table(rows), "", _leak_table(rows), "", _model_table(rows), "",
             _coefficient_table(rows), "", _ac_table(rows)]
    if any(_short(row["cell"]) == REFERENCE_CELL for row in rows):
        parts += ["", f"Capacitances of {REFERENCE_CELL} in fF:", ""] + _capacitance_part(rows)
    return parts


def _listed(miss):
    return (f"* {_short(miss['cell'])} {miss['pin']} when {miss['when'] or '-'} {miss['edge']}: "
            f"{miss['error_pct']:+.2f} %, {miss['ratio']:.2f} of the bound")


def _cost_table(costs):
    benches = list(dict.fromkeys(bench for _, spent, _ in costs for bench in spent))
    return _table(
        ["cell"] + benches + ["memory (MB)"],
        [[cell] + [f"{spent[bench]:.1f}" if bench in spent else "-" for bench in benches] + [f"{memory:.0f}"]
         for cell, spent, memory in costs])


def _corner_section(build, corner, names):
    parts = ["", f"## {corner}", ""]
    runs = _runs(build, corner, names)
    made = sorted({(command, commit) for _, _, command, commit in runs})
    if len(made) == 1:
        command, commit = made[0]
        where = commit if commit == reference.OUTSIDE_GIT else f"at commit {commit}"
        parts.append(f"Measured by `{command}` {where}.")
    else:
        parts += ["Measured by several runs:", "", _table(
            ["library", "cell", "command", "commit"],
            [[name, cell, f"`{command}`", commit] for name, cell, command, commit in runs])]

    costs = []
    for name in names:
        rows = reference.checked_rows(build, corner, name)
        parts += ["", f"### {name}", "", _delay_table(rows)]
        if all("g" in row for row in rows):
            parts += ["", _effort_table(rows)]
        parts += ["", _pin_table(rows)]
        parts += ["", _level_table(rows)]
        parts += _extension_section(rows)
        misses = fanout3_misses(rows)
        if misses:
            parts += ["", "Past the fanout-3 bound, and so left out of the release data with the whole cell:", ""]
            parts += [_listed(miss) for miss in misses]
        past = fanout3_misses(rows, "fo3_rest_ps")
        if past:
            parts += ["", "From rest, past the bound of the fanout-3 gate, which judges only the stage in steady "
                      "switching:", ""]
            parts += [_listed(miss) for miss in past]
        costs += _costs(build, corner, name)
    parts += ["", "### Bench costs", "", _cost_table(costs)]
    return parts


def _verdicts(paths):
    """The command and verdict of each saved signoff run."""
    return [[f"`{run}`", verdict] for run, verdict in map(_saved_run, paths)]


def _saved_run(path):
    """The command line and the last line, which is the verdict, of a saved signoff run."""
    path = Path(path)
    if not path.is_file():
        raise reference.ReferenceError(f"{path}: no saved signoff run")
    lines = [line for line in reference.read_text(path).splitlines() if line.strip()]
    if not lines or not lines[0].startswith("# signoff run "):
        raise reference.ReferenceError(f"{path}: the saved signoff run does not begin with its command and commit")
    if not lines[-1].startswith("SIGNOFF "):
        raise reference.ReferenceError(f"{path}:{len(lines)}: the saved signoff run ends without a verdict")
    return lines[0].removeprefix("# "), lines[-1].strip()


def first_cells(build, corners, libraries, title="First cells", signoff_runs=(), command=None):
    corners = list(dict.fromkeys(corners))
    for corner in corners:
        kits.corner(corner)
    names = kits.library_names(libraries)
    verdicts = _verdicts(signoff_runs)
    parts = [
        f"# {title}",
        "",
        "Every figure below was simulated on the kits' netlists with ngspice through libngspice. "
        f"`accord report` writes this page from the reference data in `{build}/CORNER/LIBRARY/reference.csv`, "
        "once that data agrees with the raw measurements of each cell, and from the bench costs that each "
        "worker recorded. Each corner names the command and commit of the runs that measured it.",
        "",
        "The first table of each library gives resistance and delay split per arc and edge. ELR is in kOhm "
        "and delays are in ps. The stage at fanout 3 is taken on its second switching at the fanout-3 ring's "
        "period, and the gate compares T0 + 3 T1 with it. From rest is the stage's first transition from its "
        "DC state, which is reported and not gated. The step error compares the step discharge into "
        f"{STEP_LOAD * 1e12:g} pF with C times the 50 to 100 % integral. Where the run holds the library's "
        "inv_1, the logical effort g = T1 / tau and the parasitic delay p = T0 / tau follow per arc and output "
        "edge, with tau the T1 of inv_1 for the same edge, and the mean of the two edges. "
        "The pin table gives, per input pin, the range of its capacitance in fF over its sensitising states for a "
        "rising and a falling input, each the charge drawn from the pin's ramp until the output has settled over "
        "the swing, at the bench's slew and load, and the greatest of them as Liberty's three attributes. "
        "The next table gives logic levels, "
        "currents and effective capacitance per arc. Currents "
        "are in uA (Iddq in pA), periods in ps and Ceff (ring) in fF per stage. "
        "Then, per arc and fanout, C_L (array) in fF from the slope of the open array's current "
        "against frequency and the greatest distance in % of a point from that line, with the saturation "
        "currents Idsn and Idsp in uA and CL0 and CL1 in fF. Next, I_L in pA per stage from the "
        "line's intercept with its standard error, and the shares of 5 I_L and 5 Iddq in the ring's whole "
        "current. Then the error in % of the ring model's delay t_pd = C_L (R_up + R_down) / 2 "
        "against the mean of the ring's edges, and of its current with the leak term against the ring's, in "
        "each ELR window. Then k_AC = t_pd / (C_L * integral) per edge, window and fanout, and a summary "
        "of k_AC over every arc and fanout beside the thesis coefficients, with the two-stage "
        "(positive-unate) arcs apart. The last compares the three "
        "capacitances of inv_1. Bench costs are the seconds "
        "each bench took in the cell's worker, which runs one ngspice thread, and the worker's peak resident "
        "memory.",
    ]
    if command:
        parts += ["", f"This page was written by `{command}`."]
    if verdicts:
        parts += ["", "## Sign-off", "", "Each `signoff` configuration below was run whole, with its benches on signoff's "
                  "own header and netlist, and its saved output ends in the verdict shown.", "",
                  _table(["run", "verdict"], verdicts)]
    for corner in corners:
        parts += _corner_section(build, corner, names)
    return "\n".join(parts) + "\n"


# unseen points of the committed models

def unseen_errors(checked, quantity):
    """Signed error in % of the direct value and ratio to the bound of every unseen point, edge and arc."""
    found = []
    for arc in checked.values():
        for result in arc["results"]:
            if result["quantity"] == quantity:
                found.append((result["pct"], result["ratio"], result))
    return found


def _worst_and_median(errors):
    worst = max(errors, key=lambda error: error[1])
    percents = [abs(pct) for pct, _, _ in errors if pct is not None]
    shown = "-" if worst[0] is None else f"{worst[0]:+.2f} %"
    return f"{worst[1]:.3f} ({shown})", f"{np.median(percents):.2f} %"


def grid_report(summary, corner, command):
    """A page of unseen-point errors per library and cell, with the runs that made the models."""
    from .models import run_commit

    runs = sorted({(model["generated_by"].split("`")[1], run_commit(model)) for _, _, model, _ in summary})
    lines = [f"# Unseen points at {corner}", "",
             "Each committed model file of `libs/models/` was read again, its surfaces refitted, its table refined "
             "and its 16 unseen points per arc looked up bilinearly in that table, for both output edges. The "
             "error of each lookup is taken against the point's direct grid run, and the gate allows 5 % or 2 ps, "
             "whichever is larger. Worst is the greatest ratio of an error to that bound, with the error in % of "
             "the direct value, and median is the median of the absolute errors in %. Grid seconds count the "
             "cell's worker after its deck was loaded, on one ngspice thread.", "",
             f"This page was written by `{command}`. The models were made by:", ""]
    lines += [f"- `{run}` at commit {commit}" for run, commit in runs]
    for library in dict.fromkeys(name for name, _, _, _ in summary):
        rows, every = [], {"delay": [], "slew": []}
        arcs = passed = transients = 0
        seconds = 0.0
        for name, cell, model, checked in summary:
            if name != library:
                continue
            try:
                cost = (float(model["cost"]["grid_seconds"]), int(model["cost"]["transients"]))
            except (KeyError, TypeError, ValueError) as error:
                raise AccordError(f"the model of {cell} records no grid cost ({error!r})") from None
            sizes = [found["refined"] for found in checked.values()]
            row = [_short(cell), str(len(checked)), f"{min(size[0] for size in sizes)} to {max(size[0] for size in sizes)}",
                   f"{min(size[1] for size in sizes)} to {max(size[1] for size in sizes)}"]
            for quantity in ("delay", "slew"):
                errors = unseen_errors(checked, quantity)
                every[quantity] += errors
                row += list(_worst_and_median(errors))
            within = sum(found["passes"] for found in checked.values())
            row += [f"{within} of {len(checked)}", f"{cost[0]}", f"{cost[1]}"]
            rows.append(row)
            arcs, passed, seconds, transients = (arcs + len(checked), passed + within, seconds + cost[0],
                                                 transients + cost[1])
        total = ["all", str(arcs), "", ""]
        for quantity in ("delay", "slew"):
            total += list(_worst_and_median(every[quantity]))
        total += [f"{passed} of {arcs}", f"{seconds:.1f}", f"{transients}"]
        rows.append(total)
        lines += ["", f"## {library}", "",
                  _table(["cell", "arcs", "slews", "loads", "delay worst", "delay median", "slew worst",
                          "slew median", "within gate", "grid s", "transients"], rows)]
    return "\n".join(lines) + "\n"


# signoff of the written libraries

MEDIAN_ITEM = re.compile(r"^(?P<median>[-+0-9.eE]+) % \(at most (?P<bound>[0-9.]+)\), the median of (?P<entries>\d+) "
                         r"entries; (?P<cell>\S+) is furthest, at (?P<furthest>[-+0-9.eE]+)%$")


def _report_json(path):
    try:
        report = json.loads(reference.read_text(path))
        return report["verdict"], report["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise reference.ReferenceError(f"{path}: not a signoff report ({error})") from None


def _configuration(path):
    try:
        configuration = tomllib.loads(reference.read_text(path))
        corners = [corner["name"] for corner in configuration["corner"] if corner.get("lib")]
        cells = [cell.split("__", 1)[-1] for cell in configuration["library"]["cells"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise reference.ReferenceError(f"{path}: not a signoff configuration with corners and cells "
                                       f"({error})") from None
    return corners, cells


def signoff_report(names, build, root, command):
    """Verdict of every saved signoff run and the kit median of each corner that its configuration judges."""
    rows, medians, runs = [], [], set()
    for name in names:
        run, verdict = _saved_run(Path(build) / f"signoff-{name}.txt")
        runs.add(f"- `{run}`")
        status, checks = _report_json(Path(build) / "signoff" / name / "report.json")
        if not verdict.startswith(f"SIGNOFF {status} "):
            raise reference.ReferenceError(f"{build}/signoff/{name}/report.json gives {status}, the saved run "
                                           f"{verdict.split(':')[0]}")
        corners, cells = _configuration(Path(root) / "signoff" / f"{name}.toml")
        counts = ", ".join(f"{check} {sum(item['status'] == 'pass' for item in body['items'])} of "
                           f"{len(body['items'])}" for check, body in checks.items()
                           if check in ("liberty", "logic", "arcs", "reference", "spec", "rebuilt", "faults")
                           and body.get("items"))
        rows.append([f"`{name}`", ", ".join(cells), ", ".join(corners), counts, verdict.split(":")[0]])
        found = {item["name"].split("/", 1)[0]: item for item in checks.get("reference", {}).get("items", [])}
        for corner in corners:
            item = found.get(corner)
            match = MEDIAN_ITEM.match(item["text"]) if item else None
            if match is None:
                raise reference.ReferenceError(f"{build}/signoff/{name}/report.json: no kit median at {corner}")
            medians.append([f"`{name}`", corner, f"{float(match['median']):.2f} %", match["entries"],
                            f"{match['cell'].split('__', 1)[-1]} ({float(match['furthest']):.1f} %)",
                            f"{match['bound']} %", item["status"]])
    parts = [
        "# Liberty sign-off",
        "",
        "Each written library was judged by `signoff run` on its configuration in `signoff/`, whole: OpenSTA and "
        "Yosys read it, its logic and senses agree with the transistors, and its delays, slews and pin "
        "capacitances agree with fresh ngspice runs (arcs). The reference check takes the median of the errors of "
        "its delay and slew tables against the kit's own tables of the same corner, which must be at most 25 % on "
        "plain netlists.",
        "",
        f"This page was written by `{command}` from the saved runs in `{build}/`. Each run was:",
        "",
        *sorted(runs),
        "",
        _table(["configuration", "cells", "corners", "items passed", "verdict"], rows),
        "",
        "## Kit median",
        "",
        _table(["configuration", "corner", "median error", "entries", "furthest cell", "bound", "status"], medians),
    ]
    return "\n".join(parts) + "\n"
