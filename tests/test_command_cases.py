import json
import os
import shutil
import signal
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from accord import characterise, cli, kits, playback, published, reference, workers
from accord.published import COLUMNS, DERIVED, IDENTITY
from tests.checkouts import committed_chains

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
LIBRARY = "sky130_fd_sc_hd"
HD_1 = ["nor2_1:B:!A", "a21oi_2:B1:!A1&!A2", "o21ai_4:A2:!A1&B1", "xor2_1:B:A", "inv_1:A", "a21oi_2:A1:A2&!B1",
        "mux2i_1:S:!A0&A1", "nand3_1:A:B&C"]
OTHER_CHAIN = ["inv_1:A", "nand2_1:A:B", "nor2_1:A:!B", "nand3_1:A:B&C", "inv_1:A"]
SAMPLE = ("inv_1", "nand3_1", "nand2_1", "buf_1")
EARLIER = {"command": "accord run --build build --cells inv_1 nand2_1 --jobs 2", "commit": "aaaaaaaaaaaa"}


@pytest.fixture
def checkout(tmp_path):
    return committed_chains(tmp_path, CORNER)


def streams(capsys):
    captured = capsys.readouterr()
    return captured.out + captured.err


# design-chain over a committed case

def design_chain(root, output, stages, *options):
    return cli.main(["design-chain", "--library", "hd", "--root", str(root), "--output", str(output), *options,
                     *stages])


def test_design_chain_refuses_an_existing_case(checkout, capsys):
    output = checkout / playback.CASES / "hd-1.toml"
    before = output.read_bytes()
    assert design_chain(checkout, output, OTHER_CHAIN) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"accord: {output}: ") and "--replace" in err
    assert output.read_bytes() == before


def test_design_chain_replaces_a_case_and_names_its_stale_delays(checkout, capsys):
    output = checkout / playback.CASES / "hd-1.toml"
    before = output.read_bytes()
    assert design_chain(checkout, output, OTHER_CHAIN, "--replace") == 0
    err = capsys.readouterr().err
    assert output.read_bytes() != before
    assert f"accord: {output.with_name('hd-1' + playback.DELAYS_SUFFIX)}: " in err and "stale" in err


def test_design_chain_replacing_a_case_by_the_same_chain_keeps_its_delays(checkout, capsys):
    output = checkout / playback.CASES / "hd-1.toml"
    assert design_chain(checkout, output, HD_1, "--replace") == 0
    assert "stale" not in capsys.readouterr().err
    assert cli.main(["playback", str(output), "--root", str(checkout)]) == 0


def test_design_chain_writes_a_new_case_without_replace(checkout, capsys):
    output = checkout / playback.CASES / "hd-9.toml"
    assert design_chain(checkout, output, OTHER_CHAIN) == 0
    assert capsys.readouterr().err == ""
    assert playback.read_case(output).stages[0].cell == "inv_1"


# playback of a delays file that no longer adds up

def delays_lines(checkout, name="hd-1"):
    path = checkout / playback.CASES / f"{name}{playback.DELAYS_SUFFIX}"
    return path, path.read_text().splitlines()


def rewrite(path, lines):
    path.write_text("\n".join(lines) + "\n")


def line_number(lines, start):
    return next(number for number, line in enumerate(lines, 1) if line.startswith(start))


def test_playback_recomputes_a_moved_path_delay_from_its_stages(checkout, capsys):
    path, lines = delays_lines(checkout)
    number = line_number(lines, "rise,gated,path,")
    moved = float(lines[number - 1].split(",")[-1]) * 1.099
    lines[number - 1] = f"rise,gated,path,{moved:.6g}"
    rewrite(path, lines)
    assert cli.main(["playback", str(checkout / playback.CASES / "hd-1.toml"), "--root", str(checkout)]) == 1
    assert f"{path}:{number}: rise gated path reads {moved:.6g} ps" in streams(capsys)


def half_digit(text):
    return Decimal(5).scaleb(Decimal(text).as_tuple().exponent - 1)


@pytest.mark.parametrize("inside", [True, False])
@pytest.mark.parametrize("edge, figure", [("fall", "rest"), ("rise", "gated")])
def test_path_delay_just_inside_and_just_past_its_written_digits(checkout, edge, figure, inside):
    path, lines = delays_lines(checkout)
    number = line_number(lines, f"{edge},{figure},path,")
    stages = [line.split(",")[-1] for line in lines if line.startswith(f"{edge},{figure},")
              and not line.startswith(f"{edge},{figure},path,")]
    total = sum(Decimal(text) for text in stages)
    # four decimals hold the sum of the stages exactly and give the path half a unit of 0.00005 ps
    allowance = Decimal("0.00005") + sum(half_digit(text) for text in stages)
    offset = allowance + (Decimal("-0.0001") if inside else Decimal("0.0001"))
    for sign in (1, -1):
        lines[number - 1] = f"{edge},{figure},path,{total + sign * offset:.4f}"
        rewrite(path, lines)
        delays = playback.read_delays(playback.read_case(checkout / playback.CASES / "hd-1.toml"), checkout)
        assert (delays.problems == ()) == inside, delays.problems
        assert inside or delays.problems[0].startswith(f"{path}:{number}: {edge} {figure} path reads ")


def test_every_committed_delays_file_adds_up():
    for path in sorted((ROOT / playback.CASES).glob("*.toml")):
        assert playback.read_delays(playback.read_case(path), ROOT).problems == ()


def test_playback_refuses_delays_of_an_unknown_commit(checkout, capsys):
    path, lines = delays_lines(checkout)
    lines[0] = lines[0].replace("at commit ad29fd30cfdc", "at commit deadbeef0123")
    rewrite(path, lines)
    assert cli.main(["playback", str(checkout / playback.CASES / "hd-1.toml"), "--root", str(checkout)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"accord: {path}:1: ") and "deadbeef0123" in err


def test_playback_refuses_delays_outside_a_git_checkout(checkout, capsys):
    shutil.rmtree(checkout / ".git")
    assert cli.main(["playback", str(checkout / playback.CASES / "hd-1.toml"), "--root", str(checkout)]) == 2
    assert capsys.readouterr().err.startswith(f"accord: {checkout / playback.CASES / 'hd-1.delays.csv'}:1: ")


# cells.json after an interrupted run

def earlier_cells(build, recorded):
    """Raw data of inv_1 and nand2_1 from an earlier run, which may or may not record its run in raw.json."""
    for cell in ("inv_1", "nand2_1"):
        folder = reference.cell_folder(build, CORNER, LIBRARY, cell)
        folder.mkdir(parents=True)
        raw = {"cell": f"{LIBRARY}__{cell}", **({"run": EARLIER} if recorded else {})}
        (folder / reference.RAW).write_text(json.dumps(raw))
    reference.add_to_manifest(build, CORNER, LIBRARY, ["inv_1", "nand2_1"], EARLIER["command"], EARLIER["commit"])


@pytest.fixture
def interrupted_workers(monkeypatch):
    """Workers that sleep until they are killed, a SIGINT as soon as the first has started, and a libngspice that
    is never loaded."""
    start = workers._start

    def start_and_interrupt(job):
        start(job)
        os.kill(os.getpid(), signal.SIGINT)

    monkeypatch.setattr(workers, "accord_command", lambda *arguments: [sys.executable, "-c",
                                                                       "import time; time.sleep(60)"])
    monkeypatch.setattr(workers, "_start", start_and_interrupt)
    monkeypatch.setattr(workers, "check_libngspice", lambda: "libngspice.so")


@pytest.mark.parametrize("recorded", [True, False])
def test_an_interrupted_run_records_each_cell_with_the_run_of_its_raw_data(tmp_path, interrupted_workers, recorded,
                                                                          capsys):
    build = tmp_path / "build"
    earlier_cells(build, recorded)
    status = cli.main(["run", "--build", str(build), "--library", "hd", "--cells", "inv_1", "nand2_1", "--jobs", "1"])
    err = capsys.readouterr().err
    assert status == 2 and "stopped by SIGINT" in err
    assert "nand2_1 tt_025C_1v80: started" not in err

    cells = reference.read_manifest(build, CORNER, LIBRARY)
    assert not reference.raw_path(build, CORNER, LIBRARY, "inv_1").exists()
    assert cells["inv_1"]["command"].startswith("accord run --build ") and "--cells inv_1 nand2_1 --jobs 1" in \
        cells["inv_1"]["command"]
    assert cells["nand2_1"] == EARLIER


def test_the_worker_records_its_run_in_raw_json(tmp_path, monkeypatch):
    build = tmp_path / "build"
    run = {"command": "accord run --cells inv_1", "commit": "bbbbbbbbbbbb"}
    reference.add_to_manifest(build, CORNER, LIBRARY, ["inv_1"], run["command"], run["commit"])
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(characterise, "NgSpice", lambda label: None)
    monkeypatch.setattr(characterise, "kit_source", lambda *arguments: None)
    monkeypatch.setattr(characterise, "cell_deck_of", lambda *arguments: None)
    monkeypatch.setattr(characterise, "measure_cell", lambda *arguments, **options: {"costs": {}})
    assert characterise._worker(build, "hd", CORNER, "inv_1")["status"] == "ok"
    raw = reference.read_raw(reference.raw_path(build, CORNER, LIBRARY, "inv_1"))
    assert raw["run"] == run


# publishing a build of a few cells

# the columns that read the library's inv_1
EFFORTS = {"tau_ps", "g", "p", "g_mean", "p_mean"}


def short(cell):
    return cell.split("__", 1)[-1]


def committed_rows():
    return published.read_table(published.published_path(ROOT, CORNER, LIBRARY)).rows


def edge_rows(rows):
    return {row["edge"]: published.Row(0, row, {column: float(value) for column, value in row.items()
                                                 if COLUMNS[column].kind != IDENTITY}) for row in rows}


def built_rows(cells, scale=1.01):
    """The committed rows of the cells as a build gives them, with inv_1's ring delays scaled and every derived
    column recomputed, so the build's tau differs from the committed one."""
    texts = [{column: text for column, text in row.texts.items() if column != published.RELEASE}
             for row in committed_rows() if short(row.texts["cell"]) in {*cells, "inv_1"}]
    for row in texts:
        if short(row["cell"]) == "inv_1":
            for fanout in (1, 2, 3, 4):
                row[f"tpd_fo{fanout}_ps"] = repr(float(row[f"tpd_fo{fanout}_ps"]) * scale)
    inverter = edge_rows([row for row in texts if short(row["cell"]) == "inv_1"])
    arcs = {}
    for row in texts:
        arcs.setdefault((row["cell"], row["pin"], row["when"]), []).append(row)
    built = []
    for rows in arcs.values():
        if short(rows[0]["cell"]) not in cells:
            continue
        arc = published.Arc(edge_rows(rows), kits.corner(CORNER).vdd, {published.INVERTER: inverter})
        for row in rows:
            fresh = {column: text if COLUMNS[column].kind == IDENTITY else float(text) for column, text in row.items()}
            fresh.update({name: arc.evaluate(name, row["edge"])[0] for name, column in COLUMNS.items()
                          if column.kind == DERIVED})
            built.append(fresh)
    return built


def build_of(build, monkeypatch, cells, command, commit):
    reference.add_to_manifest(build, CORNER, LIBRARY, list(cells), command, commit)
    rows = built_rows(cells)
    monkeypatch.setattr(reference, "checked_rows", lambda *arguments: rows)
    return rows


def publish(root, build):
    return cli.main(["publish", "--build", str(build), "--root", str(root), "--library", LIBRARY])


def check(root):
    pending = published.pending_keys(root / published.PENDING)
    problems, table = published.check_library(root, CORNER, LIBRARY, pending, changed=lambda commit, root: [])
    return problems + published.check_specification(table, LIBRARY, pending), table


def run_lines(table):
    return {(command, commit, cells) for (command, commit), cells in zip(table.runs, table.run_cells)}


def test_publishing_a_few_cells_keeps_every_other_committed_cell(checkout, monkeypatch, capsys):
    committed = published.read_table(published.published_path(checkout, CORNER, LIBRARY))
    [(earlier_command, earlier_commit)] = committed.runs
    build = checkout / "build"
    command = "accord run --build build --cells inv_1 nand3_1 nand2_1 buf_1 --jobs 4"
    build_of(build, monkeypatch, SAMPLE, command, "cccccccccccc")
    assert publish(checkout, build) == 0, capsys.readouterr()

    problems, table = check(checkout)
    assert problems == []
    cells = {short(row.texts["cell"]) for row in table.rows}
    assert cells == {short(row.texts["cell"]) for row in committed.rows}
    others = tuple(sorted(cells - set(SAMPLE)))
    assert run_lines(table) == {(command, "cccccccccccc", tuple(sorted(SAMPLE))),
                                (earlier_command, earlier_commit, others)}

    # a kept row changes only where it reads the build's inv_1
    before = {tuple(row.texts[name] for name in reference.ROW_KEY): row.texts for row in committed.rows}
    for row in table.rows:
        if short(row.texts["cell"]) in others:
            written = before[tuple(row.texts[name] for name in reference.ROW_KEY)]
            changed = {column for column in COLUMNS if row.texts[column] != written[column]}
            assert changed <= EFFORTS
            assert "g" in changed or short(row.texts["cell"]) == "inv_1"


def test_publishing_one_cell_onto_a_merged_table_keeps_each_run(checkout, monkeypatch, capsys):
    build = checkout / "build"
    build_of(build, monkeypatch, SAMPLE, "accord run --cells inv_1 nand3_1 nand2_1 buf_1", "cccccccccccc")
    assert publish(checkout, build) == 0, capsys.readouterr()
    earlier = run_lines(published.read_table(published.published_path(checkout, CORNER, LIBRARY)))

    again = checkout / "again"
    build_of(again, monkeypatch, ["nand2_1"], "accord run --cells nand2_1", "dddddddddddd")
    assert publish(checkout, again) == 0, capsys.readouterr()
    problems, table = check(checkout)
    assert problems == []
    sample = next(line for line in earlier if line[1] == "cccccccccccc")
    assert run_lines(table) == (earlier - {sample}) | {
        ("accord run --cells inv_1 nand3_1 nand2_1 buf_1", "cccccccccccc", ("buf_1", "inv_1", "nand3_1")),
        ("accord run --cells nand2_1", "dddddddddddd", ("nand2_1",))}


def test_publishing_onto_a_table_of_unattributed_runs_writes_nothing(checkout, monkeypatch, capsys):
    path = published.published_path(checkout, CORNER, LIBRARY)
    lines = path.read_text().split("\n")
    lines.insert(2, "# run: `accord run --cells inv_8` at commit 3535955b325f")
    path.write_text("\n".join(lines))
    before = path.read_bytes()
    build = checkout / "build"
    build_of(build, monkeypatch, SAMPLE, "accord run --cells inv_1 nand3_1 nand2_1 buf_1", "cccccccccccc")
    assert publish(checkout, build) == 2
    assert capsys.readouterr().err.startswith(f"accord: {path}:2: 2 run lines that name no cells")
    assert path.read_bytes() == before


EVERY_CELL = " ".join(sorted(("a21oi_2", "buf_1", "buf_2", "inv_1", "inv_8", "mux2i_1", "nand2_1", "nand3_1",
                               "nor2_1", "o21ai_4", "xor2_1")))
RUN_EDITS = {
    "a cell named twice": (f"{EVERY_CELL} inv_1", ":2: names inv_1 again, first on line 2"),
    "a named cell without rows": (f"{EVERY_CELL} inv_4", ":2: the run made inv_4, which has no rows"),
    "a cell named by no run": ("inv_1", ": cell: sky130_fd_sc_hd__a21oi_2 is named on no run line"),
    "a run that names no cells beside one that does": (None, ":2: names no cells, and the run line on line 3 does"),
}


@pytest.mark.parametrize("case", RUN_EDITS)
def test_run_lines_that_do_not_name_each_cell_once_exit_2(checkout, case, capsys):
    cells, message = RUN_EDITS[case]
    path = published.published_path(checkout, CORNER, LIBRARY)
    lines = path.read_text().split("\n")
    if cells:
        lines[1] += f" for {cells}"
    else:
        lines.insert(2, f"# run: `accord run --cells inv_1` at commit 3535955b325f for {EVERY_CELL}")
    path.write_text("\n".join(lines))
    assert cli.main(["check-published", "--root", str(checkout), "--library", LIBRARY]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"accord: {path}") and message in err, err
