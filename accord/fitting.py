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


# the open array's current against frequency (thesis, Equation 4.7)
ARRAY_RESIDUAL = 0.01
ARRAY_POINTS = 3
ARRAY_SPREAD = 4.0
RING_STAGES = 5


@dataclass(frozen=True)
class ArrayLine:
    c_l: float
    i_l: float
    i_l_error: float
    residual: float


def array_line(frequencies, currents, swing, stages, limit=ARRAY_RESIDUAL):
    """C_L and I_L per stage from the summed current of N stages against frequency.

    The residual is the worst distance of a point from the line over its own current, and a line that
    misses any point by more than the limit fails. i_l_error is the standard error of I_L.
    """
    f = np.asarray(frequencies, dtype=float)
    current = np.asarray(currents, dtype=float)
    if f.ndim != 1 or f.size != current.size or f.size < ARRAY_POINTS:
        raise FitError(f"the array line needs {ARRAY_POINTS} or more frequencies with one current each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(current))) or np.any(f <= 0) or np.any(current <= 0):
        raise FitError(f"array frequencies and currents must be positive and finite, got {list(f)} and {list(current)}")
    if f.max() < ARRAY_SPREAD * f.min() * (1 - 1e-9):
        raise FitError(f"array frequencies span {f.max() / f.min():.3g}, less than {ARRAY_SPREAD:g}")
    if not swing > 0 or not (isinstance(stages, int) and stages >= 1):
        raise FitError(f"a swing of {swing} V over {stages} stages gives no capacitance")
    slope, intercept = np.polyfit(f, current, 1)
    fitted = slope * f + intercept
    residual = float(np.max(np.abs(current - fitted) / current))
    if residual > limit:
        raise FitError(f"the array current misses its line against frequency by {100 * residual:.3g} %, "
                       f"more than {100 * limit:g} %")
    if not slope > 0:
        raise FitError(f"the array current does not rise with frequency (slope {slope:.4g} A/Hz)")
    # standard error of the intercept with n - 2 degrees of freedom
    spread = np.sum((f - f.mean()) ** 2)
    variance = float(np.sum((current - fitted) ** 2)) / (f.size - 2)
    intercept_error = float(np.sqrt(variance * (1 / f.size + f.mean() ** 2 / spread)))
    return ArrayLine(c_l=float(slope / (swing * stages)), i_l=float(intercept / stages),
                     i_l_error=intercept_error / stages, residual=residual)


def ring_delay_model(c_l, r_up, r_down):
    """Mean stage delay of a ring from C_L and the two ELRs (thesis, Equation 3.12)."""
    return c_l * (r_up + r_down) / 2


def ring_current_model(swing, r_up, r_down, i_l, stages=RING_STAGES):
    """Supply current of a whole ring with its leak term (thesis, Equation 4.8)."""
    if not r_up + r_down > 0:
        raise FitError(f"ELRs of {r_up} and {r_down} Ohm give no ring current")
    return swing / (r_up + r_down) + i_l * stages


def ac_coefficient(delay, c_l, integral):
    """k_AC: the coefficient that turns C_L times the bare ELR integral into the ring delay."""
    if not c_l > 0 or not integral > 0:
        raise FitError(f"C_L {c_l} F and ELR integral {integral} Ohm must be positive")
    return delay / (c_l * integral)


def parasitic_capacitance(delays, idsn, idsp, vdd):
    """CL = T (Idsn + Idsp) / (2 VDD), with T the mean of the edges' delay components."""
    delays = list(delays)
    if len(delays) != 2 or not all(np.isfinite(delays)):
        raise FitError(f"CL needs the component of both edges, got {delays}")
    if not idsn > 0 or not idsp > 0 or not vdd > 0:
        raise FitError(f"saturation currents {idsn} and {idsp} A at {vdd} V must be positive")
    return sum(delays) / 2 * (idsn + idsp) / (2 * vdd)


def logical_effort(t0, t1, tau):
    """g = T1 / tau and p = T0 / tau, tau being T1 of the library's inv_1 for the same edge."""
    if not np.isfinite(tau) or not tau > 0:
        raise FitError(f"tau of {tau} s is not a positive delay")
    if not np.isfinite(t0) or not np.isfinite(t1):
        raise FitError(f"T0 {t0} s and T1 {t1} s must be finite")
    return t1 / tau, t0 / tau
