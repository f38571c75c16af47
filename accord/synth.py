import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import kits
from .errors import AccordError

TOP = "datapath"
DESIGN = "synth/datapath.v"
MAP_SCRIPT = "synth/map.ys"
PROVE_SCRIPT = "synth/prove.ys"

# ABC aborts (status 6) without a two-input NAND or NOR and crashes (status B) without a buffer
DEPENDENCIES = (("nand2_1", "nor2_1"), ("buf_1", "buf_2"))

# a hang guard only, because one library maps and proves in about a second
TIMEOUT_S = 300

# abc hangs when TERM is unset or dumb and TMPDIR is longer than about 40 characters,
# so every run gets a short private folder under /tmp, which also collects the
# folders that a failed abc leaves behind
TEMPORARY_ROOT = "/tmp"

# yosys splits script lines on spaces and reads # and ; itself
PLAIN_PATH = re.compile(r"[\w./+@=,-]+")
ABC_COMPLAINT = re.compile(r"ABC: .*(error|cannot|failed)", re.IGNORECASE)
SAT_PASS = "SAT proof finished - no model found: SUCCESS!"
SAT_FAIL = "SAT proof finished - model found: FAIL!"
PORT_ROW = re.compile(r"^\s+\\(?P<name>\S+)\s+(?P<decimal>-?\d+)\s+(?P<hex>[0-9a-fA-Fx]+)\s+(?P<binary>[01x]+)\s*$")


class SynthError(AccordError):
    pass


@dataclass
class Mapping:
    liberty: Path
    netlist: Path
    cells: dict[str, int]
    area: float


@dataclass
class Proof:
    equivalent: bool
    inputs: dict[str, str] = field(default_factory=dict)
    differing: dict[str, tuple[str, str]] = field(default_factory=dict)


@dataclass
class Result:
    mapping: Mapping
    proof: Proof
    present: list[str]


def short_name(name):
    return name.split("__", 1)[-1]


def stem(liberty, without=()):
    names = list(dict.fromkeys(short_name(cell) for cell in without))
    return Path(liberty).stem + (f"-without-{'-'.join(names)}" if names else "")


# liberty text

def read_library(path):
    """Text of a Liberty file and the span of each cell group, by short cell name."""
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"{path}: no such Liberty file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise SynthError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None

    header = re.match(r'\s*(?:/\*.*?\*/\s*)*library\s*\(\s*"?[^")\s]+"?\s*\)\s*\{', text, re.DOTALL)
    if header is None:
        raise SynthError(f"{path}: does not begin with a library group")
    try:
        end = kits._group_end(text, header.start(), path)
        spans = {}
        for match in kits._cell_groups(text):
            name = short_name(match.group(1))
            if name in spans:
                raise SynthError(f"{path}: cell {match.group(1)} appears twice")
            spans[name] = (match.start(), kits._group_end(text, match.start(), path))
    except kits.KitError as error:
        raise SynthError(str(error)) from None
    if text[end:].strip():
        raise SynthError(f"{path}: text follows the library group at offset {end}")
    if not spans:
        raise SynthError(f"{path}: holds no cell groups")
    return text, spans


def write_without(source, target, cells):
    """Copy of a Liberty file with the named cells' groups removed."""
    text, spans = read_library(source)
    unknown = [cell for cell in cells if short_name(cell) not in spans]
    if unknown:
        raise SynthError(f"{source}: no cell {', '.join(unknown)} to leave out")
    for start, end in sorted((spans[short_name(cell)] for cell in set(cells)), reverse=True):
        line_start = text.rfind("\n", 0, start) + 1
        line_end = end + 1 if text[end:end + 1] == "\n" else end
        text = text[:line_start] + text[line_end:]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text, encoding="utf-8")
    return target


def missing_pairs(present):
    return [pair for pair in DEPENDENCIES if not any(cell in present for cell in pair)]


def describe_pairs(pairs):
    return " and ".join(f"neither {cell} nor its spare {spare}" for cell, spare in pairs)


# yosys runs

def _plain(path):
    text = str(Path(path).resolve())
    if not PLAIN_PATH.fullmatch(text):
        raise SynthError(f"{text}: a path that yosys would split, so it cannot be handed to a script")
    return text


def fill_script(template, target, **paths):
    template = Path(template)
    if not template.is_file():
        raise SynthError(f"{template}: no such script")
    try:
        text = template.read_text().format(top=TOP, **{name: _plain(path) for name, path in paths.items()})
    except (KeyError, IndexError, ValueError) as error:
        raise SynthError(f"{template}: a placeholder that cannot be filled ({error})") from None
    Path(target).write_text(text)
    return Path(target)


def run_yosys(script, log):
    """Exit status and log text of one yosys run, with every error and warning line checked by the caller."""
    program = shutil.which("yosys")
    if program is None:
        raise SynthError("yosys is not on PATH")
    with tempfile.TemporaryDirectory(prefix="accord-", dir=TEMPORARY_ROOT) as temporary:
        environment = {**os.environ, "TMPDIR": temporary}
        # a new session, so that a hung yosys-abc child is killed with its parent
        process = subprocess.Popen([program, "-q", "-l", str(log), "-s", str(script)], stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment,
                                   cwd=Path(script).parent, start_new_session=True)
        try:
            output, errors = process.communicate(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SynthError(f"yosys did not finish {script} within {TIMEOUT_S} s (log {log})") from None
        finally:
            if process.poll() is None:
                try:
                    os.killpg(process.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
                process.communicate()
    text = Path(log).read_text() if Path(log).is_file() else ""
    return process.returncode, text, output + errors


def _failure(script, log, status, text, output):
    lines = (text + "\n" + output).splitlines()
    wanted = [line.strip().rstrip(".") for line in lines
              if line.startswith("ERROR:") or "Assertion" in line or ABC_COMPLAINT.match(line)]
    detail = "; ".join(dict.fromkeys(wanted)) or f"exit status {status} with no error line"
    return SynthError(f"yosys failed on {script}: {detail} (log {log})")


def _warnings(script, log, text):
    warnings = [line.strip() for line in text.splitlines() if line.startswith("Warning:")]
    if warnings:
        raise SynthError(f"yosys warned on {script}: {'; '.join(dict.fromkeys(warnings))} (log {log})")


# mapping

def read_statistics(path, present):
    """Cell counts by short name and area of the mapped design from `stat -json`. Anything unexpected fails."""
    path = Path(path)
    try:
        modules = json.loads(path.read_text())["modules"]
    except FileNotFoundError:
        raise SynthError(f"{path}: yosys wrote no statistics") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise SynthError(f"{path}: statistics cannot be read ({error})") from None
    if not isinstance(modules, dict) or list(modules) != [f"\\{TOP}"]:
        raise SynthError(f"{path}: modules {list(modules) if isinstance(modules, dict) else modules}, "
                         f"expected {TOP} alone")
    module = modules[f"\\{TOP}"]
    try:
        total, by_type, area = module["num_cells"], module["num_cells_by_type"], module["area"]
        processes, submodules = module["num_processes"], module["num_submodules"]
    except (KeyError, TypeError) as error:
        raise SynthError(f"{path}: {TOP} has no {error} figure") from None

    if not isinstance(by_type, dict) or not all(isinstance(count, int) and count > 0 for count in by_type.values()):
        raise SynthError(f"{path}: cell counts {by_type!r} are not positive whole numbers")
    if not isinstance(total, int) or sum(by_type.values()) != total or total == 0:
        raise SynthError(f"{path}: {total!r} cells, the counts by type add up to {sum(by_type.values())}")
    if processes != 0 or submodules != 0:
        raise SynthError(f"{path}: {processes} processes and {submodules} submodules left after mapping")
    if not isinstance(area, (int, float)) or not area > 0:
        raise SynthError(f"{path}: area {area!r} is not a positive number")
    foreign = [name for name in by_type if short_name(name) not in present]
    if foreign:
        raise SynthError(f"{path}: cells {', '.join(foreign)} are not in the library")
    return {short_name(name): count for name, count in sorted(by_type.items())}, float(area)


def map_design(liberty, folder, root="."):
    """Maps the design onto one library and returns the netlist and the cells used."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    _, spans = read_library(liberty)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, statistics, log = folder / "mapped.v", folder / "statistics.json", folder / "map.log"
    for stale in (netlist, statistics, log):
        stale.unlink(missing_ok=True)

    script = fill_script(root / MAP_SCRIPT, folder / "map.ys", design=root / DESIGN, liberty=liberty,
                         netlist=netlist, statistics=statistics)
    status, text, output = run_yosys(script, log)
    if status != 0:
        raise _failure(script, log, status, text, output)
    _warnings(script, log, text)
    if not netlist.is_file():
        raise SynthError(f"{script}: yosys wrote no netlist {netlist}")
    cells, area = read_statistics(statistics, spans)
    return Mapping(Path(liberty), netlist, cells, area)


# proof

def _ports(text):
    rows = {}
    table = text[text.index(SAT_FAIL):]
    for line in table.splitlines():
        match = PORT_ROW.match(line)
        if match:
            rows[match["name"]] = match["binary"]
    return rows


def prove(netlist, liberty, folder, root="."):
    """Proves a mapped netlist equivalent to the design with the cell models of one library."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    read_library(liberty)
    if not Path(netlist).is_file():
        raise SynthError(f"{netlist}: no such netlist")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "prove.log"
    log.unlink(missing_ok=True)

    script = fill_script(root / PROVE_SCRIPT, folder / "prove.ys", design=root / DESIGN, liberty=liberty,
                         netlist=netlist)
    status, text, output = run_yosys(script, log)
    passes, fails = text.count(SAT_PASS), text.count(SAT_FAIL)

    if status == 0 and passes == 1 and fails == 0:
        _warnings(script, log, text)
        return Proof(True)
    if status != 0 and passes == 0 and fails == 1:
        ports = _ports(text)
        inputs = {name[3:]: value for name, value in ports.items() if name.startswith("in_")}
        differing = {name[5:]: (value, ports.get(f"gate_{name[5:]}", "?"))
                     for name, value in ports.items()
                     if name.startswith("gold_") and value != ports.get(f"gate_{name[5:]}")}
        if not inputs or not differing:
            raise SynthError(f"{script}: the proof failed, but its counterexample cannot be read (log {log})")
        return Proof(False, inputs, differing)
    if status == 0:
        raise SynthError(f"{script}: yosys ended without exactly one sat verdict (log {log})")
    raise _failure(script, log, status, text, output)


# one library

def synthesise(liberty, folder, without=(), root="."):
    """Maps the design onto a library, or onto a copy without some cells, and proves the netlist."""
    liberty, folder = Path(liberty), Path(folder)
    without = list(dict.fromkeys(short_name(cell) for cell in without))
    _, spans = read_library(liberty)
    if without:
        liberty = write_without(liberty, folder / f"{stem(liberty, without)}.lib", without)
        _, spans = read_library(liberty)

    present = sorted(spans)
    missing = missing_pairs(present)
    try:
        mapping = map_design(liberty, folder, root)
    except SynthError as error:
        if missing:
            raise SynthError(f"{liberty} holds {describe_pairs(missing)}, and {error}") from None
        raise
    if missing:
        raise SynthError(f"{liberty} mapped although it holds {describe_pairs(missing)}, so the cells named in "
                         "accord.synth.DEPENDENCIES are no longer the ones that ABC needs")
    return Result(mapping, prove(mapping.netlist, liberty, folder, root), present)


def run(liberties, build="build/synth", without=(), root="."):
    """Maps and proves every library given and prints a verdict for each. Returns 1 when a proof fails."""
    folders = [Path(build) / stem(liberty, without) for liberty in liberties]
    if len(set(folders)) != len(folders):
        raise SynthError(f"two Liberty files would share a build folder: {', '.join(map(str, liberties))}")

    failed = False
    for liberty, folder in zip(liberties, folders):
        result = synthesise(liberty, folder, without, root)
        mapping, proof = result.mapping, result.proof
        needed = " and on ".join(f"{cell} or {spare}" for cell, spare in DEPENDENCIES)
        held = [cell for pair in DEPENDENCIES for cell in pair if cell in result.present]
        cells = ", ".join(f"{name} {count}" for name, count in mapping.cells.items())
        print(f"synth {mapping.liberty}: {sum(mapping.cells.values())} cells, area {mapping.area:.2f} ({cells}), "
              f"netlist {mapping.netlist}")
        print(f"  the mapping depends on {needed}, and the library holds {', '.join(held)}")
        if proof.equivalent:
            print(f"  equivalent to {DESIGN} with the library's own functions")
            continue
        failed = True
        inputs = " ".join(f"{name}={value}" for name, value in proof.inputs.items())
        outputs = ", ".join(f"{name} {gold} against {gate}" for name, (gold, gate) in proof.differing.items())
        print(f"accord: {mapping.liberty}: the netlist differs from {DESIGN} at {inputs} ({outputs}, design against "
              "netlist)", file=sys.stderr)
    return 1 if failed else 0
