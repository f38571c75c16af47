import json

import pytest

from accord import cli, proofs, reference
from accord.proofs import ProofError
from tests.test_reference import CORNER, LIBRARY, hand_build, set_field


def row(name, predicted, stage, edge="rise"):
    return {"cell": name, "pin": "A", "when": "", "edge": edge,
            "fo3_predicted_ps": predicted, "fo3_stage_ps": stage}


# fanout-3 misses

def test_fanout3_misses_around_bound():
    # 100 ps is bounded by 5 % (5 ps), 20 ps by the 2 ps floor
    rows = [
        row("percent_high_inside", "104.99", "100"),
        row("percent_high_past", "105.01", "100"),
        row("percent_low_inside", "95.01", "100"),
        row("percent_low_past", "94.99", "100"),
        row("floor_high_inside", "21.99", "20"),
        row("floor_high_past", "22.01", "20"),
        row("floor_low_inside", "18.01", "20"),
        row("floor_low_past", "17.99", "20"),
    ]
    misses = proofs.fanout3_misses(rows)
    assert [miss["cell"] for miss in misses] == ["percent_high_past", "percent_low_past",
                                                 "floor_high_past", "floor_low_past"]


def test_fanout3_misses_figures():
    misses = proofs.fanout3_misses([row("inv_1", "105.01", "100", edge="fall"), row("inv_2", "17.99", "20")])
    first, second = misses
    assert (first["cell"], first["pin"], first["when"], first["edge"]) == ("inv_1", "A", "", "fall")
    assert first["predicted_ps"] == pytest.approx(105.01, rel=1e-9)
    assert first["stage_ps"] == pytest.approx(100.0, rel=1e-9)
    assert first["error_pct"] == pytest.approx(100 * (105.01 - 100) / 100, rel=1e-6)
    assert first["ratio"] == pytest.approx((105.01 - 100) / 5, rel=1e-6)
    assert second["edge"] == "rise"
    assert second["error_pct"] == pytest.approx(100 * (17.99 - 20) / 20, rel=1e-6)
    assert second["ratio"] == pytest.approx((20 - 17.99) / 2, rel=1e-6)


def test_fanout3_misses_none():
    assert proofs.fanout3_misses([row("inv_1", "39.0", "40.0")]) == []


@pytest.mark.parametrize("predicted, stage", [("abc", "40"), ("39", "abc"), ("", "40"), ("39", None)])
def test_fanout3_misses_garbled(predicted, stage):
    with pytest.raises(ProofError):
        proofs.fanout3_misses([row("inv_1", predicted, stage)])


@pytest.mark.parametrize("column", ["fo3_predicted_ps", "fo3_stage_ps"])
def test_fanout3_misses_missing_column(column):
    broken = row("inv_1", "39.0", "40.0")
    del broken[column]
    with pytest.raises(ProofError):
        proofs.fanout3_misses([broken])


@pytest.mark.parametrize("predicted, stage", [("0", "40"), ("39", "0"), ("-39", "40"), ("39", "-40"),
                                              ("nan", "40"), ("39", "nan")])
def test_fanout3_misses_not_positive(predicted, stage):
    with pytest.raises(ProofError):
        proofs.fanout3_misses([row("inv_1", predicted, stage)])


def test_fanout3_misses_infinite_stage():
    with pytest.raises(ProofError):
        proofs.fanout3_misses([row("inv_1", "39", "inf")])


# step discharge against the ELR integral

def step_row(name, measured, expected, edge="rise"):
    return {"cell": name, "pin": "A", "when": "", "edge": edge, "step_ps": measured, "step_from_elr_ps": expected}


def test_step_misses_around_the_tolerance():
    rows = [
        step_row("slow_inside", "101.99", "100"),
        step_row("slow_past", "102.01", "100"),
        step_row("fast_inside", "98.01", "100"),
        step_row("fast_past", "97.99", "100"),
    ]
    assert [miss["cell"] for miss in proofs.step_misses(rows)] == ["slow_past", "fast_past"]


def test_step_misses_figures():
    first, second = proofs.step_misses([step_row("inv_1", "97", "100", edge="fall"), step_row("inv_2", "103", "100")])
    assert (first["cell"], first["edge"], second["cell"], second["edge"]) == ("inv_1", "fall", "inv_2", "rise")
    assert (first["measured_ps"], first["expected_ps"]) == (97.0, 100.0)
    assert first["error_pct"] == pytest.approx(-3.0, rel=1e-9)
    assert second["error_pct"] == pytest.approx(3.0, rel=1e-9)


def test_step_misses_a_swapped_pull_up_and_pull_down():
    # hd inv_1 at tt_025C_1v80: C times the integral is 7358.64 ps up and 3211.11 ps down at 1 pF, so discharges
    # measured against the other edge's integral are 56 % short and 129 % long
    rows = [step_row("inv_1", "3211.11", "7358.64", edge="rise"), step_row("inv_1", "7358.64", "3211.11", edge="fall")]
    errors = [miss["error_pct"] for miss in proofs.step_misses(rows)]
    assert errors == pytest.approx([-56.36, 129.16], abs=0.01)


@pytest.mark.parametrize("measured, expected", [("abc", "100"), ("100", ""), ("100", None)])
def test_step_misses_garbled(measured, expected):
    with pytest.raises(ProofError):
        proofs.step_misses([step_row("inv_1", measured, expected)])


@pytest.mark.parametrize("column", ["step_ps", "step_from_elr_ps"])
def test_step_misses_missing_column(column):
    broken = step_row("inv_1", "100", "100")
    del broken[column]
    with pytest.raises(ProofError):
        proofs.step_misses([broken])


@pytest.mark.parametrize("measured, expected", [("0", "100"), ("100", "0"), ("-100", "100"), ("100", "nan"),
                                                ("inf", "100")])
def test_step_misses_not_positive(measured, expected):
    with pytest.raises(ProofError):
        proofs.step_misses([step_row("inv_1", measured, expected)])


# the gate on a build folder

def run(capsys, *arguments, build=None):
    argv = list(arguments)
    if build is not None:
        argv += ["--build", str(build), "--corner", CORNER, "--library", LIBRARY]
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def with_stage(edge, stage_ps):
    def edit(raw):
        raw["stage"]["A:-"][f"delay_{edge}"] = stage_ps * 1e-12

    return edit


def test_prove_passes(tmp_path, capsys):
    # the hand case's fall from rest (33 ps against 30 ps, 1.5 of the 2 ps floor) is listed and never gated
    status, out, err = run(capsys, "prove", build=hand_build(tmp_path))
    assert (status, err) == (0, "")
    assert out == (f"fanout-3 {LIBRARY} {CORNER}: 2 of 2 arcs and edges within bound\n"
                   "  from rest, not gated: sky130_fd_sc_hd__hand_1 A when - fall: T0 + 3 * T1 = 30.00 ps, "
                   "stage from rest 33.00 ps (-9.09 %, 1.50 of the bound)\n"
                   f"step {LIBRARY} {CORNER}: 2 of 2 arcs and edges within 2 % of C times the 50 to 100 % "
                   "integral\n")


def test_prove_miss_lists_arc_and_edge(tmp_path, capsys):
    # T0 + 3 * T1 is 70 ps on the rise; a stage of 80 ps puts it 10 ps off against a 4 ps bound
    build = hand_build(tmp_path, edit=with_stage("rise", 80.0))
    status, out, err = run(capsys, "prove", build=build)
    assert status == 1
    assert f"{LIBRARY} {CORNER}: 1 of 2 arcs and edges within bound" in out
    assert ("accord: fanout-3 miss sky130_fd_sc_hd__hand_1 A when - rise: T0 + 3 * T1 = 70.00 ps, "
            f"stage 80.00 ps (-12.50 %, 2.50 of the bound) at {CORNER}") in err
    assert "miss sky130_fd_sc_hd__hand_1 A when - fall" not in err and "miss" not in out


# rise T0 + 3 * T1 is 70 ps and is held to 5 % of the stage; fall is 30 ps and is held to the 2 ps floor
@pytest.mark.parametrize("edge, stage_ps, passes", [
    ("rise", 66.7, True),
    ("rise", 66.6, False),
    ("rise", 73.65, True),
    ("rise", 73.75, False),
    ("fall", 28.05, True),
    ("fall", 27.95, False),
    ("fall", 31.95, True),
    ("fall", 32.05, False),
])
def test_prove_bound_from_raw_data(tmp_path, capsys, edge, stage_ps, passes):
    status, _, err = run(capsys, "prove", build=hand_build(tmp_path, edit=with_stage(edge, stage_ps)))
    assert status == (0 if passes else 1)
    assert (f"sky130_fd_sc_hd__hand_1 A when - {edge}" in err) is not passes


def with_step(edge, step_ns):
    def edit(raw):
        raw["step"]["measured"]["A:-"][edge] = step_ns * 1e-9

    return edit


# the hand case expects 5.2 ns on the rise and 2.6 ns on the fall
@pytest.mark.parametrize("edge, step_ns, passes", [
    ("rise", 5.3039, True),
    ("rise", 5.3041, False),
    ("rise", 5.0961, True),
    ("rise", 5.0959, False),
    ("fall", 2.6519, True),
    ("fall", 2.6521, False),
    ("fall", 2.5481, True),
    ("fall", 2.5479, False),
])
def test_prove_step_bound_from_raw_data(tmp_path, capsys, edge, step_ns, passes):
    status, _, err = run(capsys, "prove", build=hand_build(tmp_path, edit=with_step(edge, step_ns)))
    assert status == (0 if passes else 1)
    assert (f"sky130_fd_sc_hd__hand_1 A when - {edge}: step" in err) is not passes


def test_prove_step_miss_names_its_figures(tmp_path, capsys):
    status, out, err = run(capsys, "prove", build=hand_build(tmp_path, edit=with_step("fall", 2.0)))
    assert status == 1
    assert f"step {LIBRARY} {CORNER}: 1 of 2 arcs and edges within 2 %" in out
    assert ("accord: step miss sky130_fd_sc_hd__hand_1 A when - fall: step 2000.00 ps, C times the "
            f"integral 2600.00 ps (-23.08 %) at {CORNER}") in err


def test_prove_changed_prediction(tmp_path, capsys):
    # a stored T1 of 99 ps would predict 307 ps; the gate must refuse the table, not judge it
    build = hand_build(tmp_path)
    path = set_field(build, 2, "t1_ps", "99")
    status, out, err = run(capsys, "prove", build=build)
    assert status == 2
    assert out == ""
    assert f"{path}:2: t1_ps of sky130_fd_sc_hd__hand_1 A when - rise reads '99', the raw data give '20'" in err


def test_prove_judges_raw_data_not_stored_prediction(tmp_path, capsys):
    build = hand_build(tmp_path)
    path = reference.raw_path(build, CORNER, LIBRARY, "hand_1")
    raw = json.loads(path.read_text())
    raw["rings"]["A:-"]["4"]["delay_rise"] = 130e-12
    reference.write_raw(path, raw)
    status, _, err = run(capsys, "prove", build=build)
    assert status == 2
    assert "t1_ps of sky130_fd_sc_hd__hand_1 A when - rise reads '20'" in err

    # refit through 30, 50 and 130 ps: T1 = 34.286 ps and T0 = -10 ps, so T0 + 3 * T1 = 92.86 ps
    assert run(capsys, "extract", build=build)[0] == 0
    status, _, err = run(capsys, "prove", build=build)
    assert status == 1
    assert "rise: T0 + 3 * T1 = 92.86 ps, stage 72.00 ps" in err


@pytest.mark.parametrize("column", ["elr_50_100_kohm", "t0_ps", "fo3_ratio"])
def test_prove_text_in_number_column(tmp_path, capsys, column):
    build = hand_build(tmp_path)
    path = set_field(build, 3, column, "abc")
    status, _, err = run(capsys, "prove", build=build)
    assert status == 2
    assert f"{path}:3: {column} of sky130_fd_sc_hd__hand_1 A when - fall is 'abc', not a number" in err


def test_prove_truncated_raw(tmp_path, capsys):
    build = hand_build(tmp_path)
    path = reference.raw_path(build, CORNER, LIBRARY, "hand_1")
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    status, _, err = run(capsys, "prove", build=build)
    assert status == 2
    assert f"{path}:1: not valid JSON" in err
    assert "Traceback" not in err


def test_prove_deleted_raw(tmp_path, capsys):
    build = hand_build(tmp_path, cells=("hand_1", "hand_2"))
    path = reference.raw_path(build, CORNER, LIBRARY, "hand_2")
    path.unlink()
    status, out, err = run(capsys, "prove", build=build)
    assert status == 2
    assert out == ""
    assert f"{path}: no raw measurements" in err


def test_prove_cell_added_to_manifest(tmp_path, capsys):
    build = hand_build(tmp_path)
    reference.add_to_manifest(build, CORNER, LIBRARY, ["hand_2"], "accord run --cells hand_2", "0123456789ab")
    status, _, err = run(capsys, "prove", build=build)
    assert status == 2
    assert str(reference.raw_path(build, CORNER, LIBRARY, "hand_2")) in err


@pytest.mark.parametrize("command", ["prove", "extract"])
def test_no_build_folder(tmp_path, capsys, command):
    status, out, err = run(capsys, command, build=tmp_path / "build")
    assert (status, out) == (2, "")
    assert "no run has written this build folder" in err
    assert not (tmp_path / "build").exists()


# extract

def test_extract_rewrites_table(tmp_path, capsys):
    build = hand_build(tmp_path)
    path = set_field(build, 2, "t1_ps", "99")
    status, out, _ = run(capsys, "extract", build=build)
    assert (status, out) == (0, f"wrote {path}\n")
    assert run(capsys, "prove", build=build)[0] == 0


def test_extract_refuses_a_folder_that_a_run_holds(tmp_path, capsys):
    build = hand_build(tmp_path)
    table = reference.reference_path(build, CORNER, LIBRARY)
    before = table.read_bytes()
    with reference.locked([reference.library_folder(build, CORNER, LIBRARY)]):
        status, out, err = run(capsys, "extract", build=build)
    assert (status, out) == (2, "")
    assert "another accord command is reading or writing this build folder" in err
    assert table.read_bytes() == before
    assert run(capsys, "extract", build=build)[0] == 0


@pytest.mark.parametrize("damage", ["truncate", "delete", "drop key"])
def test_extract_refuses_broken_raw(tmp_path, capsys, damage):
    build = hand_build(tmp_path)
    table = reference.reference_path(build, CORNER, LIBRARY)
    before = table.read_bytes()
    path = reference.raw_path(build, CORNER, LIBRARY, "hand_1")
    if damage == "truncate":
        path.write_text(path.read_text()[:-10])
    elif damage == "delete":
        path.unlink()
    else:
        raw = json.loads(path.read_text())
        del raw["stage"]
        reference.write_raw(path, raw)
    status, out, err = run(capsys, "extract", build=build)
    assert (status, out) == (2, "")
    assert str(path) in err
    assert table.read_bytes() == before
