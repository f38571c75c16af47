import dataclasses
import json
import os
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

from . import benches, catalogue, kits, measure, netlists
from .characterise import logic_levels
from .deck import CellDeck, kit_source
from .simulator import NgSpice

ELR_TOLERANCE = 0.02


def _elr_figures(library, corner_name, cell_name, netlist_path, folder):
    """ELR in both windows for every arc and edge of one netlist of a cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, cell_name)
    if netlist_path is not None:
        subckt = netlists.parse_subckt(Path(netlist_path).read_text(), netlist_path)
        cell = dataclasses.replace(cell, subckt=subckt)
    spice = NgSpice(label=f"{cell.full_name} {netlist_path or 'kit'}")
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    deck = CellDeck(spice, cell.full_name, corner.name, source, cell.subckt.ports, cell.inputs, cell.output,
                    corner.vdd)
    sweeps = benches.elr(deck, cell.arcs)
    figures = {}
    for arc in cell.arcs:
        key = benches.arc_key(arc)
        v_high, v_low = logic_levels(benches.array(deck, arc))
        for edge in benches.EDGES:
            direction = "down" if edge == "fall" else "up"
            for window in measure.ELR_WINDOWS:
                sweep = sweeps[key][edge]
                figures[f"{key} {edge} {window}"] = measure.elr(sweep["v"], sweep["i"], v_low, v_high, window,
                                                                direction)
    return figures


def elr_differences(kit, fixture, tolerance=ELR_TOLERANCE):
    """Relative ELR difference of each arc, edge and window, and those past the tolerance."""
    if set(kit) != set(fixture):
        raise ValueError(f"the netlists give different arcs: {sorted(set(kit) ^ set(fixture))}")
    differences = {name: (fixture[name] - kit[name]) / kit[name] for name in kit}
    return differences, sorted(name for name, value in differences.items() if abs(value) > tolerance)


def check_fixture(fixture, library, cell_name, corner_name, build):
    fixture = Path(fixture).resolve()
    if not fixture.is_file():
        raise kits.KitError(f"no fixture netlist at {fixture}")
    root = Path(build).resolve() / "fixture-check" / corner_name
    context = get_context("spawn")
    with ProcessPoolExecutor(max_workers=2, mp_context=context, max_tasks_per_child=1) as pool:
        kit_job = pool.submit(_elr_figures, library, corner_name, cell_name, None, root / "kit")
        fixture_job = pool.submit(_elr_figures, library, corner_name, cell_name, str(fixture), root / "fixture")
        kit, theirs = kit_job.result(), fixture_job.result()
    differences, misses = elr_differences(kit, theirs)
    for name in sorted(differences):
        print(f"{name}: kit {kit[name] / 1e3:.4f} kOhm, fixture {theirs[name] / 1e3:.4f} kOhm, "
              f"{100 * differences[name]:+.3f} %")
    (root / "elr.json").write_text(json.dumps({"kit": kit, "fixture": theirs}))
    if misses:
        print(f"fixture ELR differs from the kit netlist by more than {ELR_TOLERANCE:.0%} on: {', '.join(misses)}")
        return 1
    print(f"fixture ELR agrees with the kit netlist within {ELR_TOLERANCE:.0%} on every arc, edge and window")
    return 0
