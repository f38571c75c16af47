import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from accord import cli, grid, kits, liberty, logic, nldm, published
from accord.benches import arc_key
from accord.errors import AccordError
from tests.test_grid import inverter_model

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
OTHER = "ss_n40C_1v44"
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
NS = 1e-9
PF = 1e-12


def checkout(tmp_path, library=HD, cells=None, pending="accord:release:other   a reason\n"):
    """A checkout with the committed table and models of one library, and a pending list of its own."""
    table = published.published_path(ROOT, CORNER, library)
    target = published.published_path(tmp_path, CORNER, library)
    target.parent.mkdir(parents=True, exist_ok=True)
    lines = table.read_text().splitlines()
    if cells is not None:
        lines = [line for line in lines if line.startswith("#") or line.startswith("release,")
                 or any(f"__{cell}," in line for cell in cells)]
    target.write_text("\n".join(lines) + "\n")
    for path in sorted((ROOT / grid.FOLDER / library / CORNER).glob("*.json")):
        if cells is None or path.stem in cells:
            copy = grid.committed_path(tmp_path, CORNER, library, path.stem)
            copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(path, copy)
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text(pending)
    return tmp_path


def written(tmp_path, library, cells, root=ROOT, every_cell=False):
    path = tmp_path / f"{library}.lib"
    cell_models, absent = liberty.collect(root, CORNER, library, cells)
    assert absent == []
    liberty.write(path, library, CORNER, cell_models, "accord liberty", "0123456789ab", every_cell)
    return path, cell_models


def parsed(path):
    return parse_liberty(path.read_text())


def text_of(value):
    return str(getattr(value, "value", value)).strip('"')


def numbers(table, name):
    return np.array([float(value) for value in table.get_array(name).flatten()])


def cell_group(library_group, name):
    [group] = [cell for cell in library_group.get_groups("cell") if text_of(cell.args[0]) == name]
    return group


def pin_group(cell, name):
    [group] = [pin for pin in cell.get_groups("pin") if text_of(pin.args[0]) == name]
    return group


# a written cell against its model file

@pytest.mark.parametrize("library", [HD, HDLL])
def test_written_nand3_matches_its_model_file_field_by_field(tmp_path, library):
    path, [cell_model] = written(tmp_path, library, ["nand3_1"])
    model = json.loads(grid.committed_path(ROOT, CORNER, library, "nand3_1").read_text())
    cell = cell_group(parsed(path), f"{library}__nand3_1")
    output = pin_group(cell, "Y")
    timings = output.get_groups("timing")
    assert len(timings) == len(model["arcs"]) == 3

    for record in model["arcs"]:
        [timing] = [group for group in timings if text_of(group.get("related_pin")) == record["pin"]]
        assert text_of(timing.get("timing_sense")) == record["sense"] == "negative_unate"
        assert text_of(timing.get("timing_type")) == "combinational"
        assert text_of(timing.get("when")) == record["when"]
        for name, edge, quantity in liberty.TABLES:
            [table] = timing.get_groups(name)
            surface = nldm.Surface.from_record(record["surfaces"][edge][quantity])
            slews, loads = np.array(record["refined"]["slews"]), np.array(record["refined"]["loads"])
            assert numbers(table, "index_1") == pytest.approx(slews / NS, rel=1e-6)
            assert numbers(table, "index_2") == pytest.approx(loads / PF, rel=1e-6)
            expected = np.array([[surface(slew, load) for load in loads] for slew in slews]) / NS
            values = numbers(table, "values").reshape(expected.shape)
            assert values == pytest.approx(expected, rel=1e-6, abs=1e-9)

    for pin in ("A", "B", "C"):
        [record] = [record for record in model["arcs"] if record["pin"] == pin]
        rise = record["surfaces"]["rise"]["delay"]["line"]["c_in"]
        fall = record["surfaces"]["fall"]["delay"]["line"]["c_in"]
        group = pin_group(cell, pin)
        assert float(group.get("rise_capacitance")) == pytest.approx(rise / PF, rel=1e-6)
        assert float(group.get("fall_capacitance")) == pytest.approx(fall / PF, rel=1e-6)
        assert float(group.get("capacitance")) == pytest.approx(max(rise, fall) / PF, rel=1e-6)
        assert float(group.get("max_transition")) == pytest.approx(record["refined"]["slews"][-1] / NS, rel=1e-6)
    assert float(output.get("max_capacitance")) == pytest.approx(
        min(record["refined"]["loads"][-1] for record in model["arcs"]) / PF, rel=1e-6)
    assert cell_model.written


@pytest.mark.parametrize("library", [HD, HDLL])
def test_cell_structure_is_the_shipped_one(tmp_path, library):
    path, _ = written(tmp_path, library, ["a21oi_2"])
    ours = cell_group(parsed(path), f"{library}__a21oi_2")
    shipped, _ = kits._cell_group(kits.library(library), CORNER, f"{library}__a21oi_2")
    assert float(ours.get("area")) == pytest.approx(float(shipped.get("area")))
    names = [text_of(group.args[0]) for group in ours.get_groups("pg_pin")]
    assert names == [text_of(group.args[0]) for group in shipped.get_groups("pg_pin")]
    for pin in shipped.get_groups("pin"):
        mine = pin_group(ours, text_of(pin.args[0]))
        for attribute in liberty.PIN_ATTRIBUTES:
            if pin.get(attribute) is not None:
                assert text_of(mine.get(attribute)) == text_of(pin.get(attribute))
    # one conditional group per sensitising state, as hdll ships them, and no unconditional group
    timings = pin_group(ours, "Y").get_groups("timing")
    assert sorted(text_of(group.get("when")) for group in timings) == sorted(
        arc.when_string for arc in logic.arcs(text_of(pin_group(ours, "Y").get("function")), ["A1", "A2", "B1"], "Y"))


@pytest.mark.parametrize("library", [HD, HDLL])
def test_header_keeps_the_shipped_units_thresholds_and_conditions(tmp_path, library):
    path, _ = written(tmp_path, library, ["inv_1"])
    ours = parsed(path)
    header = kits.read_header(library, CORNER)
    assert text_of(ours.args[0]) == f"{library}__{CORNER}{liberty.SUFFIX}"
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        assert float(ours.get(name)) == getattr(header, name)
    assert text_of(ours.get("time_unit")) == header.time_unit
    [conditions] = ours.get_groups("operating_conditions")
    assert float(conditions.get("voltage")) == header.voltage
    assert float(conditions.get("temperature")) == header.temperature
    text = path.read_text()
    for dropped in ("driver_model", "snps_predriver_ratio", "wire_load", "normalized_driver_waveform",
                    "power_lut_template", "define(", "internal_power", "leakage_power ("):
        assert dropped not in text


def test_an_arc_without_side_pins_has_no_condition(tmp_path):
    # signoff cannot read an empty when
    path, _ = written(tmp_path, HD, ["inv_1"])
    [timing] = pin_group(cell_group(parsed(path), f"{HD}__inv_1"), "Y").get_groups("timing")
    assert timing.get("when") is None and timing.get("sdf_cond") is None


def test_hdll_keeps_its_own_derate(tmp_path):
    path, _ = written(tmp_path, HDLL, ["inv_1"])
    assert float(parsed(path).get("slew_derate_from_library")) == 0.75


def test_every_voltage_map_is_kept(tmp_path):
    path, _ = written(tmp_path, HD, ["inv_1"])
    shipped = kits.read_header(HD, CORNER).text
    assert [line.strip() for line in path.read_text().splitlines() if "voltage_map" in line] == [
        line.strip() for line in shipped.splitlines() if "voltage_map" in line]


def test_sdf_condition_of_a_state():
    arc = SimpleNamespace(when=(("A2", 1), ("B1", 0)))
    assert liberty.sdf_condition(arc) == "A2==1'b1&&B1==1'b0"


def test_a_template_for_each_table_size(tmp_path):
    path, cell_models = written(tmp_path, HD, ["inv_1", "nand3_1"])
    templates = {text_of(group.args[0]): group for group in parsed(path).get_groups("lu_table_template")}
    sizes = {f"del_1_{len(slews)}_{len(loads)}" for cell_model in cell_models for arc in cell_model.cell.arcs
             for slews, loads, _ in [cell_model.tables(arc)]}
    assert set(templates) == sizes
    for group in templates.values():
        assert text_of(group.get("variable_1")) == "input_net_transition"
        assert text_of(group.get("variable_2")) == "total_output_net_capacitance"


# pin capacitance, the greatest over states

def fake_cell(capacitances):
    """A cell whose pin A has one arc per (rise, fall) input capacitance given."""
    arcs, checked = [], {}
    for number, (rise, fall) in enumerate(capacitances):
        arc = logic.Arc("A", "Y", "negative_unate", (("B", number),), f"B{number}")
        line = {"rise": nldm.Line(1e-11, 1e-11, rise), "fall": nldm.Line(1e-11, 1e-11, fall)}
        surfaces = {(edge, quantity): SimpleNamespace(line=line[edge]) for edge in ("rise", "fall")
                    for quantity in ("delay", "slew")}
        arcs.append(arc)
        checked[arc_key(arc)] = {"surfaces": surfaces}
    return SimpleNamespace(cell=SimpleNamespace(arcs=arcs, inputs=["A"], full_name="nokit__cell"),
                           checked=checked, path=Path("nokit.json"))


@pytest.mark.parametrize("states", [[(2e-15, 1e-15), (1e-15, 3e-15)], [(1e-15, 3e-15), (2e-15, 1e-15)]])
def test_greatest_capacitance_of_each_edge_in_both_orders(states):
    assert liberty.pin_capacitances(fake_cell(states)) == {"A": (2e-15, 3e-15)}


def test_an_input_without_an_arc_fails():
    cell = fake_cell([(1e-15, 1e-15)])
    cell.cell.inputs = ["A", "B"]
    with pytest.raises(liberty.LibertyError, match="input B"):
        liberty.pin_capacitances(cell)


@pytest.mark.parametrize("library", [HD, HDLL])
def test_capacitance_equals_the_committed_greatest_over_states(library):
    table = published.read_table(published.published_path(ROOT, CORNER, library))
    models, _ = liberty.collect(ROOT, CORNER, library, list(kits.CHARACTERISED_CELLS))
    for cell_model in models:
        for pin, (rise, fall) in liberty.pin_capacitances(cell_model).items():
            [row, *_] = [row for row in table.rows if row.texts["cell"] == cell_model.cell.full_name
                         and row.texts["pin"] == pin]
            assert rise / 1e-15 == pytest.approx(row.numbers["rise_capacitance_ff"], rel=1e-6)
            assert fall / 1e-15 == pytest.approx(row.numbers["fall_capacitance_ff"], rel=1e-6)


# missing and garbled models

def test_a_named_cell_without_a_model_fails(tmp_path):
    root = checkout(tmp_path, cells=["inv_1"])
    with pytest.raises(liberty.LibertyError, match="no model of nand3_1"):
        liberty.write_build(tmp_path / "build", root, CORNER, HD, ["inv_1", "nand3_1"], "accord liberty", "x")


@pytest.mark.parametrize("text", ["", "{", '{"arcs": []}', "[]"])
def test_a_garbled_model_fails(tmp_path, text):
    root = checkout(tmp_path, cells=["inv_1"])
    grid.committed_path(root, CORNER, HD, "inv_1").write_text(text)
    with pytest.raises(AccordError):
        liberty.collect(root, CORNER, HD, ["inv_1"])


def test_an_edited_table_value_fails(tmp_path):
    root = checkout(tmp_path, cells=["inv_1"])
    path = grid.committed_path(root, CORNER, HD, "inv_1")
    model = json.loads(path.read_text())
    model["arcs"][0]["surfaces"]["rise"]["delay"]["values"][3][3] *= 1.01
    path.write_text(json.dumps(model))
    with pytest.raises(AccordError):
        liberty.collect(root, CORNER, HD, ["inv_1"])


def test_a_build_model_is_taken_before_the_committed_one(tmp_path):
    root = checkout(tmp_path / "root", cells=["inv_1"])
    build = tmp_path / "build"
    fresh = grid.model_path(build, CORNER, HD, "inv_1")
    fresh.parent.mkdir(parents=True)
    shutil.copy(grid.committed_path(root, CORNER, HD, "inv_1"), fresh)
    assert liberty.model_source(build, root, CORNER, HD, "inv_1") == fresh
    assert liberty.model_source(tmp_path / "none", root, CORNER, HD, "inv_1") == grid.committed_path(
        root, CORNER, HD, "inv_1")
    assert liberty.model_source(None, root, CORNER, HD, "nand3_1") is None
    assert liberty.model_source(tmp_path / "none", root, CORNER, HD, "inv_1", fresh_only=True) is None
    with pytest.raises(liberty.LibertyError, match="no model of inv_1 in sky130_fd_sc_hd at tt_025C_1v80 in"):
        liberty.write_build(tmp_path / "none", root, CORNER, HD, ["inv_1"], "accord liberty", "x", fresh_only=True)


# the whole-cell rule

def missing_inverter(tmp_path, miss=1.001, pending="accord:release:other   a reason\n"):
    root = checkout(tmp_path, cells=["inv_1", "nand3_1"], pending=pending)
    grid.committed_path(root, CORNER, HD, "inv_1").write_text(json.dumps(inverter_model(miss)))
    return root


@pytest.mark.parametrize("miss, left_out", [(0.999, False), (1.001, True)])
def test_a_cell_past_the_unseen_gate_is_left_out(tmp_path, miss, left_out):
    root = missing_inverter(tmp_path, miss)
    path = tmp_path / "out.lib"
    cell_models, _ = liberty.collect(root, CORNER, HD, ["inv_1", "nand3_1"])
    liberty.write(path, HD, CORNER, cell_models, "accord liberty", "x")
    text = path.read_text()
    assert ('cell ("sky130_fd_sc_hd__inv_1")' not in text) is left_out
    assert 'cell ("sky130_fd_sc_hd__nand3_1")' in text
    [inverter] = [cell_model for cell_model in cell_models if cell_model.cell.name == "inv_1"]
    assert bool(inverter.misses) is left_out
    assert all("unseen points A:- rise delay" in miss for miss in inverter.misses)


def test_every_cell_writes_a_left_out_cell_too(tmp_path):
    root = missing_inverter(tmp_path)
    cell_models, _ = liberty.collect(root, CORNER, HD, ["inv_1"])
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.write(tmp_path / "out.lib", HD, CORNER, cell_models, "accord liberty", "x")
    liberty.write(tmp_path / "out.lib", HD, CORNER, cell_models, "accord liberty", "x", every_cell=True)
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in (tmp_path / "out.lib").read_text()


def test_a_left_out_cell_must_be_listed_and_a_listed_cell_left_out(tmp_path):
    key = "accord:liberty:sky130_fd_sc_hd/inv_1"
    root = missing_inverter(tmp_path / "unlisted")
    cell_models, _ = liberty.collect(root, CORNER, HD, ["inv_1", "nand3_1"])
    [problem] = liberty.left_out_problems(root, HD, cell_models)
    assert key in problem and "is not in" in problem

    root = missing_inverter(tmp_path / "listed", pending=f"{key}   left out\n")
    cell_models, _ = liberty.collect(root, CORNER, HD, ["inv_1", "nand3_1"])
    assert liberty.left_out_problems(root, HD, cell_models) == []

    root = missing_inverter(tmp_path / "stale", miss=0.999, pending=f"{key}   left out\n")
    cell_models, _ = liberty.collect(root, CORNER, HD, ["inv_1", "nand3_1"])
    [problem] = liberty.left_out_problems(root, HD, cell_models)
    assert "stands in" in problem


@pytest.mark.parametrize("ratio, left_out", [(0.999, False), (1.001, True)])
def test_a_fanout3_miss_at_another_corner_leaves_the_cell_out(tmp_path, ratio, left_out):
    root = checkout(tmp_path, cells=["inv_1", "nand3_1"])
    source = published.published_path(root, CORNER, HD)
    lines = source.read_text().splitlines()
    header = next(line for line in lines if line.startswith("release,")).split(",")
    changed = []
    for line in lines:
        fields = line.split(",")
        if "__nand3_1," in line and fields[header.index("pin")] == "B" and fields[header.index("edge")] == "fall":
            fields[header.index("fo3_ratio")] = repr(ratio)
            fields[header.index("corner")] = OTHER
        elif not line.startswith("#") and not line.startswith("release,"):
            fields[header.index("corner")] = OTHER
        changed.append(",".join(fields))
    published.published_path(root, OTHER, HD).write_text("\n".join(changed) + "\n")
    [nand3] = liberty.collect(root, CORNER, HD, ["nand3_1"])[0]
    assert bool(nand3.misses) is left_out
    assert all(miss.startswith(f"{OTHER} fanout-3 B:A&C fall") for miss in nand3.misses)


def plant_other_corner_miss(root, miss):
    """The committed inv_1 model at the slow corner with its ninth unseen fall delay moved to miss times the bound."""
    for path in (published.published_path(ROOT, OTHER, HD), grid.committed_path(ROOT, OTHER, HD, "inv_1")):
        target = root / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    path = grid.committed_path(root, OTHER, HD, "inv_1")
    model = json.loads(path.read_text())
    record = model["arcs"][0]
    surfaces = {(edge, quantity): nldm.Surface.from_record(record["surfaces"][edge][quantity])
                for edge in grid.EDGES for quantity in grid.QUANTITIES}
    tables = grid.tables(surfaces, record["refined"]["slews"], record["refined"]["loads"])
    points = [tuple(point) for point in record["unseen"]["points"]]
    lookup = nldm.bilinear(*tables[("fall", "delay")], *points[8])
    direct = lookup / (1 + miss * nldm.GATE_PCT / 100)
    if nldm.GATE_PCT / 100 * abs(direct) < nldm.GATE_PS * 1e-12:
        direct = lookup - miss * nldm.GATE_PS * 1e-12
    record["unseen"]["direct"]["fall"]["delay"][8] = direct
    directs = {(edge, quantity): record["unseen"]["direct"][edge][quantity] for edge, quantity in surfaces}
    _, worst = nldm.gate(points, directs, tables)
    record["gate"] = {"worst": worst, "passes": nldm.passes(worst)}
    path.write_text(json.dumps(model))


@pytest.mark.parametrize("miss, left_out", [(0.999, False), (1.001, True)])
def test_an_unseen_miss_at_another_corner_leaves_the_cell_out(tmp_path, miss, left_out):
    root = checkout(tmp_path, cells=["inv_1", "nand3_1"])
    plant_other_corner_miss(root, miss)
    cell_models, _ = liberty.collect(root, CORNER, HD, ["inv_1", "nand3_1"])
    inverter, nand3 = cell_models
    assert bool(inverter.misses) is left_out and not nand3.misses
    assert all(miss.startswith(f"{OTHER} unseen points A:- fall delay") for miss in inverter.misses)
    path = tmp_path / "out.lib"
    liberty.write(path, HD, CORNER, cell_models, "accord liberty", "x")
    assert ('cell ("sky130_fd_sc_hd__inv_1")' in path.read_text()) is not left_out


def test_a_model_at_a_corner_without_reference_data_fails(tmp_path):
    root = checkout(tmp_path, cells=["inv_1"])
    plant_other_corner_miss(root, 0.5)
    published.published_path(root, OTHER, HD).unlink()
    with pytest.raises(liberty.LibertyError, match="no committed reference data"):
        liberty.collect(root, CORNER, HD, ["inv_1"])


# committed libraries

@pytest.mark.parametrize("first, second, same", [
    ("values(\"1.000000, 2\")", "values(\"1.0000009, 2\")", True),
    ("values(\"1.000000, 2\")", "values(\"1.0000011, 2\")", False),
    ("values(\"-0.5\")", "values(\"0.5\")", False),
    ('when : "A&B";', 'when : "A&C";', False),
    ("a : 1;", "a : 1;\n", False),
])
def test_texts_agree_to_the_last_digit_or_so(first, second, same):
    assert liberty.same_text(first, second) is same
    assert liberty.same_text(second, first) is same


def publish(root):
    models = liberty.committed_models(root, CORNER, HD)
    liberty.write(liberty.committed_library(root, CORNER, HD), HD, CORNER, models,
                  f"accord publish-liberty --corner {CORNER}", "0123456789ab")
    return liberty.committed_library(root, CORNER, HD)


def test_a_committed_library_agrees_with_its_rewrite(tmp_path):
    root = checkout(tmp_path, cells=["inv_1", "nand3_1"])
    publish(root)
    assert liberty.check_committed(root, CORNER, HD) == []


@pytest.mark.parametrize("factor, agrees", [(1 + 5e-7, True), (1 + 5e-6, False)])
def test_an_edited_committed_value_fails(tmp_path, factor, agrees):
    root = checkout(tmp_path, cells=["inv_1"])
    path = publish(root)
    text = path.read_text()
    start = text.index("values(") + len('values("')
    end = text.index(",", start)
    path.write_text(text[:start] + repr(float(text[start:end]) * factor) + text[end:])
    assert (liberty.check_committed(root, CORNER, HD) == []) is agrees


@pytest.mark.parametrize("first", ["/* generated by `accord publish-liberty` at commit 0123456789ab with uncommitted "
                                   "changes; do not edit */", "library (x) {"])
def test_a_committed_library_without_its_commit_fails(tmp_path, first):
    root = checkout(tmp_path, cells=["inv_1"])
    path = publish(root)
    path.write_text(first + "\n" + path.read_text().split("\n", 1)[1])
    with pytest.raises(liberty.LibertyError, match="command and commit"):
        liberty.check_committed(root, CORNER, HD)


def test_a_missing_committed_library_fails(tmp_path):
    root = checkout(tmp_path, cells=["inv_1"])
    with pytest.raises(AccordError):
        liberty.check_committed(root, CORNER, HD)


# the command

def test_liberty_command_exit_codes(tmp_path, capsys):
    root = missing_inverter(tmp_path / "root")
    arguments = ["liberty", "--root", str(root), "--build", str(tmp_path / "build"), "--library", HD]
    assert cli.main([*arguments, "--cells", "nand3_1"]) == 0
    assert cli.main([*arguments, "--cells", "inv_1", "nand3_1"]) == 1
    assert "left out sky130_fd_sc_hd__inv_1" in capsys.readouterr().err
    assert cli.main([*arguments, "--cells", "nand2_1"]) == 2
    assert cli.main([*arguments, "--cells", "inv_99"]) == 2
