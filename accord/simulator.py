import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np
from .errors import AccordError


class SimulationError(AccordError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

# ngspice reports these on stdout or stderr without failing the command
_FAILURE = re.compile(
    r"(^|\s)error\b|timestep too small|simulation\(s\) aborted|no convergence|"
    r"singular matrix|could not find|unknown (subckt|model|parameter)|"
    r"measure .* failed|meas.* failed|out of interval|not found",
    re.IGNORECASE,
)
_HARMLESS = re.compile(
    r"^(note|warning): .*(could not find a valid modelname|ignored)|"
    r"^warning: .*model .* not used|no \.plot, \.print|"
    r"^no compatibility mode selected|^using spice",
    re.IGNORECASE,
)

_LIBRARY_CANDIDATES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")

_loaded = None


def _library_path():
    explicit = os.environ.get("ACCORD_LIBNGSPICE")
    if explicit:
        return explicit
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    for candidate in _LIBRARY_CANDIDATES:
        if Path(candidate).exists():
            return candidate
    raise SimulationError("libngspice not found; set ACCORD_LIBNGSPICE to its path")


class NgSpice:
    """One libngspice instance. The shared library holds global state, so a process has one."""

    def __init__(self, label=""):
        global _loaded
        if _loaded is not None:
            raise SimulationError("libngspice is already in use in this process")
        self.label = label
        self.model_loads = 0
        self.output = []
        self._exit = None
        self._lib = ctypes.CDLL(_library_path())
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _CONTROLLED_EXIT(self._on_exit),
        )
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        _loaded = self
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        return 0

    def _on_exit(self, status, unload, quitting, ident, user):
        self._exit = status
        return 0

    def _failures(self, lines, status):
        """ngspice's failure lines, each with the line after it, which often names the culprit."""
        picked = []
        for index, line in enumerate(lines):
            if _FAILURE.search(line) and not _HARMLESS.search(line):
                picked += [line.strip()] + [following.strip() for following in lines[index + 1:index + 2]]
        if picked or status != 0 or self._exit is not None:
            return "; ".join(dict.fromkeys(part for part in picked if part)) or f"status {status}"
        return None

    def _run(self, text):
        start = len(self.output)
        status = self._lib.ngSpice_Command(text.encode())
        lines = self.output[start:]
        failure = self._failures(lines, status)
        if failure:
            raise SimulationError(f"{self.label}: ngspice '{text}' failed: {failure}")
        return lines

    def command(self, text):
        return self._run(text)

    def load(self, lines):
        """Send a deck. Counted, because a cell must load its models once."""
        lines = [line for line in lines if line.strip()]
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        encoded = [line.encode() for line in lines]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        start = len(self.output)
        status = self._lib.ngSpice_Circ(array)
        self.model_loads += 1
        failure = self._failures(self.output[start:], status)
        if failure:
            raise SimulationError(f"{self.label}: ngspice could not load the deck: {failure}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"{self.label}: ngspice has no vector {name}")
        vector = info.contents
        if not vector.v_realdata or vector.v_length < 1:
            raise SimulationError(f"{self.label}: vector {name} holds no real data")
        return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    def measure(self, name, specification):
        """Run an interactive meas on the current plot and return its value."""
        lines = self._run(f"meas {specification.split()[0]} {name} {' '.join(specification.split()[1:])}")
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
        for line in lines:
            match = pattern.match(line)
            if match:
                return float(match.group(1))
        raise SimulationError(f"{self.label}: meas {name} printed no value: {'; '.join(lines)}")

    def alter(self, device, value):
        self._run(f"alter {device} {value}")

    def alter_vector(self, parameter, values):
        numbers = " ".join(f"{value:.6g}" for value in values)
        self._run(f"alter {parameter} = [ {numbers} ]")

    def plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def clear(self):
        self._run("destroy all")
