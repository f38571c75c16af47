import time
from pathlib import Path

import pytest

from accord import characterise, cli, reference, workers
from accord.fixture_check import read_fixture

CORNER = "tt_025C_1v80"
FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hdll__nand3_1.cdl"


@pytest.fixture
def no_workers(monkeypatch):
    """Fail the test if any worker is started."""
    def refuse(*arguments, **options):
        raise AssertionError("a worker was started")

    monkeypatch.setattr(workers.subprocess, "Popen", refuse)


@pytest.fixture
def stub_run(monkeypatch):
    """Replace the workers of a run with a record of what they were asked to do."""
    calls = []

    def fake(build, corner, libraries, cells, jobs, since=None):
        calls.append({"build": build, "corner": corner, "libraries": libraries, "cells": cells, "jobs": jobs})
        return [{"library": library, "cell": cell, "status": "failed", "error": "stub"}
                for library in libraries for cell in cells]

    monkeypatch.setattr(characterise, "characterise", fake)
    return calls


def one_message(captured):
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("accord: "), captured.err
    return lines[0]


# exit status

@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5"])
def test_jobs_below_one_or_not_a_count_are_refused(value, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.parser().parse_args(["run", "--jobs", value])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err


def test_one_job_is_accepted():
    assert cli.parser().parse_args(["run", "--jobs", "1"]).jobs == 1


def test_a_crash_exits_2_with_its_traceback(monkeypatch, capsys):
    def crash(arguments):
        raise RuntimeError("boom")

    monkeypatch.setattr(cli, "command_bench", crash)
    assert cli.main(["bench", "sky130_fd_sc_hd__inv_1"]) == 2
    err = capsys.readouterr().err
    assert "Traceback" in err and "RuntimeError: boom" in err
    assert err.strip().splitlines()[-1] == "accord: crashed on RuntimeError, see the traceback above"


def test_an_interrupt_outside_the_workers_exits_2(monkeypatch, capsys):
    def interrupted(arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, "command_bench", interrupted)
    assert cli.main(["bench", "sky130_fd_sc_hd__inv_1"]) == 2
    assert "SIGINT" in one_message(capsys.readouterr())


@pytest.mark.parametrize("status", [0, 1])
def test_run_exits_with_the_gate(status, tmp_path, monkeypatch):
    def ok(build, corner, libraries, cells, jobs, since=None):
        return [{"library": library, "cell": cell, "status": "ok"} for library in libraries for cell in cells]

    monkeypatch.setattr(characterise, "characterise", ok)
    monkeypatch.setattr(cli, "extract", lambda build, corner, libraries: [])
    monkeypatch.setattr(cli, "prove", lambda build, corner, libraries: status)
    assert cli.main(["run", "--build", str(tmp_path), "--library", "hd", "--cells", "inv_1"]) == status


def test_a_failed_cell_exits_2_and_names_it(tmp_path, stub_run, capsys):
    assert cli.main(["run", "--build", str(tmp_path), "--library", "hd", "--cells", "inv_1"]) == 2
    assert "sky130_fd_sc_hd inv_1" in one_message(capsys.readouterr())


@pytest.mark.parametrize("command", ["prove", "report", "extract"])
def test_commands_without_a_build_folder_exit_2(command, tmp_path, capsys):
    # report and extract belong to the rework of the reference data, and pass once they raise AccordError
    build = tmp_path / "nothing"
    arguments = [command, "--build", str(build)]
    if command == "report":
        arguments += ["--output", str(tmp_path / "report.md")]
    assert cli.main(arguments) == 2
    assert str(build) in one_message(capsys.readouterr())


# names checked before any worker

@pytest.mark.parametrize("arguments, name", [
    (["--corner", "nokit_corner"], "nokit_corner"),
    (["--library", "nokit"], "nokit"),
    (["--cells", "inv_1", "nokit_cell"], "nokit_cell"),
    (["--library", "sky130_fd_sc_hd", "sky130_fd_sc_hdll", "--cells", "sky130_fd_sc_hd__inv_1"], "hdll"),
])
def test_unknown_names_start_no_worker_and_make_no_folder(arguments, name, tmp_path, no_workers, capsys):
    build = tmp_path / "build"
    assert cli.main(["run", "--build", str(build), *arguments]) == 2
    assert name in one_message(capsys.readouterr())
    assert not build.exists()


def test_run_records_its_cells_and_command_before_the_workers(tmp_path, monkeypatch):
    seen = {}

    def fake(build, corner, libraries, cells, jobs, since=None):
        seen["cells"] = cells
        seen["libraries"] = libraries
        seen["manifest"] = reference.read_manifest(build, corner, "sky130_fd_sc_hd")
        return [{"library": library, "cell": cell, "status": "failed", "error": "stub"}
                for library in libraries for cell in cells]

    monkeypatch.setattr(characterise, "characterise", fake)
    arguments = ["run", "--build", str(tmp_path), "--library", "hd", "--cells", "sky130_fd_sc_hd__inv_1", "inv_1",
                 "nand3_1", "--jobs", "1"]
    assert cli.main(arguments) == 2
    assert seen["libraries"] == ["sky130_fd_sc_hd"]
    assert seen["cells"] == ["inv_1", "nand3_1"]
    assert set(seen["manifest"]) == {"inv_1", "nand3_1"}
    assert seen["manifest"]["inv_1"]["command"] == "accord " + " ".join(arguments)


# lock

def test_a_held_build_folder_refuses_a_second_run(tmp_path, stub_run, capsys):
    folder = reference.library_folder(tmp_path, CORNER, "sky130_fd_sc_hd")
    with reference.locked([folder]):
        started = time.perf_counter()
        assert cli.main(["run", "--build", str(tmp_path), "--library", "hd", "--cells", "inv_1"]) == 2
        assert time.perf_counter() - started < 1
    assert str(folder) in one_message(capsys.readouterr())
    assert stub_run == []
    assert not (folder / reference.MANIFEST).exists()


def test_a_run_on_another_corner_is_not_blocked(tmp_path, stub_run, capsys):
    with reference.locked([reference.library_folder(tmp_path, CORNER, "sky130_fd_sc_hd")]):
        cli.main(["run", "--build", str(tmp_path), "--corner", "ss_n40C_1v44", "--library", "hd", "--cells", "inv_1"])
    assert [call["corner"] for call in stub_run] == ["ss_n40C_1v44"]
    assert "another accord run" not in capsys.readouterr().err


def test_a_run_releases_its_lock(tmp_path, stub_run):
    arguments = ["run", "--build", str(tmp_path), "--library", "hd", "--cells", "inv_1"]
    assert cli.main(arguments) == 2
    with reference.locked([reference.library_folder(tmp_path, CORNER, "sky130_fd_sc_hd")]):
        pass
    assert len(stub_run) == 1


# check-fixture reads its fixture first

def cut_before_ends(path):
    lines = FIXTURE.read_text().splitlines(keepends=True)
    ends = next(index for index, line in enumerate(lines) if line.split()[:1] == [".ENDS"])
    path.write_text("".join(lines[:ends]))
    return ends


def test_the_whole_fixture_is_read():
    subckt, line = read_fixture(FIXTURE)
    assert subckt.name == "sky130_fd_sc_hdll__nand3_1"
    assert line == 2


@pytest.mark.parametrize("case", ["empty", "cut", "garbled", "missing", "other cell", "no port"])
def test_a_bad_fixture_exits_2_before_any_simulation(case, tmp_path, no_workers, capsys):
    path = tmp_path / "fixture.cdl"
    expected = str(path)
    if case == "empty":
        path.write_text("")
        expected += ":1:"
    elif case == "cut":
        expected += f":{cut_before_ends(path) - 1}:"
    elif case == "garbled":
        path.write_bytes(b"\xff\xfe\x00\x81" * 64)
    elif case == "other cell":
        path.write_text(FIXTURE.read_text().replace("sky130_fd_sc_hdll__nand3_1", "sky130_fd_sc_hdll__nand3_2"))
        expected += ":2:"
    elif case == "no port":
        path.write_text(FIXTURE.read_text().replace(" C VGND", " VGND", 1))
        expected += ":2:"

    started = time.perf_counter()
    status = cli.main(["check-fixture", str(path), "--build", str(tmp_path / "build")])
    assert time.perf_counter() - started < 1
    assert status == 2
    assert expected in one_message(capsys.readouterr())
    assert not (tmp_path / "build").exists()


def test_a_fixture_for_an_unknown_corner_exits_2(tmp_path, no_workers, capsys):
    assert cli.main(["check-fixture", str(FIXTURE), "--corner", "nokit_corner", "--build", str(tmp_path)]) == 2
    assert "nokit_corner" in one_message(capsys.readouterr())


def test_elr_of_an_unknown_cell_exits_2(tmp_path, no_workers, capsys):
    assert cli.main(["elr", "nokit_cell", "--build", str(tmp_path / "build")]) == 2
    assert "nokit_cell" in one_message(capsys.readouterr())
    assert not (tmp_path / "build").exists()


def test_worker_commands_are_left_out_of_the_help(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    out = capsys.readouterr().out
    assert "check-fixture" in out
    assert "worker" not in out
