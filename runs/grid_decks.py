"""Cost of 10 grid points as one transient of the cell deck against 10 decks of one point each.

Run from the checkout as
    python runs/grid_decks.py --library hd --cell o21ai_4 --corner tt_025C_1v80
The 10 points are the first arc's training points at the three largest slews into the three smallest loads,
and the largest slew into the smallest load on the other edge, so that the transient's length is set by its
ramps. Each point deck loads the device models again, as a characteriser that writes one deck per point does.
It prints one row of the table in doc/budgets.rst.
"""
import argparse
import time

from accord import catalogue, grid, grid_bench, kits, measure
from accord.characterise import cell_deck_of
from accord.deck import kit_source
from accord.published import read_table
from accord.simulator import NgSpice


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--reference", default=".")
    arguments = parser.parse_args()

    library = kits.library(arguments.library)
    corner = kits.corner(arguments.corner)
    cell = catalogue.load(library, corner.name, arguments.cell)
    arc = cell.arcs[0]
    index = grid.arc_index(kits.read_timing_indices(library, corner.name, cell.name), arc, cell.full_name)
    table = read_table(grid.reference_table(arguments.reference, corner.name, library.name))
    lines = grid.arc_lines(grid.reference_lines(table, cell.full_name), arc, cell.full_name)

    def point(edge, slew, load):
        estimate = abs(lines[edge]["delay"](load)) + lines[edge]["slew"](load)
        return grid_bench.GridPoint(arc, edge, slew, load, estimate)

    points = [point(edge, slew, load) for edge in grid.EDGES for slew in index.slews[-3:] for load in index.loads[:3]]
    points = points[:10]
    thresholds = measure.Thresholds.from_header(kits.read_header(library, corner.name))
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)

    spice = NgSpice(label=cell.full_name)
    started = time.perf_counter()
    deck = cell_deck_of(spice, cell, corner, source)
    loaded = time.perf_counter()
    together, cost = grid_bench.grid(deck, points, thresholds, label=cell.full_name)
    transients = cost["transients"]
    shared = time.perf_counter()
    spice.command("remcirc")

    alone = []
    for each in points:
        alone.append(grid_bench.single_point(spice, cell, corner.name, source, each, thresholds, corner.vdd))
        spice.command("remcirc")
    separate = time.perf_counter()

    worst = max(abs(a[quantity] - b[quantity]) for a, b in zip(together, alone) for quantity in ("delay", "slew"))
    print(f"| {library.short} {cell.name} | {corner.name} | {len(points)} | {loaded - started:.1f} + "
          f"{shared - loaded:.1f} s in {transients} transient | {separate - shared:.1f} s in {len(points)} decks | "
          f"{(separate - shared) / (shared - started):.1f} | {worst / grid.PS:.4f} ps |")


if __name__ == "__main__":
    main()
