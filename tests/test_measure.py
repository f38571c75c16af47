import numpy as np
import pytest

from accord import measure
from accord.measure import MeasurementError, Thresholds

VDD = 1.8
PS = 1e-12
SWEEP = np.arange(0, VDD + 0.0005, 0.001)


def thresholds(derate=1.0, input_rise=0.5, input_fall=0.5, rise_slew=(0.2, 0.8), fall_slew=(0.2, 0.8)):
    return Thresholds(
        input_rise=input_rise, input_fall=input_fall, output_rise=0.5, output_fall=0.5,
        slew_lower_rise=rise_slew[0], slew_upper_rise=rise_slew[1],
        slew_lower_fall=fall_slew[0], slew_upper_fall=fall_slew[1],
        derate=derate,
    )


def resistor(resistance, direction):
    if direction == "down":
        return SWEEP / resistance
    return (VDD - SWEEP) / resistance


# elr windows

@pytest.mark.parametrize("window, direction, expected", [
    ("50-100", "down", ((0.05 + 1.75) / 2, 1.75)),
    ("50-100", "up", (0.05, (0.05 + 1.75) / 2)),
    ("10-90", "down", (0.05 + 0.1 * 1.7, 0.05 + 0.9 * 1.7)),
    ("10-90", "up", (0.05 + 0.1 * 1.7, 0.05 + 0.9 * 1.7)),
])
def test_elr_window_bounds(window, direction, expected):
    assert measure.elr_window(window, direction, 0.05, 1.75) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("v_low, v_high", [(1.0, 1.0), (1.2, 0.6)])
def test_elr_window_without_swing(v_low, v_high):
    with pytest.raises(MeasurementError):
        measure.elr_window("50-100", "down", v_low, v_high)


@pytest.mark.parametrize("window, direction", [("20-80", "down"), ("50-100", "sideways"), ("10-90", "")])
def test_elr_window_unknown(window, direction):
    with pytest.raises(MeasurementError):
        measure.elr_window(window, direction, 0.0, VDD)


# elr of an ideal resistor

@pytest.mark.parametrize("direction", ["down", "up"])
@pytest.mark.parametrize("resistance", [3e3, 6e3])
@pytest.mark.parametrize("window, expected_over_r", [("50-100", 5 / 4 * np.log(2)), ("10-90", 5 / 8 * np.log(9))])
def test_elr_resistor(direction, resistance, window, expected_over_r):
    current = resistor(resistance, direction)
    assert measure.elr(SWEEP, current, 0.0, VDD, window, direction) == pytest.approx(expected_over_r * resistance,
                                                                                    rel=1e-4)


@pytest.mark.parametrize("direction", ["down", "up"])
def test_elr_ignores_current_sign(direction):
    current = resistor(3e3, direction)
    positive = measure.elr(SWEEP, current, 0.0, VDD, "50-100", direction)
    assert measure.elr(SWEEP, -current, 0.0, VDD, "50-100", direction) == pytest.approx(positive, rel=1e-12)


def test_elr_resistor_inside_rails():
    v_low, v_high, resistance = 0.05, 1.75, 3e3
    middle = (v_low + v_high) / 2
    down = 5 / 4 * resistance * np.log(v_high / middle)
    up = 5 / 4 * resistance * np.log((VDD - v_low) / (VDD - middle))
    assert measure.elr(SWEEP, resistor(resistance, "down"), v_low, v_high, "50-100", "down") == pytest.approx(down, rel=1e-4)
    assert measure.elr(SWEEP, resistor(resistance, "up"), v_low, v_high, "50-100", "up") == pytest.approx(up, rel=1e-4)


@pytest.mark.parametrize("direction", ["down", "up"])
def test_elr_constant_current(direction):
    v_low, v_high, current = 0.05, 1.75, 1e-4
    swing = v_high - v_low
    flat = np.full_like(SWEEP, current)
    assert measure.elr(SWEEP, flat, v_low, v_high, "10-90", direction) == pytest.approx(
        5 / 8 * 0.8 * swing / current, rel=1e-9)
    assert measure.elr(SWEEP, flat, v_low, v_high, "50-100", direction) == pytest.approx(
        5 / 4 * 0.5 * swing / current, rel=1e-9)


def test_elr_direction_not_swapped():
    # i = v^2 / (R * 1 V) gives R * (1/a - 1/b) over a..b, which differs between the two halves
    v_low, v_high, resistance = 0.1, 1.7, 1e3
    middle = (v_low + v_high) / 2
    current = SWEEP ** 2 / resistance
    down = measure.elr(SWEEP, current, v_low, v_high, "50-100", "down")
    up = measure.elr(SWEEP, current, v_low, v_high, "50-100", "up")
    assert down == pytest.approx(5 / 4 * resistance * (1 / middle - 1 / v_high), rel=1e-4)
    assert up == pytest.approx(5 / 4 * resistance * (1 / v_low - 1 / middle), rel=1e-4)
    assert up > 5 * down


# zero current

def test_resistance_integral_constant_current():
    flat = np.full_like(SWEEP, 2e-4)
    assert measure.resistance_integral(SWEEP, flat, 0.3, 1.25) == pytest.approx((1.25 - 0.3) / 2e-4, rel=1e-9)


def test_elr_zero_sample_inside_window():
    current = resistor(3e3, "down")
    current[1200] = 0.0
    with pytest.raises(MeasurementError):
        measure.elr(SWEEP, current, 0.0, VDD, "50-100", "down")


def test_elr_sign_change_inside_window():
    current = (SWEEP - 1.2005) / 3e3
    with pytest.raises(MeasurementError):
        measure.elr(SWEEP, current, 0.0, VDD, "50-100", "down")


def test_elr_zero_just_below_window():
    current = np.where(SWEEP >= SWEEP[900], 1e-4, 0.0)
    assert current[899] == 0
    assert measure.elr(SWEEP, current, 0.0, VDD, "50-100", "down") == pytest.approx(5 / 4 * 0.9 / 1e-4, rel=1e-9)


def test_elr_zero_just_above_window():
    current = np.where(SWEEP <= SWEEP[900], 1e-4, 0.0)
    assert current[901] == 0
    assert measure.elr(SWEEP, current, 0.0, VDD, "50-100", "up") == pytest.approx(5 / 4 * 0.9 / 1e-4, rel=1e-9)


# elr inputs

@pytest.mark.parametrize("v_low, v_high, direction", [(0.0, 2.0, "down"), (-0.1, 1.8, "up")])
def test_elr_window_outside_sweep(v_low, v_high, direction):
    with pytest.raises(MeasurementError):
        measure.elr(SWEEP, resistor(3e3, direction), v_low, v_high, "50-100", direction)


# window ends at the sweep's ends, as dc 0 1.44 0.001 gives at ss_n40C_1v44

SLOW_VDD = 1.44
SLOW_SWEEP = np.arange(1441) * 0.001
SLOW_SWEEP[-1] = 1.4399999999999522


@pytest.mark.parametrize("beyond", [0.0, 4.8e-10, 0.49e-3])
def test_elr_window_end_within_half_a_step_of_the_last_point(beyond):
    # the pull-down's 50-100 % window ends at V_H, which the held array puts a little past the sweep
    v_high = SLOW_SWEEP[-1] + beyond
    current = SLOW_SWEEP / 3e3
    expected = 5 / 4 * 3e3 * np.log(v_high / (v_high / 2))
    assert measure.elr(SLOW_SWEEP, current, 0.0, v_high, "50-100", "down") == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("beyond", [0.51e-3, 1e-3])
def test_elr_window_end_past_half_a_step_fails(beyond):
    with pytest.raises(MeasurementError):
        measure.elr(SLOW_SWEEP, SLOW_SWEEP / 3e3, 0.0, SLOW_SWEEP[-1] + beyond, "50-100", "down")


@pytest.mark.parametrize("below, accepted", [(0.49e-3, True), (0.51e-3, False), (1e-3, False)])
def test_elr_window_start_before_the_first_point(below, accepted):
    current = (SLOW_VDD - SLOW_SWEEP) / 3e3
    if accepted:
        assert measure.elr(SLOW_SWEEP, current, -below, SLOW_VDD, "50-100", "up") > 0
    else:
        with pytest.raises(MeasurementError):
            measure.elr(SLOW_SWEEP, current, -below, SLOW_VDD, "50-100", "up")


def test_elr_unequal_lengths():
    with pytest.raises(MeasurementError):
        measure.elr(SWEEP, resistor(3e3, "down")[:-1], 0.0, VDD, "50-100", "down")


@pytest.mark.parametrize("target", ["voltage", "current"])
def test_elr_not_a_number(target):
    voltage, current = SWEEP.copy(), resistor(3e3, "down")
    {"voltage": voltage, "current": current}[target][1500] = np.nan
    with pytest.raises(MeasurementError):
        measure.elr(voltage, current, 0.0, VDD, "50-100", "down")


def test_elr_non_monotonic_sweep():
    voltage = SWEEP.copy()
    voltage[[1000, 1001]] = voltage[[1001, 1000]]
    with pytest.raises(MeasurementError):
        measure.elr(voltage, resistor(3e3, "down"), 0.0, VDD, "50-100", "down")


def test_elr_descending_sweep():
    with pytest.raises(MeasurementError):
        measure.elr(SWEEP[::-1], resistor(3e3, "down")[::-1], 0.0, VDD, "50-100", "down")


@pytest.mark.parametrize("window, direction", [("20-80", "down"), ("50-100", "sideways")])
def test_elr_unknown_window_or_direction(window, direction):
    with pytest.raises(MeasurementError):
        measure.elr(SWEEP, resistor(3e3, "down"), 0.0, VDD, window, direction)


# crossings

def test_crossings_triangle():
    time = np.linspace(0, 4, 41)
    signal = 1 - np.abs(time % 2 - 1)
    assert measure.crossings(time, signal, 0.25, "rise") == pytest.approx([0.25, 2.25], abs=1e-12)
    assert measure.crossings(time, signal, 0.25, "fall") == pytest.approx([1.75, 3.75], abs=1e-12)


def test_crossings_sine():
    period = 1e-9
    time = np.linspace(0, 3 * period, 3001)
    signal = np.sin(2 * np.pi * time / period)
    cycles = np.arange(3)
    rising = (cycles + np.arcsin(0.5) / (2 * np.pi)) * period
    falling = (cycles + 0.5 - np.arcsin(0.5) / (2 * np.pi)) * period
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx(rising, abs=1e-6 * period)
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx(falling, abs=1e-6 * period)


def coarse_sine(samples_per_period, jitter=0.0):
    period = 1e-9
    generator = np.random.default_rng(20261220)
    time = np.linspace(0, 3 * period, 3 * samples_per_period + 1)
    time[1:-1] += jitter * (time[1] - time[0]) * generator.uniform(-1, 1, time.size - 2)
    return period, time, np.sin(2 * np.pi * time / period)


@pytest.mark.parametrize("jitter", [0.0, 0.3])
@pytest.mark.parametrize("edge, phase", [("rise", np.arcsin(0.5) / (2 * np.pi)),
                                         ("fall", 0.5 - np.arcsin(0.5) / (2 * np.pi))])
def test_cubic_crossings_on_a_coarse_sine(jitter, edge, phase):
    # 40 samples a period, uneven where jittered: linear misses by 1.5e-4 to 5e-4 period, the cubic by 2e-6 at most
    period, time, signal = coarse_sine(40, jitter)
    exact = (np.arange(3) + phase) * period
    linear = measure.crossings(time, signal, 0.5, edge)
    cubic = measure.crossings(time, signal, 0.5, edge, order=3)
    assert np.max(np.abs(linear - exact)) > 1e-4 * period
    assert cubic == pytest.approx(exact, abs=5e-6 * period)


def test_cubic_crossings_at_the_ends_of_the_record():
    # a crossing in the first or last interval takes its four samples from inside the record
    time = np.linspace(0.0, 3.0, 4)
    assert measure.crossings(time, time ** 3, 0.5, "rise", order=3) == pytest.approx([0.5 ** (1 / 3)], abs=1e-12)
    assert measure.crossings(time, time ** 3, 26.0, "rise", order=3) == pytest.approx([26.0 ** (1 / 3)], abs=1e-12)


def test_cubic_crossings_keep_linear_sources_exact():
    time = np.linspace(0, 4, 41)
    signal = np.clip(time - 1, 0, 1)
    assert measure.crossings(time, signal, 0.35, "rise", order=3) == pytest.approx([1.35], abs=1e-12)


@pytest.mark.parametrize("order", [0, 2, "3"])
def test_crossings_unknown_order(order):
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError, match="order"):
        measure.crossings(time, time, 0.5, "rise", order)


@pytest.mark.parametrize("edge", ["rising", "Rise", ""])
def test_crossings_unknown_edge(edge):
    time = np.linspace(0, 4, 41)
    with pytest.raises(MeasurementError):
        measure.crossings(time, np.sin(time), 0.0, edge)


def test_crossings_bad_input():
    time = np.linspace(0, 4, 41)
    signal = np.sin(time)
    with pytest.raises(MeasurementError):
        measure.crossings(time, signal[:-1], 0.0, "rise")
    signal[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.crossings(time, signal, 0.0, "rise")


# period acceptance

PERIOD = 264 * PS


def edges_from(periods):
    return np.concatenate(([0.0], np.cumsum(periods)))


def unsettled(count):
    return [PERIOD * (1.01 if index % 2 == 0 else 1.02) for index in range(count)]


def test_period_acceptance_at_once():
    assert measure.period_acceptance(edges_from([PERIOD] * 6)) == 0


def test_period_acceptance_inside_tolerance():
    # spread over mean is 0.00099 / 1.00033, just under 0.1 %
    periods = [PERIOD, PERIOD * (1 + 0.00099), PERIOD, PERIOD, PERIOD]
    assert measure.period_acceptance(edges_from(periods)) == 0


def test_period_acceptance_past_tolerance():
    # spread over mean is 0.00101 / 1.00034, just over 0.1 %
    periods = [PERIOD, PERIOD * (1 + 0.00101), PERIOD, PERIOD, PERIOD]
    assert measure.period_acceptance(edges_from(periods)) == 2


def test_period_acceptance_last_counted_cycle():
    periods = unsettled(37) + [PERIOD] * 3
    assert measure.period_acceptance(edges_from(periods)) == 37
    assert measure.period_acceptance(edges_from(periods + [PERIOD] * 5)) == 37


def test_period_acceptance_past_cycle_limit():
    periods = unsettled(38) + [PERIOD] * 6
    with pytest.raises(MeasurementError):
        measure.period_acceptance(edges_from(periods))


@pytest.mark.parametrize("edges", [[], [0.0], [0.0, PERIOD], [0.0, PERIOD, 2 * PERIOD]])
def test_period_acceptance_too_few_edges(edges):
    with pytest.raises(MeasurementError):
        measure.period_acceptance(edges)


def test_period_acceptance_edges_out_of_order():
    edges = edges_from([PERIOD] * 5)
    edges[[1, 2]] = edges[[2, 1]]
    with pytest.raises(MeasurementError):
        measure.period_acceptance(edges)


def test_period_acceptance_not_a_number():
    edges = edges_from([PERIOD] * 5)
    edges[2] = np.nan
    with pytest.raises(MeasurementError):
        measure.period_acceptance(edges)


# edge delays

TIME = np.arange(0, 2000.25, 0.5) * PS
RAMP = 40 * PS


def waveform(rise_starts, fall_starts, initial):
    points = [(0.0, initial)]
    level = initial
    for start, target in sorted([(time, VDD) for time in rise_starts] + [(time, 0.0) for time in fall_starts]):
        points += [(start, level), (start + RAMP, target)]
        level = target
    points.append((TIME[-1], level))
    times, values = zip(*points)
    return np.interp(TIME, times, values)


INPUT_RISES = [200 * PS, 1000 * PS]
INPUT_FALLS = [600 * PS, 1400 * PS]


def input_pulses():
    return waveform(INPUT_RISES, INPUT_FALLS, 0.0)


def inverted(rise_delay, fall_delay):
    return waveform([start + rise_delay for start in INPUT_FALLS],
                    [start + fall_delay for start in INPUT_RISES], VDD)


def follower(rise_delay, fall_delay):
    return waveform([start + rise_delay for start in INPUT_RISES],
                    [start + fall_delay for start in INPUT_FALLS], 0.0)


@pytest.mark.parametrize("derate", [1.0, 0.75])
@pytest.mark.parametrize("rise_delay, fall_delay", [(20 * PS, 35 * PS), (35 * PS, 20 * PS)])
def test_edge_delays_negative_unate(rise_delay, fall_delay, derate):
    output = inverted(rise_delay, fall_delay)
    limits = thresholds(derate)
    rise = measure.edge_delays(TIME, input_pulses(), output, VDD, limits, "rise", "negative_unate")
    fall = measure.edge_delays(TIME, input_pulses(), output, VDD, limits, "fall", "negative_unate")
    assert rise == pytest.approx([rise_delay] * 2, abs=1e-3 * PS)
    assert fall == pytest.approx([fall_delay] * 2, abs=1e-3 * PS)


@pytest.mark.parametrize("rise_delay, fall_delay", [(20 * PS, 35 * PS), (35 * PS, 20 * PS)])
def test_edge_delays_positive_unate(rise_delay, fall_delay):
    output = follower(rise_delay, fall_delay)
    rise = measure.edge_delays(TIME, input_pulses(), output, VDD, thresholds(), "rise", "positive_unate")
    fall = measure.edge_delays(TIME, input_pulses(), output, VDD, thresholds(), "fall", "positive_unate")
    assert rise == pytest.approx([rise_delay] * 2, abs=1e-3 * PS)
    assert fall == pytest.approx([fall_delay] * 2, abs=1e-3 * PS)


def test_edge_delays_input_thresholds_by_edge():
    # a rising input crosses 30 % at 0.3 * RAMP, a falling input crosses 70 % at 0.3 * RAMP
    # and both outputs cross 50 % at 0.5 * RAMP, so each delay gains 0.2 * RAMP
    limits = thresholds(input_rise=0.3, input_fall=0.7)
    output = inverted(20 * PS, 35 * PS)
    rise = measure.edge_delays(TIME, input_pulses(), output, VDD, limits, "rise", "negative_unate")
    fall = measure.edge_delays(TIME, input_pulses(), output, VDD, limits, "fall", "negative_unate")
    assert rise == pytest.approx([20 * PS + 0.2 * RAMP] * 2, abs=1e-3 * PS)
    assert fall == pytest.approx([35 * PS + 0.2 * RAMP] * 2, abs=1e-3 * PS)


def test_edge_delays_start_and_stop():
    output = inverted(20 * PS, 35 * PS)
    after_first = measure.edge_delays(TIME, input_pulses(), output, VDD, thresholds(), "fall", "negative_unate",
                                      start=500 * PS)
    before_second = measure.edge_delays(TIME, input_pulses(), output, VDD, thresholds(), "fall", "negative_unate",
                                        stop=500 * PS)
    assert after_first == pytest.approx([35 * PS], abs=1e-3 * PS)
    assert before_second == pytest.approx([35 * PS], abs=1e-3 * PS)


def test_edge_delays_two_inputs_one_output():
    glitch = waveform([200 * PS, 400 * PS], [300 * PS], 0.0)
    output = waveform([], [650 * PS], VDD)
    with pytest.raises(MeasurementError):
        measure.edge_delays(TIME, glitch, output, VDD, thresholds(), "fall", "negative_unate")


def test_edge_delays_no_output_edge():
    with pytest.raises(MeasurementError):
        measure.edge_delays(TIME, input_pulses(), np.full_like(TIME, VDD), VDD, thresholds(), "fall",
                            "negative_unate")


def test_edge_delays_unknown_sense():
    with pytest.raises(MeasurementError):
        measure.edge_delays(TIME, input_pulses(), inverted(20 * PS, 35 * PS), VDD, thresholds(), "rise",
                            "non_unate")


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_edge_delays_unknown_edge(sense):
    with pytest.raises(MeasurementError):
        measure.edge_delays(TIME, input_pulses(), inverted(20 * PS, 35 * PS), VDD, thresholds(), "rising", sense)


# edge slews

@pytest.mark.parametrize("derate", [1.0, 0.75])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_slews_linear_ramp(edge, derate):
    expected = (0.8 - 0.2) * RAMP / derate
    slews = measure.edge_slews(TIME, input_pulses(), VDD, thresholds(derate), edge)
    assert slews == pytest.approx([expected] * 2, rel=1e-6)


def test_edge_slews_thresholds_by_edge():
    limits = thresholds(0.75, rise_slew=(0.2, 0.8), fall_slew=(0.1, 0.9))
    rise = measure.edge_slews(TIME, input_pulses(), VDD, limits, "rise")
    fall = measure.edge_slews(TIME, input_pulses(), VDD, limits, "fall")
    assert rise == pytest.approx([0.6 * RAMP / 0.75] * 2, rel=1e-6)
    assert fall == pytest.approx([0.8 * RAMP / 0.75] * 2, rel=1e-6)


def test_edge_slews_start_and_stop():
    slews = measure.edge_slews(TIME, input_pulses(), VDD, thresholds(), "rise", start=500 * PS)
    assert slews == pytest.approx([0.6 * RAMP], rel=1e-6)
    slews = measure.edge_slews(TIME, input_pulses(), VDD, thresholds(), "rise", stop=500 * PS)
    assert slews == pytest.approx([0.6 * RAMP], rel=1e-6)


def test_edge_slews_no_edge():
    with pytest.raises(MeasurementError):
        measure.edge_slews(TIME, np.zeros_like(TIME), VDD, thresholds(), "rise")


def test_edge_slews_unknown_edge():
    with pytest.raises(MeasurementError):
        measure.edge_slews(TIME, input_pulses(), VDD, thresholds(), "rising")


# ramp duration

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("derate", [1.0, 0.75])
def test_ramp_duration(edge, derate):
    assert measure.ramp_duration(32 * PS, thresholds(derate), edge) == pytest.approx(32 * PS * derate / 0.6,
                                                                                     rel=1e-12)


def test_ramp_duration_thresholds_by_edge():
    limits = thresholds(0.75, rise_slew=(0.2, 0.8), fall_slew=(0.1, 0.9))
    assert measure.ramp_duration(32 * PS, limits, "rise") == pytest.approx(32 * PS * 0.75 / 0.6, rel=1e-12)
    assert measure.ramp_duration(32 * PS, limits, "fall") == pytest.approx(32 * PS * 0.75 / 0.8, rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_duration_inverts_edge_slews(edge):
    limits = thresholds(0.75, rise_slew=(0.2, 0.8), fall_slew=(0.1, 0.9))
    slew = measure.edge_slews(TIME, input_pulses(), VDD, limits, edge)[0]
    assert measure.ramp_duration(slew, limits, edge) == pytest.approx(RAMP, rel=1e-6)


def test_ramp_duration_unknown_edge():
    with pytest.raises(MeasurementError):
        measure.ramp_duration(32 * PS, thresholds(), "rising")


# mean over an interval

MEAN_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
MEAN_SIGNAL = np.array([0.0, 0.0, 4.0, 4.0, 0.0])


def test_mean_over_off_grid():
    # 0.5..1 is 0, 1..2 ramps 0 to 4, 2..3 holds 4, 3..3.5 ramps 4 to 2
    expected = (0 * 0.5 + (0 + 4) / 2 * 1 + 4 * 1 + (4 + 2) / 2 * 0.5) / (3.5 - 0.5)
    assert measure.mean_over(MEAN_TIME, MEAN_SIGNAL, 0.5, 3.5) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(2.5)


def test_integral_over_off_grid():
    assert measure.integral_over(MEAN_TIME, MEAN_SIGNAL, 0.5, 3.5) == pytest.approx(7.5, rel=1e-12)


def test_integral_over_signal_of_another_length_fails():
    with pytest.raises(MeasurementError, match="differ in length"):
        measure.integral_over(MEAN_TIME, MEAN_SIGNAL[:-1], 0.5, 3.5)


def test_mean_over_inside_one_step():
    assert measure.mean_over(MEAN_TIME, MEAN_SIGNAL, 1.25, 1.75) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.5, 2.0), (1.0, 4.5)])
def test_mean_over_outside_time(start, stop):
    with pytest.raises(MeasurementError):
        measure.mean_over(MEAN_TIME, MEAN_SIGNAL, start, stop)


@pytest.mark.parametrize("start, stop", [(2.0, 2.0), (3.0, 1.0)])
def test_mean_over_no_length(start, stop):
    with pytest.raises(MeasurementError):
        measure.mean_over(MEAN_TIME, MEAN_SIGNAL, start, stop)


def test_mean_over_not_a_number():
    signal = MEAN_SIGNAL.copy()
    signal[2] = np.nan
    with pytest.raises(MeasurementError):
        measure.mean_over(MEAN_TIME, signal, 0.5, 3.5)


@pytest.mark.parametrize("time", [[0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 3.0]])
def test_time_out_of_order_fails(time):
    with pytest.raises(MeasurementError):
        measure.crossings(time, [0.0, 1.0, 0.0, 1.0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        measure.mean_over(time, [0.0, 1.0, 0.0, 1.0], 0.5, 2.5)


# edge to network

def test_pull_names_the_network_of_each_edge():
    assert (measure.pull("fall"), measure.pull("rise")) == ("down", "up")
    with pytest.raises(MeasurementError):
        measure.pull("rising")


def test_elr_windows_take_the_edge_network():
    # a square-law current tells the two 50-100 windows apart; V_L stays clear of its zero at 0 V
    current = SWEEP ** 2 / 3e3
    falling = measure.elr_windows(SWEEP, current, 0.05, VDD, "fall")
    rising = measure.elr_windows(SWEEP, current, 0.05, VDD, "rise")
    assert falling["50-100"] == pytest.approx(measure.elr(SWEEP, current, 0.05, VDD, "50-100", "down"))
    assert rising["50-100"] == pytest.approx(measure.elr(SWEEP, current, 0.05, VDD, "50-100", "up"))
    assert rising["50-100"] > 2 * falling["50-100"]
    assert falling["10-90"] == rising["10-90"]


# saturation currents at the ends of the ELR sweeps

def sweep_of(vdd=1.8, step=0.001):
    return np.linspace(0.0, vdd, int(round(vdd / step)) + 1)


def test_saturation_current_at_both_rails():
    voltage = sweep_of()
    # pull-down: a 3 kOhm resistor to ground at 1.8 V; pull-up: 6 kOhm to VDD at 0 V, flowing out of the cell
    assert measure.saturation_current(voltage, voltage / 3e3, "fall", 1.8) == pytest.approx(600e-6, rel=1e-12)
    assert measure.saturation_current(voltage, -(1.8 - voltage) / 6e3, "rise", 1.8) == pytest.approx(300e-6,
                                                                                                       rel=1e-12)


def test_saturation_current_edges_not_swapped():
    voltage = sweep_of()
    current = 1e-4 + voltage * 1e-4
    assert measure.saturation_current(voltage, current, "fall", 1.8) == pytest.approx(2.8e-4, rel=1e-12)
    assert measure.saturation_current(voltage, current, "rise", 1.8) == pytest.approx(1e-4, rel=1e-12)


@pytest.mark.parametrize("edge, voltage, says", [
    ("fall", np.linspace(0.0, 1.79, 180), "holds 0 points at 1.8 V"),
    ("rise", np.linspace(0.01, 1.8, 180), "holds 0 points at 0 V"),
    ("fall", np.array([0.0, 0.9, 1.8 - 5e-7, 1.8]), "holds 2 points at 1.8 V"),
])
def test_saturation_current_needs_one_end_point(edge, voltage, says):
    with pytest.raises(MeasurementError, match=says):
        measure.saturation_current(voltage, np.ones_like(voltage), edge, 1.8)


def test_saturation_current_end_point_just_inside_tolerance():
    voltage = np.array([0.0, 0.9, 1.8 - 0.9e-6])
    assert measure.saturation_current(voltage, np.array([1.0, 2.0, 3.0]), "fall", 1.8) == 3.0


def test_saturation_current_zero_or_garbled_fails():
    voltage = sweep_of()
    with pytest.raises(MeasurementError, match="carries no current"):
        measure.saturation_current(voltage, np.zeros_like(voltage), "fall", 1.8)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.saturation_current(voltage, np.full_like(voltage, np.nan), "fall", 1.8)
    with pytest.raises(MeasurementError, match="differ in length"):
        measure.saturation_current(voltage, voltage[:-1], "fall", 1.8)
    with pytest.raises(MeasurementError, match="unknown edge"):
        measure.saturation_current(voltage, voltage, "up", 1.8)
