import argparse
import csv
import json
import os
import sys
from pathlib import Path

from . import kits

DEFAULT_CELLS = ("inv_1", "nand3_1")
DEFAULT_LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
DEFAULT_CORNER = "tt_025C_1v80"


def _cell_folders(build, corner, library):
    folder = Path(build) / corner / library
    return sorted(path.parent for path in folder.glob("*/raw.json"))


def extract(build, corner, libraries):
    from .fitting import reference_rows

    written = []
    for library in libraries:
        name = kits.library(library).name
        rows = []
        for folder in _cell_folders(build, corner, name):
            rows += reference_rows(json.loads((folder / "raw.json").read_text()))
        if not rows:
            raise SystemExit(f"accord: no raw measurements under {Path(build) / corner / name}")
        path = Path(build) / corner / name / "reference.csv"
        columns = list(dict.fromkeys(column for row in rows for column in row))
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=columns)
            writer.writeheader()
            for row in rows:
                writer.writerow({column: _format(value) for column, value in row.items()})
        written.append(path)
    return written


def _format(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def prove(build, corner, libraries):
    from .proofs import fanout3_misses, read_reference

    failed = False
    for library in libraries:
        name = kits.library(library).name
        path = Path(build) / corner / name / "reference.csv"
        rows = read_reference(path)
        misses = fanout3_misses(rows)
        print(f"fanout-3 {name} {corner}: {len(rows) - len(misses)} of {len(rows)} arcs and edges within bound")
        for miss in misses:
            failed = True
            print(f"  miss {miss['cell']} {miss['pin']} when {miss['when'] or '-'} {miss['edge']}: "
                  f"T0 + 3 * T1 = {miss['predicted_ps']:.2f} ps, stage {miss['stage_ps']:.2f} ps "
                  f"({miss['error_pct']:+.2f} %, {miss['ratio']:.2f} of the bound)")
    return 1 if failed else 0


def command_run(arguments):
    from .characterise import characterise

    results = characterise(arguments.build, arguments.corner, arguments.library, arguments.cells, arguments.jobs)
    failed = [result for result in results if result["status"] != "ok"]
    for result in results:
        detail = result.get("error", result.get("folder"))
        print(f"{result['library']} {result['cell']}: {result['status']} {detail}")
    if failed:
        return 1
    for path in extract(arguments.build, arguments.corner, arguments.library):
        print(f"wrote {path}")
    return prove(arguments.build, arguments.corner, arguments.library)


def command_extract(arguments):
    for path in extract(arguments.build, arguments.corner, arguments.library):
        print(f"wrote {path}")
    return 0


def command_prove(arguments):
    return prove(arguments.build, arguments.corner, arguments.library)


def command_report(arguments):
    from .reports import first_cells

    text = first_cells(arguments.build, arguments.corner, arguments.library, arguments.command)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


def command_bench(arguments):
    from .signoff_bench import fanout3_bench

    return fanout3_bench(arguments.cell, os.environ)


def command_check_fixture(arguments):
    from .fixture_check import check_fixture

    return check_fixture(arguments.fixture, arguments.library, arguments.cell, arguments.corner, arguments.build)


def command_elr(arguments):
    from .characterise import elr_figures

    folder = Path(arguments.build) / arguments.corner / kits.library(arguments.library).name / arguments.cell / "elr"
    figures = elr_figures(arguments.library, arguments.corner, arguments.cell, None, folder)
    for name, value in figures.items():
        print(f"{name}: {value / 1e3:.4f} kOhm")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="accord", description="Characterise sky130 hd and hdll cells by the ELR method.")
    commands = top.add_subparsers(dest="command", required=True)

    def scope(sub):
        sub.add_argument("--build", default="build")
        sub.add_argument("--corner", default=DEFAULT_CORNER)
        sub.add_argument("--library", nargs="+", default=list(DEFAULT_LIBRARIES))

    run = commands.add_parser("run", help="characterise cells, extract reference data and prove fanout-3")
    scope(run)
    run.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    run.add_argument("--jobs", type=int, default=os.cpu_count())
    run.set_defaults(handler=command_run)

    extract_parser = commands.add_parser("extract", help="reference data from raw measurements")
    scope(extract_parser)
    extract_parser.set_defaults(handler=command_extract)

    prove_parser = commands.add_parser("prove", help="fanout-3 gate on the reference data")
    scope(prove_parser)
    prove_parser.set_defaults(handler=command_prove)

    report = commands.add_parser("report", help="write the first-cells report")
    scope(report)
    report.add_argument("--output", default="runs/first-cells.md")
    report.add_argument("--command", default="accord run")
    report.set_defaults(handler=command_report)

    bench = commands.add_parser("bench", help="fanout-3 proof for signoff, from its header and netlist")
    bench.add_argument("cell")
    bench.set_defaults(handler=command_bench)

    elr = commands.add_parser("elr", help="ELR of every arc and edge of one cell, without rings")
    elr.add_argument("cell")
    elr.add_argument("--library", default="sky130_fd_sc_hd")
    elr.add_argument("--corner", default=DEFAULT_CORNER)
    elr.add_argument("--build", default="build")
    elr.set_defaults(handler=command_elr)

    fixture = commands.add_parser("check-fixture", help="ELR of a fixture netlist against the kit netlist")
    fixture.add_argument("fixture")
    fixture.add_argument("--library", default="sky130_fd_sc_hdll")
    fixture.add_argument("--cell", default="nand3_1")
    fixture.add_argument("--corner", default=DEFAULT_CORNER)
    fixture.add_argument("--build", default="build")
    fixture.set_defaults(handler=command_check_fixture)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except kits.KitError as error:
        print(f"accord: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
