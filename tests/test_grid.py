import copy
import json
from pathlib import Path

import numpy as np
import pytest

from accord import catalogue, grid, grid_bench, kits, measure, models, nldm, published, reference
from accord.errors import AccordError
from accord.grid import GridError
from accord.kits import KitError, TimingIndex
from tests.spice_jobs import grid_points, isolated, stack_edge_both_ways

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
PS = 1e-12
FF = 1e-15
VDD = 1.8
THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


# shipped index grids

def test_hd_inverter_index_in_seconds_and_farads():
    [index] = kits.read_timing_indices(HD, CORNER, "inv_1")
    assert (index.related_pin, index.when, index.sense) == ("A", None, "negative_unate")
    assert len(index.slews) == len(index.loads) == 7
    assert index.slews[0] == pytest.approx(10 * PS) and index.slews[-1] == pytest.approx(1500 * PS)
    assert index.loads[0] == pytest.approx(0.5 * FF) and index.loads[-1] == pytest.approx(181.284 * FF)


@pytest.mark.parametrize("variables", ['variable_1 : "total_output_net_capacitance"; '
                                       'variable_2 : "input_net_transition";',
                                       'variable_1 : "input_net_transition";'])
def test_a_template_that_does_not_index_slew_then_load_fails(variables):
    header = f'lu_table_template ("del_1_7_7") {{ {variables} }}'
    with pytest.raises(KitError):
        kits._check_template(header, "del_1_7_7", "cell_rise", Path("nokit.lib"))


def test_a_template_that_the_header_lacks_fails():
    with pytest.raises(KitError, match="does not define"):
        kits._check_template('lu_table_template ("other") { }', "del_1_7_7", "cell_rise", Path("nokit.lib"))


def index(pin, when, sense="negative_unate"):
    return TimingIndex(pin, when, sense, (1e-11, 2e-11), (1e-15, 2e-15))


def arc_of(cell, pin, when=""):
    library, name = cell
    return next(arc for arc in catalogue.load(library, CORNER, name).arcs if arc.pin == pin and arc.when_string == when)


@pytest.mark.parametrize("when, sense", [("!B", "positive_unate"), ("B", "negative_unate")])
def test_hd_xor_picks_the_group_of_its_sense(when, sense):
    arc = arc_of((HD, "xor2_1"), "A", when)
    indices = [index("A", None, "positive_unate"), index("A", None, "negative_unate")]
    assert grid.arc_index(indices, arc, "xor2_1").sense == sense


@pytest.mark.parametrize("when", ["!A1&!A2", "!A1&A2", "A1&!A2"])
def test_hdll_state_picks_its_own_group(when):
    arc = arc_of((HDLL, "a21oi_2"), "B1", when)
    indices = [index("B1", "(!A1&!A2)"), index("B1", "(!A1&A2)"), index("B1", "(A1&!A2)")]
    assert grid._same_state(grid.arc_index(indices, arc, "a21oi_2").when, arc)


@pytest.mark.parametrize("indices", [[], [index("B1", "(A1&A2)")], [index("B1", "(!A1&!A2)"), index("B1", "!A1&!A2")],
                                     [index("B1", "(!A1&!A2)", "positive_unate")], [index("B1", "(!A1&&)")]])
def test_a_state_without_exactly_one_group_fails(indices):
    with pytest.raises(GridError):
        grid.arc_index(indices, arc_of((HDLL, "a21oi_2"), "B1", "!A1&!A2"), "a21oi_2")


def test_every_characterised_arc_has_its_shipped_group():
    for library in (HD, HDLL):
        for name in kits.CHARACTERISED_CELLS:
            cell = catalogue.load(library, CORNER, name)
            indices = kits.read_timing_indices(library, CORNER, name)
            assert all(grid.arc_index(indices, arc, name) for arc in cell.arcs)


# delay and slew of one edge

TIME = np.linspace(0, 400 * PS, 40001)


def ramp(start, duration, rising):
    fraction = np.clip((TIME - start) / duration, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def test_edge_figures_against_straight_ramps():
    # input rises through 0.9 V at 70 ps; the output falls from 1.8 V to 0 from 90 to 190 ps, so it
    # crosses 0.9 V at 140 ps and 1.44 V and 0.36 V at 110 and 170 ps
    found = grid_bench.grid_figures(TIME, ramp(20 * PS, 100 * PS, True), ramp(90 * PS, 100 * PS, False), VDD, THRESHOLDS,
                                 "fall", "rise", order=1)
    assert found["delay"] == pytest.approx(70 * PS, abs=1e-6 * PS)
    assert found["slew"] == pytest.approx(60 * PS, abs=1e-6 * PS)


def test_slew_is_divided_by_the_derate():
    derated = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.75)
    found = grid_bench.grid_figures(TIME, ramp(20 * PS, 100 * PS, False), ramp(90 * PS, 100 * PS, True), VDD, derated,
                                 "rise", "fall", order=1)
    assert found["slew"] == pytest.approx(80 * PS, abs=1e-6 * PS)


def test_a_negative_delay_is_kept():
    found = grid_bench.grid_figures(TIME, ramp(20 * PS, 300 * PS, True), ramp(60 * PS, 50 * PS, False), VDD, THRESHOLDS,
                                 "fall", "rise", order=1)
    assert found["delay"] == pytest.approx(-85 * PS, abs=1e-6 * PS)


def test_an_output_short_of_its_far_threshold_asks_for_a_longer_run():
    assert grid_bench.grid_figures(TIME, ramp(20 * PS, 100 * PS, True), ramp(300 * PS, 400 * PS, False), VDD,
                                THRESHOLDS, "fall", "rise") is None


def test_an_output_that_starts_away_from_its_rail_fails():
    with pytest.raises(grid_bench.BenchError, match="starts"):
        grid_bench.grid_figures(TIME, ramp(20 * PS, 100 * PS, True), ramp(90 * PS, 100 * PS, False) - 0.1, VDD,
                             THRESHOLDS, "fall", "rise")


def test_the_opposite_output_edge_fails():
    with pytest.raises(grid_bench.BenchError):
        grid_bench.grid_figures(TIME, ramp(20 * PS, 100 * PS, True), ramp(90 * PS, 100 * PS, False), VDD, THRESHOLDS,
                             "rise", "rise")


def test_a_glitch_through_the_threshold_fails():
    output = ramp(90 * PS, 100 * PS, False)
    output[(TIME > 30 * PS) & (TIME < 35 * PS)] = 0.5
    with pytest.raises(grid_bench.BenchError, match="crosses its threshold"):
        grid_bench.grid_figures(TIME, ramp(20 * PS, 100 * PS, True), output, VDD, THRESHOLDS, "fall", "rise")


def test_an_input_that_never_switches_fails():
    with pytest.raises(grid_bench.BenchError, match="input"):
        grid_bench.grid_figures(TIME, np.zeros_like(TIME), ramp(90 * PS, 100 * PS, False), VDD, THRESHOLDS,
                             "fall", "rise")


def test_run_length_is_the_ramp_and_twice_the_expected_edge():
    assert grid_bench.grid_stop(100 * PS, -30 * PS) == pytest.approx(grid_bench.GRID_START + 160 * PS)


# lines from the committed reference data

def hd_table():
    return published.read_table(published.published_path(ROOT, CORNER, HD))


def test_line_takes_the_pin_capacitance_of_the_input_edge_equal_to_the_output_edge():
    table = hd_table()
    lines = grid.reference_lines(table, f"{HD}__nand3_1")
    for row in table.rows:
        if row.texts["cell"] == f"{HD}__nand3_1" and row.texts["pin"] == "C":
            line = lines[("C", row.texts["when"], row.texts["edge"])]["delay"]
            assert line.c_in == pytest.approx(row.numbers[f"pin_{row.texts['edge']}_ff"] * FF, rel=1e-12, abs=0)
            assert line.c_in != pytest.approx(row.numbers[f"pin_{measure.opposite(row.texts['edge'])}_ff"] * FF,
                                              rel=1e-4, abs=0)
            assert line(line.c_in) == pytest.approx((row.numbers["t0_ps"] + row.numbers["t1_ps"]) * PS)


def test_slew_line_is_the_least_squares_line_of_the_ring_slews():
    table = hd_table()
    row = next(row for row in table.rows if row.texts["cell"] == f"{HD}__inv_1" and row.texts["edge"] == "rise")
    line = grid.reference_lines(table, f"{HD}__inv_1")[("A", "", "rise")]["slew"]
    fanouts = np.array([1, 2, 4])
    slope, intercept = np.polyfit(fanouts, [row.numbers[f"slew_fo{fanout}_ps"] for fanout in fanouts], 1)
    assert (line.intercept / PS, line.slope / PS) == pytest.approx((intercept, slope), rel=1e-9)


def test_an_arc_without_rows_fails():
    with pytest.raises(GridError, match="no row"):
        grid.arc_lines({}, arc_of((HD, "inv_1"), "A"), "inv_1")


# committed model files, made here in closed form

def no_change(commit):
    return []


def closed_form(line, curvature):
    def value(slew, load):
        return line(load) + 0.2 * slew + curvature * PS * np.log(slew / 1e-11) * np.log(load / 1e-16)
    return value


def inverter_model(miss=1.0):
    """A model file of hd inv_1 whose values follow closed forms; miss scales one unseen delay's error."""
    table = hd_table()
    lines = grid.reference_lines(table, f"{HD}__inv_1")
    arc = arc_of((HD, "inv_1"), "A")
    [shipped] = kits.read_timing_indices(HD, CORNER, "inv_1")
    forms, surfaces = {}, {}
    for edge in grid.EDGES:
        for number, quantity in enumerate(grid.QUANTITIES):
            line = lines[("A", "", edge)][quantity]
            forms[(edge, quantity)] = closed_form(line, 0.3 + number)
            values = [[forms[(edge, quantity)](slew, load) for load in shipped.loads] for slew in shipped.slews]
            surfaces[(edge, quantity)] = nldm.Surface.fit(line, shipped.slews, shipped.loads, values)
    ordered = [surfaces[(edge, quantity)] for edge in grid.EDGES for quantity in grid.QUANTITIES]
    slews, loads = nldm.refine(ordered)
    chosen = nldm.unseen_points(ordered, slews, loads, shipped.slews, shipped.loads, f"{HD}/inv_1/A:-")
    directs = {key: [float(form(slew, load)) for slew, load in chosen] for key, form in forms.items()}
    if miss != 1.0:
        lookup = nldm.bilinear(slews, loads, nldm.table(surfaces[("rise", "delay")], slews, loads), *chosen[0])
        # the direct value sits below the lookup by miss times the bound that it sets itself
        direct = lookup - miss * nldm.GATE_PS * PS
        if nldm.GATE_PCT / 100 * abs(direct) > nldm.GATE_PS * PS:
            direct = lookup / (1 + miss * nldm.GATE_PCT / 100)
        directs[("rise", "delay")][0] = float(direct)
    record = grid.arc_record(arc, shipped, surfaces, slews, loads, chosen, directs)
    return {"generated_by": "`accord grid --cells inv_1` at commit 0123456789ab; do not edit", "library": HD,
            "cell": f"{HD}__inv_1", "corner": CORNER, "reference": f"runs/reference/{HD}.{CORNER}.csv",
            "step": {}, "cost": {}, "arcs": [record]}


@pytest.fixture(scope="module")
def passing_model():
    return inverter_model()


def project(tmp_path, model, pending="accord:release:other   a reason\n"):
    """A checkout with the inv_1 rows of the committed hd table, one model file and a pending list."""
    source = published.published_path(ROOT, CORNER, HD).read_text().splitlines()
    kept = [line for line in source if line.startswith("#") or line.startswith("release,") or "__inv_1," in line]
    target = published.published_path(tmp_path, CORNER, HD)
    target.parent.mkdir(parents=True)
    target.write_text("\n".join(kept) + "\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(pending)
    if model is not None:
        path = grid.committed_path(tmp_path, CORNER, HD, "inv_1")
        path.parent.mkdir(parents=True)
        path.write_text(model if isinstance(model, str) else json.dumps(model))
    return tmp_path


def test_closed_form_model_passes(tmp_path, passing_model):
    problems, summary = models.check(project(tmp_path, passing_model), CORNER, [HD], changed=no_change)
    assert problems == []
    [(_, _, _, checked)] = summary
    assert checked["A:-"]["passes"]


@pytest.mark.parametrize("miss, passing", [(0.999, True), (1.001, False)])
def test_unseen_delay_just_inside_and_just_past_the_bound(tmp_path, miss, passing):
    model = inverter_model(miss)
    assert model["arcs"][0]["gate"]["passes"] is passing
    problems, _ = models.check(project(tmp_path, model), CORNER, [HD], changed=no_change)
    assert (problems == []) is passing


def test_a_listed_miss_passes_and_a_listed_pass_is_stale(tmp_path, passing_model):
    listing = f"{models.liberty_key(HD, 'inv_1')}   left out\n"
    assert models.check(project(tmp_path / "miss", inverter_model(1.001), listing), CORNER, [HD], changed=no_change)[0] == []
    [problem] = models.check(project(tmp_path / "pass", passing_model, listing), CORNER, [HD], changed=no_change)[0]
    assert "stands in signoff/pending" in problem


def garble(model, change):
    model = copy.deepcopy(model)
    record = model["arcs"][0]
    if change == "coefficient":
        record["surfaces"]["fall"]["slew"]["coefficients"][3] *= 1.001
    elif change == "value":
        record["surfaces"]["rise"]["delay"]["values"][2][2] *= 1.01
    elif change == "unseen point":
        record["unseen"]["points"][9][0] *= 1.01
    elif change == "refined grid":
        record["refined"]["loads"].pop(3)
    elif change == "stored gate":
        record["gate"]["passes"] = False
    elif change == "missing surface":
        del record["surfaces"]["fall"]
    elif change == "text value":
        record["unseen"]["direct"]["rise"]["slew"][0] = "fast"
    elif change == "line":
        record["surfaces"]["rise"]["delay"]["line"]["slope"] *= 1.001
    elif change == "other cell":
        model["cell"] = f"{HD}__nand3_1"
    elif change == "no command":
        del model["generated_by"]
    return model


@pytest.mark.parametrize("change", ["coefficient", "value", "unseen point", "refined grid", "stored gate",
                                    "missing surface", "text value", "line", "other cell", "no command"])
def test_a_garbled_model_fails(tmp_path, passing_model, change):
    with pytest.raises(GridError):
        models.check(project(tmp_path, garble(passing_model, change)), CORNER, [HD], changed=no_change)


@pytest.mark.parametrize("text", ["", "{", "[]", "{\"arcs\": 3}"])
def test_an_unreadable_model_file_fails(tmp_path, text):
    with pytest.raises(GridError):
        models.check(project(tmp_path, text), CORNER, [HD], changed=no_change)


def test_a_committed_cell_without_a_model_fails(tmp_path):
    with pytest.raises(GridError, match="no model file"):
        models.check(project(tmp_path, None), CORNER, [HD], changed=no_change)


# a fresh run against the committed one

def shifted(model, quantity, change):
    model = copy.deepcopy(model)
    values = model["arcs"][0]["unseen"]["direct"]["fall"][quantity]
    values[4] += change(values[4])
    return model


@pytest.mark.parametrize("quantity, pct, ps", [("delay", 0.1, 0.05), ("slew", 0.5, 0.1)])
@pytest.mark.parametrize("scale, passing", [(0.99, True), (1.01, False)])
def test_fresh_values_just_inside_and_past_the_repeat_tolerance(passing_model, quantity, pct, ps, scale, passing):
    def change(value):
        return scale * max(pct / 100 * abs(value), ps * PS)

    for sign in (1, -1):
        fresh = shifted(passing_model, quantity, lambda value: sign * change(value))
        assert (models.compare_fresh(fresh, passing_model, "fresh") == []) is passing


def test_fresh_run_with_other_unseen_points_fails(passing_model):
    fresh = garble(passing_model, "unseen point")
    assert "other unseen points" in models.compare_fresh(fresh, passing_model, "fresh")[0]


# bench against a separate deck

@pytest.mark.spice
def test_a_stack_edge_in_the_bench_matches_its_own_deck_from_dc():
    in_bench, alone, transients, loads = isolated(stack_edge_both_ways, HD, CORNER, "nand3_1", "C", "fall",
                                                  282.311 * PS, 0.5 * FF, 9)
    assert transients == 1 and loads == 2
    assert in_bench["delay"] == pytest.approx(alone["delay"], abs=0.1 * PS)
    assert in_bench["slew"] == pytest.approx(alone["slew"], abs=0.1 * PS)


@pytest.mark.spice
def test_a_slow_ramp_that_once_stopped_ngspice_runs_to_its_end():
    # before the ramp's end was put on a whole step, this slew stopped on a time step too small at the run's end
    slow, near = 3.7623006465994215e-09, 3.762677e-09
    first, second = isolated(grid_points, HD, "ss_n40C_1v44", "inv_1", "fall", [(slow, 2.204446 * FF),
                                                                                 (near, 2.204446 * FF)], 1.0944e-9)
    assert first["delay"] == pytest.approx(second["delay"], abs=0.1 * PS)
    assert first["slew"] == pytest.approx(second["slew"], abs=0.1 * PS)


@pytest.mark.parametrize("ramp", [6270.501077665702 * PS, 5000 * PS, 0.5 * PS, 1 * PS])
def test_the_ramp_ends_on_a_whole_step_within_a_step_of_its_start(ramp):
    start = grid_bench.ramp_start(ramp)
    assert grid_bench.GRID_START - 1e-18 <= start < grid_bench.GRID_START + grid_bench.GRID_STEP
    assert (start + ramp) / grid_bench.GRID_STEP == pytest.approx(round((start + ramp) / grid_bench.GRID_STEP),
                                                                  abs=1e-6)


def test_the_seeded_draw_is_the_same_in_every_process():
    # keyed by a checksum of the name, never by Python's salted hash
    first = nldm.random_points((10 * PS, 1500 * PS), (0.5 * FF, 181.284 * FF), f"{HD}/inv_1/A:-")[0]
    assert first == pytest.approx((387.7706726842234 * PS, 97.1289167417742 * FF), rel=1e-12)


def test_a_model_made_with_an_older_bench_is_stale(tmp_path, passing_model):
    [problem] = models.check(project(tmp_path, passing_model), CORNER, [HD],
                             changed=lambda commit: ["accord/grid_bench.py"])[0]
    assert "older accord/grid_bench.py" in problem


def test_a_model_from_an_unknown_commit_fails(tmp_path, passing_model):
    with pytest.raises(GridError, match="0123456789ab"):
        models.check(project(tmp_path, passing_model), CORNER, [HD])


# grouping and reruns of the bench, on a deck that answers in closed form

class FakeSpice:
    """Outputs that fall linearly over 100 ps, starting a set time after each input ramp ends."""

    def __init__(self, deck, lag):
        self.deck, self.lag, self.stops, self.time = deck, lag, [], None

    def command(self, text):
        if text.startswith("tran"):
            stop = float(text.split()[2])
            self.stops.append(stop)
            self.time = np.linspace(0, stop, 20001)

    def clear(self):
        self.time = None

    def vector(self, name):
        if name == "time":
            return self.time
        index = int(name[1:].split("_")[0])
        (_, start), (begin, _), (end, level) = self.deck.sources[index]
        rising = level > start
        if name.startswith("a"):
            return np.interp(self.time, [0, begin, end, end + 1], [start, start, level, level])
        late = end + self.lag
        return np.interp(self.time, [0, late, late + 100 * PS, late + 1], [VDD, VDD, 0, 0] if rising else [0, 0, VDD, VDD])


class FakeDeck:
    vdd = VDD

    def __init__(self, lag, instances=10):
        self.cell_instances = list(range(instances))
        self.sources = {}
        self.spice = FakeSpice(self, lag)

    def idle(self):
        self.sources = {}

    def method(self, name):
        pass

    def set_side(self, index, when):
        pass

    def connect(self, index, pin, to):
        assert to == "source"

    def load(self, index, capacitance):
        pass

    def drive(self, index, points):
        self.sources[index] = points


def fake_points(count, estimate):
    arc = arc_of((HD, "inv_1"), "A")
    return [grid_bench.GridPoint(arc, "fall", 10 * PS * (number + 1), FF, estimate) for number in range(count)]


def test_points_run_ten_at_a_time_in_the_given_order():
    deck = FakeDeck(lag=10 * PS)
    results, cost = grid_bench.grid(deck, fake_points(23, 200 * PS), THRESHOLDS)
    assert cost["transients"] == 3 and all(result["runs"] == 1 for result in results)
    # each ramp ends at 20 ps plus its length, and the output crosses 0.9 V 60 ps after that
    for number, result in enumerate(results):
        ramp = measure.ramp_duration(10 * PS * (number + 1), THRESHOLDS, "rise")
        assert result["delay"] == pytest.approx(ramp / 2 + 60 * PS, abs=0.1 * PS)


def test_a_point_short_of_its_threshold_runs_again_twice_as_long():
    deck = FakeDeck(lag=300 * PS)
    results, cost = grid_bench.grid(deck, fake_points(1, 100 * PS), THRESHOLDS)
    assert results[0]["runs"] == 2 and cost["transients"] == 2
    assert deck.spice.stops[1] - grid_bench.GRID_START == pytest.approx(2 * (deck.spice.stops[0] - grid_bench.GRID_START),
                                                                         rel=1e-3)


def test_a_point_that_never_settles_fails_after_its_reruns():
    deck = FakeDeck(lag=1e-6)
    with pytest.raises(grid_bench.BenchError, match="after 4 runs"):
        grid_bench.grid(deck, fake_points(1, 100 * PS), THRESHOLDS)
    assert len(deck.spice.stops) == grid_bench.GRID_RERUNS + 1


@pytest.mark.parametrize("model, listing, code", [("pass", "", 0), ("miss", "", 1), ("garbled", "", 2),
                                                  ("pass", "accord:liberty:sky130_fd_sc_hd/inv_1 left out\n", 1)])
def test_check_models_exit_codes(tmp_path, monkeypatch, passing_model, model, listing, code):
    from accord import cli

    chosen = {"pass": passing_model, "miss": inverter_model(1.5), "garbled": "{"}[model]
    root = project(tmp_path, chosen, listing or "accord:release:other   a reason\n")
    monkeypatch.setattr(published, "stale", lambda commit, root, files=None: [])
    assert cli.main(["check-models", "--root", str(root), "--library", HD]) == code


@pytest.mark.parametrize("name", ["nokit/inv_1", "sky130_fd_sc_hd/nocell", "nocell"])
def test_grid_refuses_an_unknown_library_or_cell_before_any_worker(tmp_path, name):
    from accord import cli

    assert cli.main(["grid", "--build", str(tmp_path / "build"), "--cells", name]) == 2
    assert not (tmp_path / "build").exists()


def test_fresh_run_without_an_arc_fails(passing_model):
    fresh = copy.deepcopy(passing_model)
    fresh["arcs"] = []
    assert "no fresh record" in models.compare_fresh(fresh, passing_model, "fresh")[0]


def test_a_fresh_model_of_a_cell_not_named_is_still_compared(tmp_path, passing_model):
    root = project(tmp_path, passing_model)
    fresh = reference.cell_folder(tmp_path / "build", CORNER, HD, "inv_1") / grid.MODEL
    fresh.parent.mkdir(parents=True)
    fresh.write_text(json.dumps(shifted(passing_model, "delay", lambda value: 0.01 * abs(value) + 1 * PS)))
    [problem] = models.check(root, CORNER, [HD], build=tmp_path / "build", cells=[], changed=no_change)[0]
    assert "past 0.1 %" in problem


def test_a_named_cell_missing_from_the_build_fails(tmp_path, passing_model):
    with pytest.raises(GridError, match="no fresh model"):
        models.check(project(tmp_path, passing_model), CORNER, [HD], build=tmp_path / "build", cells=["inv_1"],
                     changed=no_change)


@pytest.mark.parametrize("change", ["text value", "missing surface", "coefficient"])
def test_a_garbled_fresh_model_fails(passing_model, change):
    with pytest.raises(GridError):
        models.compare_fresh(garble(passing_model, change), passing_model, "fresh")


def test_fresh_training_value_past_the_repeat_tolerance_fails(passing_model):
    fresh = copy.deepcopy(passing_model)
    surface = fresh["arcs"][0]["surfaces"]["rise"]["slew"]
    surface["values"][3][3] *= 1.0051
    surface.update(nldm.Surface.fit(nldm.Line(**surface["line"]), surface["slews"], surface["loads"],
                                    surface["values"]).record())
    [problem] = models.compare_fresh(fresh, passing_model, "fresh")
    assert "training rise slew" in problem


def test_report_refuses_a_model_without_its_cost(tmp_path, passing_model):
    from accord.reports import grid_report

    _, summary = models.check(project(tmp_path, passing_model), CORNER, [HD], changed=no_change)
    assert "| inv_1 | 1 |" in grid_report([(*entry[:2], {**entry[2], "cost": {"grid_seconds": 9.5, "transients": 14}},
                                            entry[3]) for entry in summary], CORNER, "accord grid-report")
    with pytest.raises(AccordError, match="no grid cost"):
        grid_report(summary, CORNER, "accord grid-report")
