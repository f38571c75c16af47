import ctypes
import json
import os
import signal
import subprocess
import sys
import threading
import time
import traceback
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from . import reference
from .errors import AccordError

PR_SET_PDEATHSIG = 1
# a hangup of the terminal stops a run as SIGTERM does
STOPPING = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
PARENT = "ACCORD_PARENT"

# how often the parent looks at its running workers
POLL_SECONDS = 0.1


class Interrupted(AccordError):
    pass


class WorkerError(AccordError):
    pass


def say(since, text):
    print(f"accord: [{time.time() - since:5.1f} s] {text}", file=sys.stderr, flush=True)


def bench_progress(since, subject):
    """A callback for measure_cell that reports each bench as it ends."""
    def report(bench, seconds):
        say(since, f"{subject}: {bench} done in {seconds:.1f} s")
    return report


# parent side

@contextmanager
def stop_on_signals():
    """Raise Interrupted on the first SIGINT, SIGTERM or SIGHUP, so the caller can stop its workers."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    caught = []

    def handler(number, frame):
        # later signals are ignored so that they cannot cut the cleanup short
        if caught:
            return
        caught.append(number)
        raise Interrupted(f"stopped by {signal.Signals(number).name}, every worker of the run was killed")

    previous = {number: signal.signal(number, handler) for number in STOPPING}
    try:
        yield
    finally:
        for number, action in previous.items():
            signal.signal(number, action)


def accord_command(*arguments):
    return [sys.executable, "-m", "accord", *arguments]


def check_libngspice():
    """Load libngspice in the parent, so a wrong library stops a command before any folder is touched."""
    from .simulator import _library_path

    path = _library_path()
    where = f"{path} (ACCORD_LIBNGSPICE)" if os.environ.get("ACCORD_LIBNGSPICE") else path
    if os.sep in path and not Path(path).is_file():
        raise WorkerError(f"{where}: no such file, so ngspice cannot be loaded")
    try:
        library = ctypes.CDLL(path)
    except OSError as error:
        raise WorkerError(f"{where}: not a shared library that loads ({error})") from None
    if not hasattr(library, "ngSpice_Init"):
        raise WorkerError(f"{where}: not libngspice, it has no ngSpice_Init")
    return path


@dataclass
class Job:
    name: str
    command: list
    folder: Path
    outputs: tuple
    process: "subprocess.Popen | None" = None
    status: "int | None" = None
    started: "float | None" = None
    message: str = ""

    @property
    def ok(self):
        return self.status == 0 and all((self.folder / output).is_file() for output in self.outputs)


def clear(folder, names):
    """Remove files of an earlier or unfinished run, with the temporary files of their atomic writes."""
    folder = Path(folder)
    for name in names:
        for path in [folder / name, *folder.glob(f".{name}.*.tmp")]:
            try:
                path.unlink(missing_ok=True)
            except OSError as error:
                raise WorkerError(f"{path}: cannot be removed ({error.strerror or error})") from None


def _start(job):
    reference.make_folder(job.folder)
    environment = dict(os.environ, **{PARENT: str(os.getpid())})

    # signals wait until the process is on record, so an interrupt can never lose one
    signal.pthread_sigmask(signal.SIG_BLOCK, STOPPING)
    try:
        job.process = subprocess.Popen(job.command, stdin=subprocess.DEVNULL, env=environment,
                                       start_new_session=True)
        job.started = time.time()
    finally:
        signal.pthread_sigmask(signal.SIG_UNBLOCK, STOPPING)


def _failure(job):
    error = job.folder / reference.ERROR
    if error.is_file():
        try:
            lines = [line for line in error.read_text(errors="replace").splitlines() if line.strip()]
        except OSError as failure:
            return f"the worker failed, and its {error} cannot be read ({failure.strerror or failure})"
        if lines:
            return f"{lines[-1].strip()} (traceback in {error})"
    if job.status == 0:
        missing = [output for output in job.outputs if not (job.folder / output).is_file()]
        return f"the worker ended without writing {', '.join(missing)} in {job.folder}"
    if job.status < 0:
        return f"the worker was ended by {signal.Signals(-job.status).name} and wrote no {reference.ERROR}"
    return f"the worker ended with status {job.status} and wrote no {reference.ERROR} in {job.folder}"


def _kill(job):
    try:
        os.killpg(job.process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run(jobs, limit, since):
    """Run the jobs, at most limit at once, each in its own process group; kill them all if anything goes wrong."""
    if limit < 1:
        raise WorkerError(f"--jobs must be a positive count, not {limit}")
    waiting = list(jobs)
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                job = waiting.pop(0)
                running.append(job)
                _start(job)
                say(since, f"{job.name}: started")

            time.sleep(POLL_SECONDS)
            for job in list(running):
                status = job.process.poll()
                if status is None:
                    continue
                running.remove(job)
                job.status = status
                if job.ok:
                    say(since, f"{job.name}: ok in {time.time() - job.started:.1f} s")
                else:
                    job.message = _failure(job)
                    say(since, f"{job.name}: failed: {job.message}")
    finally:
        started = [job for job in running if job.process is not None]
        for job in started:
            _kill(job)
        for job in started:
            job.process.wait()

        # a job that never started keeps the files of the earlier run
        for job in jobs:
            if job.process is not None and not job.ok:
                clear(job.folder, job.outputs)
    return jobs


# worker side

def become_worker():
    """Die with the parent and leave interrupts to it."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, ctypes.c_ulong(signal.SIGKILL), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    signal.signal(signal.SIGINT, signal.SIG_IGN)

    # the mask is inherited from the parent, which blocks these while it starts a worker
    signal.pthread_sigmask(signal.SIG_UNBLOCK, STOPPING)

    # the parent may have gone before the death signal was armed
    parent = os.environ.get(PARENT)
    if parent and os.getppid() != int(parent):
        os._exit(1)


def work(folder, outputs, body):
    """Run body in its own folder after removing what an earlier run left there.

    A failure leaves its traceback in error.txt and is returned as a message, and None means success.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clear(folder, (*outputs, reference.ERROR))
    os.chdir(folder)
    try:
        body()
    except Exception as error:
        (folder / reference.ERROR).write_text(traceback.format_exc())
        return str(error) or type(error).__name__
    return None


def json_results(job_list, limit, since, result, error, lock=True):
    """Run the jobs and read each one's JSON result, in order; a failed job or a garbled result raises error.

    Without lock the caller must already hold the folders, as a check that locks their common root does.
    """
    with reference.locked([job.folder for job in job_list] if lock else []):
        run(job_list, limit, since)
        failed = [job for job in job_list if not job.ok]
        if failed:
            raise error("; ".join(f"{job.name}: {job.message}" for job in failed))
        found = []
        for job in job_list:
            path = job.folder / result
            try:
                found.append(json.loads(reference.read_text(path)))
            except json.JSONDecodeError as problem:
                raise error(f"{path}:{problem.lineno}: not valid JSON ({problem.msg})") from None
    return found
