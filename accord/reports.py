import json
import subprocess
from pathlib import Path

from . import kits
from .proofs import read_reference


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"{head} with uncommitted changes" if dirty else head


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def _number(row, column, digits=2):
    return f"{float(row[column]):.{digits}f}"


def _short(cell):
    return cell.split("__", 1)[-1]


def first_cells(build, corner, libraries, command):
    parts = [
        f"# First cells at {corner}",
        "",
        f"Every figure below comes from `{command}` at commit {commit()}, run on the kits' netlists with "
        "ngspice through libngspice. The report is written by `accord report` from the reference data "
        f"in `build/{corner}/LIBRARY/reference.csv` and the bench costs that each worker recorded.",
    ]
    costs = []
    for library in libraries:
        name = kits.library(library).name
        rows = read_reference(Path(build) / corner / name / "reference.csv")
        parts += ["", f"## {name}", "", "Resistance and delay split per arc and edge. ELR is in kOhm, "
                  "delays in ps. The step column is the 1 pF step discharge against C times the "
                  "50 to 100 % integral."]
        parts += ["", _table(
            ["cell", "pin", "when", "edge", "ELR 10-90", "ELR 50-100", "step error %", "fo1", "fo2", "fo3",
             "fo4", "T0", "T1", "T0 + 3 T1", "stage fo3", "error %"],
            [[_short(row["cell"]), row["pin"], row["when"] or "-", row["edge"], _number(row, "elr_10_90_kohm", 3),
              _number(row, "elr_50_100_kohm", 3), _number(row, "step_error_pct"), _number(row, "tpd_fo1_ps"),
              _number(row, "tpd_fo2_ps"), _number(row, "tpd_fo3_ps"), _number(row, "tpd_fo4_ps"),
              _number(row, "t0_ps"), _number(row, "t1_ps"), _number(row, "fo3_predicted_ps"),
              _number(row, "fo3_stage_ps"), _number(row, "fo3_error_pct")] for row in rows])]
        parts += ["", "Logic levels, currents and effective capacitance per arc. Currents are in uA "
                  "(Iddq in nA), periods in ps and Ceff (ring) in fF per stage."]
        arcs = [row for row in rows if row["edge"] == "rise"]
        parts += ["", _table(
            ["cell", "pin", "V_H (V)", "V_L (V)", "Iddq", "period fo1", "Idda fo1", "Ceff fo1", "Ceff fo2",
             "Ceff fo3", "Ceff fo4"],
            [[_short(row["cell"]), row["pin"], _number(row, "v_high_v", 4), _number(row, "v_low_v", 4),
              _number(row, "iddq_na", 4), _number(row, "period_fo1_ps"), _number(row, "idda_fo1_ua"),
              _number(row, "ceff_fo1_ff"), _number(row, "ceff_fo2_ff"), _number(row, "ceff_fo3_ff"),
              _number(row, "ceff_fo4_ff")] for row in arcs])]
        for raw_path in sorted((Path(build) / corner / name).glob("*/raw.json")):
            raw = json.loads(raw_path.read_text())
            costs.append((raw, name))
    if costs:
        benches = list(dict.fromkeys(key for raw, _ in costs for key in raw["costs"]))
        parts += ["", "## Bench costs", "", "Seconds per bench for each cell's worker, one ngspice thread each, "
                  "and the worker's peak resident memory."]
        parts += ["", _table(
            ["cell"] + benches + ["memory (MB)"],
            [[raw["cell"]] + [f"{raw['costs'].get(bench, 0):.1f}" if bench in raw["costs"] else "-"
                              for bench in benches] + [f"{raw['worker_memory_mb']:.0f}"] for raw, _ in costs])]
    return "\n".join(parts) + "\n"
