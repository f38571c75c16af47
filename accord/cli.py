import argparse
import os
import re
import shlex
import sys
import time
import traceback
from pathlib import Path

from . import catalogue, kits, reference, workers
from .errors import AccordError

DEFAULT_CELLS = kits.CHARACTERISED_CELLS
DEFAULT_LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
DEFAULT_CORNER = "tt_025C_1v80"


def extract(build, corner, libraries, cells=None):
    """Write each library's reference.csv from the raw data of its cells, every cell of its runs by default."""
    # every library is computed before any table is written, so a broken raw.json leaves all tables as they were
    tables = {name: reference.recompute(build, corner, name, None if cells is None else cells[name])
              for name in kits.library_names(libraries)}
    return [reference.write_reference(build, corner, name, rows) for name, rows in tables.items()]


def prove(build, corner, libraries, cells=None):
    from .measure import ELR_TOLERANCE
    from .proofs import fanout3_misses, step_misses

    checked = {name: reference.checked_rows(build, corner, name, None if cells is None else cells[name])
               for name in kits.library_names(libraries)}

    failed = False
    for name, rows in checked.items():
        misses = fanout3_misses(rows)
        print(f"fanout-3 {name} {corner}: {len(rows) - len(misses)} of {len(rows)} arcs and edges within bound")
        for miss in misses:
            failed = True
            print(f"accord: fanout-3 miss {miss['cell']} {miss['pin']} when {miss['when'] or '-'} {miss['edge']}: "
                  f"T0 + 3 * T1 = {miss['predicted_ps']:.2f} ps, stage {miss['stage_ps']:.2f} ps "
                  f"({miss['error_pct']:+.2f} %, {miss['ratio']:.2f} of the bound) at {corner}", file=sys.stderr)

        # the first transition from rest is reported, never gated
        for past in fanout3_misses(rows, "fo3_rest_ps"):
            print(f"  from rest, not gated: {past['cell']} {past['pin']} when {past['when'] or '-'} {past['edge']}: "
                  f"T0 + 3 * T1 = {past['predicted_ps']:.2f} ps, stage from rest {past['stage_ps']:.2f} ps "
                  f"({past['error_pct']:+.2f} %, {past['ratio']:.2f} of the bound)")

        misses = step_misses(rows)
        print(f"step {name} {corner}: {len(rows) - len(misses)} of {len(rows)} arcs and edges within "
              f"{100 * ELR_TOLERANCE:g} % of C times the 50 to 100 % integral")
        for miss in misses:
            failed = True
            print(f"accord: step miss {miss['cell']} {miss['pin']} when {miss['when'] or '-'} {miss['edge']}: "
                  f"step {miss['measured_ps']:.2f} ps, C times the integral {miss['expected_ps']:.2f} ps "
                  f"({miss['error_pct']:+.2f} %) at {corner}", file=sys.stderr)
    return 1 if failed else 0


def read_folders(build, corners, libraries):
    """Library folders that a reading command locks, each checked for its manifest first."""
    folders = []
    for corner in corners:
        for library in libraries:
            reference.read_manifest(build, corner, library)
            folders.append(reference.library_folder(build, corner, library))
    return folders


def command_run(arguments):
    from .characterise import characterise
    from .grid import Stamp

    # names and libngspice are checked before any folder is made or worker started
    since = time.time()
    corner = kits.corner(arguments.corner).name
    cells = {}
    for cell in _named_cells(arguments.cells, kits.library_names(arguments.library), corner):
        cells.setdefault(cell.library.name, []).append(cell.name)
    for library, names in cells.items():
        if reference.INVERTER not in names:
            names.append(reference.INVERTER)
            print(f"accord: {library} {reference.INVERTER} joins the run, because its T1 is the tau of g and p",
                  file=sys.stderr)
    pairs = [(library, name) for library, names in cells.items() for name in names]
    workers.check_libngspice()

    build = arguments.build
    libraries = list(cells)
    with reference.locked([reference.library_folder(build, corner, library) for library in libraries]):
        for library, cell in pairs:
            reference.writable(reference.cell_folder(build, corner, library, cell))

        commit = reference.commit()
        earlier = {library: reference.recorded_runs(build, corner, library) for library in libraries}
        for library in libraries:
            reference.add_to_manifest(build, corner, library, cells[library], arguments.invocation, commit)

        # an interrupt leaves the cells not yet started with the raw data of an earlier run
        try:
            results = characterise(build, corner, pairs, arguments.jobs, since,
                                   Stamp(arguments.invocation, commit))
        finally:
            for library in libraries:
                reference.settle_manifest(build, corner, library, cells[library], earlier[library])

        # a cell without raw data is left out, and every other cell goes on to its model and Liberty
        failed = {(result["library"], result["cell"]): result["error"] for result in results
                  if result["status"] != "ok"}
        extracted = {}
        for library in libraries:
            for cell in reference.read_manifest(build, corner, library):
                if reference.raw_path(build, corner, library, cell).is_file():
                    extracted.setdefault(library, []).append(cell)
                elif (library, cell) not in failed:
                    failed[(library, cell)] = f"no {reference.RAW} from its earlier run, so it must be run again"
        status = 0
        if extracted:
            for path in extract(build, corner, list(extracted), extracted):
                print(f"wrote {path}")
            status = prove(build, corner, list(extracted), extracted)
        modelled = [(library, cell) for library, cell in pairs if (library, cell) not in failed]
        status = max(status, _verdicts(build, corner, modelled, arguments.root))

    if modelled:
        written = {}
        for library, cell in modelled:
            written.setdefault(library, []).append(cell)
        status = max(status, liberty_stage(build, arguments.root, corner, written, arguments.invocation,
                                           partial=True, fresh_only=True))
    for (library, cell), reason in failed.items():
        print(f"accord: failed {library} {cell}: {reason}", file=sys.stderr)
    if failed:
        raise AccordError(f"{len(failed)} of {len(pairs)} cells could not be characterised and are left out, each "
                          f"with its traceback in {reference.ERROR} of its run folder")
    return status


def _verdicts(build, corner, pairs, root):
    """Print the unseen-point verdict of each cell's model; a miss fails unless signoff/pending lists the cell."""
    from .grid import model_path, verdict
    from .models import liberty_key
    from .published import PENDING, pending_keys

    listed = pending_keys(Path(root) / PENDING)
    status = 0
    for library, cell in pairs:
        line, misses = verdict(model_path(build, corner, library, cell), corner)
        print(line)
        for miss in misses:
            known = liberty_key(library, cell) in listed
            status = status if known else 1
            print(f"accord: miss {miss}{', listed in ' + str(PENDING) if known else ''}", file=sys.stderr)
    return status


def _named_cells(names, libraries, corner):
    """Every named cell once, a name written LIBRARY/CELL taken from that library alone."""
    found = {}
    for name in names:
        library_name, _, cell_name = name.rpartition("/")
        for library in kits.library_names([library_name]) if library_name else libraries:
            cell = catalogue.load(library, corner, cell_name)
            found.setdefault((library, cell.name), cell)
    return list(found.values())


def liberty_stage(build, root, corner, cells, command, every_cell=False, output=None, partial=False, fresh_only=False):
    """Write each library's Liberty from its cells' models and report the whole-cell rule."""
    from .liberty import left_out_problems, write_build

    commit = reference.commit()
    problems = []
    folders = [reference.library_folder(build, corner, library) for library in cells
               if reference.library_folder(build, corner, library).is_dir()]
    with reference.locked(folders, shared=True):
        for library, names in cells.items():
            path, cell_models, chosen, absent = write_build(build, root, corner, library, names, command, commit,
                                                            every_cell, output, partial, fresh_only)
            for name in absent:
                print(f"accord: no model of {library} {name} at {corner}, so it is not in {path}", file=sys.stderr)
            _written(path, cell_models, chosen)
            problems += left_out_problems(root, library, cell_models)
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    return 1 if problems else 0


def _written(path, cell_models, chosen):
    """Say what a Liberty file holds and every miss of the whole-cell rule."""
    if chosen:
        print(f"wrote {path}: {len(chosen)} of {len(cell_models)} cells")
    for cell_model in cell_models:
        state = "written" if cell_model in chosen else "left out"
        for miss in cell_model.misses:
            print(f"accord: {state} {cell_model.cell.full_name}: {miss}", file=sys.stderr)
        if cell_model.timed:
            print(f"accord: {state} {cell_model.cell.full_name}: timed path: {cell_model.timed}", file=sys.stderr)


def command_liberty(arguments):
    corner = kits.corner(arguments.corner).name
    libraries = kits.library_names(arguments.library)
    cells = {}
    for cell in _named_cells(arguments.cells, libraries, corner):
        cells.setdefault(cell.library.name, []).append(cell.name)
    if arguments.output and len(cells) != 1:
        raise AccordError(f"--output names one file, but the cells come from {len(cells)} libraries")
    return liberty_stage(arguments.build, arguments.root, corner, cells, arguments.invocation, arguments.every_cell,
                         arguments.output, fresh_only=arguments.fresh)


def command_publish_liberty(arguments):
    from .liberty import committed_library, committed_models, left_out_problems, write

    corner = kits.corner(arguments.corner).name
    commit = reference.commit()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise AccordError(f"the checkout is {commit}, so a committed library would name no commit")
    problems = []
    for library in kits.library_names(arguments.library):
        cell_models = committed_models(arguments.root, corner, library)
        path = committed_library(arguments.root, corner, library)
        chosen = write(path, library, corner, cell_models, arguments.invocation, commit)
        _written(path, cell_models, chosen)
        problems += left_out_problems(arguments.root, library, cell_models)
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    return 1 if problems else 0


def command_check_liberty(arguments):
    from .liberty import check_committed

    corner = kits.corner(arguments.corner).name
    problems = []
    for library in kits.library_names(arguments.library):
        found = check_committed(arguments.root, corner, library)
        print(f"committed library {library} {corner}: {len(found)} problems")
        problems += found
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    return 1 if problems else 0


def command_extract(arguments):
    corner = kits.corner(arguments.corner).name
    libraries = kits.library_names(arguments.library)
    for library in libraries:
        reference.read_manifest(arguments.build, corner, library)
    with reference.locked([reference.library_folder(arguments.build, corner, library) for library in libraries]):
        for path in extract(arguments.build, corner, libraries):
            print(f"wrote {path}")
    return 0


def command_prove(arguments):
    corner = kits.corner(arguments.corner).name
    libraries = kits.library_names(arguments.library)
    with reference.locked(read_folders(arguments.build, [corner], libraries), shared=True):
        return prove(arguments.build, corner, libraries)


def command_report(arguments):
    from .reports import first_cells

    corners = [kits.corner(name).name for name in dict.fromkeys(arguments.corner)]
    libraries = kits.library_names(arguments.library)
    with reference.locked(read_folders(arguments.build, corners, libraries), shared=True):
        text = first_cells(arguments.build, corners, libraries, arguments.title, arguments.signoff,
                           arguments.invocation)
    output = Path(arguments.output)
    reference.make_folder(output.parent)
    reference.write_atomic(output, text)
    print(f"wrote {output}")
    return 0


def command_publish(arguments):
    from .published import prepare

    corner = kits.corner(arguments.corner).name
    libraries = kits.library_names(arguments.library)
    # every table is made before any is written, so a library that fails leaves the others as they were
    with reference.locked(read_folders(arguments.build, [corner], libraries), shared=True):
        tables = [prepare(arguments.build, corner, library, arguments.root, arguments.invocation)
                  for library in libraries]
        for path, text, withheld, kept in tables:
            reference.make_folder(path.parent)
            reference.write_atomic(path, text)
            print(f"wrote {path}" + (f", keeping {len(kept)} committed cells that the build does not hold with "
                                     "their own runs" if kept else ""))
            for cell in withheld:
                print(f"accord: withheld {cell}: an arc misses the fanout-3 bound, so the cell must be listed in "
                      "signoff/pending", file=sys.stderr)
    return 0


def command_check_published(arguments):
    from .published import check

    corner = kits.corner(arguments.corner).name
    libraries = kits.library_names(arguments.library)
    folders = [] if arguments.build is None else [reference.library_folder(arguments.build, corner, library)
                                                  for library in libraries]
    with reference.locked(folders, shared=True):
        problems = check(arguments.root, corner, libraries, arguments.build)
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    print(f"committed reference data at {corner}: {len(problems)} problems")
    return 1 if problems else 0


def command_signoff_config(arguments):
    from .signoff_bench import configuration

    corners = [kits.corner(name).name for name in arguments.corner]
    text = configuration(arguments.library, arguments.cells, corners, arguments.invocation)
    output = Path(arguments.output)
    reference.write_atomic(output, text)
    print(f"wrote {output}")
    return 0


def command_bench(arguments):
    from .signoff_bench import fanout3_bench

    cell = arguments.cell
    if arguments.library:
        library = kits.library(arguments.library)
        if "__" in cell and not cell.startswith(library.name + "__"):
            raise AccordError(f"cell {cell} is not in {library.name}")
        cell = library.cell_name(cell)
    elif "__" not in cell:
        raise AccordError(f"cell {cell} is a short name, so --library must name its library")
    workers.check_libngspice()
    return fanout3_bench(cell, os.environ)


def command_check_fixture(arguments):
    from .fixture_check import check_fixture

    return check_fixture(arguments.fixture, arguments.library, arguments.cell, arguments.corner, arguments.build)


def command_check_model(arguments):
    from .model_case import check_case

    problems = [problem for path in arguments.cases for problem in check_case(path)]
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"ring model: {len(arguments.cases)} of {len(arguments.cases)} cases agree with their closed-form values")
    return 0


def command_playback(arguments):
    from .playback import playback

    return playback(arguments.root, arguments.cases, simulate=arguments.simulate, write=arguments.write,
                    build=arguments.build, jobs=arguments.jobs, stages=arguments.stages,
                    command=arguments.invocation)


def command_design_chain(arguments):
    from .playback import case_text, delays_path, design, replaced_chain

    output = Path(arguments.output)
    if output.exists() and not arguments.replace:
        raise AccordError(f"{output}: already exists; --replace writes over it, and the chain's delays must then be "
                          "simulated afresh")
    before = replaced_chain(output) if output.exists() else None

    library, corner, stages, driver_copies, failures = design(arguments.root, arguments.library, arguments.corner,
                                                              arguments.stages)
    for failure in failures:
        print(f"accord: {failure}", file=sys.stderr)
    if failures:
        return 1
    reference.write_atomic(output, case_text(library, corner, stages, arguments.invocation, driver_copies))
    print(f"wrote {output}: driver copies {driver_copies}, stage copies "
          f"{', '.join(str(stage.copies) for stage in stages)}")

    delays = delays_path(output)
    if delays.exists() and before != (library, corner, driver_copies, tuple(stages)):
        print(f"accord: {delays}: simulated for the chain that {output} held before, so it is stale; "
              f"`accord playback {shlex.quote(str(output))} --simulate --write` simulates the new chain",
              file=sys.stderr)
    return 0


def command_timed(arguments):
    from .timed import timed

    return timed(arguments.root, arguments.chains, arguments.liberty, arguments.sample, simulate=arguments.simulate,
                 write=arguments.write, write_scripts=arguments.write_scripts, build=arguments.build,
                 jobs=arguments.jobs, stages=arguments.stages, report=arguments.report, command=arguments.invocation)


def command_timed_worker(arguments):
    workers.become_worker()
    from .timed import timed_worker

    return 0 if timed_worker(arguments.chain, arguments.folder) is None else 1


def command_histograms(arguments):
    from .histograms import draw, signoff_table

    corner = kits.corner(arguments.corner).name
    paths = [signoff_table(arguments.build, name, corner) for name in arguments.configs]
    draw(arguments.root, corner, paths, arguments.output, arguments.invocation, reference.commit())
    return 0


def command_chain_worker(arguments):
    workers.become_worker()
    from .playback import chain_worker

    return 0 if chain_worker(arguments.case, arguments.root, arguments.folder) is None else 1


def command_elr(arguments):
    from .fixture_check import elr_job, run_elr

    since = time.time()
    corner = kits.corner(arguments.corner).name
    cell = catalogue.load(arguments.library, corner, arguments.cell)
    workers.check_libngspice()

    # elr leaves the raw data alone, so it shares the library folder with readers and keeps clear of a run
    build = Path(arguments.build).resolve()
    library = reference.library_folder(build, corner, cell.library.name)
    folder = reference.cell_folder(build, corner, cell.library.name, cell.name) / "elr"
    with reference.locked([library], shared=True), reference.locked([folder]):
        [figures] = run_elr([elr_job(folder, cell.library.name, corner, cell.name)], 1, since)
    for name, value in figures.items():
        print(f"{name}: {value / 1e3:.4f} kOhm")
    return 0


def command_grid(arguments):
    from .grid import check_inputs, run_grid

    since = time.time()
    corner = kits.corner(arguments.corner).name
    libraries = kits.library_names(arguments.library)
    found = {(cell.library.name, cell.name): len(cell.arcs)
             for cell in _named_cells(arguments.cells, libraries, corner)}
    # the cells with the most arcs start first, so that the last worker does not run alone for long
    pairs = sorted(found, key=lambda pair: -found[pair])
    repeat = arguments.root if arguments.repeat else None
    check_inputs(arguments.build, arguments.reference, corner, pairs, repeat)
    workers.check_libngspice()
    with reference.locked([reference.library_folder(arguments.build, corner, library)
                           for library in dict.fromkeys(library for library, _ in pairs)]):
        for library, cell in pairs:
            reference.writable(reference.cell_folder(arguments.build, corner, library, cell))
        results = run_grid(arguments.build, corner, pairs, arguments.jobs, arguments.reference,
                           arguments.invocation, since, repeat)
    failed = [f"{library} {cell}" for library, cell, job in results if not job.ok]
    if failed:
        raise AccordError(f"{len(failed)} of {len(results)} cells have no grid ({', '.join(failed)}), each with its "
                          f"traceback in {reference.ERROR} of its run folder")
    return _verdicts(arguments.build, corner, [(library, cell) for library, cell, _ in results], arguments.root)


def command_grid_worker(arguments):
    workers.become_worker()
    from .grid import Stamp, _worker

    subject = f"grid {arguments.library} {arguments.cell} {arguments.corner}"
    error = _worker(arguments.build, arguments.library, arguments.corner, arguments.cell, arguments.reference,
                    Stamp(arguments.run_command, arguments.commit, arguments.repeat),
                    workers.bench_progress(arguments.since, subject))
    return 0 if error is None else 1


def command_publish_models(arguments):
    from .grid import committed_path
    from .models import check_build

    corner = kits.corner(arguments.corner).name
    libraries = kits.library_names(arguments.library)
    with reference.locked([reference.library_folder(arguments.build, corner, library) for library in libraries],
                          shared=True):
        # every file is read and checked before the first is written
        found, problems = check_build(arguments.build, arguments.root, corner, libraries)
        if not found and not problems:
            raise AccordError(f"{arguments.build} holds no model files at {corner}")
        for problem in problems:
            print(f"accord: {problem}", file=sys.stderr)
        if problems:
            print(f"accord: {len(problems)} problems in the model files of {arguments.build}, so none is published",
                  file=sys.stderr)
            return 1
        texts = [(committed_path(arguments.root, corner, library, cell), reference.read_text(path))
                 for library, cell, path in found]
        for target, text in texts:
            reference.make_folder(target.parent)
            reference.write_atomic(target, text)
            print(f"wrote {target}")
    return 0


def command_check_models(arguments):
    from .models import ModelEdited, check, describe_miss

    corner = kits.corner(arguments.corner).name
    libraries = kits.library_names(arguments.library)
    if arguments.cells is not None and arguments.build is None:
        raise AccordError("--cells names the cells that the build must hold, so it needs --build")
    folders = [] if arguments.build is None else [reference.library_folder(arguments.build, corner, library)
                                                  for library in libraries]
    with reference.locked(folders, shared=True):
        try:
            problems, summary = check(arguments.root, corner, libraries, arguments.build, arguments.cells)
        except ModelEdited as error:
            problems, summary = error.problems, error.summary
    for library, cell, model, checked in summary:
        worst = max(checked.values(), key=lambda found: found["worst"]["ratio"])
        arcs = sum(found["passes"] for found in checked.values())
        print(f"unseen points {cell} {corner}: {arcs} of {len(checked)} arcs within 5 % or 2 ps, worst "
              f"{worst['worst']['ratio']:.3f} of the bound")
        for key, found in checked.items():
            if not found["passes"]:
                print(f"accord: miss {describe_miss(key, found['worst'])}", file=sys.stderr)
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    if problems:
        print(f"accord: {len(problems)} problems in the committed models", file=sys.stderr)
        return 1
    return 0


def command_grid_report(arguments):
    from .models import ModelEdited, check
    from .reports import grid_report

    corner = kits.corner(arguments.corner).name
    try:
        problems, summary = check(arguments.root, corner, arguments.library)
    except ModelEdited as error:
        problems = error.problems
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    if problems:
        print(f"accord: {len(problems)} problems in the committed models, so {arguments.output} is not written",
              file=sys.stderr)
        return 1
    text = grid_report(summary, corner, arguments.invocation)
    reference.write_atomic(Path(arguments.output), text)
    print(f"wrote {arguments.output}")
    return 0


def command_synth(arguments):
    from .synth import run

    return run(arguments.liberty, arguments.build, arguments.without, arguments.root)


def command_signoff_report(arguments):
    from .reports import signoff_report

    text = signoff_report(arguments.configs, arguments.build, arguments.root, arguments.invocation)
    reference.write_atomic(Path(arguments.output), text)
    print(f"wrote {arguments.output}")
    return 0


def command_worker(arguments):
    workers.become_worker()
    from .characterise import _worker
    from .grid import Stamp

    subject = f"{arguments.library} {arguments.cell} {arguments.corner}"
    stamp = None if arguments.run_command is None else Stamp(arguments.run_command, arguments.commit)
    result = _worker(arguments.build, arguments.library, arguments.corner, arguments.cell,
                     workers.bench_progress(arguments.since, subject), stamp)
    return 0 if result["status"] == "ok" else 1


def command_elr_worker(arguments):
    workers.become_worker()
    from .fixture_check import elr_worker

    error = elr_worker(arguments.folder, arguments.library, arguments.corner, arguments.cell, arguments.netlist)
    return 0 if error is None else 1


def parser():
    top = argparse.ArgumentParser(prog="accord", description="Characterise sky130 hd and hdll cells by the ELR method.")
    # the metavar lists the public commands only, which hides the worker commands from help
    commands = top.add_subparsers(dest="command", required=True,
                                  metavar="{run,extract,prove,report,publish,check-published,signoff-config,bench,elr,check-fixture,"
                                          "check-model,playback,design-chain,grid,publish-models,check-models,"
                                          "grid-report,liberty,publish-liberty,check-liberty,synth,signoff-report,timed,histograms}")

    def count(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < 1:
            raise argparse.ArgumentTypeError(f"{value} is not a positive count")
        return value

    def scope(sub):
        sub.add_argument("--build", default="build")
        sub.add_argument("--corner", default=DEFAULT_CORNER)
        sub.add_argument("--library", nargs="+", default=list(DEFAULT_LIBRARIES))

    def committed_scope(sub):
        sub.add_argument("--corner", default=DEFAULT_CORNER)
        sub.add_argument("--library", nargs="+", default=list(DEFAULT_LIBRARIES))
        sub.add_argument("--root", default=".")

    run = commands.add_parser("run", help="characterise cells, extract and prove their reference data, make their "
                              "models and write their Liberty")
    scope(run)
    run.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    run.add_argument("--jobs", type=count, default=os.cpu_count() or 1)
    run.add_argument("--root", default=".",
                     help="checkout whose signoff/pending and committed models at other corners the gates read")
    run.set_defaults(handler=command_run)

    extract_parser = commands.add_parser("extract", help="reference data from raw measurements")
    scope(extract_parser)
    extract_parser.set_defaults(handler=command_extract)

    prove_parser = commands.add_parser("prove", help="fanout-3 gate on the reference data")
    scope(prove_parser)
    prove_parser.set_defaults(handler=command_prove)

    report = commands.add_parser("report", help="write the first-cells report")
    report.add_argument("--build", default="build")
    report.add_argument("--corner", nargs="+", default=[DEFAULT_CORNER])
    report.add_argument("--library", nargs="+", default=list(DEFAULT_LIBRARIES))
    report.add_argument("--output", default="runs/first-cells.md")
    report.add_argument("--title", default="First cells")
    report.add_argument("--signoff", nargs="+", default=[], help="saved signoff runs whose verdicts to list")
    report.set_defaults(handler=command_report)

    publish_parser = commands.add_parser("publish", help="write the committed reference data from a build")
    scope(publish_parser)
    publish_parser.add_argument("--root", default=".")
    publish_parser.set_defaults(handler=command_publish)

    published = commands.add_parser("check-published",
                                    help="recompute the fanout-3 gate of the committed reference data")
    published.add_argument("--corner", default=DEFAULT_CORNER)
    published.add_argument("--library", nargs="+", default=list(DEFAULT_LIBRARIES))
    published.add_argument("--root", default=".")
    published.add_argument("--build", help="also compare the rows of this build with the committed ones")
    published.set_defaults(handler=command_check_published)

    config = commands.add_parser("signoff-config", help="write a signoff configuration of fanout-3 benches")
    config.add_argument("--library", required=True)
    config.add_argument("--corner", nargs="+", default=[DEFAULT_CORNER])
    config.add_argument("--cells", nargs="+", required=True)
    config.add_argument("--output", required=True)
    config.set_defaults(handler=command_signoff_config)

    bench = commands.add_parser("bench", help="fanout-3 proof for signoff, from its header and netlist")
    bench.add_argument("cell", help="the full name, or the short name with --library")
    bench.add_argument("--library")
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

    model = commands.add_parser("check-model", help="ring model with its leak term against closed-form cases")
    model.add_argument("cases", nargs="+")
    model.set_defaults(handler=command_check_model)

    playback_parser = commands.add_parser("playback", help="effort playback of the chain cases against ngspice")
    playback_parser.add_argument("cases", nargs="*", help="chain cases, by default every case in tests/cases/chains")
    playback_parser.add_argument("--root", default=".")
    playback_parser.add_argument("--simulate", action="store_true",
                                 help="run each chain afresh and compare its delays with the committed ones")
    playback_parser.add_argument("--write", action="store_true",
                                 help="with --simulate, write the fresh delays beside each case")
    playback_parser.add_argument("--stages", action="store_true", help="show every stage of every chain")
    playback_parser.add_argument("--build", default="build")
    playback_parser.add_argument("--jobs", type=count, default=os.cpu_count() or 1)
    playback_parser.set_defaults(handler=command_playback)

    timed_parser = commands.add_parser("timed", help="time the chains in sta/ with OpenSTA against ngspice")
    timed_parser.add_argument("chains", nargs="*", help="chains, by default every chain in sta/")
    timed_parser.add_argument("--liberty", nargs="+", default=[],
                              help="written libraries that must time every chain of their library and corner")
    timed_parser.add_argument("--sample", nargs="+", default=[],
                              help="written libraries that time the chains whose cells they hold")
    timed_parser.add_argument("--root", default=".")
    timed_parser.add_argument("--simulate", action="store_true",
                              help="run each chain afresh in ngspice and compare it with its committed delays")
    timed_parser.add_argument("--write", action="store_true",
                              help="with --simulate, write the fresh delays beside each chain")
    timed_parser.add_argument("--write-scripts", action="store_true",
                              help="write each chain's Verilog netlist and OpenSTA script")
    timed_parser.add_argument("--stages", action="store_true", help="show every stage of every chain")
    timed_parser.add_argument("--report", help="write the table of every timed chain to this file")
    timed_parser.add_argument("--build", default="build")
    timed_parser.add_argument("--jobs", type=count, default=os.cpu_count() or 1)
    timed_parser.set_defaults(handler=command_timed)

    histograms = commands.add_parser("histograms", help="draw the unseen-point and kit-table errors of each library")
    histograms.add_argument("--corner", default=DEFAULT_CORNER)
    histograms.add_argument("--configs", nargs="+", default=["hd-library", "hdll-library"],
                            help="saved signoff runs whose models/reference.CORNER.csv holds the kit-table errors")
    histograms.add_argument("--build", default="build")
    histograms.add_argument("--root", default=".")
    histograms.add_argument("--output", default="runs/histograms")
    histograms.set_defaults(handler=command_histograms)

    design_parser = commands.add_parser("design-chain", help="write a chain case with the least copies per stage")
    design_parser.add_argument("stages", nargs="+", metavar="CELL:PIN[:WHEN]")
    design_parser.add_argument("--library", required=True)
    design_parser.add_argument("--corner", default=DEFAULT_CORNER)
    design_parser.add_argument("--root", default=".")
    design_parser.add_argument("--output", required=True)
    design_parser.add_argument("--replace", action="store_true",
                               help="write over an existing case, whose delays must then be simulated afresh")
    design_parser.set_defaults(handler=command_design_chain)

    grid_parser = commands.add_parser("grid", help="NLDM grid, fitted model and unseen points of every arc")
    scope(grid_parser)
    grid_parser.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    grid_parser.add_argument("--jobs", type=count, default=os.cpu_count() or 1)
    grid_parser.add_argument("--reference", metavar="ROOT",
                             help="checkout whose runs/reference gives T0, T1 and C_in, in place of the build's own "
                             "reference.csv")
    grid_parser.add_argument("--root", default=".", help="checkout whose signoff/pending and, with --repeat, "
                             "committed models are read")
    grid_parser.add_argument("--repeat", action="store_true",
                             help="simulate the unseen points of the committed models instead of choosing them")
    grid_parser.set_defaults(handler=command_grid)

    publish_models = commands.add_parser("publish-models", help="copy the model files of a build into libs/models")
    scope(publish_models)
    publish_models.add_argument("--root", default=".")
    publish_models.set_defaults(handler=command_publish_models)

    check_models = commands.add_parser("check-models", help="recompute the unseen-point gate of the committed models")
    committed_scope(check_models)
    check_models.add_argument("--build", help="also compare the model files of this build with the committed ones")
    check_models.add_argument("--cells", nargs="+", help="with --build, the cells that the build must hold")
    check_models.set_defaults(handler=command_check_models)

    grid_report = commands.add_parser("grid-report", help="write the unseen-point report of the committed models")
    committed_scope(grid_report)
    grid_report.add_argument("--output", default="runs/grid-tt.md")
    grid_report.set_defaults(handler=command_grid_report)

    liberty_parser = commands.add_parser("liberty", help="write each library's Liberty from its cells' models")
    scope(liberty_parser)
    liberty_parser.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    liberty_parser.add_argument("--root", default=".", help="checkout whose libs/models gives a cell's model where "
                                "the build has none")
    liberty_parser.add_argument("--output", help="the file to write, when the cells come from one library")
    liberty_parser.add_argument("--every-cell", action="store_true",
                                help="write every named cell, also one that the whole-cell rule leaves out")
    liberty_parser.add_argument("--fresh", action="store_true",
                                help="take every model from the build, and fail where the build has none")
    liberty_parser.set_defaults(handler=command_liberty)

    publish_liberty = commands.add_parser("publish-liberty", help="write libs/CORNER/LIBRARY.lib from the committed "
                                          "models")
    committed_scope(publish_liberty)
    publish_liberty.set_defaults(handler=command_publish_liberty)

    check_liberty = commands.add_parser("check-liberty", help="rewrite every committed library and compare")
    committed_scope(check_liberty)
    check_liberty.set_defaults(handler=command_check_liberty)

    synth_parser = commands.add_parser("synth", help="map synth/datapath.v onto each Liberty and prove it equivalent")
    synth_parser.add_argument("liberty", nargs="+")
    synth_parser.add_argument("--without", nargs="+", action="extend", default=[], metavar="CELL",
                              help="map a copy of each library with these cells left out")
    synth_parser.add_argument("--build", default="build/synth")
    synth_parser.add_argument("--root", default=".")
    synth_parser.set_defaults(handler=command_synth)

    signoff_report = commands.add_parser("signoff-report", help="write the verdicts and kit medians of saved "
                                         "signoff runs")
    signoff_report.add_argument("--configs", nargs="+", required=True)
    signoff_report.add_argument("--build", default="build")
    signoff_report.add_argument("--root", default=".")
    signoff_report.add_argument("--output", default="runs/liberty.md")
    signoff_report.set_defaults(handler=command_signoff_report)

    # worker commands, started by run, grid, elr, check-fixture and playback
    worker = commands.add_parser("worker")
    worker.add_argument("--build", required=True)
    worker.add_argument("--corner", required=True)
    worker.add_argument("--library", required=True)
    worker.add_argument("--cell", required=True)
    worker.add_argument("--since", type=float, default=time.time())
    # the parent's command line and commit, which the model file names; without them no grid is run
    worker.add_argument("--run-command")
    worker.add_argument("--commit")
    worker.set_defaults(handler=command_worker)

    elr_worker = commands.add_parser("elr-worker")
    elr_worker.add_argument("--folder", required=True)
    elr_worker.add_argument("--corner", required=True)
    elr_worker.add_argument("--library", required=True)
    elr_worker.add_argument("--cell", required=True)
    elr_worker.add_argument("--netlist")
    elr_worker.set_defaults(handler=command_elr_worker)

    grid_worker = commands.add_parser("grid-worker")
    grid_worker.add_argument("--build", required=True)
    grid_worker.add_argument("--corner", required=True)
    grid_worker.add_argument("--library", required=True)
    grid_worker.add_argument("--cell", required=True)
    grid_worker.add_argument("--reference")
    # the parent's command line, which main() must not overwrite with the worker's
    grid_worker.add_argument("--run-command", required=True)
    grid_worker.add_argument("--commit", required=True)
    grid_worker.add_argument("--since", type=float, default=time.time())
    grid_worker.add_argument("--repeat")
    grid_worker.set_defaults(handler=command_grid_worker)

    timed_worker = commands.add_parser("timed-worker")
    timed_worker.add_argument("--chain", required=True)
    timed_worker.add_argument("--folder", required=True)
    timed_worker.set_defaults(handler=command_timed_worker)

    chain_worker = commands.add_parser("chain-worker")
    chain_worker.add_argument("--case", required=True)
    chain_worker.add_argument("--root", required=True)
    chain_worker.add_argument("--folder", required=True)
    chain_worker.set_defaults(handler=command_chain_worker)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(argv)
    arguments.invocation = shlex.join(["accord", *argv])
    try:
        with workers.stop_on_signals():
            return arguments.handler(arguments)
    except AccordError as error:
        print(f"accord: {error}", file=sys.stderr)
    except KeyboardInterrupt:
        print("accord: stopped by SIGINT", file=sys.stderr)
    except Exception as error:
        traceback.print_exc()
        print(f"accord: crashed on {type(error).__name__}, see the traceback above", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
