import re
from dataclasses import dataclass
from importlib import resources

STAGES = 5
SLOTS = 4
INSTANCES = STAGES * SLOTS
ON = 1e-3
# an open switch at 1 TOhm would pass 1.8 pA at VDD, as much as the cell's own leakage
OFF = 1e15
GMIN = 1e-15
START_OFFSET = 0.01
SUPPLY_PORTS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
SOURCES = ("ring", "high", "low", "source")
_SWITCH_PREFIX = {"ring": "rr", "high": "rh", "low": "rl", "source": "rs"}


def instance(stage, slot):
    return stage * SLOTS + slot


def ring_net(stage):
    """Output net of a stage's first instance, which the next stage reads."""
    return f"y{instance(stage % STAGES, 0)}"


def stage_input_net(stage):
    return ring_net(stage - 1)


def render(template, values):
    """Fill {name} fields that the template knows, leaving ngspice's own braces alone."""

    def replace(match):
        key = match.group(1)
        return str(values[key]) if key in values else match.group(0)

    return re.sub(r"\{(\w+)\}", replace, template)


@dataclass(frozen=True)
class DeckSource:
    """Where the device models and the cell netlist come from."""

    models: str
    netlist: str
    label: str


def kit_source(models_path, section, temp, subckt_text):
    models = f".lib {models_path} {section}\n.temp {temp}"
    return DeckSource(models=models, netlist=subckt_text, label="kit")


def included_source(header_path, netlist_path):
    return DeckSource(models=f".include {header_path}", netlist=f".include {netlist_path}", label="included")


def instance_lines(index, ports, inputs, output, vdd):
    stage = index // SLOTS
    nodes = []
    for port in ports:
        if port in inputs:
            nodes.append(f"a{index}_{port.lower()}")
        elif port == output:
            nodes.append(f"y{index}")
        elif SUPPLY_PORTS.get(port) == "supply":
            nodes.append(f"p{index}")
        elif SUPPLY_PORTS.get(port) == "ground":
            nodes.append("0")
        else:
            raise ValueError(f"port {port} is neither an input, the output nor a supply")
    lines = [f"vp{index} p{index} 0 {vdd}", f"x{index} {' '.join(nodes)} {{cell}}"]
    for pin in inputs:
        node = f"a{index}_{pin.lower()}"
        lines += [
            f"rr{index}_{pin.lower()} {node} {stage_input_net(stage)} {OFF:g}",
            f"rh{index}_{pin.lower()} {node} high {OFF:g}",
            f"rl{index}_{pin.lower()} {node} low {ON:g}",
            f"rs{index}_{pin.lower()} {node} s{index} {OFF:g}",
        ]
    lines += [
        f"vs{index} s{index} 0 pwl(0 0 1 0)",
        f"rw{index} y{index} w{index} {OFF:g}",
        f"vw{index} w{index} sweep 0",
        f"rc{index} y{index} c{index} {OFF:g}",
        f"cl{index} c{index} 0 1e-15",
    ]
    return lines


def start_lines():
    lines = []
    for stage in range(STAGES):
        level = "mid_offset" if stage == STAGES - 1 else "mid"
        lines.append(f"sstart{stage} {ring_net(stage)} {level} start 0 start_switch")
    return lines


def cell_deck(cell_name, corner_name, source, ports, inputs, output, vdd, reltol=1e-4):
    template = resources.files("accord").joinpath("decks/cell.sp").read_text()
    body = []
    for index in range(INSTANCES):
        body += instance_lines(index, ports, inputs, output, vdd)
    body += start_lines()
    text = render(
        template,
        {
            "cell": cell_name,
            "corner": corner_name,
            "models": source.models,
            "netlist": source.netlist,
            "reltol": f"{reltol:g}",
            "gmin": f"{GMIN:g}",
            "on": f"{ON:g}",
            "off": f"{OFF:g}",
            "vdd": f"{vdd:g}",
            "half": f"{vdd / 2:g}",
            "half_offset": f"{vdd / 2 + START_OFFSET:g}",
            "instances": "\n".join(body).replace("{cell}", cell_name),
        },
    )
    return text.splitlines()


class CellDeck:
    """The loaded cell deck, rewired between analyses with alter only."""

    def __init__(self, spice, cell_name, corner_name, source, ports, inputs, output, vdd):
        self.spice = spice
        self.inputs = list(inputs)
        self.output = output
        self.vdd = vdd
        self.lines = cell_deck(cell_name, corner_name, source, ports, inputs, output, vdd)
        spice.load(self.lines)
        self._switch = {(index, pin): "low" for index in range(INSTANCES) for pin in self.inputs}
        self._sweep = {index: False for index in range(INSTANCES)}
        self._load = {index: None for index in range(INSTANCES)}
        self._capacitance = {index: 1e-15 for index in range(INSTANCES)}

    def connect(self, index, pin, to):
        if to not in SOURCES:
            raise ValueError(f"unknown input connection {to}")
        before = self._switch[(index, pin)]
        if before == to:
            return
        name = pin.lower()
        self.spice.alter(f"{_SWITCH_PREFIX[before]}{index}_{name}", f"{OFF:g}")
        self.spice.alter(f"{_SWITCH_PREFIX[to]}{index}_{name}", f"{ON:g}")
        self._switch[(index, pin)] = to

    def set_side(self, index, when):
        for pin, level in when:
            self.connect(index, pin, "high" if level else "low")

    def sweep(self, index, on):
        if self._sweep[index] != on:
            self.spice.alter(f"rw{index}", f"{ON if on else OFF:g}")
            self._sweep[index] = on

    def load(self, index, capacitance):
        """Put a capacitor on an output, or take it off with None."""
        if capacitance is None:
            if self._load[index] is not None:
                self.spice.alter(f"rc{index}", f"{OFF:g}")
                self._load[index] = None
            return
        if self._capacitance[index] != capacitance:
            self.spice.alter(f"cl{index}", f"{capacitance:.6g}")
            self._capacitance[index] = capacitance
        if self._load[index] is None:
            self.spice.alter(f"rc{index}", f"{ON:g}")
        self._load[index] = capacitance

    def drive(self, index, points):
        """Give an instance's own source a piecewise-linear waveform of (time, volts) points."""
        flat = []
        for time, volts in points:
            flat += [time, volts]
        self.spice.alter_vector(f"@vs{index}[pwl]", flat)

    def start(self, release):
        """Hold the ring nets at mid-rail until the release time, or never hold them (None)."""
        if release is None:
            points = [0, 0, 1, 0]
        else:
            points = [0, 1, release, 1, release + 1e-12, 0, release + 2e-12, 0]
        self.spice.alter_vector("@vstart[pwl]", points)

    def idle(self):
        for index in range(INSTANCES):
            for pin in self.inputs:
                self.connect(index, pin, "low")
            self.sweep(index, False)
            self.load(index, None)
        self.start(None)
