"""Bench and grid costs of every cell of a main-job build, as the table of doc/budgets.rst.

Run from the checkout as
    python runs/bench_costs.py BUILD CORNER
after `accord run --build BUILD --corner CORNER`. It reads each cell's raw.json and model.json.
"""
import argparse
import json
import sys
from pathlib import Path

COLUMNS = ("cell", "arcs", "load", "ELR", "array", "step", "pincap", "ring", "array frequency", "stage", "grid",
           "total", "model loads", "memory (MB)")


def cell_row(folder):
    raw = json.loads((folder / "raw.json").read_text())
    model = json.loads((folder / "model.json").read_text())
    costs = raw["costs"]
    rings = sum(value for name, value in costs.items() if name.startswith("ring "))
    grid = model["cost"]["grid_seconds"]
    library = raw["library"].removeprefix("sky130_fd_sc_")
    return [f"{library} {folder.name}", str(len(raw["arcs"])), f"{costs['load']:.1f}", f"{costs['elr']:.1f}",
            f"{costs['array']:.1f}", f"{costs['step']:.1f}", f"{costs['pincap']:.1f}", f"{rings:.1f}",
            f"{costs['array frequency']:.1f}", f"{costs['stage']:.1f}", f"{grid:.1f}",
            f"{costs['total'] + grid:.1f}", str(model["cost"]["model_loads"]), f"{raw['worker_memory_mb']:.0f}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build")
    parser.add_argument("corner")
    arguments = parser.parse_args()
    rows = []
    for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        folder = Path(arguments.build) / arguments.corner / library
        if not folder.is_dir():
            sys.exit(f"{folder}: no build of {library}")
        rows += [cell_row(cell) for cell in sorted(path for path in folder.iterdir() if (path / "raw.json").is_file())]
    if not rows:
        sys.exit(f"{arguments.build}: no cell with raw data at {arguments.corner}")
    print(".. csv-table::\n   :header: " + ", ".join(f'"{name}"' for name in COLUMNS) + "\n")
    for row in rows:
        print("   " + ", ".join(row))


if __name__ == "__main__":
    main()
