from dataclasses import dataclass

import numpy as np

from . import measure
from .errors import AccordError

FIT_FANOUTS = (1, 2, 4)
FANOUT3_PCT = 5.0
FANOUT3_PS = 2.0


class FitError(AccordError):
    pass


@dataclass(frozen=True)
class DelaySplit:
    t0: float
    t1: float

    def predict(self, fanout):
        return self.t0 + fanout * self.t1


def delay_split(delays_by_fanout, fanouts=FIT_FANOUTS):
    """Least-squares line t_pd = T0 + n * T1 through the ring delays."""
    missing = [fanout for fanout in fanouts if fanout not in delays_by_fanout]
    if missing:
        raise FitError(f"no ring delay at fanout {', '.join(map(str, missing))}")
    x = np.array(fanouts, dtype=float)
    y = np.array([delays_by_fanout[fanout] for fanout in fanouts], dtype=float)
    if not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise FitError(f"ring delays must be positive and finite, got {list(y)}")
    t1, t0 = np.polyfit(x, y, 1)
    return DelaySplit(t0=float(t0), t1=float(t1))


def fanout3_bound(measured, pct=FANOUT3_PCT, ps=FANOUT3_PS):
    return max(pct / 100 * abs(measured), ps * 1e-12)


def fanout3_ratio(split, measured, pct=FANOUT3_PCT, ps=FANOUT3_PS):
    """Error of T0 + 3 * T1 against the stage bench, over its bound; at most 1 passes."""
    if not np.isfinite(measured) or measured <= 0:
        raise FitError(f"stage delay {measured} is not a positive number")
    return abs(split.predict(3) - measured) / fanout3_bound(measured, pct, ps)


def ceff_ring(idda, iddq, period, vdd):
    """Switched capacitance per stage from the ring's dynamic current."""
    if not period > 0 or not vdd > 0:
        raise FitError("period and supply must be positive")
    if not idda > iddq:
        raise FitError(f"ring current {idda:.4g} A does not exceed the quiescent {iddq:.4g} A")
    return (idda - iddq) * period / vdd


def reference_rows(raw):
    """Reference data per arc and edge from one cell's raw measurements."""
    rows = []
    for arc in raw["arcs"]:
        key = arc["key"]
        array = raw["array"][key]
        rings = raw["rings"][key]
        stage = raw["stage"][key]
        v_high, v_low = array["v_high"], array["v_low"]
        for edge in ("rise", "fall"):
            sweep = raw["elr"][key][edge]
            row = {
                "library": raw["library"],
                "cell": raw["cell"],
                "corner": raw["corner"],
                "pin": arc["pin"],
                "when": arc["when"],
                "sense": arc["sense"],
                "edge": edge,
                "v_high_v": v_high,
                "v_low_v": v_low,
                "iddq_na": array["iddq"] * 1e9,
            }
            for window, value in measure.elr_windows(sweep["v"], sweep["i"], v_low, v_high, edge).items():
                row[f"elr_{window.replace('-', '_')}_kohm"] = value / 1e3
            if "step" in raw:
                measured = raw["step"]["measured"][key][edge]
                expected = raw["step"]["expected"][key][edge]
                row["step_ps"] = measured * 1e12
                row["step_from_elr_ps"] = expected * 1e12
                row["step_error_pct"] = 100 * (measured - expected) / expected
            delays = {}
            for fanout_text, ring in sorted(rings.items(), key=lambda item: int(item[0])):
                fanout = int(fanout_text)
                delays[fanout] = ring[f"delay_{edge}"]
                row[f"tpd_fo{fanout}_ps"] = ring[f"delay_{edge}"] * 1e12
                row[f"slew_fo{fanout}_ps"] = ring[f"slew_{edge}"] * 1e12
                row[f"period_fo{fanout}_ps"] = ring["period"] * 1e12
                row[f"idda_fo{fanout}_ua"] = ring["idda"] * 1e6
                row[f"ceff_fo{fanout}_ff"] = ceff_ring(ring["idda"], array["iddq"], ring["period"], raw["vdd"]) * 1e15
            split = delay_split(delays)
            measured = stage[f"delay_{edge}"]
            row["t0_ps"] = split.t0 * 1e12
            row["t1_ps"] = split.t1 * 1e12
            row["fo3_predicted_ps"] = split.predict(3) * 1e12
            row["fo3_stage_ps"] = measured * 1e12
            row["fo3_error_pct"] = 100 * (split.predict(3) - measured) / measured
            row["fo3_ratio"] = fanout3_ratio(split, measured)
            rows.append(row)
    return rows
