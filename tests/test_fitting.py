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


# reference rows

KEY = "A"
V_HIGH, V_LOW = 1.75, 0.05
IDDQ = 10e-9
RISE_OHMS, FALL_OHMS = 6e3, 3e3
SPLITS = {"rise": (12 * PS, 9 * PS), "fall": (8 * PS, 11 * PS)}
STAGE = {"rise": 40 * PS, "fall": 42 * PS}
STEP = {"measured": {"rise": 30 * PS, "fall": 15 * PS}, "expected": {"rise": 28 * PS, "fall": 16 * PS}}
SLEW_PER_FANOUT = {"rise": 15 * PS, "fall": 10 * PS}
IDDA_PER_FANOUT = 20e-6


def ring_delay(edge, fanout):
    t0, t1 = SPLITS[edge]
    # fanout 3 sits 1 ps off the line because the fit must use fanouts 1, 2 and 4 only
    return t0 + fanout * t1 + (PS if fanout == 3 else 0.0)


def ring_period(fanout):
    return 5 * (ring_delay("rise", fanout) + ring_delay("fall", fanout))


def synthetic_raw():
    sweep = np.arange(0, VDD + 0.0005, 0.001)
    rings = {
        str(fanout): {
            "period": ring_period(fanout),
            "idda": IDDA_PER_FANOUT * fanout,
            "delay_rise": ring_delay("rise", fanout),
            "delay_fall": ring_delay("fall", fanout),
            "slew_rise": SLEW_PER_FANOUT["rise"] * fanout,
            "slew_fall": SLEW_PER_FANOUT["fall"] * fanout,
        }
        for fanout in (4, 1, 3, 2)
    }
    return {
        "library": "sky130_fd_sc_hdll",
        "cell": "sky130_fd_sc_hdll__inv_1",
        "corner": "tt_025C_1v80",
        "vdd": VDD,
        "arcs": [{"key": KEY, "pin": "A", "when": "", "sense": "negative_unate"}],
        "array": {KEY: {"v_high": V_HIGH, "v_low": V_LOW, "iddq": IDDQ}},
        "elr": {KEY: {
            "rise": {"v": list(sweep), "i": list((VDD - sweep) / RISE_OHMS)},
            "fall": {"v": list(sweep), "i": list(sweep / FALL_OHMS)},
        }},
        "step": {"measured": {KEY: STEP["measured"]}, "expected": {KEY: STEP["expected"]}},
        "rings": {KEY: rings},
        "stage": {KEY: {"delay_rise": STAGE["rise"], "delay_fall": STAGE["fall"]}},
    }


@pytest.fixture(scope="module")
def rows():
    return {row["edge"]: row for row in fitting.reference_rows(synthetic_raw())}


def test_reference_rows_labels(rows):
    assert sorted(rows) == ["fall", "rise"]
    for edge, row in rows.items():
        assert row["library"] == "sky130_fd_sc_hdll"
        assert row["cell"] == "sky130_fd_sc_hdll__inv_1"
        assert row["corner"] == "tt_025C_1v80"
        assert (row["pin"], row["when"], row["sense"], row["edge"]) == ("A", "", "negative_unate", edge)


def test_reference_rows_array(rows):
    for row in rows.values():
        assert row["v_high_v"] == V_HIGH
        assert row["v_low_v"] == V_LOW
        assert row["iddq_na"] == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("edge, ohms", [("rise", RISE_OHMS), ("fall", FALL_OHMS)])
def test_reference_rows_elr(rows, edge, ohms):
    # V_L + V_H = VDD, so the pull-up and pull-down logarithms are equal and only R tells the edges apart
    swing = V_HIGH - V_LOW
    middle = (V_LOW + V_HIGH) / 2
    low, high = V_LOW + 0.1 * swing, V_LOW + 0.9 * swing
    if edge == "rise":
        expected_10_90 = 5 / 8 * ohms * np.log((VDD - low) / (VDD - high))
        expected_50_100 = 5 / 4 * ohms * np.log((VDD - V_LOW) / (VDD - middle))
    else:
        expected_10_90 = 5 / 8 * ohms * np.log(high / low)
        expected_50_100 = 5 / 4 * ohms * np.log(V_HIGH / middle)
    assert rows[edge]["elr_10_90_kohm"] == pytest.approx(expected_10_90 / 1e3, rel=1e-4)
    assert rows[edge]["elr_50_100_kohm"] == pytest.approx(expected_50_100 / 1e3, rel=1e-4)


def test_reference_rows_step(rows):
    assert rows["rise"]["step_ps"] == pytest.approx(30.0, rel=1e-12)
    assert rows["rise"]["step_from_elr_ps"] == pytest.approx(28.0, rel=1e-12)
    assert rows["rise"]["step_error_pct"] == pytest.approx(100 * (30 - 28) / 28, rel=1e-9)
    assert rows["fall"]["step_ps"] == pytest.approx(15.0, rel=1e-12)
    assert rows["fall"]["step_from_elr_ps"] == pytest.approx(16.0, rel=1e-12)
    assert rows["fall"]["step_error_pct"] == pytest.approx(100 * (15 - 16) / 16, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("fanout", [1, 2, 3, 4])
def test_reference_rows_rings(rows, edge, fanout):
    row = rows[edge]
    period = ring_period(fanout)
    idda = IDDA_PER_FANOUT * fanout
    assert row[f"tpd_fo{fanout}_ps"] == pytest.approx(ring_delay(edge, fanout) / PS, rel=1e-9)
    assert row[f"slew_fo{fanout}_ps"] == pytest.approx(SLEW_PER_FANOUT[edge] * fanout / PS, rel=1e-9)
    assert row[f"period_fo{fanout}_ps"] == pytest.approx(period / PS, rel=1e-9)
    assert row[f"idda_fo{fanout}_ua"] == pytest.approx(20.0 * fanout, rel=1e-9)
    assert row[f"ceff_fo{fanout}_ff"] == pytest.approx((idda - IDDQ) * period / VDD * 1e15, rel=1e-9)


def test_reference_rows_ring_values_by_hand(rows):
    # fanout 1: rise 12 + 9 = 21 ps, fall 8 + 11 = 19 ps, period 5 * 40 = 200 ps
    assert rows["rise"]["tpd_fo1_ps"] == pytest.approx(21.0, rel=1e-9)
    assert rows["fall"]["tpd_fo1_ps"] == pytest.approx(19.0, rel=1e-9)
    assert rows["rise"]["period_fo1_ps"] == pytest.approx(200.0, rel=1e-9)
    assert rows["rise"]["ceff_fo1_ff"] == pytest.approx((20e-6 - 10e-9) * 200e-12 / 1.8 * 1e15, rel=1e-9)


def test_reference_rows_fanout3(rows):
    # rise 12 + 3 * 9 = 39 ps against 40 ps, bound max(2.0, 2) ps
    rise = rows["rise"]
    assert (rise["t0_ps"], rise["t1_ps"]) == pytest.approx((12.0, 9.0), rel=1e-9)
    assert rise["fo3_predicted_ps"] == pytest.approx(39.0, rel=1e-9)
    assert rise["fo3_stage_ps"] == pytest.approx(40.0, rel=1e-9)
    assert rise["fo3_error_pct"] == pytest.approx(100 * (39 - 40) / 40, rel=1e-9)
    assert rise["fo3_ratio"] == pytest.approx(1 / 2.0, rel=1e-9)

    # fall 8 + 3 * 11 = 41 ps against 42 ps, bound max(2.1, 2) ps
    fall = rows["fall"]
    assert (fall["t0_ps"], fall["t1_ps"]) == pytest.approx((8.0, 11.0), rel=1e-9)
    assert fall["fo3_predicted_ps"] == pytest.approx(41.0, rel=1e-9)
    assert fall["fo3_stage_ps"] == pytest.approx(42.0, rel=1e-9)
    assert fall["fo3_error_pct"] == pytest.approx(100 * (41 - 42) / 42, rel=1e-9)
    assert fall["fo3_ratio"] == pytest.approx(1 / 2.1, rel=1e-9)


def test_reference_rows_without_step():
    raw = synthetic_raw()
    del raw["step"]
    for row in fitting.reference_rows(raw):
        assert "step_ps" not in row
        assert row["t0_ps"] > 0


def test_reference_rows_missing_fanout():
    raw = synthetic_raw()
    del raw["rings"][KEY]["2"]
    with pytest.raises(FitError):
        fitting.reference_rows(raw)


@pytest.mark.parametrize("path", [
    ("stage", KEY),
    ("array", KEY),
    ("rings", KEY),
    ("elr", KEY, "fall"),
    ("stage", KEY, "delay_rise"),
    ("rings", KEY, "1", "idda"),
    ("step", "measured", KEY),
])
def test_reference_rows_missing_key(path):
    raw = synthetic_raw()
    parent = raw
    for name in path[:-1]:
        parent = parent[name]
    del parent[path[-1]]
    with pytest.raises(KeyError):
        fitting.reference_rows(raw)
