import numpy as np
import pytest

from accord import benches
from accord.benches import BenchError, PINCAP_MARGIN, PINCAP_SETTLED, PINCAP_START
from accord.logic import Arc
from tests.spice_jobs import CAPACITOR_CELL, capacitor_pincap, isolated

VDD = 1.8
FF = 1e-15


def arc(sense):
    return Arc(pin="A", output="Y", sense=sense, when=(), when_string="")


# output rail after an input edge

@pytest.mark.parametrize("sense, edge, rail", [
    ("negative_unate", "rise", 0.0), ("negative_unate", "fall", VDD),
    ("positive_unate", "rise", VDD), ("positive_unate", "fall", 0.0),
])
def test_output_rail_follows_the_sense(sense, edge, rail):
    assert benches.output_rail(arc(sense), edge, VDD) == rail


def test_output_rail_of_an_unknown_sense_fails():
    with pytest.raises(Exception, match="unknown timing sense"):
        benches.output_rail(arc("non_unate"), "rise", VDD)


# settled output

@pytest.mark.parametrize("rail, sign", [(0.0, 1), (VDD, -1)])
def test_output_just_inside_the_settling_limit_passes(rail, sign):
    benches.check_settled(rail + sign * 0.999 * PINCAP_SETTLED * VDD, rail, VDD, "inv_1 A:- input rise")


@pytest.mark.parametrize("rail, sign", [(0.0, 1), (VDD, -1)])
def test_output_just_past_the_settling_limit_fails(rail, sign):
    with pytest.raises(BenchError, match="inv_1 A:- input rise: the output ends at"):
        benches.check_settled(rail + sign * 1.001 * PINCAP_SETTLED * VDD, rail, VDD, "inv_1 A:- input rise")


def test_output_that_is_not_a_number_fails():
    with pytest.raises(BenchError):
        benches.check_settled(float("nan"), 0.0, VDD, "inv_1 A:- input rise")


# charge over the swing

TIME = np.array([0.0, 1.0, 2.0, 3.0])
# 2 fF charged through a 1 s ramp of 1.8 V, then no current
CURRENT = np.array([3.6e-15, 3.6e-15, 0.0, 0.0])


def test_charge_over_a_rising_swing():
    assert benches.charge_capacitance(TIME, CURRENT, 0.0, 3.0, 0.0, VDD) == pytest.approx(2 * FF * 1.5, rel=1e-12)


def test_charge_over_a_falling_swing_is_positive():
    assert benches.charge_capacitance(TIME, -CURRENT, 0.0, 1.0, VDD, 0.0) == pytest.approx(2 * FF, rel=1e-12)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_zero_swing_fails(level):
    with pytest.raises(BenchError, match="gives no capacitance"):
        benches.charge_capacitance(TIME, CURRENT, 0.0, 1.0, level, level)


def test_charge_outside_the_run_fails():
    with pytest.raises(Exception, match="outside the simulated time"):
        benches.charge_capacitance(TIME, CURRENT, 0.0, 3.5, 0.0, VDD)


# length of a run

def test_stop_without_transitions_counts_ramps():
    assert benches.pincap_stop([100e-12, 150e-12], []) == pytest.approx(PINCAP_START + (1 + PINCAP_MARGIN) * 150e-12)


@pytest.mark.parametrize("transitions", [[300e-12, 50e-12], [50e-12, 300e-12]])
def test_stop_follows_the_longest_transition(transitions):
    assert benches.pincap_stop([150e-12, 100e-12], transitions) == pytest.approx(
        PINCAP_START + 150e-12 + PINCAP_MARGIN * 300e-12)


# second simulation: a linear capacitor in place of the pin

@pytest.fixture(scope="module", params=[2e-15, 20e-15], ids=["2fF", "20fF"])
def capacitor(request):
    kind, result = isolated(capacitor_pincap, request.param, 1e3)
    assert kind == "value", result
    return request.param, result


@pytest.mark.spice
@pytest.mark.parametrize("window", ["measured", "swing"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitor_reads_back_within_one_percent(capacitor, window, edge):
    value, result = capacitor
    assert result[window]["A:-"][edge] == pytest.approx(value, rel=0.01)


@pytest.mark.spice
def test_capacitor_behind_a_resistor_reads_back_until_settled():
    # 2 fF behind 10 kOhm lags the 167 ps ramp by 20 ps, so the charge within the ramp alone reads about 12 % low
    kind, result = isolated(capacitor_pincap, 2e-15, 1e3, 1.8, None, 10e3)
    assert kind == "value", result
    for edge in ("rise", "fall"):
        assert result["measured"]["A:-"][edge] == pytest.approx(2e-15, rel=0.01)
        assert result["swing"]["A:-"][edge] < 0.95 * 2e-15


@pytest.mark.spice
def test_capacitor_bench_records_its_settings(capacitor):
    _, result = capacitor
    assert (result["slew"], result["load"]) == (benches.PINCAP_SLEW, benches.PINCAP_LOAD)


@pytest.mark.spice
def test_output_that_has_not_settled_fails_the_bench():
    # 1 MOhm into the 10 fF load is a 10 ns output against a run of 11 ramps of 167 ps
    kind, message = isolated(capacitor_pincap, 2e-15, 1e6)
    assert kind == "error"
    assert f"pincap of {CAPACITOR_CELL} A:- input rise" in message
    assert "the output ends at" in message


@pytest.mark.spice
def test_output_given_time_to_settle_passes():
    # the same output with its 10 ns transition given: 100 ns of run settle it to 5e-5 of VDD
    kind, result = isolated(capacitor_pincap, 2e-15, 1e6, 1.8, {"A:-": {"rise": 10e-9, "fall": 10e-9}})
    assert kind == "value", result
    assert result["measured"]["A:-"]["rise"] == pytest.approx(2e-15, rel=0.01)


@pytest.mark.spice
def test_zero_swing_fails_the_bench():
    kind, message = isolated(capacitor_pincap, 2e-15, 1e3, 0.0)
    assert kind == "error"
    assert f"pincap of {CAPACITOR_CELL} A:- input rise: " in message
    assert "gives no capacitance" in message
