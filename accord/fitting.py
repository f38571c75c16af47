from dataclasses import dataclass

import numpy as np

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
