import fcntl
import json
import os
import subprocess
from contextlib import contextmanager
from pathlib import Path

from .errors import AccordError

RAW = "raw.json"
ERROR = "error.txt"
REFERENCE = "reference.csv"
MANIFEST = "cells.json"
LOCK = ".lock"


class ReferenceError(AccordError):
    pass


# build tree

def library_folder(build, corner, library):
    return Path(build) / corner / library


def cell_folder(build, corner, library, cell):
    return library_folder(build, corner, library) / cell


def raw_path(build, corner, library, cell):
    return cell_folder(build, corner, library, cell) / RAW


def reference_path(build, corner, library):
    return library_folder(build, corner, library) / REFERENCE


# atomic writes

def write_atomic(path, text):
    """Write to a temporary file beside the target and rename it, so a reader never sees half a file."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def write_raw(path, raw):
    write_atomic(path, json.dumps(raw))


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"{path}: no raw measurements")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ReferenceError(f"{path}: cannot be read ({error})") from None
    except json.JSONDecodeError as error:
        raise ReferenceError(f"{path}:{error.lineno}: not valid JSON ({error.msg})") from None


# locks

@contextmanager
def locked(folders):
    """Hold an exclusive lock on each build folder, or refuse at once when another run holds one."""
    handles = []
    try:
        for folder in sorted({Path(folder) for folder in folders}):
            folder.mkdir(parents=True, exist_ok=True)
            handle = open(folder / LOCK, "a")
            handles.append(handle)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                raise ReferenceError(f"{folder}: another accord run is writing this build folder") from None
        yield
    finally:
        for handle in handles:
            handle.close()


# cells of the runs on a build folder

def manifest_path(build, corner, library):
    return library_folder(build, corner, library) / MANIFEST


def read_manifest(build, corner, library):
    """Cells of the runs on a build folder, each with the command and commit of its latest run."""
    path = manifest_path(build, corner, library)
    if not path.is_file():
        raise ReferenceError(f"{path}: no run has written this build folder")
    try:
        cells = json.loads(path.read_text())["cells"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReferenceError(f"{path}: not a table of cells ({error})") from None
    if not isinstance(cells, dict) or not cells:
        raise ReferenceError(f"{path}: not a table of cells")
    for cell, run in cells.items():
        if not isinstance(run, dict) or not all(isinstance(run.get(key), str) for key in ("command", "commit")):
            raise ReferenceError(f"{path}: cell {cell} has no command and commit")
    return cells


def add_to_manifest(build, corner, library, cells, command, commit):
    """Record the cells a run was asked for; later commands expect raw data for each."""
    path = manifest_path(build, corner, library)
    known = read_manifest(build, corner, library) if path.is_file() else {}
    known.update({cell: {"command": command, "commit": commit} for cell in cells})
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps({"cells": dict(sorted(known.items()))}, indent=1) + "\n")
    return known


def commit():
    """The checkout's commit, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"{head} with uncommitted changes" if dirty else head
