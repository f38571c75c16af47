import json
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

from . import kits
from .characterise import elr_figures

ELR_TOLERANCE = 0.02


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
        kit_job = pool.submit(elr_figures, library, corner_name, cell_name, None, root / "kit")
        fixture_job = pool.submit(elr_figures, library, corner_name, cell_name, str(fixture), root / "fixture")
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
