import os
import re
import select
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from accord import characterise, reference, workers

CORNER = "tt_025C_1v80"
PROGRESS = re.compile(r"^accord: \[ *\d+\.\d s\] sky130_fd_sc_hd nand3_1 tt_025C_1v80: \S.* done in \d+\.\d s$")
FIRST_BENCH = re.compile(r"^accord: \[ *\d+\.\d s\] sky130_fd_sc_hd inv_1 tt_025C_1v80: \S.* done in \d+\.\d s$")
# the rings follow the step bench, so a signal after this line lands inside a ring transient,
# where libngspice holds back SIGINT
RINGS_START = re.compile(r"^accord: \[ *\d+\.\d s\] sky130_fd_sc_hd nand3_1 tt_025C_1v80: step done in \d+\.\d s$")


def python_job(folder, script, name="job"):
    return workers.Job(name=name, command=[sys.executable, "-c", script], folder=Path(folder),
                       outputs=(reference.RAW,))


def gone(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    return False


# progress

def test_clock_reports_each_bench():
    reported = []
    costs = {}
    characterise._clock(costs, "ring A:-", time.perf_counter() - 1.5, lambda *entry: reported.append(entry))
    assert reported == [("ring A:-", costs["ring A:-"])]
    assert costs["ring A:-"] == pytest.approx(1.5, abs=0.1)


def test_clock_without_progress_stays_quiet(capsys):
    characterise._clock({}, "load", time.perf_counter())
    assert capsys.readouterr().err == ""


def test_bench_progress_line(capsys):
    report = workers.bench_progress(time.time() - 41.2, "sky130_fd_sc_hd nand3_1 ss_n40C_1v44")
    report("ring A:B&C", 12.0)
    line = capsys.readouterr().err.strip()
    assert re.fullmatch(r"accord: \[ 41\.[12] s\] sky130_fd_sc_hd nand3_1 ss_n40C_1v44: ring A:B&C done in 12\.0 s",
                        line), line


# job control

class FakeProcess:
    live = 0
    most = 0

    def __init__(self, command, **options):
        self.pid = None
        self.polls = 0
        FakeProcess.live += 1
        FakeProcess.most = max(FakeProcess.most, FakeProcess.live)

    def poll(self):
        self.polls += 1
        if self.polls < 2:
            return None
        FakeProcess.live -= 1
        return 0


@pytest.mark.parametrize("limit, jobs", [(1, 3), (2, 3), (2, 1), (3, 2)])
def test_no_more_workers_than_the_limit(limit, jobs, tmp_path, monkeypatch):
    monkeypatch.setattr(workers.subprocess, "Popen", FakeProcess)
    monkeypatch.setattr(workers, "POLL_SECONDS", 0)
    FakeProcess.live = FakeProcess.most = 0
    tasks = [python_job(tmp_path / str(index), "") for index in range(jobs)]
    workers.run(tasks, limit, time.time())
    assert FakeProcess.most == min(limit, jobs)
    assert [task.status for task in tasks] == [0] * jobs


def test_a_limit_of_zero_is_refused(tmp_path):
    with pytest.raises(workers.WorkerError):
        workers.run([python_job(tmp_path, "")], 0, time.time())


def test_the_failure_is_the_last_line_of_error_txt(tmp_path, capsys):
    error = "Traceback\n  a frame\nKitError: cell nokit_cell is not in x.lib\n\n"
    script = f"open({str(tmp_path / reference.ERROR)!r}, 'w').write({error!r}); raise SystemExit(1)"
    job = python_job(tmp_path, script, name="hd nokit_cell")
    workers.run([job], 1, time.time())
    assert not job.ok
    assert job.message.startswith("KitError: cell nokit_cell is not in x.lib")
    assert str(tmp_path / reference.ERROR) in job.message
    assert "hd nokit_cell: failed: KitError" in capsys.readouterr().err


@pytest.mark.parametrize("script, expected", [
    ("import os, signal; os.kill(os.getpid(), signal.SIGKILL)", "SIGKILL"),
    ("raise SystemExit(3)", "status 3"),
    ("pass", "without writing raw.json"),
])
def test_a_worker_that_leaves_no_error_txt_still_fails(script, expected, tmp_path):
    job = python_job(tmp_path, script)
    workers.run([job], 1, time.time())
    assert not job.ok
    assert expected in job.message


def test_a_finished_worker_keeps_its_output(tmp_path, capsys):
    job = python_job(tmp_path, f"open({str(tmp_path / reference.RAW)!r}, 'w').write('{{}}')", name="hd inv_1")
    workers.run([job], 1, time.time())
    assert job.ok
    assert (tmp_path / reference.RAW).is_file()
    assert re.search(r"hd inv_1: ok in \d+\.\d s", capsys.readouterr().err)


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM, signal.SIGHUP])
def test_a_signal_kills_and_reaps_every_worker(number, tmp_path):
    folders = [tmp_path / name for name in ("first", "second", "waiting")]
    for folder in folders:
        folder.mkdir()
        (folder / reference.RAW).write_text("{}")
        (folder / f".{reference.RAW}.123.tmp").write_text("{")
    tasks = [python_job(folder, "import time; time.sleep(60)") for folder in folders]

    # a signal that the run leaves to its old action fails the test here instead of ending pytest
    def unhandled(received, frame):
        raise AssertionError(f"{signal.Signals(received).name} was not handled by the run")

    previous = signal.signal(number, unhandled)
    timer = threading.Timer(0.3, os.kill, (os.getpid(), number))
    try:
        timer.start()
        started = time.perf_counter()
        with pytest.raises(workers.Interrupted, match=signal.Signals(number).name):
            with workers.stop_on_signals():
                workers.run(tasks, 2, time.time())
        timer.join()
    finally:
        signal.signal(number, previous)

    assert time.perf_counter() - started < 1
    assert [task.process.returncode for task in tasks[:2]] == [-signal.SIGKILL] * 2
    assert tasks[2].process is None
    assert all(gone(task.process.pid) for task in tasks[:2])
    for folder in folders[:2]:
        assert list(folder.iterdir()) == []

    # the third worker never started, so the files of the earlier run stay
    assert sorted(path.name for path in folders[2].iterdir()) == [f".{reference.RAW}.123.tmp", reference.RAW]
    assert (folders[2] / reference.RAW).read_text() == "{}"



def test_signals_are_restored_after_the_run():
    before = signal.getsignal(signal.SIGTERM)
    with workers.stop_on_signals():
        assert signal.getsignal(signal.SIGTERM) is not before
    assert signal.getsignal(signal.SIGTERM) is before


def test_a_worker_dies_with_its_parent_and_ignores_sigint():
    script = ("import ctypes, signal; from accord.workers import become_worker; become_worker();"
              "libc = ctypes.CDLL(None); death = ctypes.c_int(); libc.prctl(2, ctypes.byref(death));"
              "print(death.value, signal.getsignal(signal.SIGINT) is signal.SIG_IGN)")
    out = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True).stdout
    assert out.split() == [str(int(signal.SIGKILL)), "True"]


def test_the_worker_clears_old_results_and_leaves_its_traceback(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = reference.cell_folder(tmp_path, CORNER, "sky130_fd_sc_hd", "nokit_cell")
    folder.mkdir(parents=True)
    (folder / reference.RAW).write_text("{}")
    (folder / reference.ERROR).write_text("an earlier failure\n")
    result = characterise._worker(tmp_path, "hd", CORNER, "nokit_cell")
    assert result["status"] == "failed"
    assert "nokit_cell" in result["error"]
    assert not (folder / reference.RAW).exists()
    lines = (folder / reference.ERROR).read_text().strip().splitlines()
    assert lines[0].startswith("Traceback") and "nokit_cell" in lines[-1]


# interrupting a real run

def survivors(marker):
    found = []
    for path in Path("/proc").glob("[0-9]*/cmdline"):
        try:
            if marker in path.read_bytes().decode(errors="replace"):
                found.append(int(path.parent.name))
        except OSError:
            pass
    return found


def wait_for_line(process, pattern, timeout):
    lines = []
    deadline = time.monotonic() + timeout
    while time.monotonic() < deadline:
        ready, _, _ = select.select([process.stderr], [], [], 1)
        if not ready:
            continue
        line = process.stderr.readline()
        if not line:
            break
        lines.append(line)
        if pattern.match(line.strip()):
            return lines
    raise AssertionError(f"no line like {pattern.pattern} in {timeout} s: {''.join(lines)}")


def start_run(build, cells=("nand3_1",)):
    command = workers.accord_command("run", "--library", "sky130_fd_sc_hd", "--cells", *cells, "--jobs", "1",
                                     "--build", str(build))
    return subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)


def interrupt(process, line, number):
    """Send the signal once the run has printed the line, and return its stderr."""
    try:
        wait_for_line(process, line, 120)
        process.send_signal(number)
        _, err = process.communicate(timeout=10)
    finally:
        process.kill()
    return err


@pytest.fixture
def build(tmp_path):
    build = tmp_path / "interrupted-build"
    yield build
    for pid in survivors(str(build)):
        os.kill(pid, signal.SIGKILL)


@pytest.mark.spice
@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_one_signal_ends_a_run(number, build):
    process = start_run(build)
    err = interrupt(process, RINGS_START, number)

    assert process.returncode == 2
    assert f"accord: stopped by {signal.Signals(number).name}" in err
    assert survivors(str(build)) == []
    assert list(build.rglob(reference.RAW)) == []
    assert list(build.rglob(f".{reference.RAW}.*.tmp")) == []


@pytest.mark.spice
@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGHUP])
def test_a_signal_keeps_the_files_of_cells_not_started(number, build):
    folders = {cell: reference.cell_folder(build, CORNER, "sky130_fd_sc_hd", cell) for cell in ("inv_1", "nand2_1")}
    for cell, folder in folders.items():
        folder.mkdir(parents=True)
        (folder / reference.RAW).write_text(f'{{"cell": "sky130_fd_sc_hd__{cell}"}}')
    process = start_run(build, ("inv_1", "nand2_1"))
    err = interrupt(process, FIRST_BENCH, number)

    assert process.returncode == 2
    assert f"accord: stopped by {signal.Signals(number).name}" in err
    assert "nand2_1 tt_025C_1v80: started" not in err
    assert survivors(str(build)) == []
    assert not (folders["inv_1"] / reference.RAW).exists()
    assert (folders["nand2_1"] / reference.RAW).read_text() == '{"cell": "sky130_fd_sc_hd__nand2_1"}'


@pytest.mark.spice
def test_a_killed_parent_takes_its_worker_along(build):
    process = start_run(build)
    try:
        wait_for_line(process, PROGRESS, 120)
        process.kill()
        process.wait(timeout=10)
        deadline = time.monotonic() + 10
        while survivors(str(build)) and time.monotonic() < deadline:
            time.sleep(0.1)
    finally:
        process.kill()
    assert survivors(str(build)) == []
