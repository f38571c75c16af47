import re
from dataclasses import dataclass
from importlib import resources

from .errors import AccordError

STAGES = 5
INSTANCES = 2 * STAGES
ON = 1e-3
# an open switch at 1 TOhm would pass 1.8 pA at VDD, as much as the cell's own leakage
OFF = 1e15
GMIN = 1e-15
START_OFFSET = 0.01
BANK_SUFFIX = "_bank"
SUPPLY_PORTS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
SOURCES = ("ring", "high", "low", "source")
_SWITCH_PREFIX = {"ring": "rr", "high": "rh", "low": "rl", "source": "rs"}


INVERTER_INPUT = "A"
INVERTER_OUTPUT = "Y"
# stage 5's ring instance, which is the library's inverter in the deck of a cell with no inverting state
CLOSING = STAGES - 1


class DeckError(AccordError):
    pass


def inverter_inputs(inverter):
    if INVERTER_INPUT not in inverter.ports or INVERTER_OUTPUT not in inverter.ports:
        raise DeckError(f"{inverter.name} has no {INVERTER_INPUT} and {INVERTER_OUTPUT} to close a ring with")
    return [INVERTER_INPUT]


def ring_instance(stage):
    return stage % STAGES


def bank_instance(stage):
    return STAGES + stage % STAGES


def stage_of(index):
    return index % STAGES


def ring_net(stage):
    """Output net of a stage's ring instance, which the next stage reads."""
    return f"y{ring_instance(stage)}"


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


def bank_subckt(subckt):
    """The cell's subcircuit text under the bank's name, devices untouched."""
    lines = subckt.text.strip().splitlines()
    first = re.match(r"^\s*\.subckt\s+(\S+)(.*)$", lines[0], re.IGNORECASE)
    last = re.match(r"^\s*\.ends\b", lines[-1], re.IGNORECASE)
    if not first or not last or first.group(1).lower() != subckt.name.lower():
        raise DeckError(f"subcircuit text of {subckt.name} does not run from .subckt {subckt.name} to .ends")
    return "\n".join([f".subckt {subckt.name}{BANK_SUFFIX}{first.group(2)}", *lines[1:-1], ".ends"])


def innermost_device(index, device):
    """ngspice's name of the model device inside a kit device of instance index."""
    model = device.model.lower()
    return f"m.x{index}.{device.name.lower()}.m{model}"


def instance_lines(index, ports, inputs, output, vdd, cell="{cell}"):
    stage = stage_of(index)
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
    lines = [f"vp{index} p{index} 0 {vdd}", f"x{index} {' '.join(nodes)} {cell}"]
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


def cell_deck(cell_name, corner_name, source, subckt, inputs, output, vdd, reltol=1e-4, inverter=None):
    """Deck text; with an inverter (a Subckt) stage 5's ring instance is that inverter."""
    template = resources.files("accord").joinpath("decks/cell.sp").read_text()
    body = []
    for index in range(INSTANCES):
        if inverter is not None and index == CLOSING:
            body += instance_lines(index, inverter.ports, inverter_inputs(inverter), INVERTER_OUTPUT, vdd,
                                   cell=inverter.name)
            continue
        name = cell_name if index < STAGES else cell_name + BANK_SUFFIX
        body += instance_lines(index, subckt.ports, inputs, output, vdd, cell=name)
    body += start_lines()
    text = render(
        template,
        {
            "cell": cell_name,
            "corner": corner_name,
            "models": source.models,
            "netlist": source.netlist,
            "bank": bank_subckt(subckt) + ("" if inverter is None else "\n\n" + inverter.text.strip()),
            "reltol": f"{reltol:g}",
            "gmin": f"{GMIN:g}",
            "on": f"{ON:g}",
            "off": f"{OFF:g}",
            "vdd": f"{vdd:g}",
            "half": f"{vdd / 2:g}",
            "half_offset": f"{vdd / 2 + START_OFFSET:g}",
            "instances": "\n".join(body),
        },
    )
    return text.splitlines()


_PRINTED = re.compile(r"^\s*@?(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class CellDeck:
    """The loaded cell deck, rewired between analyses with alter only."""

    def __init__(self, spice, cell_name, corner_name, source, subckt, inputs, output, vdd, inverter=None):
        self.spice = spice
        self.subckt = subckt
        self.inputs = list(inputs)
        self.output = output
        self.vdd = vdd
        self.inverter = inverter
        self.lines = cell_deck(cell_name, corner_name, source, subckt, inputs, output, vdd, inverter=inverter)
        spice.load(self.lines)
        self.pins = {index: list(self.inputs) for index in range(INSTANCES)}
        if inverter is not None:
            self.pins[CLOSING] = inverter_inputs(inverter)
        # instances that hold the cell itself, for benches that use any instance
        self.cell_instances = [index for index in range(INSTANCES) if inverter is None or index != CLOSING]
        self._switch = {(index, pin): "low" for index in range(INSTANCES) for pin in self.pins[index]}
        self._sweep = {index: OFF for index in range(INSTANCES)}
        self._load = {index: None for index in range(INSTANCES)}
        self._capacitance = {index: 1e-15 for index in range(INSTANCES)}
        self._multiplier = {index: 1 for index in range(STAGES, INSTANCES)}
        self._netlist_m = None
        self._method = "gear"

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
        self._sweep_switch(index, ON if on else OFF)

    def shunt(self, index, resistance):
        """Tie an output to ground through a resistor, or remove it with None.

        The resistor is the output's sweep switch, whose source rests at 0 V outside a DC sweep.
        """
        if resistance is not None and not resistance > 0:
            raise DeckError(f"a shunt of {resistance} Ohm is not a resistor")
        self._sweep_switch(index, OFF if resistance is None else resistance)

    def _sweep_switch(self, index, resistance):
        if self._sweep[index] != resistance:
            self.spice.alter(f"rw{index}", f"{resistance:.6g}")
            self._sweep[index] = resistance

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

    def netlist_multipliers(self):
        """The m that ngspice gave every innermost model device of the first bank, read once."""
        if self._netlist_m is None:
            # ngspice reads 0 for every multiplier until an analysis has set the devices up
            self.spice.command("op")
            self.spice.clear()
            values = {}
            for device in self.subckt.devices:
                name = innermost_device(STAGES, device)
                printed = [line for line in self.spice.command(f"print @{name}[m]") if "=" in line]
                match = _PRINTED.match(printed[0]) if len(printed) == 1 else None
                if match is None or not match.group(1).lower().startswith(name):
                    raise DeckError(f"ngspice printed no multiplier for {name}: {'; '.join(printed)}")
                values[device.name] = float(match.group(2))
                # a bank scales what ngspice built, which must be the netlist's own m
                if abs(values[device.name] - device.m) > 1e-9 * device.m:
                    raise DeckError(f"ngspice gave {name} the multiplier {values[device.name]:g}, "
                                    f"the netlist {device.m:g}")
            self._netlist_m = values
        return self._netlist_m

    def bank(self, stage, count):
        """Set a bank to count cells by scaling every innermost device multiplier."""
        if not (isinstance(count, int) and count >= 1):
            raise DeckError(f"a bank holds a whole number of cells, at least 1, not {count}")
        index = bank_instance(stage)
        if self._multiplier[index] == count:
            return
        for device in self.subckt.devices:
            value = count * self.netlist_multipliers()[device.name]
            self.spice.command(f"alter @{innermost_device(index, device)}[m] = {value:.12g}")
        self._multiplier[index] = count

    def method(self, name):
        """Integration method of the next analyses."""
        if name not in ("gear", "trap"):
            raise DeckError(f"unknown integration method {name}")
        if self._method != name:
            self.spice.command(f"option method={name}")
            self._method = name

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
            for pin in self.pins[index]:
                self.connect(index, pin, "low")
            self.sweep(index, False)
            self.load(index, None)
        for stage in range(STAGES):
            self.bank(stage, 1)
        self.method("gear")
        self.start(None)
