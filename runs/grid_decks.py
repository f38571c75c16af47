"""Cost of 10 grid points as one transient of the cell deck against 10 decks of one point each.

Run from the checkout as
    python runs/grid_decks.py --library hd --cell o21ai_4 --corner tt_025C_1v80
The 10 points are the first arc's training points at the three largest slews into the three smallest loads,
and the largest slew into the smallest load on the other edge, so that the transient's length is set by its
ramps. Each point deck runs in a fresh process that loads the device models again, as a characteriser that
writes one deck per point and starts ngspice on each does. It prints one row of the table in doc/budgets.rst.
"""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context

from accord import catalogue, grid, grid_bench, kits, measure
from accord.characterise import cell_deck_of
from accord.deck import kit_source
from accord.published import read_table
from accord.simulator import NgSpice


def one_deck(library_name, corner_name, cell_name, point):
    corner = kits.corner(corner_name)
    cell = catalogue.load(library_name, corner_name, cell_name)
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, corner_name))
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    spice = NgSpice(label=f"{cell.full_name} point")
    return grid_bench.single_point(spice, cell, corner_name, source, point, thresholds, corner.vdd)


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
    print(f"deck load {loaded - started:.1f} s, one transient {shared - loaded:.1f} s", file=sys.stderr, flush=True)

    # libngspice keeps every loaded circuit, and each further load is slower, so a deck gets its own process
    alone = []
    for each in points:
        begun = time.perf_counter()
        with ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) as pool:
            alone.append(pool.submit(one_deck, library.name, corner.name, cell.name, each).result())
        print(f"point deck {each.edge} {each.slew / grid.PS:.4g} ps {each.load / grid.FF:.4g} fF: "
              f"{time.perf_counter() - begun:.1f} s", file=sys.stderr, flush=True)
    separate = time.perf_counter()

    worst = max(abs(a[quantity] - b[quantity]) for a, b in zip(together, alone) for quantity in ("delay", "slew"))
    print(f"| {library.short} {cell.name} | {corner.name} | {len(points)} | {loaded - started:.1f} + "
          f"{shared - loaded:.1f} s in {transients} transient | {separate - shared:.1f} s in {len(points)} decks | "
          f"{(separate - shared) / (shared - started):.1f} | {worst / grid.PS:.4f} ps |")


if __name__ == "__main__":
    main()
