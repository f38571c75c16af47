import numpy as np
import pytest

from accord.benches import RING_ATTEMPTS, RING_FIRST_CYCLES, RING_SETTLED_PERIODS, ring_plan
from accord.measure import CYCLE_LIMIT, MeasurementError

PERIOD = 300e-12


def steady(count, start=1e-10):
    return start + PERIOD * np.arange(count)


def growing(count):
    # periods shrink by 1 % a cycle, so no three ever agree within 0.1 %
    periods = PERIOD * 1.01 ** -np.arange(count - 1)
    return 1e-10 + np.concatenate(([0.0], np.cumsum(periods)))


def test_settled_ring_is_done():
    assert ring_plan(steady(12), RING_FIRST_CYCLES, PERIOD, 1) == ("done", 0)


def test_too_few_settled_periods_run_longer():
    edges = steady(RING_SETTLED_PERIODS)
    outcome, cycles, period = ring_plan(edges, RING_FIRST_CYCLES, 1e-12, 1)
    assert outcome == "again"
    assert cycles == RING_FIRST_CYCLES + 1
    assert period == pytest.approx(PERIOD)


def test_short_guess_repeats_the_first_length_at_the_measured_period():
    outcome, cycles, period = ring_plan(steady(2), RING_FIRST_CYCLES, 20e-12, 1)
    assert (outcome, cycles) == ("again", RING_FIRST_CYCLES)
    assert period == pytest.approx(PERIOD)


def test_no_edge_at_all_stretches_the_guess():
    assert ring_plan([], RING_FIRST_CYCLES, 20e-12, 1) == ("again", RING_FIRST_CYCLES, 80e-12)


def test_unsettled_ring_goes_to_the_cycle_limit():
    outcome, cycles, _ = ring_plan(growing(RING_FIRST_CYCLES), RING_FIRST_CYCLES, PERIOD, 1)
    assert (outcome, cycles) == ("again", CYCLE_LIMIT)


def test_unsettled_ring_at_the_cycle_limit_fails():
    with pytest.raises(MeasurementError):
        ring_plan(growing(CYCLE_LIMIT + 1), CYCLE_LIMIT, PERIOD, 2)


def test_runs_are_limited_by_count():
    with pytest.raises(MeasurementError):
        ring_plan(steady(2), RING_FIRST_CYCLES, PERIOD, RING_ATTEMPTS)
    with pytest.raises(MeasurementError):
        ring_plan(steady(RING_SETTLED_PERIODS), RING_FIRST_CYCLES, PERIOD, RING_ATTEMPTS)


def test_cycle_limit_accepts_what_it_has():
    assert ring_plan(steady(5), CYCLE_LIMIT, PERIOD, 2) == ("done", 0)


def test_guess_far_too_long_reruns_with_a_finer_step():
    outcome, cycles, period = ring_plan(steady(60), RING_FIRST_CYCLES, 4 * PERIOD, 1)
    assert (outcome, cycles) == ("again", RING_FIRST_CYCLES)
    assert period == pytest.approx(PERIOD)


def test_guess_just_long_is_kept():
    assert ring_plan(steady(14), RING_FIRST_CYCLES, 1.3 * PERIOD, 1) == ("done", 0)


def test_guess_long_on_the_last_run_fails():
    with pytest.raises(MeasurementError):
        ring_plan(steady(60), RING_FIRST_CYCLES, 4 * PERIOD, RING_ATTEMPTS)


@pytest.mark.parametrize("share, outcome", [(0.749, "again"), (0.751, "done")])
def test_step_margin_edges(share, outcome):
    assert ring_plan(steady(20), RING_FIRST_CYCLES, PERIOD / share, 1)[0] == outcome
