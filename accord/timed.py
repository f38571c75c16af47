import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from . import catalogue, kits, measure, published, reference, workers
from .chain import chain_files, instance_line, read_chain_file, read_stages
from .deck import GMIN, kit_source, render
from .errors import AccordError
from .grid_bench import GRID_STEP, ramp_start
from .models import REPEAT, timed_key
from .playback import half_digit

CHAINS = Path("sta")
DELAYS_SUFFIX = ".delays.csv"
RESULT = "timed.json"
EDGES = ("rise", "fall")
BOUND = 0.10
TIMED_KEY = "accord:timed:"
PS = 1e-12
FF = 1e-15
RELTOL = 1e-4
START = 20e-12
# the run lasts the ramp and this long, doubled while the output has not passed its far slew threshold
TAIL = 2e-9
RERUNS = 3
CROSSING_ORDER = 3
STA_COMMAND = ("sta", "-no_init", "-no_splash", "-exit")
END_LINE = "end of chain {name}"
SIGNATURE_LINE = re.compile(r"^# chain (?P<signature>.+)$")
DECK_LINE = re.compile(r"^# deck (?P<deck>.+)$")
DELAYS_HEADER = "edge,quantity,stage,ps"
LIBRARY_LINE = re.compile(r'^library\s*\(\s*"?(?P<name>[^")\s]+)"?\s*\)\s*\{', re.MULTILINE)
CELL_LINE = re.compile(r'^\s*cell\s*\(\s*"?(?P<name>[^")\s]+)"?\s*\)\s*\{', re.MULTILINE)
TIME_UNIT = re.compile(r'^\s*time_unit\s*:\s*"(?P<unit>[^"]+)"\s*;', re.MULTILINE)
LOAD_UNIT = re.compile(r'^\s*capacitive_load_unit\s*\(\s*(?P<value>[^,\s]+)\s*,\s*"?(?P<unit>[^")\s]+)"?\s*\)',
                       re.MULTILINE)
SUFFIX = "_accord"


class TimedError(AccordError):
    pass


# chain cases

@dataclass(frozen=True)
class Chain:
    path: Path
    name: str
    library: str
    corner: str
    transition_ps: float
    load_ff: float
    stages: tuple

    @property
    def module(self):
        return "chain_" + re.sub(r"\W", "_", self.name)

    def signature(self):
        stages = " ".join(f"{stage.cell}:{stage.pin}:{stage.when}:{stage.copies}" for stage in self.stages)
        return f"transition {self.transition_ps:g} ps, load {self.load_ff:g} fF, stages {stages}"

    def describe(self):
        return ", ".join(f"{stage.cell} {stage.pin}" + (f" when {stage.when}" if stage.when else "")
                         for stage in self.stages)

    def sibling(self, suffix):
        return self.path.with_name(self.name + suffix)


def _positive_number(value, where, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TimedError(f"{where}: {name} is {value!r}, not a positive number")
    return float(value)


def read_chain(path):
    """A chain: its library, corner, input transition, output load and 5 to 8 stages."""
    found, library, corner = read_chain_file(path, ("library", "corner", "transition_ps", "load_ff", "stage"),
                                             TimedError, "no chain")
    path = Path(path)
    return Chain(path=path, name=path.name.removesuffix(".toml"), library=library, corner=corner,
                 transition_ps=_positive_number(found.get("transition_ps"), path, "transition_ps"),
                 load_ff=_positive_number(found.get("load_ff"), path, "load_ff"),
                 stages=read_stages(found, path, TimedError, default_copies=0))


@dataclass(frozen=True)
class Linked:
    """A chain with the catalogue's cell and arc of every stage."""
    chain: Chain
    cells: dict
    arcs: tuple

    def edges(self, out_edge):
        """Edge of chain's input, then of every stage's output, for an edge of the last output."""
        edges = [out_edge]
        for arc in reversed(self.arcs):
            edges.append(edges[-1] if arc.sense == "positive_unate" else measure.opposite(edges[-1]))
        return edges[::-1]


def link(chain):
    cells = {stage.cell: catalogue.load(chain.library, chain.corner, stage.cell) for stage in chain.stages}
    arcs = []
    for number, stage in enumerate(chain.stages, 1):
        cell = cells[stage.cell]
        found = [arc for arc in cell.arcs if arc.pin == stage.pin and arc.when_string == stage.when]
        if not found:
            states = ", ".join(f"{arc.pin} when {arc.when_string or '-'}" for arc in cell.arcs)
            raise TimedError(f"{chain.path}: stage {number} ({cell.full_name} {stage.pin} when {stage.when or '-'}) "
                             f"is no arc of the cell, whose arcs are {states}")
        arcs.append(found[0])
    return Linked(chain=chain, cells=cells, arcs=tuple(arcs))


# nets and instances, shared by the Verilog netlist and the ngspice deck

def net(chain, number):
    """Output net of stage number; net 0 is the chain's input."""
    if number == 0:
        return "in"
    return "out" if number == len(chain.stages) else f"n{number}"


def side_port(number, pin):
    return f"s{number}_{pin}"


def instances(linked):
    """(instance, cell, arc, stage number whose sides it takes, input net, output net) of every stage and copy."""
    chain = linked.chain
    found = []
    for number, (stage, arc) in enumerate(zip(chain.stages, linked.arcs), 1):
        found.append((f"s{number}", linked.cells[stage.cell], arc, number, net(chain, number - 1), net(chain, number)))
    for number, stage in enumerate(chain.stages, 1):
        # the copies of the next stage, or of the last stage itself, hang on the output and drive nothing
        load = number + 1 if number < len(chain.stages) else number
        cell = linked.cells[chain.stages[load - 1].cell]
        found += [(f"c{number}_{copy}", cell, linked.arcs[load - 1], load, net(chain, number), f"d{number}_{copy}")
                  for copy in range(1, stage.copies + 1)]
    return found


def side_levels(linked):
    """Every side port with its level, in stage order."""
    return [(side_port(number, pin), level) for number, arc in enumerate(linked.arcs, 1) for pin, level in arc.when]


# OpenSTA files

def netlist_text(linked, command):
    chain = linked.chain
    sides = [port for port, _ in side_levels(linked)]
    inner = [net(chain, number) for number in range(1, len(chain.stages))]
    dangling = [output for name, _, _, _, _, output in instances(linked) if name.startswith("c")]
    lines = [f"// generated by `{command}` from {chain.path.name}; do not edit",
             f"module {linked.chain.module} ({', '.join(['in', *sides, 'out'])});",
             "  input in;"]
    lines += [f"  input {port};" for port in sides]
    lines += ["  output out;"]
    lines += [f"  wire {name};" for name in inner + dangling]
    for name, cell, arc, sides_of, input_net, output_net in instances(linked):
        connections = []
        for pin in cell.inputs:
            connections.append(f".{pin}({input_net if pin == arc.pin else side_port(sides_of, pin)})")
        connections.append(f".{cell.output}({output_net})")
        lines.append(f"  {cell.full_name} {name} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def report_command(edge):
    return (f"report_checks -unconstrained -from [get_ports in] -{edge}_to [get_ports out] -format full "
            "-fields {slew cap input_pins} -digits 6")


def script_text(linked, command):
    chain = linked.chain
    lines = [f"# generated by `{command}` from {chain.path.name}; do not edit",
             "read_liberty $::env(LIBERTY)",
             f"read_verilog [file join [file dirname [info script]] {chain.name}.v]",
             f"link_design {chain.module}",
             f"set_input_transition {chain.transition_ps / 1000:.6g} [get_ports in]",
             f"set_load {chain.load_ff / 1000:.6g} [get_ports out]"]
    lines += [f"set_case_analysis {level} [get_ports {port}]" for port, level in side_levels(linked)]
    lines += [report_command(edge) for edge in EDGES]
    # a load or slew past the tables is extrapolated without a word in the paths, so its violation must show
    lines.append("report_check_types -max_slew -max_capacitance -violators")
    lines.append(f'puts "{END_LINE.format(name=chain.name)}"')
    return "\n".join(lines) + "\n"


def generated_files(linked, command):
    chain = linked.chain
    return {chain.sibling(".v"): netlist_text(linked, command), chain.sibling(".tcl"): script_text(linked, command)}


def stale_files(linked, command):
    """Committed netlists and scripts that are missing or differ from what the chain gives."""
    problems = []
    for path, text in generated_files(linked, command).items():
        if not path.is_file():
            problems.append(f"{path}: missing; `{command}` writes it")
        elif reference.read_text(path) != text:
            problems.append(f"{path}: differs from what {linked.chain.path} gives; `{command}` writes it again")
    return problems


# OpenSTA's report

NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^\s+(?P<numbers>(?:{NUMBER}\s+)+)(?P<mark>[v^])\s+(?P<description>\S.*?)\s*$")
ARRIVAL = re.compile(rf"^\s+(?P<time>{NUMBER})\s+data arrival time$")
RULE = re.compile(r"^-{20,}$")
COLUMNS = re.compile(r"^\s+Cap\s+Slew\s+Delay\s+Time\s+Description$")
HEAD = ("Startpoint: in (input port)", "Endpoint: out (output port)", "Path Group: unconstrained", "Path Type: max")
MARKS = {"^": "rise", "v": "fall"}


@dataclass(frozen=True)
class TimedPath:
    edge: str
    # ps
    arrival: float
    stages: tuple
    slew: float


def expected_rows(linked, out_edge):
    """(description, edge, count of numbers) of every row of the path to an edge of the output."""
    chain = linked.chain
    edges = linked.edges(out_edge)
    rows = [("input external delay", edges[0], 2), ("in (in)", edges[0], 4)]
    for number, (stage, arc) in enumerate(zip(chain.stages, linked.arcs), 1):
        cell = linked.cells[stage.cell]
        rows.append((f"s{number}/{arc.pin} ({cell.full_name})", edges[number - 1], 3))
        rows.append((f"s{number}/{cell.output} ({cell.full_name})", edges[number], 4))
    rows.append(("out (out)", edges[-1], 3))
    return rows


def parse_report(text, linked, label):
    """Both paths of a chain's report, every line read; anything unexpected fails."""
    chain = linked.chain
    lines = text.split("\n")
    while lines and lines[-1] == "":
        lines.pop()
    position = 0

    def fail(reason, at=None):
        at = position if at is None else at
        shown = repr(lines[at]) if at < len(lines) else "the end of the output"
        raise TimedError(f"{label}: line {at + 1} ({shown}): {reason}")

    def take(expected=None, pattern=None):
        nonlocal position
        if position >= len(lines):
            fail(f"the report ends where {expected or 'a line'} was expected")
        line = lines[position]
        if expected is not None and line != expected:
            fail(f"expected {expected!r}")
        match = pattern.match(line) if pattern is not None else None
        if pattern is not None and match is None:
            fail("is no line of a path report")
        position += 1
        return match

    for number, line in enumerate(lines):
        if re.match(r"^\s*(Warning|Error)\b", line, re.IGNORECASE) or line.strip() == "No paths found.":
            fail("OpenSTA warned, failed or found no path", number)
    paths = {}
    for out_edge in EDGES:
        while position < len(lines) and lines[position] == "":
            position += 1
        for line in HEAD:
            take(line)
        take("")
        take(pattern=COLUMNS)
        take(pattern=RULE)
        arrival_so_far, stage_delays, slew = 0.0, [], None
        for description, edge, count in expected_rows(linked, out_edge):
            match = take(pattern=ROW)
            numbers = [float(value) for value in match.group("numbers").split()]
            if match.group("description") != description or len(numbers) != count:
                fail(f"expected {description} with {count} numbers")
            if MARKS[match.group("mark")] != edge:
                fail(f"{description} {MARKS[match.group('mark')]}s, and the chain's senses give a {edge} there")
            delay, moment = numbers[-2], numbers[-1]
            if abs(arrival_so_far + delay - moment) > 2e-6:
                fail(f"the time {moment} is not the time before ({arrival_so_far}) plus the delay ({delay})")
            arrival_so_far = moment
            if description.startswith("s") and "/" in description and count == 4:
                stage_delays.append(delay)
            if description == "out (out)":
                slew = numbers[0]
        match = take(pattern=ARRIVAL)
        if abs(float(match.group("time")) - arrival_so_far) > 2e-6:
            fail(f"the arrival differs from the output's time {arrival_so_far}")
        take(pattern=RULE)
        take("(Path is unconstrained)")
        # ns in the written libraries, checked with their units
        paths[out_edge] = TimedPath(edge=out_edge, arrival=float(match.group("time")) * 1000,
                                stages=tuple(delay * 1000 for delay in stage_delays), slew=slew * 1000)
    while position < len(lines) and lines[position] == "":
        position += 1
    take(END_LINE.format(name=chain.name))
    if position != len(lines):
        fail("follows the end of the chain's script")
    return paths


# a written Liberty

@dataclass(frozen=True)
class Written:
    path: Path
    library: str
    corner: str
    cells: tuple


def read_liberty(path):
    """The library, corner and cells of a written Liberty, whose units must be ns and pF."""
    path = Path(path)
    text = reference.read_text(path)
    match = LIBRARY_LINE.search(text)
    if not match or not match.group("name").endswith(SUFFIX):
        raise TimedError(f"{path}: no library group named with {SUFFIX}, so it is no written library")
    name = match.group("name").removesuffix(SUFFIX)
    library_name, _, corner_name = name.partition("__")
    try:
        library = kits.library(library_name).name
        corner = kits.corner(corner_name).name
    except kits.KitError as error:
        raise TimedError(f"{path}: library {match.group('name')}: {error}") from None
    unit = TIME_UNIT.search(text)
    load = LOAD_UNIT.search(text)
    if not unit or unit.group("unit") != "1ns":
        raise TimedError(f"{path}: time_unit is {unit and unit.group('unit')!r}, not 1ns")
    if not load or float(load.group("value")) != 1 or load.group("unit").lower() != "pf":
        raise TimedError(f"{path}: capacitive_load_unit is not (1, pf)")
    cells = tuple(found.group("name").split("__", 1)[-1] for found in CELL_LINE.finditer(text))
    if not cells:
        raise TimedError(f"{path}: no cell group")
    return Written(path=path, library=library, corner=corner, cells=cells)


def time_chain(linked, liberty):
    """OpenSTA's two paths of a chain on a written Liberty."""
    chain = linked.chain
    script = chain.sibling(".tcl")
    environment = {**os.environ, "LIBERTY": str(Path(liberty).resolve())}
    label = f"OpenSTA on {chain.name} with {liberty}"
    try:
        done = subprocess.run([*STA_COMMAND, str(script.resolve())], capture_output=True, text=True,
                              env=environment, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise TimedError(f"{label}: cannot start sta ({error})") from None
    if done.returncode != 0:
        raise TimedError(f"{label}: exit status {done.returncode}: {(done.stderr or done.stdout).strip()[-400:]}")
    if done.stderr.strip():
        raise TimedError(f"{label}: wrote on stderr: {done.stderr.strip()[:400]}")
    return parse_report(done.stdout, linked, label)


# ngspice

def deck_lines(linked):
    chain = linked.chain
    corner = kits.corner(chain.corner)
    subckts = {}
    lines = []
    for name, cell, arc, _, input_net, output_net in instances(linked):
        subckts.setdefault(cell.full_name, cell.subckt.text.strip())
        lines.append(instance_line(f"x{name}", cell, arc.pin, dict(arc.when), input_net, output_net))
    source = kit_source(kits.models_path(), corner.section, corner.temp, "")
    text = render(resources.files("accord").joinpath("decks/timed.sp").read_text(), {
        "chain": chain.name, "library": chain.library, "corner": corner.name, "models": source.models,
        "reltol": f"{RELTOL:g}", "gmin": f"{GMIN:g}", "netlists": "\n\n".join(subckts.values()),
        "vdd": f"{corner.vdd:g}", "instances": "\n".join(lines), "load": f"{chain.load_ff * FF:.6g}",
    })
    return text.splitlines()


def single_crossing(time_points, signal, level, edge, label):
    """The one crossing of a net in its edge's direction; a crossing back or a second one fails."""
    forward = measure.crossings(time_points, signal, level, edge, CROSSING_ORDER)
    back = measure.crossings(time_points, signal, level, measure.opposite(edge), CROSSING_ORDER)
    if forward.size > 1 or back.size:
        raise TimedError(f"{label} crosses {level:.4g} V {forward.size} times {edge} and {back.size} times "
                         f"{measure.opposite(edge)}")
    return float(forward[0]) if forward.size else None


def path_figures(time_points, nets, vdd, thresholds, edges, label):
    """Path and stage delays and the output slew of one edge, or None while the output has not settled.

    nets holds the chain's input and every stage's output, edges their directions.
    """
    inputs = {"rise": vdd * thresholds.input_rise, "fall": vdd * thresholds.input_fall}
    outputs = {"rise": vdd * thresholds.output_rise, "fall": vdd * thresholds.output_fall}
    out_edge = edges[-1]
    lower = thresholds.slew_lower_rise if out_edge == "rise" else thresholds.slew_lower_fall
    upper = thresholds.slew_upper_rise if out_edge == "rise" else thresholds.slew_upper_fall
    near, far = (lower, upper) if out_edge == "rise" else (upper, lower)
    last = nets[-1]
    if measure.crossings(time_points, last, vdd * far, out_edge).size == 0:
        return None
    into = [single_crossing(time_points, signal, inputs[edge], edge, f"{label} net {number}")
            for number, (signal, edge) in enumerate(zip(nets[:-1], edges[:-1]))]
    out_of = [single_crossing(time_points, signal, outputs[edge], edge, f"{label} net {number}")
              for number, (signal, edge) in enumerate(zip(nets[1:], edges[1:]), 1)]
    if None in into or None in out_of:
        raise TimedError(f"{label}: a net has not crossed its threshold although the output passed its far one")
    first = single_crossing(time_points, last, vdd * near, out_edge, f"{label} output near")
    second = single_crossing(time_points, last, vdd * far, out_edge, f"{label} output far")
    slew = (second - first) / thresholds.derate
    return {"path": out_of[-1] - into[0], "stages": [end - begin for begin, end in zip(into, out_of)],
            "slew": slew}


def simulate(linked, spice=None):
    """Both output edges of a chain, each from its own DC state, with the ideal ramp and the output load."""
    from .simulator import NgSpice

    started = time.perf_counter()
    chain = linked.chain
    corner = kits.corner(chain.corner)
    thresholds = measure.Thresholds.from_header(kits.read_header(kits.library(chain.library), corner.name))
    spice = spice or NgSpice(label=chain.name)
    spice.load(deck_lines(linked))
    result = {"step": GRID_STEP, "costs": {"load": time.perf_counter() - started}, "runs": {}}
    vectors = [net(chain, number) for number in range(len(chain.stages) + 1)]
    for out_edge in EDGES:
        edges = linked.edges(out_edge)
        in_edge = edges[0]
        ramp = measure.ramp_duration(chain.transition_ps * PS, thresholds, in_edge)
        start = ramp_start(ramp)
        level = 0.0 if in_edge == "rise" else corner.vdd
        spice.alter_vector("@vsource[pwl]", [0.0, level, start, level, start + ramp, corner.vdd - level])
        length = start + ramp + TAIL
        clock = time.perf_counter()
        for run in range(RERUNS + 1):
            stop = math.ceil(length / GRID_STEP - 1e-6) * GRID_STEP
            spice.command("delete all")
            spice.command("save " + " ".join(vectors))
            spice.command(f"tran {GRID_STEP:.4g} {stop:.12g} 0 {GRID_STEP:.4g}")
            time_points = spice.vector("time")
            nets = [spice.vector(vector) for vector in vectors]
            spice.clear()
            found = path_figures(time_points, nets, corner.vdd, thresholds, edges,
                                 f"{chain.name} {out_edge} at {stop / PS:.0f} ps")
            if found is not None:
                break
            length = start + ramp + 2 * (length - start - ramp)
        else:
            raise TimedError(f"{chain.name}: the {out_edge} output has not passed its far slew threshold after "
                             f"{RERUNS + 1} runs, the last {stop / PS:.0f} ps long")
        result[out_edge] = found
        result["runs"][out_edge] = {"stop": stop, "runs": run + 1}
        result["costs"][out_edge] = time.perf_counter() - clock
    result["costs"]["total"] = time.perf_counter() - started
    return result


def result_values(result):
    values = {}
    for edge in EDGES:
        values[(edge, "delay", "path")] = result[edge]["path"] / PS
        values.update({(edge, "delay", str(number)): delay / PS
                       for number, delay in enumerate(result[edge]["stages"], 1)})
        values[(edge, "slew", "out")] = result[edge]["slew"] / PS
    return values


# delays files

def deck_signature():
    return f"trap, reltol {RELTOL:g}, step {GRID_STEP / PS:g} ps, gmin {GMIN:g}, ramp from the header's slew thresholds"


def delays_text(chain, result, command, commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise TimedError(f"the chain {chain.name} was simulated at {commit!r}, not at a commit, so its delays "
                         "cannot be committed")
    lines = [f"# generated by `{command}` at commit {commit}; do not edit", f"# chain {chain.signature()}",
             f"# deck {deck_signature()}", DELAYS_HEADER]
    lines += [f"{edge},{quantity},{stage},{value:.{reference.DIGITS}g}"
              for (edge, quantity, stage), value in result_values(result).items()]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Delays:
    path: Path
    command: str
    commit: str
    # (edge, quantity, stage) to ps
    values: dict
    lines: dict
    # path delays that are not the sum of their stage delays
    problems: tuple = ()

    def path_delay(self, edge):
        return self.values[(edge, "delay", "path")]


def expected_keys(chain):
    keys = []
    for edge in EDGES:
        keys.append((edge, "delay", "path"))
        keys += [(edge, "delay", str(number)) for number in range(1, len(chain.stages) + 1)]
        keys.append((edge, "slew", "out"))
    return keys


def read_delays(chain, root=None):
    """The committed ngspice delays of a chain; a missing, garbled or incomplete file, one of another chain, or with
    root one whose commit the checkout does not hold, fails."""
    path = chain.sibling(DELAYS_SUFFIX)
    lines, generated = reference.generated_lines(path, 4, TimedError, "no committed delays")
    if root is not None:
        try:
            published.check_commit(generated.group("commit"), root)
        except AccordError as error:
            raise TimedError(f"{path}:1: the delays name a commit that cannot be found ({error})") from None
    signature = SIGNATURE_LINE.match(lines[1])
    if not signature:
        raise TimedError(f"{path}:2: does not name the chain")
    if signature.group("signature") != chain.signature():
        raise TimedError(f"{path}:2: the delays are of the chain {signature.group('signature')}, and {chain.path} "
                         f"holds {chain.signature()}")
    deck = DECK_LINE.match(lines[2])
    if not deck or deck.group("deck") != deck_signature():
        raise TimedError(f"{path}:3: the delays were simulated with {deck and deck.group('deck')!r}, and the deck "
                         f"is now {deck_signature()!r}, so the chain must be simulated afresh")
    if lines[3] != DELAYS_HEADER:
        raise TimedError(f"{path}:4: the header is {lines[3]!r}, not {DELAYS_HEADER!r}")
    keys = set(expected_keys(chain))
    values, numbers, texts = {}, {}, {}
    for number, line in enumerate(lines[4:], 5):
        where = f"{path}:{number}"
        fields = line.split(",")
        if len(fields) != 4:
            raise TimedError(f"{where}: {len(fields)} fields, not 4")
        key = tuple(fields[:3])
        if key not in keys:
            raise TimedError(f"{where}: {' '.join(key)} is not an edge, quantity and stage of this chain")
        if key in values:
            raise TimedError(f"{where}: {' '.join(key)} again, first on line {numbers[key]}")
        text_value = fields[3]
        if not reference.NUMBER.fullmatch(text_value) or not math.isfinite(float(text_value)):
            raise TimedError(f"{where}: {text_value!r} is not a time")
        # a stage of a slow input into a light load may come out negative, as the tables have it
        if key[2] in ("path", "out") and not float(text_value) > 0:
            raise TimedError(f"{where}: {text_value!r} is not a positive time")
        values[key] = float(text_value)
        numbers[key] = number
        texts[key] = text_value
    missing = [" ".join(key) for key in expected_keys(chain) if key not in values]
    if missing:
        raise TimedError(f"{path}:{len(lines)}: no value for {', '.join(missing)}")
    return Delays(path=path, command=generated.group("command"), commit=generated.group("commit"), values=values,
                  lines=numbers, problems=sum_problems(path, chain, texts, values, numbers))


def sum_problems(path, chain, texts, values, numbers):
    """Every path delay further from the sum of its stage delays than the rounding of their written digits.

    The stages share their thresholds at every net, so the path is exactly the sum of the stages.
    """
    problems = []
    for edge in EDGES:
        keys = [(edge, "delay", str(number)) for number in range(1, len(chain.stages) + 1)]
        path_key = (edge, "delay", "path")
        total = sum(values[key] for key in keys)
        allowance = half_digit(texts[path_key]) + sum(half_digit(texts[key]) for key in keys)
        if abs(values[path_key] - total) > allowance:
            problems.append(f"{path}:{numbers[path_key]}: {edge} path reads {texts[path_key]} ps, and its stages add "
                            f"up to {total:.7g} ps, past the {allowance:.2g} ps that their written digits allow")
    return tuple(problems)


def fresh_problems(delays, result):
    """Every committed value that a fresh run does not repeat within the committed-model tolerance."""
    problems = []
    for key, value in result_values(result).items():
        committed = delays.values[key]
        share, floor = REPEAT[key[1]]
        if abs(value - committed) > max(share / 100 * abs(committed), floor):
            problems.append(f"{delays.path}:{delays.lines[key]}: {' '.join(key)} reads {committed:.6g} ps, the fresh "
                            f"run gives {value:.6g} ps, past {share:g} % or {floor:g} ps")
    return problems


# the gate

@dataclass(frozen=True)
class Verdict:
    chain: str
    liberty: Path
    edge: str
    sta: float
    spice: float

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice

    @property
    def passes(self):
        return abs(self.error) <= BOUND


def judge(chain, liberty, paths, delays):
    return [Verdict(chain.name, Path(liberty), edge, paths[edge].arrival, delays.path_delay(edge)) for edge in EDGES]


# simulation jobs

def chain_job(chain, build):
    folder = Path(build).resolve() / "timed" / chain.corner / chain.name
    command = workers.accord_command("timed-worker", "--chain", str(chain.path.resolve()), "--folder", str(folder))
    return workers.Job(name=f"chain {chain.name}", command=command, folder=folder, outputs=(RESULT,))


def timed_worker(chain_path, folder):
    def measure_and_write():
        result = simulate(link(read_chain(chain_path)))
        reference.write_atomic(Path(folder) / RESULT, json.dumps(result))

    return workers.work(Path(folder), (RESULT,), measure_and_write)


def simulate_chains(chains, build, jobs, since):
    found = workers.json_results([chain_job(chain, build) for chain in chains], jobs, since, RESULT, TimedError)
    return {chain.name: result for chain, result in zip(chains, found)}


# the command

def stage_picture(linked, paths, delays, edge):
    """Per stage, OpenSTA's delay against ngspice's; gated on the whole path only."""
    lines = []
    edges = linked.edges(edge)
    for number, (stage, sta_delay) in enumerate(zip(linked.chain.stages, paths[edge].stages), 1):
        spice_delay = delays.values[(edge, "delay", str(number))]
        lines.append(f"    stage {number} {stage.cell} {stage.pin} when {stage.when or '-'} {edges[number]}: OpenSTA "
                     f"{sta_delay:.2f} ps, ngspice {spice_delay:.2f} ps")
    return lines


def miss_text(verdict):
    return f"{verdict.chain} {verdict.edge} {100 * verdict.error:+.2f} %"


@dataclass(frozen=True)
class Timing:
    verdicts: list
    # (chain, edge, Liberty) to the stage delays and the output slew of both tools, in ps
    details: dict
    problems: list


def every_cell_liberty(root, build, library, corner):
    """The written library with every committed cell, whatever the whole-cell rule says, for the chains it drops."""
    from .liberty import committed_models, write

    path = Path(build) / "timed" / corner / f"{library}.lib"
    write(path, library, corner, committed_models(root, corner, library), "accord timed", reference.commit(),
          every_cell=True)
    return read_liberty(path)


def time_chains(root, chains, linked, committed, liberties, samples, build, show_stages=False):
    """Every chain of each full Liberty, and the chains whose cells a sample holds, against ngspice."""
    verdicts, details, problems = [], {}, []
    fallback = {}
    for liberty, sample in [(path, False) for path in liberties] + [(path, True) for path in samples]:
        timed_stages = []
        for chain in chains:
            if (chain.library, chain.corner) != (liberty.library, liberty.corner):
                continue
            target = liberty
            absent = list(dict.fromkeys(stage.cell for stage in chain.stages if stage.cell not in liberty.cells))
            if absent and sample:
                print(f"{chain.name} is not timed on the sample {liberty.path}, which lacks {', '.join(absent)}")
                continue
            if absent:
                # a cell left out of the written library still has its chain timed, on every committed model
                key = (liberty.library, liberty.corner)
                if key not in fallback:
                    fallback[key] = every_cell_liberty(root, build, *key)
                target = fallback[key]
                print(f"{chain.name}: {liberty.path} lacks {', '.join(absent)}, so it is timed on {target.path}")
            paths = time_chain(linked[chain.name], target.path)
            timed_stages += [(stage.cell, arc.sense) for stage, arc in zip(chain.stages, linked[chain.name].arcs)]
            print(f"{chain.name} on {target.path} ({chain.describe()}):")
            for verdict in judge(chain, target.path, paths, committed[chain.name]):
                verdicts.append(verdict)
                delays = committed[chain.name]
                details[(chain.name, verdict.edge, str(target.path))] = {
                    "stages": [(sta_delay, delays.values[(verdict.edge, "delay", str(number))])
                               for number, sta_delay in enumerate(paths[verdict.edge].stages, 1)],
                    "slew": (paths[verdict.edge].slew, delays.values[(verdict.edge, "slew", "out")])}
                print(f"  {verdict.edge}: OpenSTA {verdict.sta:.2f} ps, ngspice {verdict.spice:.2f} ps "
                      f"({100 * verdict.error:+.2f} %{'' if verdict.passes else ', past the bound'})")
                if show_stages or not verdict.passes:
                    print("\n".join(stage_picture(linked[chain.name], paths, committed[chain.name], verdict.edge)))

        # every cell of the Liberty in a timed chain, through a positive-unate arc where it has one
        timed_cells = {cell for cell, _ in timed_stages}
        uncovered = [cell for cell in liberty.cells if cell not in timed_cells]
        if uncovered:
            problems.append(f"{liberty.path}: no chain timed on it holds {', '.join(uncovered)}")
        for cell in liberty.cells:
            arcs = catalogue.load(liberty.library, liberty.corner, cell).arcs
            if any(arc.sense == "positive_unate" for arc in arcs) and (cell, "positive_unate") not in timed_stages:
                problems.append(f"{liberty.path}: no chain timed on it takes {cell} through a positive-unate arc")
    return Timing(verdicts=verdicts, details=details, problems=problems)


def listing_problems(chains, verdicts, pending, whole):
    """A missed chain's cells must stand as accord:timed rows that give its error, and only they."""
    problems = []
    missed = {}
    for verdict in verdicts:
        if verdict.passes:
            continue
        chain = next(chain for chain in chains if chain.name == verdict.chain)
        for cell in dict.fromkeys(stage.cell for stage in chain.stages):
            key = timed_key(chain.library, cell)
            missed.setdefault(key, []).append(verdict)
            if key not in pending:
                problems.append(f"{chain.path}: {verdict.edge} on {verdict.liberty}: OpenSTA {verdict.sta:.2f} ps "
                                f"against ngspice {verdict.spice:.2f} ps, {100 * verdict.error:+.2f} %, past "
                                f"{100 * BOUND:g} %, and {key} is not in {published.PENDING}")
            elif miss_text(verdict) not in pending[key]:
                problems.append(f"{published.PENDING}: {key} must give the measured miss {miss_text(verdict)!r}")
    if whole:
        problems += [f"{published.PENDING}: {key} is listed, but no timed chain that holds the cell misses"
                     for key in sorted(pending) if key.startswith(TIMED_KEY) and key not in missed]
    return problems


def report_text(timing, chains, delays, command, commit):
    runs = sorted({f"`{found.command}` at commit {found.commit}" for found in delays.values()})
    lines = ["# Timed paths", "",
             f"Generated by `{command}` at commit {commit}; do not edit. OpenSTA times each chain on the written "
             "Liberty, and ngspice simulates it on the kit netlists from its DC state with the same input ramp and "
             f"output load. The ngspice delays are the committed ones of {', '.join(runs)}. The gate is "
             f"{100 * BOUND:g} % on the path delay. Stage delays and the output slew are shown, not gated.", "",
             "| chain | Liberty | edge | OpenSTA (ps) | ngspice (ps) | error | stage errors | output slew, OpenSTA "
             "against ngspice (ps) |", "|---|---|---|---|---|---|---|---|"]
    for verdict in timing.verdicts:
        found = timing.details[(verdict.chain, verdict.edge, str(verdict.liberty))]
        errors = [100 * (sta - spice) / abs(spice) for sta, spice in found["stages"]]
        sta_slew, spice_slew = found["slew"]
        lines.append(f"| {verdict.chain} | `{verdict.liberty}` | {verdict.edge} | {verdict.sta:.2f} | "
                     f"{verdict.spice:.2f} | {100 * verdict.error:+.2f} % | {min(errors):+.1f} to {max(errors):+.1f} % "
                     f"| {sta_slew:.1f} against {spice_slew:.1f} |")
    lines += ["", "| chain | library | corner | transition (ps) | load (fF) | stages |", "|---|---|---|---|---|---|"]
    lines += [f"| {chain.name} | {chain.library} | {chain.corner} | {chain.transition_ps:g} | {chain.load_ff:g} | "
              f"{chain.describe()} |" for chain in chains.values()]
    worst = worst_verdict(timing.verdicts)
    lines += ["", f"The worst path is {worst.chain} {worst.edge} on `{worst.liberty}` at {100 * worst.error:+.2f} %."]
    return "\n".join(lines) + "\n"


def worst_verdict(verdicts):
    """The verdict farthest from ngspice, the first of equals."""
    if not verdicts:
        raise TimedError("no chain was timed")
    return max(verdicts, key=lambda verdict: abs(verdict.error))


def timed(root, names=(), liberties=(), samples=(), simulate=False, write=False, write_scripts=False, build="build",
          jobs=1, stages=False, report=None, command="accord timed"):
    """The timed-path gate of every chain on every given Liberty, from the committed ngspice delays."""
    since = time.time()
    if write and not simulate:
        raise TimedError("--write takes the delays of a fresh run, so it needs --simulate")
    chains = [read_chain(path) for path in chain_files(root, CHAINS, names, TimedError)]
    seen = {}
    for chain in chains:
        if chain.name in seen:
            raise TimedError(f"{chain.path}: a second chain named {chain.name}, first {seen[chain.name]}")
        seen[chain.name] = chain.path
    linked = {chain.name: link(chain) for chain in chains}
    full = [read_liberty(path) for path in liberties]
    partial = [read_liberty(path) for path in samples]

    problems = []
    scripts_command = "accord timed --write-scripts"
    for chain in chains:
        if write_scripts:
            for path, text in generated_files(linked[chain.name], scripts_command).items():
                reference.write_atomic(path, text)
                print(f"wrote {path}")
        else:
            problems += stale_files(linked[chain.name], scripts_command)

    if simulate:
        commit = reference.commit() if write else None
        workers.check_libngspice()
        results = simulate_chains(chains, build, jobs, since)
        for chain in chains:
            result = results[chain.name]
            costs = result["costs"]
            print(f"{chain.name}: simulated in {costs['total']:.1f} s (deck load {costs['load']:.1f} s, rise "
                  f"{costs['rise']:.1f} s, fall {costs['fall']:.1f} s)")
            if write:
                path = chain.sibling(DELAYS_SUFFIX)
                reference.write_atomic(path, delays_text(chain, result, command, commit))
                print(f"wrote {path}")
            else:
                delays = read_delays(chain, root)
                found = fresh_problems(delays, result)
                problems += found
                print(f"{chain.name}: {len(delays.values) - len(found)} of {len(delays.values)} committed values "
                      "repeated within the committed-model tolerance")
    committed = {chain.name: read_delays(chain, root) for chain in chains}
    problems += [problem for delays in committed.values() for problem in delays.problems]

    timing = time_chains(root, chains, linked, committed, full, partial, build, stages)
    problems += timing.problems
    pending = published.pending_reasons(Path(root) / published.PENDING)
    whole = not names and bool(full)
    problems += listing_problems(chains, timing.verdicts, pending, whole)
    if whole:
        for chain in chains:
            if not any((chain.library, chain.corner) == (liberty.library, liberty.corner) for liberty in full + partial):
                problems.append(f"{chain.path}: no given Liberty is of {chain.library} at {chain.corner}, so the "
                                "chain is not timed")

    if report:
        if not timing.verdicts:
            raise TimedError("no chain was timed, so there is no report to write")
        reference.write_atomic(Path(report), report_text(timing, {chain.name: chain for chain in chains}, committed,
                                                         command, reference.commit()))
        print(f"wrote {report}")
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    missed = [verdict for verdict in timing.verdicts if not verdict.passes]
    if full or partial:
        print(f"timed paths: {len(timing.verdicts) - len(missed)} of {len(timing.verdicts)} chain edges within "
              f"{100 * BOUND:g} %, {len(problems)} problems")
    else:
        print(f"timed paths: no Liberty given, {len(problems)} problems")
    return 1 if problems else 0
