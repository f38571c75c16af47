from dataclasses import dataclass

import numpy as np
from .errors import AccordError

ELR_WINDOWS = {"10-90": 5 / 8, "50-100": 5 / 4}
# the tolerance of an ELR, which a fixture netlist and the step discharge are held to
ELR_TOLERANCE = 0.02
PERIOD_AGREEMENT = 1e-3
AGREEING_PERIODS = 3
CYCLE_LIMIT = 40
CROSSING_BISECTIONS = 48


class MeasurementError(AccordError):
    pass


def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{name} needs at least two samples")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _time(values):
    time = _array(values, "time")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase from sample to sample")
    return time


def elr_window(window, direction, v_low, v_high):
    """Output-voltage bounds of an ELR window for a pull-down or a pull-up."""
    if window not in ELR_WINDOWS:
        raise MeasurementError(f"unknown ELR window {window}")
    if direction not in ("down", "up"):
        raise MeasurementError(f"unknown ELR direction {direction}")
    if not v_high > v_low:
        raise MeasurementError(f"logic levels V_H {v_high} and V_L {v_low} give no swing")
    swing = v_high - v_low
    middle = (v_low + v_high) / 2
    if window == "10-90":
        return v_low + 0.1 * swing, v_low + 0.9 * swing
    if direction == "down":
        return middle, v_high
    return v_low, middle


def resistance_integral(voltage, current, lower, upper):
    """Trapezoidal integral of dv / abs(i) from lower to upper on a swept output."""
    voltage = _array(voltage, "output voltage")
    current = _array(current, "output current")
    if voltage.size != current.size:
        raise MeasurementError("output voltage and current differ in length")
    if np.any(np.diff(voltage) <= 0):
        raise MeasurementError("output voltage must rise monotonically through the sweep")
    # a window may end within half a sweep step past the sweep, because the logic levels come from an
    # operating point a few nanovolts beyond the rail; the current there is the end point's
    first_slack = (voltage[1] - voltage[0]) / 2
    last_slack = (voltage[-1] - voltage[-2]) / 2
    if lower < voltage[0] - first_slack or upper > voltage[-1] + last_slack:
        raise MeasurementError(
            f"window {lower:.4g} V to {upper:.4g} V lies outside the sweep {voltage[0]:.4g} V to {voltage[-1]:.4g} V"
        )
    inside = (voltage > lower) & (voltage < upper)
    points = np.concatenate(([lower], voltage[inside], [upper]))
    magnitudes = np.abs(np.interp(points, voltage, current))
    crossing = np.sign(np.interp(points, voltage, current))
    if np.any(magnitudes == 0) or np.any(crossing != crossing[0]):
        raise MeasurementError(f"the current reaches zero inside the window {lower:.4g} V to {upper:.4g} V")
    return float(np.trapezoid(1 / magnitudes, points))


def elr(voltage, current, v_low, v_high, window, direction):
    lower, upper = elr_window(window, direction, v_low, v_high)
    return ELR_WINDOWS[window] * resistance_integral(voltage, current, lower, upper)


def pull(edge):
    """The network that drives an output edge: the pull-down falls, the pull-up rises."""
    return {"fall": "down", "rise": "up"}[_edge(edge)]


def saturation_current(voltage, current, edge, vdd, tolerance=1e-6):
    """Magnitude of an output edge's sweep current at abs(Vds) = VDD: the pull-down at VDD, the pull-up at 0 V.

    The sweep is taken with the input at the rail that turns the network fully on, so abs(Vgs) = VDD.
    """
    voltage = _array(voltage, "output voltage")
    current = _array(current, "output current")
    if voltage.size != current.size:
        raise MeasurementError("output voltage and current differ in length")
    level = vdd if pull(edge) == "down" else 0.0
    found = np.nonzero(np.abs(voltage - level) <= tolerance)[0]
    if found.size != 1:
        raise MeasurementError(f"the {edge} sweep holds {found.size} points at {level:g} V, not one")
    magnitude = abs(float(current[found[0]]))
    if magnitude == 0:
        raise MeasurementError(f"the {edge} sweep carries no current at {level:g} V")
    return magnitude


def elr_windows(voltage, current, v_low, v_high, edge):
    """ELR of one output edge in every window."""
    return {window: elr(voltage, current, v_low, v_high, window, pull(edge)) for window in ELR_WINDOWS}


def _cubic_crossings(time, signal, level, found):
    """Crossing times on the cubic through the four samples around each crossing, by bisection.

    The cubic passes through both samples of the interval, which lie on either side of the level.
    """
    first = np.clip(found - 1, 0, time.size - 4)
    points = first[:, None] + np.arange(4)
    knots, values = time[points], signal[points] - level

    def cubic(at):
        total = np.zeros_like(at)
        for j in range(4):
            term = values[:, j].copy()
            for k in range(4):
                if k != j:
                    term *= (at - knots[:, k]) / (knots[:, j] - knots[:, k])
            total += term
        return total

    lower, upper = time[found].copy(), time[found + 1].copy()
    rising = signal[found + 1] > signal[found]
    for _ in range(CROSSING_BISECTIONS):
        middle = (lower + upper) / 2
        below = cubic(middle) < 0
        move_up = below == rising
        lower = np.where(move_up, middle, lower)
        upper = np.where(move_up, upper, middle)
    return (lower + upper) / 2


def crossings(time, signal, level, edge, order=1):
    """Interpolated times at which a signal crosses a level on its rising or falling edge.

    Order 1 interpolates linearly between the two samples, which is exact on piecewise-linear sources.
    Order 3 follows the cubic through the four samples around the crossing, for smooth waveforms
    sampled coarsely.
    """
    time = _time(time)
    signal = _array(signal, "signal")
    if time.size != signal.size:
        raise MeasurementError("time and signal differ in length")
    if order not in (1, 3):
        raise MeasurementError(f"crossings interpolate with order 1 or 3, not {order}")
    if edge == "rise":
        found = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    elif edge == "fall":
        found = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    else:
        raise MeasurementError(f"unknown edge {edge}")
    if order == 3 and time.size >= 4 and found.size:
        return _cubic_crossings(time, signal, level, found)
    before, after = signal[found], signal[found + 1]
    return time[found] + (level - before) * (time[found + 1] - time[found]) / (after - before)


def period_acceptance(edges, agreement=PERIOD_AGREEMENT, run=AGREEING_PERIODS, limit=CYCLE_LIMIT):
    """Index of the first edge from which `run` consecutive periods agree, counted in cycles."""
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)
    for first in range(0, min(len(periods) - run + 1, limit - run + 1)):
        window = periods[first:first + run]
        if np.any(window <= 0):
            raise MeasurementError("ring edges are out of order")
        if window.max() - window.min() <= agreement * window.mean():
            return first
    counted = min(len(periods), limit)
    if len(periods) >= limit:
        raise MeasurementError(f"no {run} consecutive periods agreed within {agreement:.2%} in {limit} cycles")
    raise MeasurementError(
        f"no {run} consecutive periods agreed within {agreement:.2%} in the {counted} cycles simulated"
    )


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        return cls(
            input_rise=header.input_threshold_pct_rise / 100,
            input_fall=header.input_threshold_pct_fall / 100,
            output_rise=header.output_threshold_pct_rise / 100,
            output_fall=header.output_threshold_pct_fall / 100,
            slew_lower_rise=header.slew_lower_threshold_pct_rise / 100,
            slew_upper_rise=header.slew_upper_threshold_pct_rise / 100,
            slew_lower_fall=header.slew_lower_threshold_pct_fall / 100,
            slew_upper_fall=header.slew_upper_threshold_pct_fall / 100,
            derate=header.slew_derate_from_library,
        )


def _edge(edge):
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge}")
    return edge


def opposite(edge):
    return {"rise": "fall", "fall": "rise"}[_edge(edge)]


def input_edge(output_edge, sense):
    if sense == "negative_unate":
        return opposite(output_edge)
    if sense == "positive_unate":
        return output_edge
    raise MeasurementError(f"unknown timing sense {sense}")


def edge_delays(time, vin, vout, vdd, thresholds, output_edge, sense, start=None, stop=None, order=1):
    """Delays from each input threshold crossing to the output crossing that follows it."""
    in_edge = input_edge(output_edge, sense)
    in_level = vdd * (thresholds.input_rise if in_edge == "rise" else thresholds.input_fall)
    out_level = vdd * (thresholds.output_rise if output_edge == "rise" else thresholds.output_fall)
    causes = crossings(time, vin, in_level, in_edge, order)
    effects = crossings(time, vout, out_level, output_edge, order)
    delays = []
    for cause in causes:
        if start is not None and cause < start:
            continue
        following = effects[effects > cause]
        if following.size == 0:
            continue
        effect = following[0]
        if stop is not None and effect > stop:
            continue
        later_causes = causes[(causes > cause) & (causes < effect)]
        if later_causes.size:
            raise MeasurementError(f"input edges at {cause:.4g} s and {later_causes[0]:.4g} s share one output edge")
        delays.append(effect - cause)
    if not delays:
        raise MeasurementError(f"no {output_edge} output edge follows an input edge")
    return np.array(delays)


def edge_slews(time, signal, vdd, thresholds, edge, start=None, stop=None, order=1):
    """Written slews: time between the slew thresholds divided by the derate."""
    lower = thresholds.slew_lower_rise if edge == "rise" else thresholds.slew_lower_fall
    upper = thresholds.slew_upper_rise if edge == "rise" else thresholds.slew_upper_fall
    first_level, second_level = (lower, upper) if edge == "rise" else (upper, lower)
    firsts = crossings(time, signal, vdd * first_level, edge, order)
    seconds = crossings(time, signal, vdd * second_level, edge, order)
    slews = []
    for first in firsts:
        if start is not None and first < start:
            continue
        following = seconds[seconds > first]
        if following.size == 0 or (stop is not None and following[0] > stop):
            continue
        slews.append((following[0] - first) / thresholds.derate)
    if not slews:
        raise MeasurementError(f"no whole {edge} edge to measure a slew on")
    return np.array(slews)


def integral_over(time, signal, start, stop):
    """Time integral of a signal between two instants, by trapezoids."""
    time = _time(time)
    signal = _array(signal, "signal")
    if time.size != signal.size:
        raise MeasurementError("time and signal differ in length")
    if not stop > start:
        raise MeasurementError("an interval of integration must have positive length")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the interval of integration lies outside the simulated time")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points))


def mean_over(time, signal, start, stop):
    """Time average of a signal between two instants, by trapezoids."""
    return integral_over(time, signal, start, stop) / (stop - start)


def ramp_duration(slew, thresholds, edge):
    """Full rail-to-rail ramp time for a table slew."""
    _edge(edge)
    lower = thresholds.slew_lower_rise if edge == "rise" else thresholds.slew_lower_fall
    upper = thresholds.slew_upper_rise if edge == "rise" else thresholds.slew_upper_fall
    return slew * thresholds.derate / (upper - lower)
