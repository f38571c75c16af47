"""Step convergence of the grid bench: every training point of every arc of one cell at a step and at half of it.

Run from the checkout as
    python runs/grid_step.py --library hd --cell o21ai_4 --corner ss_n40C_1v44 --reference ROOT
where ROOT/runs/reference holds the reference data of that corner, whose lines set the run lengths.
It prints one row of the table in runs/grid-step.md.
"""
import argparse
import time

import numpy as np

from accord import benches, catalogue, grid, grid_bench, kits, measure
from accord.characterise import cell_deck_of
from accord.deck import kit_source
from accord.published import read_table
from accord.simulator import NgSpice

# halving the step may move a delay or a slew by no more than these, in % and ps
BOUNDS = {"delay": (0.1, 0.05), "slew": (0.5, 0.1)}


def training_points(cell, lines):
    indices = kits.read_timing_indices(cell.library, cell.corner.name, cell.name)
    points = []
    for arc in cell.arcs:
        index = grid.arc_index(indices, arc, cell.full_name)
        arc_line = grid.arc_lines(lines, arc, cell.full_name)

        def estimates(edge, slew, load, arc_line=arc_line):
            return abs(arc_line[edge]["delay"](load)) + arc_line[edge]["slew"](load)

        points += grid._points(arc, index.slews, index.loads, estimates)
    return points


def worst_change(points, coarse, fine, quantity):
    pct, ps = BOUNDS[quantity]
    ratios = [abs(a[quantity] - b[quantity]) / max(pct / 100 * abs(b[quantity]), ps * grid.PS)
              for a, b in zip(coarse, fine)]
    worst = int(np.argmax(ratios))
    point = points[worst]
    change = coarse[worst][quantity] - fine[worst][quantity]
    return ratios[worst], (f"{change / grid.PS:+.4f} ps ({100 * change / fine[worst][quantity]:+.3f} %) on "
                           f"{benches.arc_key(point.arc)} {point.edge} at {point.slew / grid.PS:.4g} ps and "
                           f"{point.load / grid.FF:.4g} fF")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--reference", default=".")
    parser.add_argument("--step", type=float, default=grid_bench.GRID_STEP / grid.PS, help="ps")
    arguments = parser.parse_args()

    library = kits.library(arguments.library)
    corner = kits.corner(arguments.corner)
    cell = catalogue.load(library, corner.name, arguments.cell)
    table = read_table(grid.reference_table(arguments.reference, corner.name, library.name))
    points = training_points(cell, grid.reference_lines(table, cell.full_name))
    thresholds = measure.Thresholds.from_header(kits.read_header(library, corner.name))
    spice = NgSpice(label=cell.full_name)
    deck = cell_deck_of(spice, cell, corner, kit_source(kits.models_path(), corner.section, corner.temp,
                                                        cell.subckt.text))
    runs = []
    for step in (arguments.step, arguments.step / 2):
        started = time.perf_counter()
        results, cost = grid_bench.grid(deck, points, thresholds, step=step * grid.PS, label=cell.full_name)
        runs.append((results, cost["transients"], time.perf_counter() - started))
    (coarse, transients, first), (fine, _, second) = runs
    cells = [f"{library.short} {cell.name}", corner.name, str(len(points)), f"{arguments.step:g}"]
    for quantity in ("delay", "slew"):
        ratio, where = worst_change(points, coarse, fine, quantity)
        cells += [f"{ratio:.2f}", where]
    cells += [f"{first:.1f}", f"{second:.1f}"]
    print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
