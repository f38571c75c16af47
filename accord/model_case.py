import math
import tomllib
from pathlib import Path

from .errors import AccordError
from .fitting import ring_current_model, ring_delay_model

INPUTS = ("swing_v", "r_up_kohm", "r_down_kohm", "c_l_ff", "i_l_ua", "stages")
EXPECTED = ("tpd_ps", "ring_current_ua", "leak_share_pct")
AGREEMENT = 1e-9


class CaseError(AccordError):
    pass


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no model case")
    try:
        case = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not TOML ({error})") from None
    values = {}
    for table, names in (("inputs", INPUTS), ("expected", EXPECTED)):
        found = case.get(table)
        if not isinstance(found, dict):
            raise CaseError(f"{path}: no [{table}] table")
        unknown = sorted(set(found) - set(names))
        if unknown:
            raise CaseError(f"{path}: [{table}] has unknown keys {', '.join(unknown)}")
        for name in names:
            value = found.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CaseError(f"{path}: [{table}] {name} is {value!r}, not a number")
            values[name] = value
    if not isinstance(values["stages"], int) or values["stages"] < 1:
        raise CaseError(f"{path}: [inputs] stages is {values['stages']!r}, not a positive whole number")
    return values


def modelled(values):
    """Delay, ring current and leak share of the ring model, in the case's units."""
    r_up, r_down = values["r_up_kohm"] * 1e3, values["r_down_kohm"] * 1e3
    leak = values["i_l_ua"] * 1e-6
    delay = ring_delay_model(values["c_l_ff"] * 1e-15, r_up, r_down)
    current = ring_current_model(values["swing_v"], r_up, r_down, leak, values["stages"])
    return {"tpd_ps": delay * 1e12, "ring_current_ua": current * 1e6,
            "leak_share_pct": 100 * leak * values["stages"] / current}


def check_case(path):
    """Differences between the ring model and a case of closed-form values; an empty list passes."""
    values = read_case(path)
    problems = []
    for name, value in modelled(values).items():
        expected = values[name]
        if abs(value - expected) > AGREEMENT * max(abs(expected), 1e-30):
            problems.append(f"{path}: the ring model gives {name} = {value:.9g}, the case gives {expected:.9g}")
    return problems
