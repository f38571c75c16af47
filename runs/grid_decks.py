"""Cost of the grid points of one arc as transients of the cell deck against one deck of one point each.

Run from the checkout as
    python runs/grid_decks.py --library hd --cell nand3_1 --corner tt_025C_1v80 [--points 10]
The points are every training point-edge of the cell's first arc, or with --points N the first N of the arc's
training points at the three largest slews into the three smallest loads, so that each transient's length is set
by its ramps. Each point deck runs in a fresh process that loads the device models again, as a characteriser that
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

    # the deck's load is timed apart, to give the share of the models in each deck
    loading = spice.load
    seconds = []

    def timed_load(lines):
        begun = time.perf_counter()
        loading(lines)
        seconds.append(time.perf_counter() - begun)

    spice.load = timed_load
    result = grid_bench.single_point(spice, cell, corner_name, source, point, thresholds, corner.vdd)
    return result, sum(seconds)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--reference", default=".")
    parser.add_argument("--points", type=int, help="the first N of the slow points in place of every point")
    arguments = parser.parse_args()

    library = kits.library(arguments.library)
    corner = kits.corner(arguments.corner)
    cell = catalogue.load(library, corner.name, arguments.cell)
    indices = kits.read_timing_indices(library, corner.name, cell.name)
    table = read_table(grid.reference_table(arguments.reference, corner.name, library.name))
    shipped = grid_bench.shipped_timing(library, corner.name, cell.name)
    plans, training = grid.training_points(cell, grid.reference_lines(table, cell.full_name), indices, shipped)
    arc, index, _, _, first, count = plans[0]
    points = training[first:first + count]
    if arguments.points:
        points = [point for point in points if point.slew in index.slews[-3:] and point.load in index.loads[:3]]
        points = points[:arguments.points]
    thresholds = measure.Thresholds.from_header(kits.read_header(library, corner.name))
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)

    spice = NgSpice(label=cell.full_name)
    started = time.perf_counter()
    deck = cell_deck_of(spice, cell, corner, source)
    loaded = time.perf_counter()
    together, cost = grid_bench.grid(deck, points, thresholds, label=cell.full_name)
    transients = cost["transients"]
    shared = time.perf_counter()
    print(f"deck load {loaded - started:.1f} s, {transients} transients {shared - loaded:.1f} s", file=sys.stderr,
          flush=True)

    # libngspice keeps every loaded circuit, and each further load is slower, so a deck gets its own process
    alone, loads = [], 0.0
    for each in points:
        begun = time.perf_counter()
        with ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) as pool:
            result, load = pool.submit(one_deck, library.name, corner.name, cell.name, each).result()
        alone.append(result)
        loads += load
        print(f"point deck {each.edge} {each.slew / grid.PS:.4g} ps {each.load / grid.FF:.4g} fF: "
              f"{time.perf_counter() - begun:.1f} s", file=sys.stderr, flush=True)
    separate = time.perf_counter()

    worst = max(abs(a[quantity] - b[quantity]) for a, b in zip(together, alone) for quantity in ("delay", "slew"))
    print(f"| {library.short} {cell.name} {arc.pin} | {corner.name} | {len(points)} | {loaded - started:.1f} + "
          f"{shared - loaded:.1f} s in {transients} transients | {separate - shared:.1f} s in {len(points)} decks, "
          f"{100 * loads / (separate - shared):.0f} % in model loads | {(separate - shared) / (shared - started):.1f} | "
          f"{worst / grid.PS:.4f} ps |")


if __name__ == "__main__":
    main()
