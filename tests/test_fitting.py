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

