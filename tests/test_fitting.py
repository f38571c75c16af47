import numpy as np
import pytest

from accord import fitting
from accord.fitting import DelaySplit, FitError

PS = 1e-12
VDD = 1.8


# delay split

def line(t0, t1, fanouts=(1, 2, 4)):
    return {fanout: t0 + fanout * t1 for fanout in fanouts}


def test_delay_split_exact_line():
    split = fitting.delay_split(line(12 * PS, 9 * PS))
    assert split.t0 == pytest.approx(12 * PS, rel=1e-9)
    assert split.t1 == pytest.approx(9 * PS, rel=1e-9)
    assert split.predict(3) == pytest.approx((12 + 3 * 9) * PS, rel=1e-9)


def test_delay_split_noisy_points():
    delays = {1: 21.3 * PS, 2: 29.6 * PS, 4: 48.4 * PS}
    slope, intercept = np.polyfit([1, 2, 4], [delays[1], delays[2], delays[4]], 1)
    split = fitting.delay_split(delays)
    assert split.t0 == pytest.approx(intercept, rel=1e-9)
    assert split.t1 == pytest.approx(slope, rel=1e-9)


def test_delay_split_ignores_other_fanouts():
    delays = line(12 * PS, 9 * PS)
    delays[3] = 60 * PS
    split = fitting.delay_split(delays)
    assert (split.t0, split.t1) == pytest.approx((12 * PS, 9 * PS), rel=1e-9)


@pytest.mark.parametrize("t0, t1", [(12 * PS, 9 * PS), (9 * PS, 12 * PS)])
def test_delay_split_not_swapped(t0, t1):
    split = fitting.delay_split(line(t0, t1))
    assert split.predict(3) == pytest.approx(t0 + 3 * t1, rel=1e-9)
    swapped = t1 + 3 * t0
    assert abs(split.predict(3) - swapped) > 0.05 * swapped


def test_delay_split_missing_fanout():
    delays = line(12 * PS, 9 * PS)
    del delays[2]
    with pytest.raises(FitError):
        fitting.delay_split(delays)


@pytest.mark.parametrize("fanout, delay", [(1, 0.0), (2, -5 * PS), (4, np.nan), (4, np.inf)])
def test_delay_split_bad_delay(fanout, delay):
    delays = line(12 * PS, 9 * PS)
    delays[fanout] = delay
    with pytest.raises(FitError):
        fitting.delay_split(delays)


# fanout-3 bound

@pytest.mark.parametrize("measured, expected", [
    (100 * PS, 0.05 * 100 * PS),
    (20 * PS, 2 * PS),
    (40 * PS, 2 * PS),
    (40 * PS, 0.05 * 40 * PS),
])
def test_fanout3_bound(measured, expected):
    assert fitting.fanout3_bound(measured) == pytest.approx(expected, rel=1e-12)


def ratio(predicted, measured):
    return fitting.fanout3_ratio(DelaySplit(t0=predicted - 3 * 8 * PS, t1=8 * PS), measured)


@pytest.mark.parametrize("measured, predicted, passes", [
    (100 * PS, 104.99 * PS, True),
    (100 * PS, 105.01 * PS, False),
    (100 * PS, 95.01 * PS, True),
    (100 * PS, 94.99 * PS, False),
    (20 * PS, 21.99 * PS, True),
    (20 * PS, 22.01 * PS, False),
    (20 * PS, 18.01 * PS, True),
    (20 * PS, 17.99 * PS, False),
])
def test_fanout3_ratio_around_bound(measured, predicted, passes):
    assert (ratio(predicted, measured) <= 1) is passes


def test_fanout3_ratio_value():
    assert ratio(105.01 * PS, 100 * PS) == pytest.approx(5.01 / 5, rel=1e-9)
    assert ratio(17.99 * PS, 20 * PS) == pytest.approx(2.01 / 2, rel=1e-9)


@pytest.mark.parametrize("measured", [0.0, -20 * PS, np.nan])
def test_fanout3_ratio_bad_measured(measured):
    with pytest.raises(FitError):
        ratio(20 * PS, measured)


# ring capacitance

def test_ceff_ring():
    idda, iddq, period = 20e-6, 10e-9, 264 * PS
    expected = (20e-6 - 10e-9) * 264e-12 / 1.8
    assert expected == pytest.approx(2.9319e-15, rel=1e-4)
    assert fitting.ceff_ring(idda, iddq, period, VDD) == pytest.approx(expected, rel=1e-12)


def test_ceff_ring_from_stage_delay():
    # five stages, each with one rise and one fall per period, give P = 10 * t_pd
    stage_delay = 26.4 * PS
    expected = 10 * (20e-6 - 10e-9) * stage_delay / VDD
    assert fitting.ceff_ring(20e-6, 10e-9, 10 * stage_delay, VDD) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("idda, iddq, period, vdd", [
    (10e-9, 10e-9, 264 * PS, VDD),
    (5e-9, 10e-9, 264 * PS, VDD),
    (20e-6, 10e-9, 0.0, VDD),
    (20e-6, 10e-9, -264 * PS, VDD),
    (20e-6, 10e-9, 264 * PS, 0.0),
])
def test_ceff_ring_bad_input(idda, iddq, period, vdd):
    with pytest.raises(FitError):
        fitting.ceff_ring(idda, iddq, period, vdd)



# array line

GHZ = 1e9
FF = 1e-15
STAGES = 3


def array_currents(frequencies, c_l, i_l, swing=VDD, stages=STAGES):
    return [c_l * swing * stages * f + i_l * stages for f in frequencies]


@pytest.mark.parametrize("frequencies", [(2 * GHZ, 1 * GHZ, 0.5 * GHZ), (0.5 * GHZ, 2 * GHZ, 1 * GHZ)])
def test_array_line_exact(frequencies):
    # 3 fF over 1.8 V and 3 stages is 16.2 uA per GHz, and 5 nA of leak on each stage lifts it by 15 nA
    currents = [16.2e-6 * f / GHZ + 15e-9 for f in frequencies]
    line = fitting.array_line(frequencies, currents, VDD, STAGES)
    assert line.c_l == pytest.approx(3 * FF, rel=1e-9)
    assert line.i_l == pytest.approx(5e-9, rel=1e-6)
    assert line.residual < 1e-12
    assert line.i_l_error < 1e-15


def test_array_line_uses_the_logic_swing():
    # the same currents over a swing of 1.7 V give 16.2 / (1.7 * 3) fF, not 3 fF
    frequencies = (2 * GHZ, 1 * GHZ, 0.5 * GHZ)
    currents = [16.2e-6 * f / GHZ for f in frequencies]
    assert fitting.array_line(frequencies, currents, 1.7, STAGES).c_l == pytest.approx(16.2 / 5.1 * FF, rel=1e-9)
    assert fitting.array_line(frequencies, currents, VDD, 2).c_l == pytest.approx(4.5 * FF, rel=1e-9)


def test_array_line_intercept_error_matches_the_covariance():
    frequencies = np.array([1.0, 2.0, 4.0]) * GHZ
    currents = np.array([10.0, 20.05, 39.98]) * 1e-6
    _, covariance = np.polyfit(frequencies, currents, 1, cov=True)
    line = fitting.array_line(frequencies, currents, VDD, STAGES)
    assert line.i_l_error == pytest.approx(np.sqrt(covariance[1, 1]) / STAGES, rel=1e-6)


def worst_residual(frequencies, currents):
    design = np.column_stack([frequencies, np.ones(len(frequencies))])
    solution, *_ = np.linalg.lstsq(design, currents, rcond=None)
    return np.max(np.abs(currents - design @ solution) / currents)


def bent_currents(target):
    """Currents whose middle point lifts until the worst residual is the target, found by bisection."""
    frequencies = np.array([2.0, 1.0, 0.5]) * GHZ
    straight = np.array(array_currents(frequencies, 3 * FF, 0.0))
    low, high = 0.0, 1.0
    for _ in range(80):
        lift = (low + high) / 2
        bent = straight * np.array([1, 1 + lift, 1])
        low, high = (lift, high) if worst_residual(frequencies, bent) < target else (low, lift)
    return frequencies, straight * np.array([1, 1 + low, 1])


def test_array_line_just_inside_one_percent():
    frequencies, currents = bent_currents(0.0099)
    assert fitting.array_line(frequencies, currents, VDD, STAGES).residual == pytest.approx(0.0099, rel=1e-6)


def test_array_line_just_past_one_percent_fails():
    frequencies, currents = bent_currents(0.0101)
    with pytest.raises(FitError, match="misses its line against frequency by 1.01 %"):
        fitting.array_line(frequencies, currents, VDD, STAGES)


@pytest.mark.parametrize("frequencies, currents, says", [
    ((2 * GHZ, 1 * GHZ), (2e-6, 1e-6), "3 or more frequencies"),
    ((2 * GHZ, 1 * GHZ, 0.5 * GHZ), (2e-6, 1e-6), "3 or more frequencies"),
    ((2 * GHZ, 1 * GHZ, 0.6 * GHZ), (2e-6, 1e-6, 0.6e-6), "span 3.33, less than 4"),
    ((2 * GHZ, 1 * GHZ, 0.5 * GHZ), (2e-6, float("nan"), 0.5e-6), "positive and finite"),
    ((2 * GHZ, 0.0, 0.5 * GHZ), (2e-6, 1e-6, 0.5e-6), "positive and finite"),
    ((2 * GHZ, 1 * GHZ, 0.5 * GHZ), (2e-6, -1e-6, 0.5e-6), "positive and finite"),
    ((2 * GHZ, 1 * GHZ, 0.5 * GHZ), (1e-6, 2e-6, 2.5e-6), "does not rise with frequency"),
])
def test_array_line_refuses(frequencies, currents, says):
    with pytest.raises(FitError, match=says):
        fitting.array_line(frequencies, currents, VDD, STAGES)


@pytest.mark.parametrize("swing, stages", [(0.0, 3), (-1.8, 3), (1.8, 0), (1.8, 2.5)])
def test_array_line_refuses_swing_and_stages(swing, stages):
    with pytest.raises(FitError, match="gives no capacitance"):
        fitting.array_line((2 * GHZ, 1 * GHZ, 0.5 * GHZ), (2e-6, 1e-6, 0.5e-6), swing, stages)


# ring model with the leak term

def test_ring_delay_model_hand_value():
    # 4 fF * (7 + 3) kOhm / 2
    assert fitting.ring_delay_model(4 * FF, 7e3, 3e3) == pytest.approx(20 * PS, rel=1e-12)


def test_ring_current_model_hand_value():
    # 1.4 V / 10 kOhm = 140 uA, plus 5 stages of 12 uA
    assert fitting.ring_current_model(1.4, 7e3, 3e3, 12e-6) == pytest.approx(200e-6, rel=1e-12)
    assert fitting.ring_current_model(1.4, 7e3, 3e3, 12e-6, stages=3) == pytest.approx(176e-6, rel=1e-12)


def test_ring_current_model_refuses_no_resistance():
    with pytest.raises(FitError, match="give no ring current"):
        fitting.ring_current_model(1.8, 0.0, 0.0, 1e-9)


def test_ac_coefficient_hand_value():
    # 20 ps over 4 fF * 4 kOhm
    assert fitting.ac_coefficient(20 * PS, 4 * FF, 4e3) == pytest.approx(1.25, rel=1e-12)


@pytest.mark.parametrize("c_l, integral", [(0.0, 4e3), (4 * FF, 0.0), (-4 * FF, 4e3)])
def test_ac_coefficient_refuses(c_l, integral):
    with pytest.raises(FitError, match="must be positive"):
        fitting.ac_coefficient(20 * PS, c_l, integral)


@pytest.mark.parametrize("delays", [(10 * PS, 6 * PS), (6 * PS, 10 * PS)])
def test_parasitic_capacitance_takes_the_edge_mean(delays):
    # 8 ps * (600 + 300) uA / 3.6 V; either edge alone would give 2.5 or 1.5 fF
    assert fitting.parasitic_capacitance(delays, 600e-6, 300e-6, VDD) == pytest.approx(2 * FF, rel=1e-12)


@pytest.mark.parametrize("delays, idsn, idsp, says", [
    ((10 * PS,), 600e-6, 300e-6, "both edges"),
    ((10 * PS, float("nan")), 600e-6, 300e-6, "both edges"),
    ((10 * PS, 6 * PS), 0.0, 300e-6, "must be positive"),
    ((10 * PS, 6 * PS), 600e-6, -300e-6, "must be positive"),
])
def test_parasitic_capacitance_refuses(delays, idsn, idsp, says):
    with pytest.raises(FitError, match=says):
        fitting.parasitic_capacitance(delays, idsn, idsp, VDD)


@pytest.mark.parametrize("lifts", [(1.004, 1.0, 1.002), (1.002, 1.0, 1.004)])
def test_array_line_residual_is_the_worst_point_in_either_order(lifts):
    frequencies = np.array([2.0, 1.0, 0.5]) * GHZ
    currents = np.array(array_currents(frequencies, 3 * FF, 1e-9)) * np.array(lifts)
    expected = worst_residual(frequencies, currents)
    assert fitting.array_line(frequencies, currents, VDD, STAGES).residual == pytest.approx(expected, rel=1e-9)
    assert expected > 1e-4


# logical effort

def test_logical_effort_against_tau():
    assert fitting.logical_effort(30 * PS, 45 * PS, 15 * PS) == pytest.approx((3.0, 2.0))


@pytest.mark.parametrize("tau", [0.0, -15 * PS, float("nan"), float("inf")])
def test_logical_effort_needs_a_positive_tau(tau):
    with pytest.raises(FitError, match="tau"):
        fitting.logical_effort(30 * PS, 45 * PS, tau)


def test_logical_effort_needs_finite_components():
    with pytest.raises(FitError, match="finite"):
        fitting.logical_effort(float("nan"), 45 * PS, 15 * PS)
