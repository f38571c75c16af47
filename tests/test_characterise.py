import numpy as np
import pytest

from accord import benches, catalogue, kits, netlists
from accord.characterise import fanout3_period, logic_levels, output_transitions, quiescent_current
from accord.logic import Arc
from accord.deck import CellDeck, instance_lines, render
from accord.signoff_bench import fanout3_bench, figure_name, same_devices


def held(low_outputs, high_outputs, low_currents=(1e-12, 2e-12, 3e-12), high_currents=(4e-12, 5e-12, 6e-12)):
    return {
        "low": {"outputs": dict(zip("123", low_outputs)), "currents": dict(zip("123", low_currents))},
        "high": {"outputs": dict(zip("123", high_outputs)), "currents": dict(zip("123", high_currents))},
    }


def test_logic_levels_follow_the_inverting_chain():
    # stage index 1 is the second stage: low with stage 1's input low, high with it high
    levels = held(low_outputs=(0.01, 1.79, 0.03), high_outputs=(1.77, 0.02, 1.78))
    v_high, v_low = logic_levels(levels, 1.8)
    assert v_high == pytest.approx((1.79 + 1.77 + 1.78) / 3)
    assert v_low == pytest.approx((0.01 + 0.03 + 0.02) / 3)


def test_logic_levels_without_a_high_stage_fail():
    with pytest.raises(benches.BenchError):
        logic_levels({"low": {"outputs": {}, "currents": {}}}, 1.8)


@pytest.mark.parametrize("v_high, v_low, accepted", [
    (1.44 + 0.9e-6, 0.0, True),
    (1.44 + 1.1e-6, 0.0, False),
    (1.44, -0.9e-6, True),
    (1.44, -1.1e-6, False),
])
def test_logic_levels_outside_the_rails_fail(v_high, v_low, accepted):
    # a static output can only pass a rail by the solver's voltage tolerance
    levels = held(low_outputs=(v_low, v_high, v_low), high_outputs=(v_high, v_low, v_high))
    if accepted:
        assert logic_levels(levels, 1.44) == pytest.approx((v_high, v_low), abs=1e-12)
    else:
        with pytest.raises(benches.BenchError, match="rail"):
            logic_levels(levels, 1.44)


def test_quiescent_current_averages_stages_then_rails():
    assert quiescent_current(held((0, 0, 0), (0, 0, 0))) == pytest.approx((2e-12 + 5e-12) / 2)


def test_fanout3_period_is_the_fanout3_rings():
    rings = {"1": {"period": 100e-12}, "2": {"period": 200e-12}, "3": {"period": 310e-12}, "4": {"period": 400e-12}}
    assert fanout3_period(rings) == 310e-12


@pytest.mark.parametrize("periods", [(200e-12, 420e-12), (420e-12, 200e-12)])
def test_fanout3_period_between_fanouts_2_and_4(periods):
    rings = {"1": {"period": 100e-12}, "2": {"period": periods[0]}, "4": {"period": periods[1]}}
    assert fanout3_period(rings) == pytest.approx(310e-12, rel=1e-12)


@pytest.mark.parametrize("fanouts", [(), (1, 2), (1, 4)])
def test_fanout3_period_without_the_rings_fails(fanouts):
    with pytest.raises(benches.BenchError):
        fanout3_period({str(fanout): {"period": 100e-12 * fanout} for fanout in fanouts})


def test_figure_names():
    assert figure_name({"pin": "A", "when": "", "edge": "rise"}) == "A_rise"
    assert figure_name({"pin": "B1", "when": "!A1&A2", "edge": "fall"}) == "B1_nA1_A2_fall"


def test_same_devices_ignores_names_but_not_sizes():
    kit = netlists.read_cell("hdll", "nand3_1")
    renamed = netlists.parse_subckt(kit.text.replace("XMMN0", "XM9"), "renamed.spice", cdl=False)
    longer = netlists.parse_subckt(kit.text.replace("l=0.15", "l=0.30", 1), "longer.spice", cdl=False)
    assert same_devices(kit, renamed)
    assert not same_devices(kit, longer)
    assert not same_devices(longer, kit)


def test_signoff_bench_outside_signoff_fails():
    with pytest.raises(kits.KitError):
        fanout3_bench("sky130_fd_sc_hd__inv_1", {})


def test_signoff_bench_refuses_a_foreign_cell():
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt_025C_1v80",
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": "."}
    with pytest.raises(kits.KitError):
        fanout3_bench("nokit__inv_1", environment)


def test_signoff_bench_refuses_a_wrong_supply():
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt_025C_1v80",
                   "SIGNOFF_VDD": "1.6", "SIGNOFF_DIR": "."}
    with pytest.raises(kits.KitError):
        fanout3_bench("sky130_fd_sc_hd__inv_1", environment)


def test_render_fills_known_fields_only():
    assert render("v1 a 0 {vdd} r={ngspice}", {"vdd": "1.8"}) == "v1 a 0 1.8 r={ngspice}"


def test_instance_with_an_unknown_port_fails():
    with pytest.raises(ValueError):
        instance_lines(0, ["A", "Y", "KAPWR"], ["A"], "Y", 1.8)


def test_instance_wiring():
    lines = instance_lines(6, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], "Y", 1.8)
    assert "x6 a6_a 0 0 p6 p6 y6 {cell}" in lines
    # instance 6 is the bank of stage 1, a load on stage 0's output
    assert "rr6_a a6_a y0 1e+15" in lines
    assert "rl6_a a6_a low 0.001" in lines
    ring = instance_lines(0, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], "Y", 1.8)
    assert "rr0_a a0_a y4 1e+15" in ring


class _Recorder:
    def __init__(self):
        self.commands = []
        self.model_loads = 0

    def load(self, lines):
        self.model_loads += 1

    def alter(self, device, value):
        self.commands.append((device, value))


def test_rewiring_alters_only_the_two_switches_that_change():
    cell = catalogue.load("hd", "tt_025C_1v80", "inv_1")
    spice = _Recorder()
    deck = CellDeck(spice, cell.full_name, "tt_025C_1v80", benches_source(cell), cell.subckt, cell.inputs,
                    cell.output, 1.8)
    deck.connect(3, "A", "ring")
    deck.connect(3, "A", "ring")
    assert spice.commands == [("rl3_a", "1e+15"), ("rr3_a", "0.001")]
    with pytest.raises(ValueError):
        deck.connect(3, "A", "nowhere")
    assert spice.model_loads == 1


def benches_source(cell):
    from accord.deck import kit_source

    return kit_source("models.spice", "tt", 25, cell.subckt.text)


# output transitions that size the pincap run

def resistor_sweeps(rise_ohms, fall_ohms, vdd=1.8):
    voltage = np.arange(0, vdd + 0.0005, 0.001)
    return {"rise": {"v": list(voltage), "i": list((vdd - voltage) / rise_ohms)},
            "fall": {"v": list(voltage), "i": list(voltage / fall_ohms)}}


@pytest.mark.parametrize("sense, rise_from, fall_from", [("negative_unate", 3e3, 6e3), ("positive_unate", 6e3, 3e3)])
def test_output_transitions_take_the_output_edge_of_each_input_edge(sense, rise_from, fall_from):
    # a resistor's 50 to 100 % ELR is 5/4 R ln 2
    arc = Arc(pin="A", output="Y", sense=sense, when=(), when_string="")
    found = output_transitions({"A:-": resistor_sweeps(6e3, 3e3)}, {"A:-": (0.0, 1.8)}, [arc], 10e-15)
    assert found["A:-"]["rise"] == pytest.approx(1.25 * rise_from * np.log(2) * 10e-15, rel=1e-4)
    assert found["A:-"]["fall"] == pytest.approx(1.25 * fall_from * np.log(2) * 10e-15, rel=1e-4)


def test_output_transitions_without_a_sweep_fail():
    arc = Arc(pin="A", output="Y", sense="negative_unate", when=(), when_string="")
    sweeps = {"A:-": resistor_sweeps(6e3, 3e3)}
    del sweeps["A:-"]["fall"]
    with pytest.raises(KeyError):
        output_transitions(sweeps, {"A:-": (0.0, 1.8)}, [arc], 10e-15)
