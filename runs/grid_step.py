"""Step rule of the grid bench against a fixed 0.25 ps step, and its repeatability when batches change.

Run from the checkout as
    python runs/grid_step.py study --reference ROOT --out FOLDER --jobs 5
    python runs/grid_step.py table --out FOLDER
where ROOT/runs/reference holds the reference data of every cell and corner, whose lines set the run lengths.
The table is the one in runs/grid-step.md.
"""
import argparse
import dataclasses
import json
import math
import random
import subprocess
import sys
import time
from pathlib import Path

from accord import benches, catalogue, grid, grid_bench, kits, measure, models, nldm
from accord.characterise import cell_deck_of
from accord.deck import kit_source
from accord.published import read_table
from accord.simulator import NgSpice

CELLS = (("sky130_fd_sc_hd", "inv_1"), ("sky130_fd_sc_hd", "o21ai_4"), ("sky130_fd_sc_hd", "buf_1"))
CORNERS = ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")
FINE = 0.25e-12
# the step of the committed models
FIXED = 1e-12
# the rule must hold every value within this share of the unseen-point bound of the fine run
SHARE = 0.1
SEED = 24
CHUNKS = 3
MODES = ("fine", "fixed", "ladder", "recomposed")
# the fine runs are split per arc to spread them over the cores, and the fixed ones run as the committed bench ran
PER_ARC = ("fine",)
FIXED_STEP = ("fine", "fixed")
WEIGHTS = {"fine": 4.0, "fixed": 1.0, "ladder": 0.4, "recomposed": 0.4}
CORNER_WEIGHTS = {"tt_025C_1v80": 1.0, "ss_n40C_1v44": 2.7, "ff_100C_1v95": 1.3}


def rule(arguments):
    return {"method": grid_bench.GRID_METHOD, "reltol": arguments.reltol, "run_steps": arguments.run_steps,
            "ladder_ps": grid_bench.LADDER_BASE / grid.PS}


def part_name(cell, corner, mode, arc):
    label = "all" if arc is None else arc.replace(":", "_").replace("!", "n").replace("&", "+")
    return f"{cell}.{corner}.{mode}.{label}.json"


def point_key(point):
    return f"{benches.arc_key(point.arc)} {point.edge} {point.slew:.6g} {point.load:.6g}"


def cell_points(library_name, cell_name, corner_name, reference):
    library = kits.library(library_name)
    cell = catalogue.load(library, corner_name, cell_name)
    lines = grid.reference_lines(read_table(grid.reference_table(reference, corner_name, library.name)), cell.full_name)
    indices = kits.read_timing_indices(library, corner_name, cell_name)
    shipped = grid_bench.shipped_timing(library, corner_name, cell_name)
    _, points = grid.training_points(cell, lines, indices, shipped)
    return cell, points


# one part

def run_part(arguments):
    # another rule than the bench's own, for a study of rules
    grid_bench.RUN_STEPS = arguments.run_steps
    corner = kits.corner(arguments.corner)
    cell, points = cell_points(arguments.library, arguments.cell, corner.name, arguments.reference)
    if arguments.arc is not None:
        points = [point for point in points if benches.arc_key(point.arc) == arguments.arc]
        if not points:
            raise SystemExit(f"{cell.full_name} has no arc {arguments.arc}")
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, corner.name))
    spice = NgSpice(label=cell.full_name)
    deck = cell_deck_of(spice, cell, corner, kit_source(kits.models_path(), corner.section, corner.temp,
                                                        cell.subckt.text))

    started = time.perf_counter()
    if arguments.mode in FIXED_STEP:
        # without a shipped estimate the bench orders points by their run, as the committed bench did
        plain = [dataclasses.replace(point, shipped=None) for point in points]
        step = FINE if arguments.mode == "fine" else FIXED
        if arguments.mode == "fixed":
            # the 1 ps bench at reltol 1e-4 aborted with a time step too small at the stop of o21ai_4 at
            # ss_n40C_1v44, and of inv_1 there with half a step added, so its runs end a quarter step later
            grid_bench.whole_steps = lambda length, step: (math.ceil(length / step - 1e-6) + 0.25) * step
        results, cost = grid_bench.grid(deck, plain, thresholds, step=step, reltol=grid_bench.DECK_RELTOL,
                                        label=cell.full_name)
    elif arguments.mode == "ladder":
        results, cost = grid_bench.grid(deck, points, thresholds, reltol=arguments.reltol, label=cell.full_name)
    else:
        order = list(range(len(points)))
        random.Random(SEED).shuffle(order)
        results, cost = [None] * len(points), {"transients": 0, "simulated_s": 0.0}
        for chunk in range(CHUNKS):
            numbers = order[chunk::CHUNKS]
            found, part = grid_bench.grid(deck, [points[number] for number in numbers], thresholds,
                                          reltol=arguments.reltol, label=cell.full_name)
            for number, result in zip(numbers, found):
                results[number] = result
            cost = {key: cost[key] + part[key] for key in cost}
    seconds = time.perf_counter() - started

    record = {
        "library": cell.library.name, "cell": cell.name, "corner": corner.name, "mode": arguments.mode,
        "arc": arguments.arc, "rule": rule(arguments) if arguments.mode not in FIXED_STEP else None,
        "seconds": round(seconds, 2), **cost,
        "points": {point_key(point): {"delay": result["delay"], "slew": result["slew"], "step": result["step"]}
                   for point, result in zip(points, results)},
    }
    path = Path(arguments.out) / part_name(cell.name, corner.name, arguments.mode, arguments.arc)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{path.name}: {len(points)} point-edges in {seconds:.1f} s, {cost['transients']} transients")


# every part, a few at a time

def parts(corners):
    found = []
    for library_name, cell_name in CELLS:
        for corner_name in corners:
            cell = catalogue.load(kits.library(library_name), corner_name, cell_name)
            for mode in MODES:
                arcs = [benches.arc_key(arc) for arc in cell.arcs] if mode in PER_ARC else [None]
                size = 98 * (1 if mode in PER_ARC else len(cell.arcs))
                for arc in arcs:
                    weight = WEIGHTS[mode] * CORNER_WEIGHTS[corner_name] * size
                    found.append((weight, library_name, cell_name, corner_name, mode, arc))
    return sorted(found, key=lambda item: -item[0])


def run_study(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    waiting = [item for item in parts(arguments.corners) if item[4] in arguments.modes
               if not (out / part_name(item[2], item[3], item[4], item[5])).is_file()]
    running, failed = [], []
    while waiting or running:
        while waiting and len(running) < arguments.jobs:
            _, library_name, cell_name, corner_name, mode, arc = waiting.pop(0)
            command = [sys.executable, __file__, "part", "--library", library_name, "--cell", cell_name,
                       "--corner", corner_name, "--mode", mode, "--reference", arguments.reference, "--out", str(out),
                       "--run-steps", str(arguments.run_steps), "--reltol", repr(arguments.reltol),
                       *(["--arc", arc] if arc is not None else [])]
            running.append((command, subprocess.Popen(command)))
        time.sleep(1)
        for item in list(running):
            if item[1].poll() is not None:
                running.remove(item)
                if item[1].returncode:
                    failed.append(" ".join(item[0][2:]))
    if failed:
        raise SystemExit("failed parts:\n" + "\n".join(failed))


# the table

def load_parts(out):
    found = {}
    for path in sorted(Path(out).glob("*.json")):
        record = json.loads(path.read_text())
        key = (record["cell"], record["corner"], record["mode"])
        found.setdefault(key, []).append(record)
    return found


def merged(records, label):
    if not records:
        raise SystemExit(f"no run of {label}")
    points, seconds, transients = {}, 0.0, 0
    for record in records:
        points.update(record["points"])
        seconds += record["seconds"]
        transients += record["transients"]
    return points, seconds, transients


def worst(values, references, scale, quantity):
    """The largest ratio of a difference to its bound over every point, and where it lies."""
    pct, ps = scale
    if set(values) != set(references):
        raise SystemExit(f"the runs hold different points ({len(values)} against {len(references)})")
    ratios = {key: abs(values[key][quantity] - references[key][quantity])
              / max(pct / 100 * abs(references[key][quantity]), ps * grid.PS) for key in references}
    key = max(ratios, key=lambda item: (ratios[item], item))
    change = values[key][quantity] - references[key][quantity]
    return ratios[key], f"{change / grid.PS:+.4f} ps on {key}"


def table(arguments):
    found = load_parts(arguments.out)
    rules = {json.dumps(record["rule"], sort_keys=True) for records in found.values() for record in records
             if record["rule"] is not None}
    if len(rules) != 1:
        raise SystemExit(f"the rule runs were made with {len(rules)} rules: {sorted(rules)}")
    print(f"rule: {rules.pop()}")
    tenth = (SHARE * nldm.GATE_PCT, SHARE * nldm.GATE_PS)
    rows, notes = [], []
    for library_name, cell_name in CELLS:
        for corner_name in CORNERS:
            label = f"{cell_name} {corner_name}"
            cell = catalogue.load(kits.library(library_name), corner_name, cell_name)
            arcs = {benches.arc_key(arc) for arc in cell.arcs}
            for mode in PER_ARC:
                have = {record["arc"] for record in found.get((cell_name, corner_name, mode), [])}
                if have != arcs:
                    raise SystemExit(f"{label} {mode}: runs of {sorted(have)}, not of every arc {sorted(arcs)}")
            fine, _, _ = merged(found.get((cell_name, corner_name, "fine"), []), f"{label} fine")
            _, fixed_seconds, _ = merged(found.get((cell_name, corner_name, "fixed"), []), f"{label} fixed")
            ladder, ladder_seconds, transients = merged(found.get((cell_name, corner_name, "ladder"), []),
                                                        f"{label} ladder")
            again, _, _ = merged(found.get((cell_name, corner_name, "recomposed"), []), f"{label} recomposed")
            figures = {}
            for quantity in grid.QUANTITIES:
                figures[quantity] = worst(ladder, fine, tenth, quantity)
                figures["again " + quantity] = worst(again, fine, tenth, quantity)
                figures["repeat " + quantity] = worst(again, ladder, models.REPEAT[quantity], quantity)
            steps = sorted({value["step"] for value in ladder.values()})
            rows.append([f"hd {cell_name}", corner_name, str(len(fine)),
                         f"{figures['delay'][0]:.3f}", f"{figures['slew'][0]:.3f}",
                         f"{max(figures['again delay'][0], figures['again slew'][0]):.3f}",
                         f"{figures['repeat delay'][0]:.3f}", f"{figures['repeat slew'][0]:.3f}",
                         f"{steps[0] / grid.PS:g} to {steps[-1] / grid.PS:g}", str(transients),
                         f"{ladder_seconds:.1f}", f"{fixed_seconds:.1f}", f"{fixed_seconds / ladder_seconds:.1f}"])
            notes += [f"{label} {name}: {ratio:.3f}, {where}" for name, (ratio, where) in figures.items()]
    print("| cell | corner | point-edges | delay | slew | recomposed | repeat delay | repeat slew | steps (ps) | "
          "transients | rule (s) | 1 ps (s) | speed-up |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()
    print("\n".join(notes))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("study")
    study.add_argument("--reference", required=True)
    study.add_argument("--out", required=True)
    study.add_argument("--jobs", type=int, default=5)
    study.add_argument("--corners", nargs="+", choices=CORNERS, default=CORNERS)
    study.add_argument("--modes", nargs="+", choices=MODES, default=MODES)
    part = commands.add_parser("part")
    for name in ("--library", "--cell", "--corner", "--reference", "--out"):
        part.add_argument(name, required=True)
    part.add_argument("--mode", choices=MODES, required=True)
    part.add_argument("--arc")
    for command in (study, part):
        command.add_argument("--run-steps", type=int, default=grid_bench.RUN_STEPS)
        command.add_argument("--reltol", type=float, default=grid_bench.GRID_RELTOL)
    summary = commands.add_parser("table")
    summary.add_argument("--out", required=True)
    arguments = parser.parse_args()
    {"study": run_study, "part": run_part, "table": table}[arguments.command](arguments)


if __name__ == "__main__":
    main()
