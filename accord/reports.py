from pathlib import Path

import numpy as np

from . import kits, reference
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


def _level_table(rows):
    arcs = [row for row in rows if row["edge"] == "rise"]
    return _table(
        ["cell", "pin", "V_H (V)", "V_L (V)", "Iddq", "period fo1", "Idda fo1", "Ceff fo1", "Ceff fo2",
         "Ceff fo3", "Ceff fo4"],
        [[_short(row["cell"]), row["pin"], _number(row, "v_high_v", 4), _number(row, "v_low_v", 4),
          _significant(row, "iddq_na", 1e3), _number(row, "period_fo1_ps"), _number(row, "idda_fo1_ua"),
          _number(row, "ceff_fo1_ff"), _number(row, "ceff_fo2_ff"), _number(row, "ceff_fo3_ff"),
          _number(row, "ceff_fo4_ff")] for row in arcs])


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
        parts += ["", f"### {name}", "", _delay_table(rows), "", _level_table(rows)]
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
    """The last line of each saved signoff run, which is its verdict."""
    rows = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise reference.ReferenceError(f"{path}: no saved signoff run")
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        if not lines or not lines[0].startswith("# signoff run "):
            raise reference.ReferenceError(f"{path}: the saved signoff run does not begin with its command and commit")
        if not lines[-1].startswith("SIGNOFF "):
            raise reference.ReferenceError(f"{path}: the saved signoff run ends without a verdict")
        rows.append([f"`{lines[0].removeprefix('# ')}`", lines[-1].strip()])
    return rows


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
        "DC state, which is reported and not gated. The step error compares the 1 pF step discharge with C times the 50 to 100 % "
        "integral. The second table gives logic levels, currents and effective capacitance per arc. Currents "
        "are in uA (Iddq in pA), periods in ps and Ceff (ring) in fF per stage. Bench costs are the seconds "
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
