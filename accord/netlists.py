import functools
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from accord import kits
from accord.errors import AccordError


class NetlistError(AccordError):
    pass


# w and l are in micrometres, as both kits write them for the
# .option scale=1.0u that the combined model library sets
@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: float = 1.0
    mult: float = 1.0
    params: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    text: str = field(repr=False)


# spice numbers

_SCALE = {
    "t": "1e12",
    "g": "1e9",
    "meg": "1e6",
    "k": "1e3",
    "m": "1e-3",
    "u": "1e-6",
    "n": "1e-9",
    "p": "1e-12",
    "f": "1e-15",
}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


def spice_number(text: str) -> float:
    """Value of a SPICE number such as 650000u or 1e+06u.

    The suffix is applied in decimal so that 650000u reads back as exactly
    0.65. Anything else raises ValueError.
    """
    match = _NUMBER.match(text)
    if match is None:
        raise ValueError(text)
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    if suffix and suffix not in _SCALE:
        raise ValueError(text)
    try:
        value = Decimal(mantissa) * Decimal(_SCALE.get(suffix, "1"))
    except InvalidOperation:
        raise ValueError(text) from None
    return float(value)


# cdl conversion

_CDL_ONLY_KEYS = {"topography", "area", "perim"}


def _logical_lines(lines: list[str], first_number: int = 1) -> list[tuple[int, str]]:
    joined: list[tuple[int, str]] = []
    for offset, line in enumerate(lines):
        if line.startswith("+") and joined:
            number, previous = joined[-1]
            joined[-1] = (number, previous.rstrip() + " " + line[1:].strip())
        else:
            joined.append((first_number + offset, line))
    return joined


def _convert_line(line: str) -> str:
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Mm":
        return line

    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[:split], tokens[split:]
    positional[0] = "X" + positional[0]
    if len(positional) > 1 and not positional[-1].startswith("sky130_fd_pr__"):
        positional[-1] = "sky130_fd_pr__" + positional[-1]
    kept = [token for token in assignments if token.split("=", 1)[0].lower() not in _CDL_ONLY_KEYS]
    return " ".join(positional + kept)


def convert_cdl(text: str) -> str:
    lines = [_convert_line(line) for _, line in _logical_lines(text.splitlines())]
    return "\n".join(lines) + "\n"


# subcircuit parsing

def _parse_device(line: str, problem) -> Device:
    tokens = line.split()
    if tokens[0][0] not in "Xx":
        raise problem(f"device letter {tokens[0][0]!r} is not supported")

    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[:split], tokens[split:]
    if len(positional) != 6 or any("=" not in token for token in assignments):
        raise problem("expected name, drain, gate, source, bulk, model and key=value parameters")
    name, drain, gate, source, bulk, model = positional

    values: dict[str, float] = {}
    for token in assignments:
        key, _, text = token.partition("=")
        key = key.lower()
        if not key or key in values:
            raise problem(f"parameter {key!r} is empty or repeated")
        try:
            values[key] = spice_number(text)
        except ValueError:
            raise problem(f"value of {key} is not a number") from None

    for key in ("w", "l"):
        if key not in values:
            raise problem(f"parameter {key} is missing")

    return Device(
        name=name,
        drain=drain,
        gate=gate,
        source=source,
        bulk=bulk,
        model=model,
        w=values.pop("w"),
        l=values.pop("l"),
        m=values.pop("m", 1.0),
        mult=values.pop("mult", 1.0),
        params=values,
    )


def _prepare(lines: list[str], first_number: int, cdl: bool) -> list[tuple[int, str, str]]:
    # errors quote the line as it stands in the file, not the converted one
    return [
        (number, _convert_line(line) if cdl else line, line)
        for number, line in _logical_lines(lines, first_number)
    ]


def _parse_lines(lines: list[tuple[int, str, str]], source_name: str) -> Subckt:
    def problem_at(number: int, shown: str):
        return lambda message: NetlistError(f"{source_name}:{number}: {message}: {shown}")

    body = [entry for entry in lines if entry[1].strip() and not entry[1].lstrip().startswith("*")]
    if not body or body[0][1].split()[0].lower() != ".subckt":
        number, _, shown = body[0] if body else (1, "", "")
        raise problem_at(number, shown)("expected .subckt")

    number, line, shown = body[0]
    tokens = line.split()
    if len(tokens) < 2 or any("=" in token for token in tokens[1:]):
        raise problem_at(number, shown)("expected .subckt name and ports")
    name, ports = tokens[1], tokens[2:]

    devices: list[Device] = []
    ends = None
    for number, line, shown in body[1:]:
        problem = problem_at(number, shown)
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            closing = line.split()[1:]
            if closing and closing[0].lower() != name.lower():
                raise problem(f".ends names another subcircuit than {name}")
            ends = number
            break
        if keyword.startswith("."):
            raise problem(f".ends of {name} is missing before this line")
        devices.append(_parse_device(line, problem))

    if ends is None:
        number, _, shown = body[-1]
        raise problem_at(number, shown)(f".ends of {name} is missing after this line")

    for number, _, shown in body:
        if number > ends:
            raise problem_at(number, shown)(f"text after .ends of {name}")

    text = "\n".join(line for number, line, _ in lines if body[0][0] <= number <= ends) + "\n"
    return Subckt(name=name, ports=ports, devices=devices, text=text)


def parse_subckt(text: str, source_name: "str | Path", cdl: "bool | None" = None) -> Subckt:
    """Parse one subcircuit.

    CDL text is converted first, and cdl=None takes a source name ending in
    .cdl for CDL. Errors name the source, the line number and the line.
    """
    if cdl is None:
        cdl = str(source_name).lower().endswith(".cdl")
    return _parse_lines(_prepare(text.splitlines(), 1, cdl), str(source_name))


# kit netlists

@functools.lru_cache(maxsize=4)
def _netlist_lines(path: Path) -> tuple[str, ...]:
    return tuple(path.read_text().splitlines())


@functools.lru_cache(maxsize=4)
def _subckt_index(path: Path) -> dict[str, int]:
    index = {}
    for number, line in enumerate(_netlist_lines(path)):
        tokens = line.split(maxsplit=2)
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            index.setdefault(tokens[1].lower(), number)
    return index


def read_cell(library: "str | kits.Library", cell: str) -> Subckt:
    kit = kits.library(library)
    path = kit.netlist_path()
    name = kit.cell_name(cell)

    start = _subckt_index(path).get(name.lower())
    if start is None:
        raise NetlistError(f"cell {name} is not in {path}")

    lines = _netlist_lines(path)
    stop = start + 1
    while stop < len(lines):
        keyword = lines[stop].split(maxsplit=1)[0].lower() if lines[stop].strip() else ""
        stop += 1
        if keyword in (".ends", ".subckt"):
            break

    return _parse_lines(_prepare(list(lines[start:stop]), start + 1, kit.cdl), str(path))
