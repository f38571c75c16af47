"""Stage delay at fanout 3 with the side loads driving nothing and driving their own fanout-3 load.

Run from the repository root after `accord run` has characterised inv_1 and nand3_1 at tt_025C_1v80:

    .venv/bin/python runs/side_loads.py --build build

The input capacitance of the arc's pin is taken from the ring, as the mean step of Ceff (ring) per added
fanout, and each bank of two cells then drives 2 * 3 times it.
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

CORNER = "tt_025C_1v80"
ARCS = (("sky130_fd_sc_hd", "inv_1", "A"), ("sky130_fd_sc_hd", "nand3_1", "C"),
        ("sky130_fd_sc_hdll", "inv_1", "A"), ("sky130_fd_sc_hdll", "nand3_1", "C"))


def input_capacitance(build, library, cell, pin):
    from accord import reference

    rows = [row for row in reference.checked_rows(build, CORNER, library)
            if row["cell"] == f"{library}__{cell}" and row["pin"] == pin]
    if not rows:
        raise SystemExit(f"{build} holds no rows of {library} {cell} {pin}")
    row = rows[0]
    return (row["ceff_fo4_ff"] - row["ceff_fo1_ff"]) / 3 * 1e-15, row["period_fo3_ps"] * 1e-12


def chains(library, cell_name, pin, period, side_load):
    from accord import benches, catalogue, kits, measure
    from accord.deck import CellDeck, kit_source
    from accord.simulator import NgSpice

    corner = kits.corner(CORNER)
    cell = catalogue.load(library, CORNER, cell_name)
    spice = NgSpice(label=cell.full_name)
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    deck = CellDeck(spice, cell.full_name, CORNER, source, cell.subckt, cell.inputs, cell.output, corner.vdd)
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, corner.name))
    arc = next(arc for arc in cell.arcs if arc.pin == pin)
    bare = benches.stage_chain(deck, arc, period, thresholds)
    loaded = benches.stage_chain(deck, arc, period, thresholds, side_load=side_load)
    return bare, loaded


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args()
    results = []
    with ProcessPoolExecutor(max_workers=len(ARCS), mp_context=get_context("spawn")) as pool:
        jobs = []
        for library, cell, pin in ARCS:
            capacitance, period = input_capacitance(arguments.build, library, cell, pin)
            jobs.append((library, cell, pin, capacitance,
                         pool.submit(chains, library, cell, pin, period, 2 * 3 * capacitance)))
        for library, cell, pin, capacitance, job in jobs:
            bare, loaded = job.result()
            results.append({"library": library, "cell": cell, "pin": pin, "input_ff": capacitance * 1e15,
                            **{f"{edge}_ps": bare[f"delay_{edge}"] * 1e12 for edge in ("rise", "fall")},
                            **{f"{edge}_loaded_ps": loaded[f"delay_{edge}"] * 1e12 for edge in ("rise", "fall")}})
    print("| library | cell | pin | C_in (fF) | edge | side loads bare (ps) | side loads loaded (ps) | change % |")
    print("|---|---|---|---|---|---|---|---|")
    for result in results:
        for edge in ("rise", "fall"):
            bare, loaded = result[f"{edge}_ps"], result[f"{edge}_loaded_ps"]
            print(f"| {result['library']} | {result['cell']} | {result['pin']} | {result['input_ff']:.3f} | {edge} "
                  f"| {bare:.2f} | {loaded:.2f} | {100 * (loaded - bare) / bare:+.2f} |")
    print(json.dumps(results), file=sys.stderr)


if __name__ == "__main__":
    main()
