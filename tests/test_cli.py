import ctypes.util
import json
import os
import shutil
import tempfile
import time
from pathlib import Path

import pytest

from accord import characterise, cli, kits, reference, signoff_bench, workers

ROOT = Path(__file__).resolve().parent.parent
from accord.fixture_check import read_fixture
from tests.test_reference import hand_build

CORNER = "tt_025C_1v80"
LIBRARY = "sky130_fd_sc_hd"
FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hdll__nand3_1.cdl"
GARBLED = b"\xff\xfe\x00\x81" * 16


@pytest.fixture
def no_workers(monkeypatch):
    """Fail the test if any worker is started."""
    def refuse(*arguments, **options):
        raise AssertionError("a worker was started")

    monkeypatch.setattr(workers.subprocess, "Popen", refuse)


@pytest.fixture
def no_jobs(monkeypatch):
    """Fail the test if a command gets as far as running its jobs."""
    def refuse(*arguments, **options):
        raise AssertionError("the jobs were run")

    monkeypatch.setattr(workers, "run", refuse)


@pytest.fixture
def stub_run(monkeypatch):
    """Replace the workers of a run with a record of what they were asked to do."""
    calls = []

    def fake(build, corner, pairs, jobs, since=None, stamp=None):
        calls.append({"build": build, "corner": corner, "pairs": pairs, "jobs": jobs})
        return [{"library": library, "cell": cell, "status": "failed", "error": "stub"} for library, cell in pairs]

    monkeypatch.setattr(characterise, "characterise", fake)
    return calls


def one_message(captured):
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("accord: "), captured.err
    return lines[0]


def files(folder):
    return {path: path.read_bytes() for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def earlier_run(build, cells=("inv_1",)):
    """Cell folders holding the raw.json of an earlier run, and every file of the build."""
    for cell in cells:
        folder = reference.cell_folder(build, CORNER, LIBRARY, cell)
        folder.mkdir(parents=True)
        (folder / reference.RAW).write_text(json.dumps({"cell": f"{LIBRARY}__{cell}"}))
    return files(build)


def read_only(*folders):
    for folder in folders:
        folder.chmod(0o555)


# Linux capabilities that let root pass the permission bits of files and folders
CAPABILITY_VERSION = 0x20080522
DAC_OVERRIDE = 1
DAC_READ_SEARCH = 2


class CapabilityHeader(ctypes.Structure):
    _fields_ = [("version", ctypes.c_uint32), ("pid", ctypes.c_int)]


class CapabilityData(ctypes.Structure):
    _fields_ = [("effective", ctypes.c_uint32), ("permitted", ctypes.c_uint32), ("inheritable", ctypes.c_uint32)]


def effective_capabilities(change):
    """Read this thread's capabilities, let change edit the two words, and set them."""
    libc = ctypes.CDLL(None, use_errno=True)
    header = CapabilityHeader(CAPABILITY_VERSION, 0)
    data = (CapabilityData * 2)()
    if libc.capget(ctypes.byref(header), data) != 0:
        raise OSError(ctypes.get_errno(), "capget failed")
    change(data)
    if libc.capset(ctypes.byref(header), data) != 0:
        raise OSError(ctypes.get_errno(), "capset failed")


@pytest.fixture
def scratch():
    """A scratch folder in which chmod binds the test.

    Root passes the permission bits through its DAC capabilities, so under root they are dropped from the
    effective set for the test. The user stays root, so the checkout stays readable wherever it lies.
    """
    base = Path(tempfile.mkdtemp(prefix="accord-"))
    bypass = (1 << DAC_OVERRIDE) | (1 << DAC_READ_SEARCH)
    privileged = os.geteuid() == 0

    def drop(data):
        data[0].effective &= ~bypass

    def restore(data):
        data[0].effective |= bypass & data[0].permitted

    if privileged:
        effective_capabilities(drop)
    try:
        yield base
    finally:
        if privileged:
            effective_capabilities(restore)
        for path in [base, *base.rglob("*")]:
            if path.is_dir() and not path.is_symlink():
                path.chmod(0o755)
        shutil.rmtree(base)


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


def modelled(passing=("inv_1",)):
    """Workers that leave raw data and the committed model of each passing cell, and fail every other cell.

    The model names the committed reference data as its own, as a grid on the checkout's rows does, because the stub
    writes no reference.csv into the build.
    """
    def fake(build, corner, pairs, jobs, since=None, stamp=None):
        results = []
        for library, cell in pairs:
            if cell not in passing:
                results.append({"library": library, "cell": cell, "status": "failed", "error": "stub"})
                continue
            folder = reference.cell_folder(build, corner, library, cell)
            (folder / reference.RAW).write_text(json.dumps({"cell": f"{library}__{cell}"}))
            model = json.loads((ROOT / "libs" / "models" / library / corner / f"{cell}.json").read_text())
            model["reference"] = f"runs/reference/{library}.{corner}.csv"
            (folder / "model.json").write_text(json.dumps(model))
            results.append({"library": library, "cell": cell, "status": "ok"})
        return results
    return fake


@pytest.mark.parametrize("status", [0, 1])
def test_run_exits_with_the_gate(status, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", modelled())
    monkeypatch.setattr(cli, "extract", lambda build, corner, libraries, cells=None: [])
    monkeypatch.setattr(cli, "prove", lambda build, corner, libraries, cells=None: status)
    assert cli.main(["run", "--build", str(tmp_path), "--library", "hd", "--cells", "inv_1"]) == status


def test_a_failed_cell_is_named_and_the_others_get_their_liberty(tmp_path, monkeypatch, capsys):
    extracted = []
    monkeypatch.setattr(characterise, "characterise", modelled())
    monkeypatch.setattr(cli, "extract", lambda build, corner, libraries, cells=None: extracted.append(cells) or [])
    monkeypatch.setattr(cli, "prove", lambda build, corner, libraries, cells=None: 0)
    arguments = ["run", "--build", str(tmp_path), "--library", "hd", "--root", str(ROOT)]
    assert cli.main([*arguments, "--cells", "inv_2", "inv_1"]) == 2
    text = (tmp_path / "tt_025C_1v80" / "sky130_fd_sc_hd.lib").read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text and 'cell ("sky130_fd_sc_hd__inv_2")' not in text
    assert extracted == [{"sky130_fd_sc_hd": ["inv_1"]}]
    out, err = capsys.readouterr()
    assert "unseen points sky130_fd_sc_hd__inv_1 tt_025C_1v80: 1 of 1 arcs" in out
    assert "accord: failed sky130_fd_sc_hd inv_2: stub\n" in err
    assert err.strip().splitlines()[-1].startswith("accord: 1 of 2 cells could not be characterised")


def test_the_library_inverter_joins_a_run_without_it(tmp_path, stub_run, capsys):
    assert cli.main(["run", "--build", str(tmp_path), "--cells", "sky130_fd_sc_hd/nand2_1", "--jobs", "1"]) == 2
    assert stub_run[0]["pairs"] == [("sky130_fd_sc_hd", "nand2_1"), ("sky130_fd_sc_hd", "inv_1")]
    err = capsys.readouterr().err
    assert err.startswith("accord: sky130_fd_sc_hd inv_1 joins the run")
    assert "sky130_fd_sc_hdll" not in err


def test_a_failed_cell_exits_2_and_names_it(tmp_path, stub_run, capsys):
    assert cli.main(["run", "--build", str(tmp_path), "--library", "hd", "--cells", "inv_1"]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == ["accord: failed sky130_fd_sc_hd inv_1: stub",
                     "accord: 1 of 1 cells could not be characterised and are left out, each with its traceback in "
                     "error.txt of its run folder"]


@pytest.mark.parametrize("command", ["prove", "report", "extract"])
def test_commands_without_a_build_folder_exit_2(command, tmp_path, capsys):
    # report and extract belong to the rework of the reference data, and pass once they raise AccordError
    build = tmp_path / "nothing"
    arguments = [command, "--build", str(build)]
    if command == "report":
        arguments += ["--output", str(tmp_path / "report.md")]
    assert cli.main(arguments) == 2
    assert str(build) in one_message(capsys.readouterr())


def test_prove_of_an_unknown_corner_names_the_corner(tmp_path, capsys):
    build = hand_build(tmp_path)
    assert cli.main(["prove", "--build", str(build), "--corner", "nocorner"]) == 2
    assert "unknown corner 'nocorner'" in one_message(capsys.readouterr())


def test_prove_of_an_unknown_library_names_the_library(tmp_path, capsys):
    build = hand_build(tmp_path)
    assert cli.main(["prove", "--build", str(build), "--library", "nokit"]) == 2
    assert "unknown library 'nokit'" in one_message(capsys.readouterr())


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

    def fake(build, corner, pairs, jobs, since=None, stamp=None):
        seen["pairs"] = pairs
        seen["manifest"] = reference.read_manifest(build, corner, "sky130_fd_sc_hd")
        return [{"library": library, "cell": cell, "status": "failed", "error": "stub"} for library, cell in pairs]

    monkeypatch.setattr(characterise, "characterise", fake)
    arguments = ["run", "--build", str(tmp_path), "--library", "hd", "--cells", "sky130_fd_sc_hd__inv_1", "inv_1",
                 "nand3_1", "--jobs", "1"]
    assert cli.main(arguments) == 2
    assert seen["pairs"] == [("sky130_fd_sc_hd", "inv_1"), ("sky130_fd_sc_hd", "nand3_1")]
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


# readers and writers of one library folder

def library_folder(build):
    return reference.library_folder(build, CORNER, LIBRARY)


def reading(command, build):
    arguments = [command, "--build", str(build), "--library", LIBRARY]
    if command == "report":
        arguments += ["--output", str(build.parent / "first-cells.md")]
    if command in ("publish", "check-published"):
        arguments += ["--root", str(build.parent / "root")]
    return arguments


@pytest.mark.parametrize("command", ["prove", "publish", "report", "extract", "check-published"])
def test_a_reader_is_refused_at_once_during_a_run(command, tmp_path, capsys):
    build = hand_build(tmp_path)
    # the run's worker has cleared the raw data of its cell
    reference.raw_path(build, CORNER, LIBRARY, "hand_1").unlink()
    with reference.locked([library_folder(build)]):
        started = time.perf_counter()
        assert cli.main(reading(command, build)) == 2
        assert time.perf_counter() - started < 1
    message = one_message(capsys.readouterr())
    assert str(library_folder(build)) in message
    assert "writing this build folder" in message
    assert not (tmp_path / "first-cells.md").exists()
    assert not (tmp_path / "root").exists()


def test_elr_on_the_build_of_a_run_is_refused(tmp_path, no_jobs, capsys):
    build = tmp_path / "build"
    with reference.locked([library_folder(build)]):
        assert cli.main(["elr", "inv_1", "--library", LIBRARY, "--build", str(build)]) == 2
    message = one_message(capsys.readouterr())
    assert str(library_folder(build)) in message
    assert "writing this build folder" in message


def test_a_run_is_refused_while_its_folder_is_read(tmp_path, stub_run, capsys):
    build = tmp_path / "build"
    earlier = earlier_run(build)
    with reference.locked([library_folder(build)], shared=True):
        assert cli.main(["run", "--build", str(build), "--library", LIBRARY, "--cells", "inv_1"]) == 2
    assert str(library_folder(build)) in one_message(capsys.readouterr())
    assert stub_run == []
    assert {path: data for path, data in files(build).items() if path.name != reference.LOCK} == earlier


@pytest.mark.parametrize("command", ["prove", "report"])
def test_two_readers_share_a_folder(command, tmp_path, capsys):
    build = hand_build(tmp_path)
    alone = cli.main(reading(command, build))
    with reference.locked([library_folder(build)], shared=True):
        assert cli.main(reading(command, build)) == alone
    assert alone in (0, 1)
    assert "accord:" not in capsys.readouterr().err


# raw data in the folder of another cell

@pytest.mark.parametrize("command", ["extract", "prove"])
def test_raw_data_of_another_cell_is_refused(command, tmp_path, capsys):
    build = hand_build(tmp_path, cells=("inv_1",))
    path = reference.raw_path(build, CORNER, LIBRARY, "inv_1")
    raw = json.loads(path.read_text())
    raw["cell"] = f"{LIBRARY}__nand2_1"
    reference.write_raw(path, raw)
    reference.write_reference(build, CORNER, LIBRARY, reference.cell_rows(path))
    table = reference.reference_path(build, CORNER, LIBRARY).read_bytes()
    assert cli.main([command, "--build", str(build), "--library", LIBRARY]) == 2
    message = one_message(capsys.readouterr())
    assert str(path) in message and f"{LIBRARY}__nand2_1" in message
    assert reference.reference_path(build, CORNER, LIBRARY).read_bytes() == table


# libngspice checked before any folder is touched

@pytest.fixture(params=["missing", "not a library", "libc"])
def wrong_libngspice(request, tmp_path, monkeypatch):
    if request.param == "missing":
        path = str(tmp_path / "nokit" / "libngspice.so")
    elif request.param == "not a library":
        path = str(tmp_path / "libngspice.so")
        Path(path).write_text("* not a shared library\n")
    else:
        path = ctypes.util.find_library("c")
    monkeypatch.setenv("ACCORD_LIBNGSPICE", path)
    return path


@pytest.mark.parametrize("command", [
    ["run", "--library", LIBRARY, "--cells", "inv_1", "--jobs", "1"],
    ["elr", "inv_1", "--library", LIBRARY],
    ["check-fixture", str(FIXTURE)],
])
def test_a_wrong_libngspice_stops_before_any_folder_is_touched(command, wrong_libngspice, tmp_path, no_jobs,
                                                               capsys):
    build = tmp_path / "build"
    earlier = earlier_run(build)
    assert cli.main([*command, "--build", str(build)]) == 2
    assert wrong_libngspice in one_message(capsys.readouterr())
    assert files(build) == earlier
    assert sorted(path.relative_to(build) for path in build.rglob("*") if path.is_dir()) == [
        Path(CORNER), Path(CORNER, LIBRARY), Path(CORNER, LIBRARY, "inv_1")]


def test_the_kit_libngspice_is_accepted():
    assert workers.check_libngspice()


# files that cannot be written or read

def test_a_read_only_build_folder_stops_run(scratch, stub_run, capsys):
    build = scratch / "build"
    build.mkdir()
    read_only(build)
    assert cli.main(["run", "--build", str(build), "--library", LIBRARY, "--cells", "inv_1"]) == 2
    assert str(build) in one_message(capsys.readouterr())
    assert stub_run == []


def test_a_read_only_cell_folder_stops_run_before_the_workers(scratch, stub_run, capsys):
    build = scratch / "build"
    earlier = earlier_run(build, ("inv_1", "nand2_1"))
    folder = reference.cell_folder(build, CORNER, LIBRARY, "nand2_1")
    read_only(folder)
    assert cli.main(["run", "--build", str(build), "--library", LIBRARY, "--cells", "inv_1", "nand2_1"]) == 2
    assert str(folder) in one_message(capsys.readouterr())
    assert stub_run == []
    assert {path: data for path, data in files(build).items() if path.name != reference.LOCK} == earlier


def test_a_read_only_library_folder_stops_extract(scratch, capsys):
    build = hand_build(scratch)
    table = reference.reference_path(build, CORNER, LIBRARY).read_bytes()
    read_only(library_folder(build))
    assert cli.main(["extract", "--build", str(build), "--library", LIBRARY]) == 2
    assert str(library_folder(build)) in one_message(capsys.readouterr())
    assert reference.reference_path(build, CORNER, LIBRARY).read_bytes() == table


@pytest.mark.parametrize("command", ["prove", "report", "publish"])
def test_a_read_only_build_is_read_under_its_lock(command, scratch, capsys):
    # a copy of the hand cell stands as inv_1, whose T1 is tau, so that the build can be published
    build = hand_build(scratch, cells=("inv_1", "hand_1"))
    alone = cli.main(reading(command, build))
    with reference.locked([library_folder(build)]):
        pass
    read_only(*[path for path in [build, *build.rglob("*")] if path.is_dir()])
    assert cli.main(reading(command, build)) == alone
    assert alone in (0, 1)
    assert "accord:" not in capsys.readouterr().err


@pytest.mark.parametrize("command", ["prove", "report", "publish"])
def test_a_read_only_build_without_a_lock_file_is_refused(command, scratch, capsys):
    build = hand_build(scratch)
    read_only(*[path for path in [build, *build.rglob("*")] if path.is_dir()])
    assert cli.main(reading(command, build)) == 2
    assert str(library_folder(build) / reference.LOCK) in one_message(capsys.readouterr())


def test_a_read_only_output_folder_stops_report(scratch, capsys):
    build = hand_build(scratch)
    output = scratch / "runs"
    output.mkdir()
    read_only(output)
    arguments = ["report", "--build", str(build), "--library", LIBRARY, "--output", str(output / "first-cells.md")]
    assert cli.main(arguments) == 2
    assert str(output / "first-cells.md") in one_message(capsys.readouterr())


@pytest.mark.parametrize("made", [True, False])
def test_a_read_only_root_stops_publish(made, scratch, capsys):
    build = hand_build(scratch, cells=("inv_1", "hand_1"))
    runs = scratch / "root" / "runs"
    runs.mkdir(parents=True)
    if made:
        (runs / "reference").mkdir()
        read_only(runs / "reference")
    else:
        read_only(runs)
    assert cli.main(["publish", "--build", str(build), "--library", LIBRARY, "--root", str(runs.parent)]) == 2
    assert str(runs / "reference") in one_message(capsys.readouterr())


@pytest.mark.parametrize("where", ["build", "cell"])
def test_a_read_only_folder_stops_elr(where, scratch, no_jobs, capsys):
    build = scratch / "build"
    if where == "build":
        build.mkdir()
        folder = build
    else:
        earlier_run(build)
        folder = reference.cell_folder(build, CORNER, LIBRARY, "inv_1")
    read_only(folder)
    assert cli.main(["elr", "inv_1", "--library", LIBRARY, "--build", str(build)]) == 2
    assert str(folder) in one_message(capsys.readouterr())


def test_a_missing_output_folder_stops_signoff_config(tmp_path, capsys):
    output = tmp_path / "nokit" / "hd.toml"
    assert cli.main(["signoff-config", "--library", LIBRARY, "--cells", "inv_1", "--output", str(output)]) == 2
    assert str(output) in one_message(capsys.readouterr())
    assert not output.parent.exists()


def test_a_garbled_signoff_run_stops_report(tmp_path, capsys):
    build = hand_build(tmp_path)
    saved = tmp_path / "signoff-hd.txt"
    saved.write_bytes(b"# signoff run signoff/hd.toml at commit 0123456789ab\n" + GARBLED + b"\nSIGNOFF PASS\n")
    output = tmp_path / "first-cells.md"
    arguments = ["report", "--build", str(build), "--library", LIBRARY, "--signoff", str(saved), "--output", str(output)]
    assert cli.main(arguments) == 2
    assert f"{saved}:2:" in one_message(capsys.readouterr())
    assert not output.exists()


@pytest.fixture
def under_signoff(tmp_path, monkeypatch):
    """The environment that signoff gives a bench, with ngspice refused."""
    def refuse(*arguments, **options):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(signoff_bench, "NgSpice", refuse)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    kit = kits.library(LIBRARY).netlist_path().read_text()
    netlist.write_text(kit)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_CORNER": CORNER,
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": tmp_path}.items():
        monkeypatch.setenv(name, str(value))
    return header, netlist


@pytest.mark.parametrize("case", ["missing", "garbled", "no cell"])
def test_a_bad_signoff_netlist_stops_bench(case, under_signoff, capsys):
    _, netlist = under_signoff
    expected = str(netlist)
    if case == "missing":
        netlist.unlink()
    elif case == "garbled":
        netlist.write_bytes(b"* cells\n" + GARBLED)
        expected += ":2:"
    else:
        netlist.write_text("* no cells\n")
    assert cli.main(["bench", f"{LIBRARY}__inv_1"]) == 2
    assert expected in one_message(capsys.readouterr())


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_a_bad_signoff_header_stops_bench_before_ngspice(case, under_signoff, capsys):
    header, _ = under_signoff
    expected = str(header)
    if case == "missing":
        header.unlink()
    else:
        header.write_bytes(GARBLED)
        expected += ":1:"
    assert cli.main(["bench", f"{LIBRARY}__inv_1"]) == 2
    assert expected in one_message(capsys.readouterr())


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
