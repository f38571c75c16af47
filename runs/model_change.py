"""Change of every training and unseen value between the committed models and the models of a build.

Run from the checkout, before the build's models are published, as
    python runs/model_change.py BUILD CORNER COMMAND > runs/grid-renewal.md
COMMAND names the run that made the build. Unseen points are compared where both models hold the same point,
which is every random point and every bend centre that did not move.
"""
import json
import sys
from pathlib import Path

from accord import grid, kits
from accord.models import REPEAT

EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")


def ratio(new, old, quantity):
    share, floor = REPEAT[quantity]
    return abs(new - old) / max(share / 100 * abs(old), floor * grid.PS)


def compare(old, new, label):
    """Worst change over the committed-model tolerance of the training and the shared unseen values."""
    worst = {"training": (0.0, ""), "unseen": (0.0, "")}
    shared = total = 0
    old_arcs = {record["key"]: record for record in old["arcs"]}
    for record in new["arcs"]:
        before = old_arcs[record["key"]]
        for edge in EDGES:
            for quantity in QUANTITIES:
                fresh = record["surfaces"][edge][quantity]
                committed = before["surfaces"][edge][quantity]
                for i, row in enumerate(fresh["values"]):
                    for j, value in enumerate(row):
                        found = ratio(value, committed["values"][i][j], quantity)
                        if found > worst["training"][0]:
                            worst["training"] = (found, f"{label} {record['key']} {edge} {quantity} at "
                                                        f"{fresh['slews'][i] / grid.PS:.4g} ps and "
                                                        f"{fresh['loads'][j] / grid.FF:.4g} fF, "
                                                        f"{(value - committed['values'][i][j]) / grid.PS:+.4f} ps")
        points = {tuple(point): number for number, point in enumerate(before["unseen"]["points"])}
        for number, point in enumerate(record["unseen"]["points"]):
            total += 1
            if tuple(point) not in points:
                continue
            shared += 1
            other = points[tuple(point)]
            for edge in EDGES:
                for quantity in QUANTITIES:
                    value = record["unseen"]["direct"][edge][quantity][number]
                    committed = before["unseen"]["direct"][edge][quantity][other]
                    found = ratio(value, committed, quantity)
                    if found > worst["unseen"][0]:
                        worst["unseen"] = (found, f"{label} {record['key']} {edge} {quantity} at "
                                                  f"{point[0] / grid.PS:.4g} ps and {point[1] / grid.FF:.4g} fF, "
                                                  f"{(value - committed) / grid.PS:+.4f} ps")
    return worst, shared, total


def main():
    build, corner, command = sys.argv[1], sys.argv[2], sys.argv[3]
    rows, overall = [], {"training": (0.0, ""), "unseen": (0.0, "")}
    old_seconds = new_seconds = 0.0
    for library in kits.LIBRARIES:
        for path in sorted((Path(build) / corner / library).glob(f"*/{grid.MODEL}")):
            cell = path.parent.name
            committed = grid.committed_path(".", corner, library, cell)
            if not committed.is_file():
                continue
            old, new = json.loads(committed.read_text()), json.loads(path.read_text())
            label = f"{kits.library(library).short} {cell}"
            worst, shared, total = compare(old, new, label)
            for kind in overall:
                if worst[kind][0] > overall[kind][0]:
                    overall[kind] = worst[kind]
            old_seconds += old["cost"]["grid_seconds"]
            new_seconds += new["cost"]["grid_seconds"]
            rows.append(f"| {label} | {worst['training'][0]:.3f} | {worst['unseen'][0]:.3f} | {shared} of {total} | "
                        f"{old['cost']['grid_seconds']:.1f} | {new['cost']['grid_seconds']:.1f} |")
    if not rows:
        sys.exit(f"{build}: no model of a committed cell at {corner}")
    print("# Grid step renewal\n")
    print(f"Written by `python runs/model_change.py {build} {corner} ...` for the models of `{command}`, against the "
          "committed models of the fixed 1 ps step. A change is given over the committed-model tolerance (0.1 % or "
          "0.05 ps on delay, 0.5 % or 0.1 ps on slew). Unseen values are compared where both models hold the point. "
          "The grid seconds are each run's own, on one ngspice thread, under the load of its own run.\n")
    print("| cell | worst training change | worst unseen change | shared unseen points | grid s, 1 ps | grid s, "
          "ladder |\n|---|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"\nThe largest training change is {overall['training'][0]:.3f} of the tolerance ({overall['training'][1]}), "
          f"and the largest unseen change {overall['unseen'][0]:.3f} ({overall['unseen'][1]}). The grid took "
          f"{new_seconds:.0f} s over all cells against {old_seconds:.0f} s at 1 ps.")


if __name__ == "__main__":
    main()
