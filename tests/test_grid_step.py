import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from accord import catalogue, grid, grid_bench, kits, measure
from accord.benches import BenchError
from accord.kits import KitError
from accord.published import read_table
from tests.spice_jobs import isolated

ROOT = Path(__file__).resolve().parent.parent
HD = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
SLOW = "ss_n40C_1v44"
PS = 1e-12
FF = 1e-15
VDD = 1.8
THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
BASE = grid_bench.LADDER_BASE
STEPS = grid_bench.RUN_STEPS


# ladder

@pytest.mark.parametrize("rung", range(8))
def test_the_ladder_is_a_quarter_picosecond_times_a_power_of_two(rung):
    step = 0.25 * PS * 2 ** rung
    assert grid_bench.ladder_step(STEPS * step) == step
    assert grid_bench.ladder_step(STEPS * step * 1.99) == step


def test_a_run_shorter_than_the_first_rung_takes_the_smallest_step():
    assert grid_bench.ladder_step(STEPS * BASE / 10) == BASE


@pytest.mark.parametrize("rung", [1, 4, 7])
def test_a_run_just_each_side_of_a_rung_boundary(rung):
    boundary = STEPS * BASE * 2 ** rung
    assert grid_bench.ladder_step(boundary * (1 - 1e-9)) == BASE * 2 ** (rung - 1)
    assert grid_bench.ladder_step(boundary * (1 + 1e-9)) == BASE * 2 ** rung


@pytest.mark.parametrize("run", [0.0, -1e-9, math.nan, math.inf, None, "1e-9"])
def test_a_run_without_a_length_has_no_step(run):
    with pytest.raises(BenchError, match="has no step"):
        grid_bench.ladder_step(run)


def inverter_arc():
    return next(arc for arc in catalogue.load(HD, CORNER, "inv_1").arcs if arc.pin == "A")


def shipped_for(run, slew):
    """The shipped estimate that puts a falling point of inv_1 at slew exactly at a run."""
    ramp = measure.ramp_duration(slew, THRESHOLDS, "rise")
    return (run - grid_bench.GRID_START - ramp) / grid_bench.GRID_MARGIN


@pytest.mark.parametrize("side, rung", [(1 - 1e-6, 2), (1 + 1e-6, 3)])
def test_a_point_takes_its_rung_from_its_shipped_run(side, rung):
    slew = 100 * PS
    point = grid_bench.GridPoint(inverter_arc(), "fall", slew, FF, 5 * PS,
                                 shipped_for(STEPS * BASE * 2 ** 3 * side, slew))
    ramp = measure.ramp_duration(slew, THRESHOLDS, "rise")
    assert grid_bench.point_step(point, ramp) == BASE * 2 ** rung


def test_a_point_without_a_shipped_estimate_keeps_the_fixed_step():
    point = grid_bench.GridPoint(inverter_arc(), "fall", 100 * PS, FF, 500 * PS)
    assert grid_bench.point_step(point, 166 * PS) == grid_bench.GRID_STEP


# batches on a deck that answers in closed form

class FakeSpice:
    """Inverting outputs that switch over 10 ps from the end of their input ramp, and a record of every transient."""

    def __init__(self, deck):
        self.deck, self.transients, self.time = deck, [], None

    def command(self, text):
        if text.startswith("tran"):
            _, step, stop, _, largest = text.split()
            assert step == largest
            self.transients.append({"step": float(step), "stop": float(stop),
                                    "points": sorted(self.deck.state[index] + (tuple(self.deck.sources[index]),)
                                                     for index in self.deck.sources)})
            self.time = np.linspace(0, float(stop), 20001)

    def clear(self):
        self.time = None

    def vector(self, name):
        if name == "time":
            return self.time
        index = int(re.match(r"[ay](\d+)", name).group(1))
        (_, start), (begin, _), (end, level) = self.deck.sources[index]
        if name.startswith("a"):
            return np.interp(self.time, [0, begin, end, end + 1], [start, start, level, level])
        falling = [VDD, VDD, 0, 0]
        return np.interp(self.time, [0, end, end + 10 * PS, end + 1], falling if level > start else falling[::-1])


class FakeDeck:
    vdd = VDD

    def __init__(self, instances=10):
        self.cell_instances = list(range(instances))
        self.sources, self.state = {}, {}
        self.spice = FakeSpice(self)

    def idle(self):
        self.sources, self.state = {}, {}

    def method(self, name):
        pass

    def set_side(self, index, when):
        self.state[index] = (tuple(when),)

    def connect(self, index, pin, to):
        self.state[index] += (pin,)

    def load(self, index, capacitance):
        self.state[index] += (capacitance,)

    def drive(self, index, points):
        self.sources[index] = points


def rung_points(count, rung, first=0):
    """count falling points of inv_1, each with its shipped run in the middle of a rung."""
    arc = inverter_arc()
    points = []
    for number in range(first, first + count):
        slew = (10 + number) * PS
        run = 1.5 * STEPS * BASE * 2 ** rung + number * PS
        points.append(grid_bench.GridPoint(arc, "fall", slew, FF, shipped_for(run, slew), shipped_for(run, slew)))
    return points


def test_only_points_of_one_rung_share_a_transient():
    mixed = [point for pair in zip(rung_points(12, 2), rung_points(12, 4, first=12)) for point in pair]
    deck = FakeDeck()
    results, cost = grid_bench.grid(deck, mixed, THRESHOLDS)
    assert cost["transients"] == 4
    assert [transient["step"] for transient in deck.spice.transients] == [1 * PS, 1 * PS, 4 * PS, 4 * PS]
    assert [result["step"] for result in results] == [1 * PS, 4 * PS] * 12
    assert all(result["runs"] == 1 for result in results)
    for transient in deck.spice.transients:
        steps = {result["step"] for result in results if result["stop"] == transient["stop"]}
        assert steps == {transient["step"]}


def test_every_stop_and_every_ramp_end_is_a_whole_number_of_steps():
    deck = FakeDeck()
    grid_bench.grid(deck, rung_points(9, 0) + rung_points(9, 3, first=9) + rung_points(9, 6, first=18), THRESHOLDS)
    assert len(deck.spice.transients) == 3
    for transient in deck.spice.transients:
        step = transient["step"]
        assert transient["stop"] / step == pytest.approx(round(transient["stop"] / step), abs=1e-6)
        assert transient["stop"] >= STEPS * step
        for *_, source in transient["points"]:
            end = source[-1][0]
            assert end / step == pytest.approx(round(end / step), abs=1e-6)
            assert grid_bench.GRID_START - 1e-18 <= source[1][0] < grid_bench.GRID_START + step


def committed_points():
    cell = catalogue.load(HD, CORNER, "o21ai_4")
    lines = grid.reference_lines(read_table(grid.reference_table(ROOT, CORNER, HD)), cell.full_name)
    indices = kits.read_timing_indices(HD, CORNER, "o21ai_4")
    shipped = grid_bench.shipped_timing(HD, CORNER, "o21ai_4")
    return grid.training_points(cell, lines, indices, shipped)[1]


def batches(points):
    deck = FakeDeck()
    results, _ = grid_bench.grid(deck, points, THRESHOLDS)
    assert all(result["runs"] == 1 for result in results)
    return [(transient["step"], transient["points"]) for transient in deck.spice.transients], results


@pytest.fixture(scope="module")
def o21ai_batches():
    points = committed_points()
    return points, batches(points)


@pytest.mark.parametrize("change", [1 - 1e-4, 1 + 1e-4])
def test_a_change_of_1e_4_in_the_expected_runs_moves_no_point_and_no_batch(o21ai_batches, change):
    points, (before, first) = o21ai_batches
    after, second = batches([dataclasses.replace(point, estimate=point.estimate * change) for point in points])
    assert len({step for step, _ in before}) > 3
    assert [result["step"] for result in first] == [result["step"] for result in second]
    assert before == after


def test_a_point_whose_build_run_sits_on_a_rung_boundary_keeps_its_rung():
    slew = 100 * PS
    shipped = shipped_for(1.5 * STEPS * BASE * 2 ** 3, slew)
    on_boundary = shipped_for(STEPS * BASE * 2 ** 2, slew)
    steps = set()
    for change in (1 - 1e-4, 1, 1 + 1e-4):
        point = grid_bench.GridPoint(inverter_arc(), "fall", slew, FF, on_boundary * change, shipped)
        results, _ = grid_bench.grid(FakeDeck(), [point], THRESHOLDS)
        steps.add(results[0]["step"])
    assert steps == {BASE * 2 ** 3}


# shipped timing

def test_the_shipped_estimate_is_the_kit_delay_and_transition_in_seconds():
    [timing] = grid_bench.shipped_timing(HD, CORNER, "inv_1").values()
    # cell_fall and fall_transition of hd inv_1 at 10 ps and 0.5 fF
    expected = abs(timing.tables[("fall", "delay")][0][0]) + timing.tables[("fall", "slew")][0][0]
    assert timing.estimate("fall", 10 * PS, 0.5 * FF) == pytest.approx(expected, rel=1e-12)
    assert 1 * PS < expected < 100 * PS


def test_the_shipped_estimate_is_held_at_the_ends_of_the_index():
    [timing] = grid_bench.shipped_timing(HD, CORNER, "inv_1").values()
    assert timing.estimate("rise", 1 * PS, 0.1 * FF) == timing.estimate("rise", timing.slews[0], timing.loads[0])
    middle = timing.estimate("rise", 100 * PS, 10 * FF)
    assert timing.estimate("rise", 90 * PS, 10 * FF) < middle < timing.estimate("rise", 110 * PS, 10 * FF)


def test_every_shipped_group_of_a_cell_of_two_senses_is_read():
    assert set(grid_bench.shipped_timing(HD, CORNER, "xor2_1")) == {
        (pin, None, sense) for pin in ("A", "B") for sense in ("positive_unate", "negative_unate")}


def planted_kit(tmp_path, monkeypatch, change):
    """A kit of hd inv_1 at tt whose cell group is changed, under a PDK root of its own."""
    kit = kits.library(HD)
    path = kit.liberty_path(CORNER)
    text = kits._liberty_text(path)
    start = kits._cell_offsets(path)[kit.cell_name("inv_1")]
    header_end = next(kits._cell_groups(text)).start()
    cell = change(text[start:kits._group_end(text, start, path)])
    target = tmp_path / kit.liberty.format(corner=CORNER)
    target.parent.mkdir(parents=True)
    target.write_text(text[:header_end] + cell + "\n}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_a_planted_kit_that_is_not_changed_reads_as_the_kit(tmp_path, monkeypatch):
    before = grid_bench.shipped_timing(HD, CORNER, "inv_1")
    planted_kit(tmp_path, monkeypatch, lambda cell: cell)
    after = grid_bench.shipped_timing(HD, CORNER, "inv_1")
    assert after.keys() == before.keys()
    for key, timing in after.items():
        assert all(np.array_equal(timing.tables[name], before[key].tables[name]) for name in timing.tables)


def drop_last_value(cell):
    start = cell.index("cell_rise")
    row = cell.index(", 1.0383745000", start)
    return cell[:row] + cell[row + len(", 1.0383745000"):]


def drop_last_row(cell):
    start = cell.index("values(", cell.index("cell_rise"))
    end = cell.index(");", start)
    rows = re.findall(r'"[^"]*"', cell[start:end])
    return cell[:start] + "values(" + ", ".join(rows[:-1]) + cell[end:]


def drop_group(cell):
    return re.sub(r"rise_transition\s*\([^)]*\)\s*\{[^}]*\}", "", cell, count=1)


@pytest.mark.parametrize("change", [drop_last_value, drop_last_row])
def test_a_garbled_shipped_table_fails(tmp_path, monkeypatch, change):
    planted_kit(tmp_path, monkeypatch, change)
    with pytest.raises(BenchError, match="cell_rise"):
        grid_bench.shipped_timing(HD, CORNER, "inv_1")


def test_a_missing_shipped_table_fails(tmp_path, monkeypatch):
    planted_kit(tmp_path, monkeypatch, drop_group)
    with pytest.raises(KitError, match="rise_transition"):
        grid_bench.shipped_timing(HD, CORNER, "inv_1")


def test_a_cell_that_the_kit_lacks_has_no_shipped_timing():
    with pytest.raises(KitError, match="nocell"):
        grid_bench.shipped_timing(HD, CORNER, "nocell")


# ngspice at the ladder's steps

def slow_ramp_at_its_rung():
    """hd inv_1 at ss, at the slow ramp that once stopped ngspice, at its rung and at a fixed 1 ps."""
    from accord.characterise import cell_deck_of
    from accord.deck import kit_source
    from accord.simulator import NgSpice

    corner = kits.corner(SLOW)
    cell = catalogue.load(HD, SLOW, "inv_1")
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, SLOW))
    [timing] = grid_bench.shipped_timing(HD, SLOW, "inv_1").values()
    slew, load = 3.7623006465994215e-09, 2.204446 * FF
    point = grid_bench.GridPoint(cell.arcs[0], "fall", slew, load, 1.0944e-9, timing.estimate("fall", slew, load))
    spice = NgSpice(label=cell.full_name)
    deck = cell_deck_of(spice, cell, corner, kit_source(kits.models_path(), corner.section, corner.temp,
                                                        cell.subckt.text))
    [ladder], _ = grid_bench.grid(deck, [point], thresholds)
    [fixed], _ = grid_bench.grid(deck, [point], thresholds, step=grid_bench.GRID_STEP,
                                 reltol=grid_bench.DECK_RELTOL)
    return ladder, fixed


@pytest.mark.spice
def test_a_slow_ramp_at_its_rung_runs_to_its_end_and_agrees_with_the_fixed_step():
    ladder, fixed = isolated(slow_ramp_at_its_rung)
    assert ladder["step"] >= 8 * PS
    for quantity in ("delay", "slew"):
        assert abs(ladder[quantity] - fixed[quantity]) <= 0.1 * max(0.05 * abs(fixed[quantity]), 2 * PS)
