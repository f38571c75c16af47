import numpy as np
import pytest

from accord.benches import (RING_FIRST_CYCLES, RING_RELEASE, RING_RUNS, RING_SETTLED_PERIODS, RING_START_LIMIT,
                            RING_START_PERIODS, BenchError, first_stop, ring_plan, settle_ring, square_wave)
from accord.measure import CYCLE_LIMIT, MeasurementError

PERIOD = 300e-12


def steady(count, start=1e-10):
    return start + PERIOD * np.arange(count)


def growing(count):
    # periods shrink by 1 % a cycle, so no three ever agree within 0.1 %
    periods = PERIOD * 1.01 ** -np.arange(count - 1)
    return 1e-10 + np.concatenate(([0.0], np.cumsum(periods)))


class SyntheticRing:
    """Rising edges of a ring that starts late and settles, for any run length."""

    def __init__(self, period=PERIOD, startup=13.9, settling=4.0, oscillates=True):
        self.period = period
        self.startup = startup
        self.settling = settling
        self.oscillates = oscillates
        self.runs = []

    def edges(self, stop):
        if not self.oscillates:
            return np.array([])
        times, time, cycle = [], RING_RELEASE + self.startup * self.period, 0
        while time <= stop:
            times.append(time)
            # early periods run 2 % long and settle exponentially
            time += self.period * (1 + 0.02 * np.exp(-cycle / self.settling))
            cycle += 1
        return np.array(times)

    def __call__(self, stop, period):
        self.runs.append((stop, period))
        edges = self.edges(stop)
        return edges, {"edges": edges}


# planning one run

def test_settled_ring_is_done():
    assert ring_plan(steady(12), steady(12)[-1], PERIOD, 1) == ("done", 0)


def test_too_few_settled_periods_run_longer():
    edges = steady(RING_SETTLED_PERIODS)
    outcome, stop, period = ring_plan(edges, edges[-1], PERIOD, 1)
    assert outcome == "again"
    assert period == pytest.approx(PERIOD)
    assert stop > edges[0] + (RING_SETTLED_PERIODS + 1) * PERIOD


def test_no_edge_extends_the_run_at_the_same_period():
    stop = first_stop(PERIOD)
    outcome, longer, period = ring_plan([], stop, PERIOD, 1)
    assert outcome == "again"
    assert period == PERIOD
    assert longer - RING_RELEASE == pytest.approx(2 * (stop - RING_RELEASE))


def test_no_edge_extension_stops_at_the_start_limit():
    stop = RING_RELEASE + 0.75 * RING_START_LIMIT * PERIOD
    _, longer, _ = ring_plan([], stop, PERIOD, 1)
    assert longer == pytest.approx(RING_RELEASE + RING_START_LIMIT * PERIOD)


@pytest.mark.parametrize("share, outcome", [(0.999, "again"), (1.0, "fail")])
def test_no_edge_at_the_start_limit_fails(share, outcome):
    stop = RING_RELEASE + share * RING_START_LIMIT * PERIOD
    if outcome == "fail":
        with pytest.raises(MeasurementError, match="no edge"):
            ring_plan([], stop, PERIOD, 1)
    else:
        assert ring_plan([], stop, PERIOD, 1)[0] == "again"


def start_up_edges(count, first_interval=2.28):
    # the first interval after the first edge still belongs to the start-up, up to 128 % long at ss
    return 1e-9 + PERIOD * np.concatenate(([0.0], first_interval + np.arange(count - 1)))


@pytest.mark.parametrize("count", [2, 3])
def test_too_few_intervals_run_on_at_the_same_step(count):
    edges = start_up_edges(count)
    outcome, stop, period = ring_plan(edges, edges[-1], PERIOD, 1)
    assert (outcome, period) == ("again", PERIOD)
    assert stop == pytest.approx(edges[0] + (RING_FIRST_CYCLES + 1) * PERIOD * 1.05)


@pytest.mark.parametrize("first_interval", [2.28, 0.93])
def test_start_up_interval_does_not_set_the_period(first_interval):
    # guessed 2 % long: a period taken from the start-up interval would rerun or accept a coarse step
    edges = start_up_edges(4, first_interval)
    outcome, stop, period = ring_plan(edges, edges[-1], 1.02 * PERIOD, 1)
    assert outcome == "again"
    assert period == pytest.approx(PERIOD)


def test_short_guess_is_replaced_by_the_second_interval():
    # three edges by first edge + 4.2 P from a guess of a quarter period
    edges = start_up_edges(3)
    stop = edges[0] + 4.2 * PERIOD
    outcome, longer, period = ring_plan(edges, stop, PERIOD / 4, 1)
    assert (outcome, period) == ("again", pytest.approx(PERIOD))
    assert longer - edges[0] == pytest.approx(max((RING_FIRST_CYCLES + 1) * PERIOD * 1.05, 2 * (stop - edges[0])))


def test_start_up_interval_alone_does_not_replace_a_short_guess():
    # with two edges the only interval is the start-up's, up to 128 % long
    edges = start_up_edges(2)
    stop = edges[-1] + 0.1 * PERIOD
    outcome, longer, period = ring_plan(edges, stop, PERIOD / 4, 1)
    assert (outcome, period) == ("again", PERIOD / 4)
    assert longer - edges[0] == pytest.approx(2 * (stop - edges[0]))


def test_second_interval_shorter_than_the_guess_keeps_the_guess():
    edges = start_up_edges(3)
    _, _, period = ring_plan(edges, edges[-1], 1.5 * PERIOD, 1)
    assert period == 1.5 * PERIOD


def test_one_edge_runs_on_from_it():
    outcome, stop, period = ring_plan([2e-9], 2.1e-9, PERIOD, 1)
    assert (outcome, period) == ("again", PERIOD)
    assert stop >= 2e-9 + RING_FIRST_CYCLES * PERIOD


def test_guess_far_too_long_reruns_at_the_measured_period():
    edges = steady(8)
    outcome, stop, period = ring_plan(edges, edges[-1], 4 * PERIOD, 1)
    assert outcome == "again"
    assert period == pytest.approx(PERIOD)
    assert stop == pytest.approx(edges[0] + RING_FIRST_CYCLES * PERIOD * 1.05)


@pytest.mark.parametrize("share, outcome", [(0.899, "again"), (0.901, "done")])
def test_step_margin_edges(share, outcome):
    edges = steady(20)
    assert ring_plan(edges, edges[-1], PERIOD / share, 1)[0] == outcome


def test_guess_too_short_keeps_its_finer_step():
    edges = steady(20)
    assert ring_plan(edges, edges[-1], PERIOD / 4, 1) == ("done", 0)


def test_unsettled_ring_runs_on_toward_the_cycle_limit():
    edges = growing(RING_FIRST_CYCLES)
    outcome, stop, period = ring_plan(edges, edges[-1], PERIOD, 1)
    assert outcome == "again"
    assert stop > edges[-1]
    assert stop <= edges[0] + (CYCLE_LIMIT + 1) * period * 1.05


def measured(edges):
    return float(np.median(np.diff(edges)[1:]))


def test_unsettled_ring_at_the_cycle_limit_fails():
    edges = growing(CYCLE_LIMIT + 1)
    with pytest.raises(MeasurementError):
        ring_plan(edges, edges[-1], measured(edges), 2)


def test_unsettled_ring_one_cycle_short_of_the_limit_runs_on():
    edges = growing(CYCLE_LIMIT)
    assert ring_plan(edges, edges[-1], measured(edges), 2)[0] == "again"


def test_cycle_limit_accepts_what_it_has():
    # 35 unsettled periods, then 5 that agree: accepted with fewer than 6 settled at the 40th cycle
    unsettled = growing(36)
    edges = np.concatenate((unsettled, unsettled[-1] + PERIOD * np.arange(1, 6)))
    assert len(edges) - 1 == CYCLE_LIMIT
    outcome, first = ring_plan(edges, edges[-1], measured(edges), 2)
    assert (outcome, first) == ("done", 35)


def test_runs_are_limited_by_count():
    with pytest.raises(MeasurementError):
        ring_plan([], first_stop(PERIOD), PERIOD, RING_RUNS)
    with pytest.raises(MeasurementError):
        ring_plan(steady(RING_SETTLED_PERIODS), steady(RING_SETTLED_PERIODS)[-1], PERIOD, RING_RUNS)
    assert ring_plan(steady(12), steady(12)[-1], PERIOD, RING_RUNS) == ("done", 0)


# whole ring from a first guess

@pytest.mark.parametrize("guess_factor", [4.0, 1.0, 0.25])
def test_late_starting_ring_is_accepted_from_any_first_guess(guess_factor):
    ring = SyntheticRing()
    _, edges, first, attempts = settle_ring(ring, guess_factor * PERIOD)
    periods = np.diff(edges[first:first + 4])
    assert periods.max() - periods.min() <= 1e-3 * periods.mean()
    assert np.median(np.diff(edges[first:])) == pytest.approx(PERIOD, rel=1e-3)
    assert len(edges) - 1 - first >= RING_SETTLED_PERIODS
    assert len(attempts) <= RING_RUNS
    # the last run's step follows the measured period, never a guess four times too long
    assert ring.runs[-1][1] <= PERIOD / 0.75


def test_ring_started_at_once_needs_one_run():
    ring = SyntheticRing(startup=0.5, settling=0.5)
    _, _, _, attempts = settle_ring(ring, PERIOD)
    assert len(attempts) == 1
    assert ring.runs[0][0] == pytest.approx(first_stop(PERIOD))


def test_first_run_allows_for_the_start():
    assert first_stop(PERIOD) == pytest.approx(RING_RELEASE + (RING_START_PERIODS + RING_FIRST_CYCLES) * PERIOD * 1.05)


def test_ring_that_never_oscillates_fails_by_count():
    ring = SyntheticRing(oscillates=False)
    with pytest.raises(MeasurementError, match="no edge"):
        settle_ring(ring, PERIOD)
    assert len(ring.runs) <= RING_RUNS
    assert max(stop for stop, _ in ring.runs) <= RING_RELEASE + RING_START_LIMIT * PERIOD * 1.0001


# square wave of the array frequency bench

def test_square_wave_windows_follow_the_warm_up():
    points, windows, end = square_wave([1e-9, 2e-9], (40e-12, 30e-12), 1.8)
    # the first ramp starts after twice the longer ramp, and each period runs once to warm up
    start = 80e-12
    assert windows == [pytest.approx((start + 1e-9, start + 2e-9)), pytest.approx((start + 4e-9, start + 6e-9))]
    assert end == pytest.approx(start + 6e-9)
    assert points[:5] == [(0.0, 0.0), (start, 0.0), (start + 40e-12, 1.8), (start + 0.5e-9, 1.8),
                          (start + 0.5e-9 + 30e-12, 0.0)]
    times = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


def test_square_wave_rise_and_fall_ramps_not_swapped():
    points, _, _ = square_wave([1e-9], (40e-12, 30e-12), 1.8, warmup=0)
    rising = points[2][0] - points[1][0]
    falling = points[4][0] - points[3][0]
    assert (rising, falling) == pytest.approx((40e-12, 30e-12))


@pytest.mark.parametrize("period, ramps, says", [
    (160e-12, (40e-12, 30e-12), "leaves no level between ramps"),
    (1e-9, (0.0, 30e-12), "are not positive"),
    (1e-9, (40e-12, -30e-12), "are not positive"),
])
def test_square_wave_refuses(period, ramps, says):
    with pytest.raises(BenchError, match=says):
        square_wave([period], ramps, 1.8)


def test_square_wave_period_just_long_enough():
    _, windows, _ = square_wave([160.1e-12], (40e-12, 30e-12), 1.8)
    assert len(windows) == 1
