import time
import tomllib
from dataclasses import dataclass
from pathlib import Path
from importlib import resources

from . import catalogue, kits, measure, reference
from .deck import GMIN, SUPPLY_PORTS, kit_source, render
from .errors import AccordError
from .simulator import NgSpice

RAMP = 50e-12
STEPS_PER_PERIOD = 2000
RELTOL = 1e-4
# the first run gives each input edge twice, so the second of each follows a whole cycle as in a ring
STEADY_EDGES = 4
GATED_WAVES = (3, 4)
# the run goes on after the last source edge for twice the modelled path delay, at least half a period
TAIL_FACTOR = 2
CROSSING_ORDER = 3


class ChainError(AccordError):
    pass


@dataclass(frozen=True)
class ChainStage:
    cell: str
    pin: str
    when: str
    copies: int


STAGE_COUNT = (5, 8)


def chain_files(root, folder, names, error, what="chains"):
    """The named chain files, or every TOML file of the folder, of which there must be one."""
    if names:
        return [Path(name) for name in names]
    found = sorted((Path(root) / folder).glob("*.toml"))
    if not found:
        raise error(f"{Path(root) / folder}: no {what}")
    return found


def read_chain_file(path, keys, error, missing):
    """A chain file's TOML with its library and corner; keys are the top-level keys it may hold."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {missing}")
    try:
        found = tomllib.loads(reference.read_text(path))
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML ({problem})") from None
    unknown = sorted(set(found) - set(keys))
    if unknown:
        raise error(f"{path}: unknown keys {', '.join(unknown)}")
    try:
        library = kits.library(reference.name_field(found.get("library"), path, "library", error)).name
        corner = kits.corner(reference.name_field(found.get("corner"), path, "corner", error)).name
    except kits.KitError as problem:
        raise error(f"{path}: {problem}") from None
    return found, library, corner


def read_stages(found, path, error, last_least=0, default_copies=None):
    """The 5 to 8 [[stage]] tables of a chain file; the last stage must have at least last_least copies."""
    entries = found.get("stage")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise error(f"{path}: no [[stage]] tables")
    low, high = STAGE_COUNT
    if not low <= len(entries) <= high:
        raise error(f"{path}: {len(entries)} stages, a chain has {low} to {high}")
    stages = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: stage {number}"
        unknown = sorted(set(entry) - {"cell", "pin", "when", "copies"})
        if unknown:
            raise error(f"{where}: unknown keys {', '.join(unknown)}")
        copies = entry.get("copies", default_copies)
        least = last_least if number == len(entries) else 0
        if isinstance(copies, bool) or not isinstance(copies, int) or copies < least:
            raise error(f"{where}: copies is {copies!r}, not a whole number of at least {least}")
        stages.append(ChainStage(cell=reference.name_field(entry.get("cell"), where, "cell", error),
                                 pin=reference.name_field(entry.get("pin"), where, "pin", error),
                                 when=reference.name_field(entry.get("when"), where, "when", error, blank=True),
                                 copies=copies))
    return tuple(stages)


def side_levels(cell, pin, when):
    """Side-input levels of a negative-unate arc of the cell, as the catalogue derives them."""
    for arc in cell.arcs:
        if arc.pin == pin and arc.when_string == when:
            if arc.sense != "negative_unate":
                raise ChainError(f"{cell.full_name} {pin} when {when or '-'} is {arc.sense}, and a chain stage "
                                 "must invert")
            return dict(arc.when)
    raise ChainError(f"{cell.full_name} has no arc from {pin} when {when or '-'}")


def instance_line(name, cell, pin, sides, pin_net, output_net):
    nodes = []
    for port in cell.subckt.ports:
        if port == pin:
            nodes.append(pin_net)
        elif port == cell.output:
            nodes.append(output_net)
        elif port in sides:
            nodes.append("high" if sides[port] else "0")
        elif SUPPLY_PORTS.get(port) == "supply":
            nodes.append("high")
        elif SUPPLY_PORTS.get(port) == "ground":
            nodes.append("0")
        else:
            raise ChainError(f"port {port} of {cell.full_name} is neither the arc's pin, a side input, the output "
                             "nor a supply")
    return f"{name} {' '.join(nodes)} {cell.full_name}"


def node(stage):
    """Output net of a stage, counted from 1; node 0 is the driver's output and stage 1's input."""
    return f"n{stage}"


def chain_deck(name, corner, cells, stages, driver, driver_copies=0):
    """Deck text of a chain: the driving inverter, the stages and the dangling copies on each stage's output.

    The driver carries driver_copies copies of stage 1 beside stage 1, so that it hands stage 1 an edge of a
    loaded gate and not the sharp edge of an inverter that drives one pin.
    """
    if not stages:
        raise ChainError(f"chain {name} has no stages")
    template = resources.files("accord").joinpath("decks/chain.sp").read_text()
    library = driver.library

    subckts = {driver.full_name: driver.subckt.text.strip()}
    for stage in stages:
        subckts.setdefault(cells[stage.cell].full_name, cells[stage.cell].subckt.text.strip())

    first = cells[stages[0].cell]
    first_sides = side_levels(first, stages[0].pin, stages[0].when)
    lines = ["* driving inverter, loaded by stage 1 and its copies",
             instance_line("xdrive", driver, "A", {}, "source", node(0))]
    lines += [instance_line(f"xc0_{copy}", first, stages[0].pin, first_sides, node(0), f"d0_{copy}")
              for copy in range(1, driver_copies + 1)]
    for number, stage in enumerate(stages, 1):
        cell = cells[stage.cell]
        lines += ["", f"* stage {number}: {cell.name} {stage.pin} when {stage.when or '-'}",
                  instance_line(f"xs{number}", cell, stage.pin, side_levels(cell, stage.pin, stage.when),
                                node(number - 1), node(number))]
        # the copies of the next stage, or of the last stage itself, hang on the output and drive nothing
        load = stages[number] if number < len(stages) else stage
        load_cell = cells[load.cell]
        sides = side_levels(load_cell, load.pin, load.when)
        lines += [instance_line(f"xc{number}_{copy}", load_cell, load.pin, sides, node(number), f"d{number}_{copy}")
                  for copy in range(1, stage.copies + 1)]

    source = kit_source(kits.models_path(), corner.section, corner.temp, "")
    text = render(template, {
        "chain": name,
        "library": library.name,
        "corner": corner.name,
        "models": source.models,
        "reltol": f"{RELTOL:g}",
        "gmin": f"{GMIN:g}",
        "netlists": "\n\n".join(subckts.values()),
        "vdd": f"{corner.vdd:g}",
        "instances": "\n".join(lines),
    })
    return text.splitlines()


def source_points(start_level, edges, half, vdd):
    """Square wave of the source from a rail: edges ramps of RAMP, half a period apart."""
    points, level, moment, starts = [(0.0, start_level)], start_level, 2 * RAMP, []
    for _ in range(edges):
        points += [(moment, level), (moment + RAMP, vdd - level)]
        starts.append(moment)
        level = vdd - level
        moment += half
    return points, starts


def node_crossings(time, signal, levels, first, count, label):
    """Threshold crossings of one net, one per wave, alternating from the first direction.

    levels maps a direction to its threshold in volts. A missing or extra crossing fails, because each
    source edge must move every net exactly once.
    """
    found = []
    for direction in ("rise", "fall"):
        found += [(float(moment), direction) for moment in measure.crossings(time, signal, levels[direction],
                                                                              direction, CROSSING_ORDER)]
    found.sort()
    expected = [first if index % 2 == 0 else measure.opposite(first) for index in range(count)]
    directions = [direction for _, direction in found]
    if directions != expected:
        raise ChainError(f"{label} crosses its thresholds as {', '.join(directions) or 'never'}, not as "
                         f"{', '.join(expected)}")
    return [moment for moment, _ in found]


def wave_delays(time, nets, vdd, thresholds, first, count, label):
    """Path and stage delays of every wave: input threshold of each stage's input to output threshold of its output.

    nets holds the waveforms of node 0 (stage 1's input) to node N, and first is node 0's first direction.
    """
    inputs = {"rise": vdd * thresholds.input_rise, "fall": vdd * thresholds.input_fall}
    outputs = {"rise": vdd * thresholds.output_rise, "fall": vdd * thresholds.output_fall}
    stages = len(nets) - 1
    into, out_of = [], []
    for number, signal in enumerate(nets):
        direction = first if number % 2 == 0 else measure.opposite(first)
        where = f"{label} node {node(number)}"
        if number < stages:
            into.append(node_crossings(time, signal, inputs, direction, count, where))
        if number > 0:
            out_of.append(node_crossings(time, signal, outputs, direction, count, where))
    waves = []
    for wave in range(count):
        waves.append({"path": out_of[-1][wave] - into[0][wave],
                      "stages": [out_of[number][wave] - into[number][wave] for number in range(stages)]})
    return waves


def output_edge(input_edge, stages):
    """Edge of the last stage's output for an edge at stage 1's input, every stage inverting."""
    return input_edge if stages % 2 == 0 else measure.opposite(input_edge)


def simulate(name, library_name, corner_name, stages, period, expected, spice=None, driver_copies=0):
    """Gated delays (the second of each edge, from a low start) and first delays from DC of a chain.

    Delays are keyed by the last stage's output edge, in seconds. period is the square wave's, and
    expected the modelled path delay that sets how long each run goes on after its last edge.
    """
    if not period / 2 > 2 * RAMP:
        raise ChainError(f"a period of {period:.4g} s leaves no time between the {RAMP:.4g} s ramps")
    if not expected > 0:
        raise ChainError(f"a modelled path delay of {expected!r} s cannot set the run length")
    started = time.perf_counter()
    corner = kits.corner(corner_name)
    library = kits.library(library_name)
    driver = catalogue.load(library, corner.name, reference.INVERTER)
    cells = {stage.cell: catalogue.load(library, corner.name, stage.cell) for stage in stages}
    thresholds = measure.Thresholds.from_header(kits.read_header(library, corner.name))
    lines = chain_deck(name, corner, cells, stages, driver, driver_copies)

    spice = spice or NgSpice(label=name)
    spice.load(lines)
    costs = {"load": time.perf_counter() - started}
    step = period / STEPS_PER_PERIOD
    vectors = [node(number) for number in range(len(stages) + 1)]
    tail = max(period / 2, TAIL_FACTOR * expected)

    def run(start_level, edges):
        points, starts = source_points(start_level, edges, period / 2, corner.vdd)
        flat = [value for point in points for value in point]
        spice.alter_vector("@vsource[pwl]", flat)
        spice.command("delete all")
        spice.command("save " + " ".join(vectors))
        stop = starts[-1] + RAMP + tail
        spice.command(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
        time_points = spice.vector("time")
        nets = [spice.vector(vector) for vector in vectors]
        spice.clear()
        # a low source leaves stage 1's input high
        first = "fall" if start_level == 0.0 else "rise"
        return wave_delays(time_points, nets, corner.vdd, thresholds, first, edges, f"{name} from a "
                           f"{'low' if start_level == 0.0 else 'high'} start"), int(time_points.size)

    clock = time.perf_counter()
    steady, steady_points = run(0.0, STEADY_EDGES)
    costs["steady"] = time.perf_counter() - clock
    clock = time.perf_counter()
    rest, rest_points = run(corner.vdd, 1)
    costs["rest"] = time.perf_counter() - clock

    count = len(stages)
    result = {"period": period, "step": step, "points": steady_points + rest_points, "gated": {}, "rest": {},
              "costs": costs}
    for wave in GATED_WAVES:
        input_edge = "fall" if wave % 2 == 1 else "rise"
        result["gated"][output_edge(input_edge, count)] = steady[wave - 1]
    result["rest"][output_edge("fall", count)] = steady[0]
    result["rest"][output_edge("rise", count)] = rest[0]
    result["costs"]["total"] = time.perf_counter() - started
    return result
