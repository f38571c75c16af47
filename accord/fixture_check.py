import json
import sys
import time
from pathlib import Path

from . import catalogue, kits, netlists, reference, workers
from .errors import AccordError
from .measure import ELR_TOLERANCE

FIGURES = "elr.json"


class FixtureError(AccordError):
    pass


def elr_differences(kit, fixture, tolerance=ELR_TOLERANCE):
    """Relative ELR difference of each arc, edge and window, and those past the tolerance."""
    if set(kit) != set(fixture):
        raise FixtureError(f"the netlists give different arcs: {sorted(set(kit) ^ set(fixture))}")
    differences = {name: (fixture[name] - kit[name]) / kit[name] for name in kit}
    return differences, sorted(name for name, value in differences.items() if abs(value) > tolerance)


def read_fixture(path):
    """The fixture's subcircuit and the number of its .subckt line."""
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"no fixture netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FixtureError(f"{path}: cannot be read ({error})") from None
    subckt = netlists.parse_subckt(text, path)
    line = next(number for number, entry in enumerate(text.splitlines(), 1)
                if entry.split()[:1] and entry.split()[0].lower() == ".subckt")
    return subckt, line


def check_cell(path, line, subckt, cell):
    """The fixture must hold the cell and carry every Liberty pin."""
    if subckt.name.lower() != cell.full_name.lower():
        raise FixtureError(f"{path}:{line}: the subcircuit is {subckt.name}, not {cell.full_name}")
    missing = [pin for pin in [*cell.inputs, cell.output] if pin not in subckt.ports]
    if missing:
        raise FixtureError(f"{path}:{line}: {subckt.name} has no port {', '.join(missing)}")


def elr_job(folder, library, corner_name, cell_name, netlist=None):
    arguments = ["elr-worker", "--folder", str(folder), "--library", library, "--corner", corner_name,
                 "--cell", cell_name]
    if netlist is not None:
        arguments += ["--netlist", str(netlist)]
    label = "fixture" if netlist is not None else "kit"
    return workers.Job(name=f"{library} {cell_name} {corner_name} {label} ELR",
                       command=workers.accord_command(*arguments), folder=Path(folder), outputs=(FIGURES,))


def run_elr(jobs, limit, since):
    """ELR figures of each job, read from the elr.json its worker wrote."""
    return workers.json_results(jobs, limit, since, FIGURES, FixtureError, lock=False)


def elr_worker(folder, library, corner_name, cell_name, netlist):
    """Worker side of an ELR job."""
    from .characterise import elr_figures

    folder = Path(folder)

    def measure_and_write():
        figures = elr_figures(library, corner_name, cell_name, netlist, folder)
        reference.write_atomic(folder / FIGURES, json.dumps(figures))

    return workers.work(folder, (FIGURES,), measure_and_write)


def check_fixture(fixture, library, cell_name, corner_name, build):
    since = time.time()
    fixture = Path(fixture).resolve()
    subckt, line = read_fixture(fixture)
    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner.name, cell_name)
    check_cell(fixture, line, subckt, cell)
    workers.check_libngspice()

    root = Path(build).resolve() / "fixture-check" / corner.name
    jobs = [elr_job(root / "kit", cell.library.name, corner.name, cell.name),
            elr_job(root / "fixture", cell.library.name, corner.name, cell.name, fixture)]
    with reference.locked([root]):
        kit, theirs = run_elr(jobs, 2, since)
        reference.write_atomic(root / FIGURES, json.dumps({"kit": kit, "fixture": theirs}))

    differences, misses = elr_differences(kit, theirs)
    for name in sorted(differences):
        print(f"{name}: kit {kit[name] / 1e3:.4f} kOhm, fixture {theirs[name] / 1e3:.4f} kOhm, "
              f"{100 * differences[name]:+.3f} %")
    if misses:
        print(f"accord: fixture ELR differs from the kit netlist by more than {ELR_TOLERANCE:.0%} on: "
              f"{', '.join(misses)}", file=sys.stderr)
        return 1
    print(f"fixture ELR agrees with the kit netlist within {ELR_TOLERANCE:.0%} on every arc, edge and window")
    return 0
