import functools
import gzip
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import AccordError


class KitError(AccordError):
    pass


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT={value} is not a directory")
    return root


def _existing(path: Path) -> Path:
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist")
    return path


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0),
    "ss_n40C_1v44": Corner("ss_n40C_1v44", "ss", 1.44, -40.0),
    "ff_100C_1v95": Corner("ff_100C_1v95", "ff", 1.95, 100.0),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}") from None


# libraries

@dataclass(frozen=True)
class Library:
    name: str
    short: str
    netlist: str
    liberty: str
    cdl: bool = False

    def netlist_path(self) -> Path:
        return _existing(pdk_root() / self.netlist)

    def liberty_path(self, corner_name: str) -> Path:
        corner(corner_name)
        return _existing(pdk_root() / self.liberty.format(corner=corner_name))

    def cell_name(self, cell: str) -> str:
        if cell.startswith(self.name + "__"):
            return cell
        return f"{self.name}__{cell}"


LIBRARIES = {
    "sky130_fd_sc_hd": Library(
        name="sky130_fd_sc_hd",
        short="hd",
        netlist="sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        liberty="sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
    ),
    "sky130_fd_sc_hdll": Library(
        name="sky130_fd_sc_hdll",
        short="hdll",
        netlist="sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
        liberty="sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
        cdl=True,
    ),
}


def library(name: "str | Library") -> Library:
    return _library(name)


# the cells of the specification in both libraries, with nand2_1 and buf_1 for Yosys's mapping
SPECIFICATION_CELLS = ("inv_1", "nand3_1", "a21oi_2", "mux2i_1", "xor2_1", "o21ai_4", "inv_8", "nand2_1", "buf_1")
# spares for nand2_1 and buf_1, without which ABC cannot map
SPARE_CELLS = ("nor2_1", "buf_2")
CHARACTERISED_CELLS = SPECIFICATION_CELLS + SPARE_CELLS


def library_names(names) -> list[str]:
    """Full library names, each once, in the order given."""
    return list(dict.fromkeys(_library(name).name for name in names))


def _library(name: "str | Library") -> Library:
    if isinstance(name, Library):
        return name
    for entry in LIBRARIES.values():
        if name in (entry.name, entry.short):
            return entry
    known = ", ".join(f"{entry.name} ({entry.short})" for entry in LIBRARIES.values())
    raise KitError(f"unknown library {name!r}, expected one of {known}")


def models_path() -> Path:
    return _existing(pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice")


# liberty text

_CELL_START = re.compile(r'cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')


def _cell_groups(text: str):
    # a leading word boundary in the pattern makes the scan many times slower,
    # so groups such as test_cell are filtered out here instead
    for match in _CELL_START.finditer(text):
        start = match.start()
        if start == 0 or not (text[start - 1].isalnum() or text[start - 1] == "_"):
            yield match


@functools.lru_cache(maxsize=8)
def _liberty_text(path: Path) -> str:
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as stream:
            return stream.read()
    return path.read_text()


@functools.lru_cache(maxsize=8)
def _cell_offsets(path: Path) -> dict[str, int]:
    return {match.group(1): match.start() for match in _cell_groups(_liberty_text(path))}


def _group_end(text: str, start: int, path: Path) -> int:
    depth = 0
    position = text.index("{", start)
    while position < len(text):
        character = text[position]
        if character == '"':
            position = text.find('"', position + 1)
            if position < 0:
                break
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    raise KitError(f"unbalanced braces in group at offset {start} of {path}")


# library header

@dataclass(frozen=True)
class Header:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage: float
    temperature: float
    text: str = field(repr=False)


_NUMERIC_ATTRIBUTES = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]


def _simple_attribute(text: str, name: str, path: Path) -> str:
    match = re.search(rf"(?<![\w]){re.escape(name)}\s*:\s*([^;]*?)\s*;", text)
    if match is None:
        raise KitError(f"attribute {name} is missing from {path}")
    return match.group(1).strip('"')


def _number(text: str, name: str, path: Path) -> float:
    value = _simple_attribute(text, name, path)
    try:
        return float(value)
    except ValueError:
        raise KitError(f"attribute {name} in {path} is not a number: {value!r}") from None


def read_header(library: "str | Library", corner_name: str) -> Header:
    path = _library(library).liberty_path(corner_name)
    text = _liberty_text(path)

    first_cell = next(_cell_groups(text), None)
    end = text.rfind("\n", 0, first_cell.start()) + 1 if first_cell else len(text)
    header = text[:end]

    # nested groups are cut out so that group attributes such as the
    # operating_conditions voltage are not taken for library attributes
    top_level = header[header.find("{") + 1:]
    while True:
        stripped = re.sub(r"\{[^{}]*\}", ";", top_level)
        if stripped == top_level:
            break
        top_level = stripped

    numbers = {name: _number(top_level, name, path) for name in _NUMERIC_ATTRIBUTES}
    time_unit = _simple_attribute(top_level, "time_unit", path)

    load = re.search(r'capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?(\w+)"?\s*\)', top_level)
    if load is None:
        raise KitError(f"attribute capacitive_load_unit is missing from {path}")
    try:
        load_unit = (float(load.group(1)), load.group(2))
    except ValueError:
        raise KitError(f"attribute capacitive_load_unit in {path} is not a number: {load.group(1)!r}") from None

    conditions_name = _simple_attribute(top_level, "default_operating_conditions", path)
    conditions = re.search(
        rf'operating_conditions\s*\(\s*"?{re.escape(conditions_name)}"?\s*\)\s*\{{([^{{}}]*)\}}', header
    )
    if conditions is None:
        raise KitError(f"attribute operating_conditions ({conditions_name}) is missing from {path}")
    voltage = _number(conditions.group(1), "voltage", path)
    temperature = _number(conditions.group(1), "temperature", path)

    return Header(
        **numbers,
        time_unit=time_unit,
        capacitive_load_unit=load_unit,
        voltage=voltage,
        temperature=temperature,
        text=header,
    )


# cells

@dataclass(frozen=True)
class LibertyCell:
    name: str
    area: float
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    capacitance: dict[str, tuple[float, float]]


def _pin_name(group) -> str:
    return str(group.args[0]).strip('"')


def _text_value(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def _cell_group(kit: Library, corner_name: str, name: str):
    path = kit.liberty_path(corner_name)
    text = _liberty_text(path)
    start = _cell_offsets(path).get(name)
    if start is None:
        raise KitError(f"cell {name} is not in {path}")

    # the whole file takes seconds to parse, so only this cell group is handed over
    group_text = text[start:_group_end(text, start, path)]
    # the parser pulls in sympy, so it is imported only when a cell is read
    from liberty.parser import parse_liberty

    try:
        parsed = parse_liberty("library (x) {\n" + group_text + "\n}\n")
    except Exception as error:
        raise KitError(f"cell {name} in {path} cannot be parsed: {error}") from None
    return parsed.get_groups("cell")[0], path


def read_cell(library: "str | Library", corner_name: str, cell: str) -> LibertyCell:
    kit = _library(library)
    name = kit.cell_name(cell)
    group, path = _cell_group(kit, corner_name, name)

    inputs, outputs, functions, capacitance = [], [], {}, {}
    for pin in group.get_groups("pin"):
        pin_name = _pin_name(pin)
        direction = _text_value(pin.get("direction", ""))
        if direction == "input":
            inputs.append(pin_name)
            rise = pin.get("rise_capacitance", pin.get("capacitance"))
            fall = pin.get("fall_capacitance", pin.get("capacitance"))
            if rise is not None and fall is not None:
                capacitance[pin_name] = (float(rise), float(fall))
        elif direction == "output":
            outputs.append(pin_name)
            function = pin.get("function")
            if function is not None:
                functions[pin_name] = _text_value(function)

    area = group.get("area")
    if area is None:
        raise KitError(f"attribute area is missing from cell {name} in {path}")

    return LibertyCell(
        name=name,
        area=float(area),
        inputs=inputs,
        outputs=outputs,
        functions=functions,
        capacitance=capacitance,
    )


# index grids of the shipped timing tables

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the shipped indices repeat one grid with rounding in the seventh digit
INDEX_AGREEMENT = 1e-6
_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


@dataclass(frozen=True)
class TimingIndex:
    """The slew and load index of one shipped timing group, in seconds and farads."""

    related_pin: str
    when: "str | None"
    sense: str
    slews: tuple[float, ...]
    loads: tuple[float, ...]


def _unit(text: str, path: Path) -> float:
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", text)
    scale = _UNITS.get(match.group(2).lower()) if match else None
    if scale is None:
        raise KitError(f"unit {text!r} in {path} is not one of {', '.join(_UNITS)}")
    return scale * float(match.group(1) or 1)


def _index(table, name: str, what: str, path: Path) -> tuple[float, ...]:
    try:
        values = [float(value) for value in table.get_array(name).flatten()]
    except Exception as error:
        raise KitError(f"{what} in {path} has no readable {name} ({error})") from None
    if len(values) < 2 or any(not later > earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{what} in {path} has an {name} that does not increase: {values}")
    return tuple(values)


def _check_template(header_text: str, template: str, what: str, path: Path):
    """A table's template must index slew first and load second, which the grid bench assumes."""
    match = re.search(rf'lu_table_template\s*\(\s*"?{re.escape(template)}"?\s*\)\s*\{{([^{{}}]*)\}}', header_text)
    if not template or match is None:
        raise KitError(f"{what} in {path} names the template {template!r}, which the header does not define")
    variables = [_simple_attribute(match.group(1), name, path) for name in ("variable_1", "variable_2")]
    if variables != ["input_net_transition", "total_output_net_capacitance"]:
        raise KitError(f"{what} in {path} uses template {template} with variables {variables}, not "
                       "input_net_transition and total_output_net_capacitance")


def _agree(first, second) -> bool:
    return len(first) == len(second) and all(abs(a - b) <= INDEX_AGREEMENT * abs(a) for a, b in zip(first, second))


def read_timing_indices(library: "str | Library", corner_name: str, cell: str) -> list[TimingIndex]:
    """Slew and load index of every timing group of the cell's output, read from its four timing tables."""
    kit = _library(library)
    name = kit.cell_name(cell)
    header = read_header(kit, corner_name)
    group, path = _cell_group(kit, corner_name, name)
    time_scale = _unit(header.time_unit, path)
    load_scale = header.capacitive_load_unit[0] * _unit(header.capacitive_load_unit[1], path)
    found = []
    for pin in group.get_groups("pin"):
        if _text_value(pin.get("direction", "")) != "output":
            continue
        for timing in pin.get_groups("timing"):
            related = _text_value(timing.get("related_pin", ""))
            when = timing.get("when")
            what = f"timing group of {name} from {related}" + (f" when {_text_value(when)}" if when else "")
            indices = []
            for table_name in TIMING_TABLES:
                tables = timing.get_groups(table_name)
                if len(tables) != 1:
                    raise KitError(f"{what} in {path} has {len(tables)} {table_name} tables, not one")
                _check_template(header.text, _text_value(tables[0].args[0]) if tables[0].args else "",
                                f"{table_name} of the {what}", path)
                indices.append((_index(tables[0], "index_1", f"{table_name} of the {what}", path),
                                _index(tables[0], "index_2", f"{table_name} of the {what}", path)))
            first = indices[0]
            for table_name, other in zip(TIMING_TABLES[1:], indices[1:]):
                if not (_agree(first[0], other[0]) and _agree(first[1], other[1])):
                    raise KitError(f"{what} in {path}: {table_name} has another index than {TIMING_TABLES[0]}")
            found.append(TimingIndex(related_pin=related, when=_text_value(when) if when else None,
                                     sense=_text_value(timing.get("timing_sense", "")),
                                     slews=tuple(float(f"{time_scale * value:.12g}") for value in first[0]),
                                     loads=tuple(float(f"{load_scale * value:.12g}") for value in first[1])))
    return found
