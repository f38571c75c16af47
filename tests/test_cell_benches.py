import json

import pytest

from accord import catalogue, kits
from accord import benches
from accord.measure import opposite
from accord.deck import BANK_SUFFIX, INSTANCES, OFF, STAGES, cell_deck, kit_source
from accord.reference import reference_rows
from tests.spice_jobs import (array_with_additions, bank_against_instances, buffer_stage_by_ramp, chain_beside_ring, characterise_cell,
                              elr_on_ring_and_bank, isolated, rings_from_guesses, step_at_loads, tight_ring)

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def hd_inverter(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    result = isolated(characterise_cell, str(build), "sky130_fd_sc_hd", CORNER, "inv_1")
    assert result["status"] == "ok", result
    raw = json.loads((build / CORNER / "sky130_fd_sc_hd" / "inv_1" / "raw.json").read_text())
    return raw, {row["edge"]: row for row in reference_rows(raw)}


def test_deck_holds_ten_instances_and_one_model_library():
    cell = catalogue.load("hd", CORNER, "nand3_1")
    corner = kits.corner(CORNER)
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    lines = cell_deck(cell.full_name, CORNER, source, cell.subckt, cell.inputs, cell.output, corner.vdd)
    assert lines[0].startswith("* ")
    assert sum(1 for line in lines if line.lower().startswith(".lib ")) == 1
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == INSTANCES == 2 * STAGES
    banks = [line for line in instances if line.endswith(cell.full_name + BANK_SUFFIX)]
    assert [line.split()[0] for line in banks] == [f"x{index}" for index in range(STAGES, INSTANCES)]
    assert sum(1 for line in lines if line.lower().startswith(".subckt ")) == 2
    for pin in cell.inputs:
        for prefix in ("rr", "rh", "rl", "rs"):
            assert sum(1 for line in lines if line.startswith(f"{prefix}") and f"_{pin.lower()} " in line) == INSTANCES


@pytest.mark.spice
def test_one_model_load_per_cell(hd_inverter):
    raw, _ = hd_inverter
    assert raw["model_loads"] == 1


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fanout_two_is_slower_by_about_t1(hd_inverter, edge):
    # a fanout built with a multiplier adds drive current but no gate charge and shows almost no step
    _, rows = hd_inverter
    row = rows[edge]
    step = row["tpd_fo2_ps"] - row["tpd_fo1_ps"]
    assert step == pytest.approx(row["t1_ps"], rel=0.15)
    assert row["t1_ps"] > 5


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_step_discharge_matches_elr_integral(hd_inverter, edge):
    _, rows = hd_inverter
    assert abs(rows[edge]["step_error_pct"]) < 2


@pytest.mark.spice
def test_inverter_settled_pin_charge_is_the_ring_load_per_fanout(hd_inverter):
    # the settled charge runs between the same two DC states as the charge that a load copy of the ring takes from
    # its supply per period, so slew and load drop out; at tt_025C_1v80 they lie 0.2 % apart (2.057 and 2.061 fF)
    raw, rows = hd_inverter
    per_fanout = rows["rise"]["ceff_fo3_ff"] - rows["rise"]["ceff_fo2_ff"]
    assert rows["rise"]["pin_rise_ff"] == pytest.approx(per_fanout, rel=0.01)
    assert raw["pincap"]["measured"]["A:-"]["rise"] == pytest.approx(per_fanout * 1e-15, rel=0.01)


@pytest.mark.spice
def test_inverter_pin_charge_over_the_ramp_is_larger_for_the_rising_input(hd_inverter):
    # a rising input turns on the stronger pull-down, whose output moves further within the ramp and draws more
    # Miller charge through the gate-drain capacitance; both windows end before the output has settled
    _, rows = hd_inverter
    row = rows["rise"]
    assert row["pin_swing_rise_ff"] > 1.03 * row["pin_swing_fall_ff"]
    assert row["pin_swing_rise_ff"] < row["pin_rise_ff"]
    assert row["pin_swing_fall_ff"] < row["pin_fall_ff"]


@pytest.mark.spice
def test_edges_differ_and_pull_up_is_the_weaker(hd_inverter):
    # hd inv_1 has a 1.0 um pfet against a 0.65 um nfet, so the rise must be the slower edge
    _, rows = hd_inverter
    assert rows["rise"]["elr_50_100_kohm"] > 1.5 * rows["fall"]["elr_50_100_kohm"]
    assert rows["rise"]["t1_ps"] > rows["fall"]["t1_ps"]


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fanout3_gate_on_inverter(hd_inverter, edge):
    _, rows = hd_inverter
    assert rows[edge]["fo3_ratio"] <= 1


@pytest.mark.spice
def test_ring_levels_and_currents_are_physical(hd_inverter):
    raw, rows = hd_inverter
    array = raw["array"]["A:-"]
    assert 1.79 < array["v_high"] <= 1.8 + 1e-9
    assert 0 <= array["v_low"] < 0.01
    assert 0 < array["iddq"] < 1e-9
    for fanout in range(1, 4):
        assert rows["rise"][f"ceff_fo{fanout + 1}_ff"] > rows["rise"][f"ceff_fo{fanout}_ff"]


@pytest.mark.spice
@pytest.mark.parametrize("fanout", [1, 2, 3, 4])
def test_ring_period_is_five_stage_delays_of_each_edge(hd_inverter, fanout):
    _, rows = hd_inverter
    stages = 5 * (rows["rise"][f"tpd_fo{fanout}_ps"] + rows["fall"][f"tpd_fo{fanout}_ps"])
    assert rows["rise"][f"period_fo{fanout}_ps"] == pytest.approx(stages, rel=0.005)


@pytest.mark.spice
def test_ceff_step_per_fanout_is_about_one_input_capacitance(hd_inverter):
    # the kit's own pin capacitance serves as a second opinion only and is never reported
    _, rows = hd_inverter
    rise, fall = kits.read_cell("hd", CORNER, "inv_1").capacitance["A"]
    steps = [rows["rise"][f"ceff_fo{fanout + 1}_ff"] - rows["rise"][f"ceff_fo{fanout}_ff"] for fanout in (1, 2, 3)]
    for step in steps:
        assert step == pytest.approx(1e3 * (rise + fall) / 2, rel=0.25)


@pytest.mark.spice
def test_open_switches_leak_far_less_than_the_cell(hd_inverter):
    # a ring net meets at most six open switches: the sweep, the start switch, the idle bank's pin,
    # and the rail and source switches of the next stage's pin
    raw, _ = hd_inverter
    fixture_leakage = 6 * raw["vdd"] / OFF
    assert fixture_leakage < 0.02 * raw["array"]["A:-"]["iddq"]


@pytest.fixture(scope="module")
def slow_hdll_rings():
    return isolated(rings_from_guesses, "sky130_fd_sc_hdll", "ss_n40C_1v44", "inv_1", 1, (4.0, 0.25))


@pytest.mark.spice
@pytest.mark.parametrize("factor", [4.0, 0.25])
def test_slow_ring_is_accepted_from_a_guess_four_times_off(slow_hdll_rings, factor):
    first, rings = slow_hdll_rings
    ring = rings[factor]
    assert ring["period"] == pytest.approx(first["period"], rel=1e-3)
    for edge in ("rise", "fall"):
        assert ring[f"delay_{edge}"] == pytest.approx(first[f"delay_{edge}"], rel=1e-3)
    assert ring["cycles"] >= benches.RING_SETTLED_PERIODS


@pytest.mark.spice
def test_slow_ring_starts_late_and_is_counted_from_its_first_edge(slow_hdll_rings):
    # the hdll inv_1 ring at ss grows from the half-VDD start for about 14 periods
    first, rings = slow_hdll_rings
    startup = (first["first_edge"] - 50e-12) / first["period"]
    assert startup > 8
    assert first["accepted_from"] >= first["first_edge"]
    # a guess four times too long is run again at the measured period
    assert len(rings[4.0]["attempts"]) >= 2
    assert rings[4.0]["attempts"][-1]["period"] < 0.75 * rings[4.0]["attempts"][0]["period"]


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_stage_has_no_history(hd_inverter, edge):
    raw, _ = hd_inverter
    stage = raw["stage"]["A:-"]
    assert stage[f"rest_{edge}"] == pytest.approx(stage[f"delay_{edge}"], rel=1e-3)


@pytest.fixture(scope="module")
def stack_chain():
    return isolated(chain_beside_ring, "sky130_fd_sc_hd", CORNER, "nand3_1", "C")


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_at_the_ring_period_switches_as_the_ring_does(stack_chain, edge):
    ring, stage = stack_chain
    assert stage["period"] == ring["period"]
    assert stage[f"delay_{edge}"] == pytest.approx(ring[f"delay_{edge}"], rel=2e-3)


@pytest.mark.spice
def test_stack_falls_slower_from_rest(stack_chain):
    # the inner nodes of the nand3_1 pull-down hold their DC charge before the first fall from rest
    _, stage = stack_chain
    assert stage["rest_fall"] > 1.02 * stage["delay_fall"]
    assert stage["rest_rise"] == pytest.approx(stage["delay_rise"], rel=1e-2)


@pytest.mark.spice
@pytest.mark.parametrize("library, cell", [("sky130_fd_sc_hd", "inv_1"), ("sky130_fd_sc_hd", "o21ai_4"),
                                           ("sky130_fd_sc_hdll", "a21oi_2"), ("sky130_fd_sc_hdll", "inv_8")])
def test_bank_of_three_loads_as_three_cells(library, cell):
    # the hdll devices carry m = 2 and 8 on their own lines, which the bank multiplies; a bank at m = 3
    # instead of 3 times the netlist's m is 30 % fast on a21oi_2 and 62 % on inv_8
    delays = isolated(bank_against_instances, library, CORNER, cell, 3)
    for edge in ("rise", "fall"):
        assert delays[("yb", edge)] == pytest.approx(delays[("ya", edge)], rel=1e-4)


@pytest.mark.spice
@pytest.mark.parametrize("library, corner, cell, pin, fanout, guess", [
    ("sky130_fd_sc_hd", CORNER, "inv_1", "A", 3, 300e-12),
    ("sky130_fd_sc_hd", CORNER, "nand3_1", "C", 3, 600e-12),
    ("sky130_fd_sc_hdll", CORNER, "nand3_1", "A", 3, 600e-12),
    # trap at P/200 with linear crossings missed 0.1 % here (+0.13 % rise, -0.14 % fall)
    ("sky130_fd_sc_hd", "ss_n40C_1v44", "inv_1", "A", 4, 1.5e-9),
])
def test_ring_settings_agree_with_a_tight_reference(library, corner, cell, pin, fanout, guess):
    ring, tight = isolated(tight_ring, library, corner, cell, pin, fanout, guess)
    assert ring["period"] == pytest.approx(tight["period"], rel=1e-3)
    assert ring["idda"] == pytest.approx(tight["idda"], rel=1e-3)
    for edge in ("rise", "fall"):
        assert ring[f"delay_{edge}"] == pytest.approx(tight[f"delay_{edge}"], rel=1e-3)
        # the 20 % and 80 % crossings of a fall are 0.31 % long at most, which the ring delay does not use
        assert ring[f"slew_{edge}"] == pytest.approx(tight[f"slew_{edge}"], rel=5e-3)


@pytest.mark.spice
def test_bank_at_one_cell_sweeps_as_a_ring_instance():
    # hdll o21ai_4 carries m = 4, which a bank at one cell must keep
    currents = isolated(elr_on_ring_and_bank, "sky130_fd_sc_hdll", CORNER, "o21ai_4")
    for ring, bank in currents.values():
        assert bank == pytest.approx(ring, rel=1e-6, abs=1e-15)


def characterised(tmp_path_factory, library, cell):
    build = tmp_path_factory.mktemp("build")
    result = isolated(characterise_cell, str(build), library, CORNER, cell)
    assert result["status"] == "ok", result
    raw = json.loads((build / CORNER / library / cell / "raw.json").read_text())
    return raw, reference_rows(raw)


@pytest.fixture(scope="module")
def hd_buffer(tmp_path_factory):
    return characterised(tmp_path_factory, "sky130_fd_sc_hd", "buf_1")


@pytest.fixture(scope="module")
def hd_xor(tmp_path_factory):
    return characterised(tmp_path_factory, "sky130_fd_sc_hd", "xor2_1")


@pytest.mark.spice
def test_buffer_ring_rise_is_a_ramp_driven_stage(hd_buffer):
    # at fanout 4 the ring's rise (116.2 ps) and fall (86.7 ps) are 25 % apart, while at fanout 1 they are equal;
    # a ramp of the ring's slew into the same load gives the rise 1.6 % and the fall 6.2 % short, because the
    # ring's edges are not ramps, and a swapped edge 29 to 43 % off
    raw, _ = hd_buffer
    ring = raw["rings"]["A:-"]["4"]
    delays = isolated(buffer_stage_by_ramp, "sky130_fd_sc_hd", CORNER, 4,
                      {"rise": ring["slew_rise"], "fall": ring["slew_fall"]})
    assert ring["delay_rise"] == pytest.approx(delays["rise"], rel=0.05)
    assert ring["delay_fall"] == pytest.approx(delays["fall"], rel=0.1)
    for edge in ("rise", "fall"):
        swapped = opposite(edge)
        assert abs(ring[f"delay_{swapped}"] - delays[edge]) > 0.2 * delays[edge]


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_buffer_elr_agrees_with_its_step_discharge(hd_buffer, edge):
    _, rows = hd_buffer
    [row] = [row for row in rows if row["edge"] == edge]
    assert abs(row["step_error_pct"]) < 2


@pytest.mark.spice
def test_buffer_ring_closes_with_the_inverter_and_measures_stages_two_and_three(hd_buffer):
    raw, rows = hd_buffer
    assert raw["model_loads"] == 1
    assert sorted(raw["array"]["A:-"]["held"]["low"]["outputs"]) == ["1", "2"]
    for row in rows:
        assert row["v_high_v"] == pytest.approx(1.8, abs=1e-6) and row["v_low_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.spice
def test_xor_states_are_told_apart_by_sense(hd_xor):
    # every stage's rise and fall add up to a fifth of the period, within the 6 % that a different stage 5
    # allows; an input edge paired by the wrong sense gives about 0.4 of the period for one edge alone
    raw, rows = hd_xor
    by_key = {(row["pin"], row["when"], row["edge"]): row for row in rows}
    assert {(pin, when): by_key[(pin, when, "rise")]["sense"] for pin, when, _ in by_key} == {
        ("A", "!B"): "positive_unate", ("A", "B"): "negative_unate",
        ("B", "!A"): "positive_unate", ("B", "A"): "negative_unate"}
    for pin, when, edge in by_key:
        if edge != "rise":
            continue
        rise, fall = by_key[(pin, when, "rise")], by_key[(pin, when, "fall")]
        for fanout in (1, 2, 3, 4):
            stage_pair = rise[f"tpd_fo{fanout}_ps"] + fall[f"tpd_fo{fanout}_ps"]
            assert stage_pair == pytest.approx(rise[f"period_fo{fanout}_ps"] / 5, rel=0.1)
    # the rows follow the arcs' keys, not their order in the raw data
    shuffled = {**raw, "arcs": list(reversed(raw["arcs"]))}
    again = {(row["pin"], row["when"], row["edge"]): row for row in reference_rows(shuffled)}
    assert again == by_key
    assert by_key[("A", "!B", "fall")]["tpd_fo4_ps"] < 0.95 * by_key[("A", "B", "fall")]["tpd_fo4_ps"]


# array frequency bench

ADDED_LOAD = 5e-15
ADDED_SHUNT = 10e6


@pytest.fixture(scope="module")
def hd_inverter_array():
    return isolated(array_with_additions, "sky130_fd_sc_hd", CORNER, "inv_1", (1, 4), ADDED_LOAD, ADDED_SHUNT)


@pytest.mark.spice
@pytest.mark.parametrize("fanout", [1, 4])
def test_array_capacitor_raises_c_l_by_itself(hd_inverter_array, fanout):
    # the slower edges add short-circuit charge, 1.5 % of the capacitor at fanout 1 and 0.8 % at fanout 4
    lines = hd_inverter_array["lines"][fanout]
    assert lines["load"]["c_l"] - lines["alone"]["c_l"] == pytest.approx(ADDED_LOAD, rel=0.02)


@pytest.mark.spice
@pytest.mark.parametrize("fanout", [1, 4])
def test_array_shunt_raises_i_l_by_its_mean_current(hd_inverter_array, fanout):
    # the resistor carries V_H / R while the output is high, half of each period
    lines = hd_inverter_array["lines"][fanout]
    expected = hd_inverter_array["v_high"] / (2 * ADDED_SHUNT)
    assert lines["shunt"]["i_l"] - lines["alone"]["i_l"] == pytest.approx(expected, rel=0.02)
    assert lines["shunt"]["c_l"] == pytest.approx(lines["alone"]["c_l"], rel=0.01)


@pytest.mark.spice
def test_array_line_fits_at_every_addition(hd_inverter_array):
    assert all(line["residual"] < 1e-3 for lines in hd_inverter_array["lines"].values() for line in lines.values())


@pytest.mark.spice
@pytest.mark.parametrize("fanout", [1, 2, 3, 4])
def test_array_c_l_agrees_with_ceff_ring(hd_inverter, fanout):
    # both are the charge of one switching stage per cycle, at the ring's frequency and below it
    _, rows = hd_inverter
    row = rows["rise"]
    assert row[f"c_l_array_fo{fanout}_ff"] == pytest.approx(row[f"ceff_fo{fanout}_ff"], rel=0.01)


@pytest.fixture(scope="module")
def slow_xor_steps():
    return isolated(step_at_loads, "sky130_fd_sc_hd", "ss_n40C_1v44", "xor2_1", (1e-12, benches.STEP_LOAD))


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_two_stage_step_at_the_slow_corner_is_one_discharge(slow_xor_steps, edge):
    # xor2_1 A with B low reaches the output through the cell's inner stage, whose transition added 6.5 % to
    # the fall at 1 pF; the bench's load leaves it and the cell's own output capacitance under 0.4 %
    integral = slow_xor_steps["integrals"]["A:!B"][edge]
    small, large = (slow_xor_steps["times"][repr(load)]["A:!B"][edge] for load in (1e-12, benches.STEP_LOAD))
    slope = (large - small) / (benches.STEP_LOAD - 1e-12)
    fixed = large - slope * benches.STEP_LOAD
    assert slope == pytest.approx(integral, rel=1e-3)
    assert 0 < fixed < 0.004 * large
    assert abs(large - benches.STEP_LOAD * integral) < 0.02 * benches.STEP_LOAD * integral
