import re

import pytest

from accord import benches, catalogue, measure
from accord.deck import BANK_SUFFIX, STAGES, CellDeck, DeckError, bank_subckt, innermost_device, kit_source

CORNER = "tt_025C_1v80"


class FakeSpice:
    """Records what the deck sends and answers multiplier prints with the given values."""

    def __init__(self, multipliers=None):
        self.multipliers = multipliers or {}
        self.commands = []
        self.model_loads = 0

    def load(self, lines):
        self.model_loads += 1

    def alter(self, device, value):
        self.commands.append(f"alter {device} {value}")

    def alter_vector(self, parameter, values):
        self.commands.append(f"alter {parameter}")

    def command(self, text):
        self.commands.append(text)
        printed = re.fullmatch(r"print @(\S+)\[m\]", text)
        if printed:
            return [f"@{printed.group(1)}[m] = {self.multipliers.get(printed.group(1), 1.0):e}"]
        return []

    def clear(self):
        self.commands.append("destroy all")


def fake_deck(library, cell_name, multipliers=None):
    cell = catalogue.load(library, CORNER, cell_name)
    spice = FakeSpice(multipliers)
    source = kit_source("models.spice", "tt", 25, cell.subckt.text)
    return cell, spice, CellDeck(spice, cell.full_name, CORNER, source, cell.subckt, cell.inputs, cell.output, 1.8)


def bank_alters(spice):
    return [command for command in spice.commands if command.startswith("alter @m.")]


def test_bank_copy_renames_the_subcircuit_only():
    cell = catalogue.load("hdll", CORNER, "o21ai_4")
    copy = bank_subckt(cell.subckt).splitlines()
    original = cell.subckt.text.strip().splitlines()
    assert copy[0].split()[1] == cell.full_name + BANK_SUFFIX
    assert copy[0].split()[2:] == original[0].split()[2:]
    assert copy[1:-1] == original[1:-1]


def test_bank_scales_the_netlist_multiplier():
    # hdll o21ai_4 carries m = 4 on every device line, so a bank of 3 cells is m = 12
    cell, spice, deck = fake_deck("hdll", "o21ai_4")
    spice.multipliers = {innermost_device(STAGES, device): device.m for device in cell.subckt.devices}
    deck.bank(1, 3)
    alters = bank_alters(spice)
    assert len(alters) == len(cell.subckt.devices)
    assert all(command.startswith("alter @m.x6.") and command.endswith("= 12") for command in alters)
    deck.bank(1, 3)
    assert len(bank_alters(spice)) == len(cell.subckt.devices)


@pytest.mark.parametrize("printed", [1.0, 0.0, 8.0])
def test_multiplier_other_than_the_netlist_fails(printed):
    cell, spice, deck = fake_deck("hdll", "o21ai_4")
    spice.multipliers = {innermost_device(STAGES, device): printed for device in cell.subckt.devices}
    with pytest.raises(DeckError, match="multiplier"):
        deck.bank(0, 2)
    assert bank_alters(spice) == []


@pytest.mark.parametrize("count", [0, -1, 1.5, "2"])
def test_bank_of_no_whole_cell_fails(count):
    _, _, deck = fake_deck("hd", "inv_1")
    with pytest.raises(DeckError):
        deck.bank(0, count)


def test_fanout_one_leaves_the_banks_alone():
    cell, spice, deck = fake_deck("hd", "nand3_1")
    arc = cell.arcs[0]
    for stage in range(STAGES):
        benches._wire_stage(deck, stage, arc, 1)
    assert bank_alters(spice) == []
    assert not any(command.startswith("print") for command in spice.commands)


def test_fanout_four_puts_three_cells_in_every_bank_and_idle_returns_to_one():
    cell, spice, deck = fake_deck("hd", "inv_1")
    for stage in range(STAGES):
        benches._wire_stage(deck, stage, cell.arcs[0], 4)
    alters = bank_alters(spice)
    assert len(alters) == STAGES * len(cell.subckt.devices)
    assert all(command.endswith("= 3") for command in alters)
    deck.idle()
    assert bank_alters(spice)[len(alters):] and all(command.endswith("= 1")
                                                    for command in bank_alters(spice)[len(alters):])


def test_unknown_method_fails():
    _, _, deck = fake_deck("hd", "inv_1")
    with pytest.raises(DeckError):
        deck.method("euler")


def test_failed_ring_returns_the_deck_to_gear(monkeypatch):
    cell, spice, deck = fake_deck("hd", "inv_1")

    def broken(simulate, guess, start_periods):
        raise measure.MeasurementError("no edge")

    monkeypatch.setattr(benches, "settle_ring", broken)
    with pytest.raises(measure.MeasurementError):
        benches.ring(deck, cell.arcs[0], 2, 300e-12, None)
    methods = [command for command in spice.commands if command.startswith("option method")]
    assert methods == ["option method=trap", "option method=gear"]


@pytest.mark.parametrize("previous, allowance", [(None, 1.0), ({"startup_periods": 0.5}, 1.0),
                                                 ({"startup_periods": 13.5}, 17.55)])
def test_start_allowance_follows_the_ring_before(previous, allowance):
    assert benches.start_allowance(previous) == pytest.approx(allowance)


@pytest.mark.parametrize("library, cell_name, pin, capacitance", [
    ("hd", "inv_1", "A", 4e-15),
    # eight fingers of m = 1 in hd, one device line of m = 8 in hdll
    ("hd", "inv_8", "A", 32e-15),
    ("hdll", "inv_8", "A", 32e-15),
    ("hdll", "o21ai_4", "A1", 16e-15),
])
def test_first_period_scales_with_the_gate_on_the_pin(library, cell_name, pin, capacitance):
    from accord.characterise import first_period

    cell = catalogue.load(library, CORNER, cell_name)
    assert first_period(10e3, cell.subckt, pin) == pytest.approx(10 * 0.69 * 10e3 * capacitance, rel=1e-3)


def test_first_period_of_a_pin_without_gates_fails():
    from accord.characterise import first_period

    cell = catalogue.load("hd", CORNER, "inv_1")
    with pytest.raises(benches.BenchError, match="drives no gate"):
        first_period(10e3, cell.subckt, "Y")


def test_closing_state_of_each_positive_arc():
    expected = {
        ("xor2_1", "A", "!B"): (("B", 1),),
        ("xor2_1", "B", "!A"): (("A", 1),),
        ("mux2i_1", "S", "A0&!A1"): (("A0", 0), ("A1", 1)),
        ("buf_1", "A", ""): None,
    }
    for (cell_name, pin, when), closing in expected.items():
        cell = catalogue.load("hd", CORNER, cell_name)
        arc = next(arc for arc in cell.arcs if arc.pin == pin and arc.when_string == when)
        assert arc.sense == "positive_unate"
        assert benches.closing_state(cell.arcs, arc) == closing


def test_negative_arc_closes_its_ring_with_its_own_state():
    cell = catalogue.load("hd", CORNER, "xor2_1")
    arc = next(arc for arc in cell.arcs if arc.sense == "negative_unate")
    assert benches.closing_state(cell.arcs, arc) == arc.when
    assert not benches.needs_inverter(cell.arcs)


def inverter_deck(cell_name="buf_1"):
    cell = catalogue.load("hd", CORNER, cell_name)
    inverter = catalogue.load("hd", CORNER, "inv_1").subckt
    spice = FakeSpice()
    source = kit_source("models.spice", "tt", 25, cell.subckt.text)
    deck = CellDeck(spice, cell.full_name, CORNER, source, cell.subckt, cell.inputs, cell.output, 1.8,
                    inverter=inverter)
    return cell, spice, deck


def test_inverter_deck_puts_inv_1_at_stage_five():
    cell, _, deck = inverter_deck()
    instances = [line for line in deck.lines if line.startswith("x")]
    assert instances[4].split()[0] == "x4" and instances[4].endswith("sky130_fd_sc_hd__inv_1")
    assert [line.split()[-1] for line in instances].count(cell.full_name) == 4
    assert sum(1 for line in deck.lines if line.lower().startswith(".subckt ")) == 3
    assert deck.cell_instances == [0, 1, 2, 3, 5, 6, 7, 8, 9]
    assert "rr4_a a4_a y3 1e+15" in deck.lines


def test_passes_skip_the_inverter():
    groups = benches.passes(list(range(12)), [0, 1, 2, 3, 5, 6, 7, 8, 9])
    assert [len(group) for group in groups] == [9, 3]
    assert all(slot != 4 for group in groups for slot, _ in group)
    assert [job for group in groups for _, job in group] == list(range(12))


def test_positive_ring_closes_with_the_inverter():
    cell, spice, deck = inverter_deck()
    benches._wire_ring(deck, cell.arcs, cell.arcs[0], 2)
    assert "alter rl4_a 1e+15" in spice.commands and "alter rr4_a 0.001" in spice.commands
    # the bank of stage 5 is the arc's cell on stage 4's output
    assert "alter rr9_a 0.001" in spice.commands


def test_positive_ring_closes_with_the_inverting_state():
    cell, spice, deck = fake_deck("hd", "xor2_1")
    arc = next(arc for arc in cell.arcs if arc.pin == "A" and arc.sense == "positive_unate")
    benches._wire_ring(deck, cell.arcs, arc, 1)
    # stages 1 to 4 hold B low, stage 5 holds it high; every bank holds it low
    assert "alter rh4_b 0.001" in spice.commands
    assert not any(command in spice.commands for command in ("alter rh0_b 0.001", "alter rh3_b 0.001",
                                                             "alter rh9_b 0.001"))


def test_ring_of_the_wrong_deck_fails():
    cell, _, deck = inverter_deck()
    with pytest.raises(benches.BenchError, match="stage 5"):
        benches._wire_ring(deck, [], catalogue.load("hd", CORNER, "inv_1").arcs[0], 1)
    buffer = catalogue.load("hd", CORNER, "buf_1")
    _, _, plain = fake_deck("hd", "buf_1")
    with pytest.raises(benches.BenchError, match="stage 5"):
        benches._wire_ring(plain, buffer.arcs, buffer.arcs[0], 1)


def test_cell_with_and_without_inverting_states_is_refused():
    import dataclasses

    from accord import logic
    from accord.characterise import closing_inverter

    cell = catalogue.load("hd", CORNER, "nand2_1")
    mixed = dataclasses.replace(cell, arcs=logic.arcs("A&!B", ["A", "B"], "Y"))
    with pytest.raises(benches.BenchError, match="with and without"):
        closing_inverter(mixed, CORNER)
    assert closing_inverter(cell, CORNER) is None
    assert closing_inverter(catalogue.load("hd", CORNER, "buf_1"), CORNER).name == "sky130_fd_sc_hd__inv_1"


@pytest.mark.parametrize("sense, rail, stage, high", [("positive_unate", "high", 1, True),
                                                      ("positive_unate", "low", 2, False),
                                                      ("negative_unate", "low", 1, False),
                                                      ("negative_unate", "high", 2, False)])
def test_measured_stages_follow_the_sense(sense, rail, stage, high):
    from accord.characterise import logic_levels

    held = {held_rail: {"outputs": {str(stage): (1.8 if held_rail == rail else 0.0) if high else
                                    (0.0 if held_rail == rail else 1.8)}} for held_rail in ("low", "high")}
    assert logic_levels(held, 1.8, sense) == (1.8, 0.0)
    assert benches.measured_stages(type("Arc", (), {"sense": sense})()) == (
        (1, 2) if sense == "positive_unate" else (1, 2, 3))


def test_unknown_sense_has_no_levels():
    from accord.characterise import logic_levels

    with pytest.raises(benches.BenchError, match="sense"):
        logic_levels({"low": {"outputs": {"1": 0.0}}, "high": {"outputs": {"1": 1.8}}}, 1.8, "non_unate")


# shunt on the sweep switch

def test_shunt_sets_the_sweep_switch_and_idle_removes_it():
    _, spice, deck = fake_deck("hd", "inv_1")
    deck.shunt(2, 10e6)
    deck.shunt(2, 10e6)
    assert [command for command in spice.commands if command.startswith("alter rw2")] == ["alter rw2 1e+07"]
    before = len(spice.commands)
    deck.idle()
    assert "alter rw2 1e+15" in spice.commands[before:]
    deck.sweep(2, True)
    assert spice.commands.count("alter rw2 0.001") == 1


@pytest.mark.parametrize("resistance", [0.0, -1e6])
def test_shunt_that_is_no_resistor_fails(resistance):
    _, _, deck = fake_deck("hd", "inv_1")
    with pytest.raises(DeckError, match="is not a resistor"):
        deck.shunt(0, resistance)


def test_failed_array_returns_the_deck_to_gear(monkeypatch):
    cell, spice, deck = fake_deck("hd", "inv_1")
    ring = {"period": 300e-12, "slew_rise": 30e-12, "slew_fall": 20e-12}
    thresholds = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)

    def failing(text):
        if text.startswith("tran"):
            raise measure.MeasurementError("timestep too small")
        return FakeSpice.command(spice, text)

    monkeypatch.setattr(spice, "command", failing)
    with pytest.raises(measure.MeasurementError):
        benches.array_frequency(deck, cell.arcs[0], 1, ring, thresholds)
    methods = [command for command in spice.commands if command.startswith("option method")]
    assert methods == ["option method=trap", "option method=gear"]
