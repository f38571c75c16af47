import json

import numpy as np

import pytest

from accord import cli, reference, reports
from tests.test_reference import CORNER, LIBRARY, hand_build, set_field

FAST = "ff_100C_1v95"
DELAY_HEADER = ("| cell | pin | when | edge | ELR 10-90 | ELR 50-100 | step error % | fo1 | fo2 | fo3 | fo4 | T0 | T1 "
                "| T0 + 3 T1 | stage fo3 | error % | from rest | error % |")
HAND_RISE = ("| hand_1 | A | - | rise | 8.241 | 5.199 | 0.96 | 30.00 | 50.00 | 71.00 | 90.00 | 10.00 | 20.00 | 70.00 "
             "| 72.00 | -2.78 | 72.00 | -2.78 |")
HAND_FALL = ("| hand_1 | A | - | fall | 4.120 | 2.599 | -0.38 | 14.00 | 22.00 | 31.00 | 38.00 | 6.00 | 8.00 | 30.00 "
             "| 29.00 | 3.45 | 33.00 | -9.09 |")
LEVEL_HEADER = ("| cell | pin | V_H (V) | V_L (V) | Iddq | period fo1 | Idda fo1 | Ceff fo1 | Ceff fo2 | Ceff fo3 "
                "| Ceff fo4 |")
HAND_LEVELS = "| hand_1 | A | 1.8000 | 0.0000 | 2000 | 220.00 | 18.00 | 2.20 | 5.40 | 10.20 | 16.00 |"
COST_HEADER = "| cell | load | elr | array | step | pincap | ring A:- | stage | total | memory (MB) |"
HAND_COSTS = "| sky130_fd_sc_hd__hand_1 | 1.5 | 0.5 | 0.1 | 0.5 | 0.3 | 12.0 | 2.0 | 16.9 | 150 |"


def two_corners(tmp_path):
    hand_build(tmp_path, corner=CORNER, command="make run", commit="aaaaaaaaaaaa")
    return hand_build(tmp_path, corner=FAST, command="make run CORNER=ff_100C_1v95",
                      commit="bbbbbbbbbbbb with uncommitted changes")


def section(text, corner):
    start = text.index(f"\n## {corner}\n")
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def test_report_every_corner(tmp_path):
    build = two_corners(tmp_path)
    text = reports.first_cells(build, [FAST, CORNER], [LIBRARY])
    assert text.startswith("# First cells\n")
    assert text.index(f"## {FAST}") < text.index(f"## {CORNER}")
    for corner in (CORNER, FAST):
        part = section(text, corner)
        lines = part.splitlines()
        assert f"### {LIBRARY}" in lines
        assert "### Bench costs" in lines
        for line in (DELAY_HEADER, HAND_RISE, HAND_FALL, LEVEL_HEADER, HAND_LEVELS, COST_HEADER, HAND_COSTS):
            assert line in lines


def test_report_names_run_from_manifest(tmp_path):
    build = two_corners(tmp_path)
    text = reports.first_cells(build, [CORNER, FAST], [LIBRARY])
    assert "Measured by `make run` at commit aaaaaaaaaaaa." in section(text, CORNER)
    assert ("Measured by `make run CORNER=ff_100C_1v95` at commit bbbbbbbbbbbb with uncommitted changes."
            in section(text, FAST))
    assert reference.commit() not in text


def test_report_run_outside_git(tmp_path):
    build = hand_build(tmp_path, command="accord run", commit=reference.OUTSIDE_GIT)
    text = reports.first_cells(build, [CORNER], [LIBRARY])
    assert "Measured by `accord run` outside a git checkout." in text


def test_report_several_runs(tmp_path):
    build = hand_build(tmp_path, command="make run", commit="aaaaaaaaaaaa")
    reference.add_to_manifest(build, CORNER, LIBRARY, ["hand_2"], "accord run --cells hand_2", "cccccccccccc")
    folder = reference.cell_folder(build, CORNER, LIBRARY, "hand_2")
    folder.mkdir()
    raw = json.loads(reference.raw_path(build, CORNER, LIBRARY, "hand_1").read_text())
    raw["cell"] = f"{LIBRARY}__hand_2"
    reference.write_raw(folder / reference.RAW, raw)
    reference.write_reference(build, CORNER, LIBRARY, reference.recompute(build, CORNER, LIBRARY))
    lines = reports.first_cells(build, [CORNER], [LIBRARY]).splitlines()
    assert "Measured by several runs:" in lines
    assert f"| {LIBRARY} | hand_1 | `make run` | aaaaaaaaaaaa |" in lines
    assert f"| {LIBRARY} | hand_2 | `accord run --cells hand_2` | cccccccccccc |" in lines
    assert HAND_RISE.replace("hand_1", "hand_2") in lines


def test_report_command_writes_file(tmp_path, capsys):
    build = two_corners(tmp_path)
    output = tmp_path / "runs" / "first-cells.md"
    arguments = ["report", "--build", str(build), "--corner", CORNER, FAST, "--library", LIBRARY, "--output", str(output)]
    status = cli.main(arguments)
    assert status == 0
    assert capsys.readouterr().out == f"wrote {output}\n"
    command = "accord " + " ".join(arguments)
    assert output.read_text() == reports.first_cells(build, [CORNER, FAST], [LIBRARY], command=command)
    assert f"This page was written by `{command}`." in output.read_text()


def report_fails(capsys, build, *corners):
    status = cli.main(["report", "--build", str(build), "--corner", *corners, "--library", LIBRARY,
                       "--output", str(build.parent / "first-cells.md")])
    err = capsys.readouterr().err
    assert status == 2
    assert not (build.parent / "first-cells.md").exists()
    return err


def test_report_without_build_folder(tmp_path, capsys):
    assert "no run has written this build folder" in report_fails(capsys, tmp_path / "build", CORNER)


def test_report_corner_not_run(tmp_path, capsys):
    build = hand_build(tmp_path)
    err = report_fails(capsys, build, CORNER, FAST)
    assert f"{FAST}/{LIBRARY}/cells.json: no run has written this build folder" in err


def test_report_unknown_corner(tmp_path, capsys):
    build = hand_build(tmp_path)
    assert "nokit_corner" in report_fails(capsys, build, CORNER, "nokit_corner")


def test_report_refuses_stale_table(tmp_path, capsys):
    build = hand_build(tmp_path)
    path = set_field(build, 2, "t1_ps", "99")
    assert f"{path}:2: t1_ps" in report_fails(capsys, build, CORNER)


@pytest.mark.parametrize("key", ["costs", "worker_memory_mb"])
def test_report_without_costs(tmp_path, capsys, key):
    build = hand_build(tmp_path)
    path = reference.raw_path(build, CORNER, LIBRARY, "hand_1")
    raw = json.loads(path.read_text())
    del raw[key]
    reference.write_raw(path, raw)
    assert f"{path}: no bench costs" in report_fails(capsys, build, CORNER)


@pytest.mark.parametrize("stage_ps, listed", [(66.6, True), (66.7, False)])
def test_report_lists_arcs_past_the_fanout3_bound(tmp_path, stage_ps, listed):
    # T0 + 3 * T1 = 70 ps for the rise; 5 % of a 66.6 ps stage is 3.33 ps, just short of the 3.4 ps error
    def slower_stage(raw):
        raw["stage"]["A:-"]["delay_rise"] = stage_ps * 1e-12

    build = hand_build(tmp_path, edit=slower_stage)
    text = reports.first_cells(build, [CORNER], [LIBRARY])
    assert ("* hand_1 A when - rise: +5.11 %, 1.02 of the bound" in text.splitlines()) == listed
    assert ("Past the fanout-3 bound" in text) == listed


def test_report_lists_falls_from_rest_past_the_bound_apart(tmp_path):
    text = reports.first_cells(hand_build(tmp_path), [CORNER], [LIBRARY])
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("From rest, past the bound"))
    assert lines[start + 2] == "* hand_1 A when - fall: -9.09 %, 1.50 of the bound"
    assert "Past the fanout-3 bound" not in text


def test_report_lists_saved_signoff_verdicts(tmp_path):
    build = hand_build(tmp_path, command="accord run", commit="aaaaaaaaaaaa")
    saved = tmp_path / "signoff-hd-cells.txt"
    saved.write_text("# signoff run signoff/hd-cells.toml at commit aaaaaaaaaaaa\nPASS  spec  40 of 40 items passed\n\n"
                     "SIGNOFF PASS hd-cells: 2 passed\n")
    text = reports.first_cells(build, [CORNER], [LIBRARY], "Reference data", [saved])
    assert text.startswith("# Reference data\n")
    assert ("| `signoff run signoff/hd-cells.toml at commit aaaaaaaaaaaa` | SIGNOFF PASS hd-cells: 2 passed |"
            in text.splitlines())
    assert text.index("## Sign-off") < text.index(f"## {CORNER}")


@pytest.mark.parametrize("content", [None, "", "# signoff run signoff/hd.toml at commit aaaa\nPASS  spec\n",
                                     "# signoff run signoff/hd.toml at commit aaaa\nSIGNOFF PASS\nmore\n",
                                     "PASS  spec\nSIGNOFF PASS\n"])
def test_report_refuses_a_saved_run_without_its_verdict(tmp_path, capsys, content):
    build = hand_build(tmp_path, command="accord run", commit="aaaaaaaaaaaa")
    saved = tmp_path / "signoff-hd.txt"
    if content is not None:
        saved.write_text(content)
    status = cli.main(["report", "--build", str(build), "--corner", CORNER, "--library", LIBRARY,
                       "--signoff", str(saved), "--output", str(tmp_path / "report.md")])
    assert status == 2
    assert "signoff run" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


# array line, ring model, k_AC and the capacitances of inv_1

EXTENSION_HEADER = ("| cell | pin | when | C_L fo1 | C_L fo2 | C_L fo3 | C_L fo4 | residual % fo1 | residual % fo2 "
                    "| residual % fo3 | residual % fo4 | Idsn | Idsp | CL0 | CL1 |")
# C_L 2.5 n fF on exact lines, Idsn 1.8 V / 3 kOhm, Idsp 1.8 V / 6 kOhm
HAND_EXTENSION = ("| hand_1 | A | - | 2.500 | 5.000 | 7.500 | 10.000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 600.0 | 300.0 "
                  "| 2.000 | 3.500 |")
# 3 nA a stage, and 5 * 3 nA and 5 * 2 nA of the ring's 88, 132, 176 and 220 uA
HAND_LEAK = ("| hand_1 | A | - | 3000.0 +- 0.0 | 3000.0 +- 0.0 | 3000.0 +- 0.0 | 3000.0 +- 0.0 | 0.017 | 0.011 "
             "| 0.0085 | 0.0068 | 0.011 | 0.0076 | 0.0057 | 0.0045 |")
# rise delays 30, 50, 71 and 90 ps over 2.5 n fF times 6 ln 9 and 6 ln 2 kOhm
HAND_COEFFICIENTS = "| hand_1 | A | - | rise | 0.910 | 0.758 | 0.718 | 0.683 | 2.885 | 2.404 | 2.276 | 2.164 |"


def hand_text(tmp_path, cells=("hand_1",), edit=None):
    build = hand_build(tmp_path, cells=cells, edit=edit)
    return reports.first_cells(build, [CORNER], [LIBRARY])


def test_report_extension_tables(tmp_path):
    lines = hand_text(tmp_path).splitlines()
    assert EXTENSION_HEADER in lines
    assert HAND_EXTENSION in lines
    assert HAND_LEAK in lines
    assert HAND_COEFFICIENTS in lines
    # the hand cell is no inv_1, so no capacitance comparison
    assert not any(line.startswith("Capacitances of inv_1") for line in lines)


def test_edge_mean_coefficient_hand_value(tmp_path):
    build = hand_build(tmp_path)
    rows = reference.checked_rows(build, CORNER, LIBRARY)
    [pair] = reports._pairs(rows)
    # (30 + 14) ps over 2.5 fF * (6 + 3) ln 9 kOhm
    assert reports.edge_mean_coefficient(pair, "10_90", 1) == pytest.approx(0.8900212, rel=5e-4)
    # (90 + 38) ps over 10 fF * (6 + 3) ln 2 kOhm
    assert reports.edge_mean_coefficient(pair, "50_100", 4) == pytest.approx(2.0518739, rel=5e-4)


def test_ac_coefficients_keep_two_stage_arcs_apart(tmp_path):
    build = hand_build(tmp_path, cells=("hand_1", "hand_2"))
    rows = reference.checked_rows(build, CORNER, LIBRARY)
    rows = [dict(row, sense="positive_unate") if row["cell"].endswith("hand_2") else row for row in rows]
    found = reports.ac_coefficients(rows)
    assert set(found) == {"single-stage", "two-stage"}
    assert all(len(values) == 4 for forms in found["two-stage"].values() for values in forms.values())


@pytest.mark.parametrize("values", [(1.0, 2.0, 4.0), (4.0, 1.0, 2.0)])
def test_spread_in_both_orders(values):
    assert reports.spread(values) == pytest.approx((2.0, 1.0, 4.0, 150.0))


def test_spread_of_nothing_fails():
    with pytest.raises(reference.ReferenceError, match="no values"):
        reports.spread([])


def test_reference_capacitances_hand_values(tmp_path):
    build = hand_build(tmp_path, cells=("inv_1",))
    rows = reference.checked_rows(build, CORNER, LIBRARY)
    table = reports.reference_capacitances(rows)
    # Ceff 2.2 fF, C_L 2.5 fF and CL0 + CL1 = 2 + 3.5 fF at fanout 1
    assert table[0] == pytest.approx(("fo1", 2.2, 2.5, 5.5, 132.0))
    assert table[3] == pytest.approx(("fo4", 16.0, 10.0, 16.0, 37.5))
    # slopes through fanouts 1, 2 and 4: 4.7 fF for Ceff (2.2, 5.4, 16.0), 2.5 fF for C_L, and CL1
    assert table[4] == pytest.approx(("per fanout", 4.7, 2.5, 3.5, 62.857143))


def test_report_names_the_effect_past_ten_percent(tmp_path):
    text = hand_text(tmp_path, cells=("inv_1",))
    assert "| fo1 | 2.200 | 2.500 | 5.500 | 132.0 |" in text
    assert "differ by more than 10 % (132.0 % at fo1)" in text
    assert "saturation currents" in text


@pytest.mark.parametrize("worse, better", [("2", "4"), ("4", "2")])
def test_report_residual_of_each_fanout(tmp_path, worse, better):
    def bend(raw):
        currents = raw["array_frequency"]["A:-"]
        currents[worse]["currents"][1] *= 1.006
        currents[better]["currents"][1] *= 1.003

    lines = hand_text(tmp_path, edit=bend).splitlines()
    fields = next(line for line in lines if line.startswith("| hand_1 | A | - | 2.5")).split(" | ")
    frequencies = np.array([2.0, 1.0, 0.5])
    design = np.column_stack([frequencies, np.ones(3)])
    for fanout, lift in ((worse, 1.006), (better, 1.003)):
        slope = 2.5 * int(fanout) * 5.4
        currents = slope * frequencies + 0.009
        currents[1] *= lift
        solution, *_ = np.linalg.lstsq(design, currents, rcond=None)
        expected = 100 * np.max(np.abs(currents - design @ solution) / currents)
        assert fields[6 + int(fanout)] == f"{expected:.4f}"


def test_report_refuses_an_arc_without_its_fall(tmp_path):
    build = hand_build(tmp_path)
    rows = [row for row in reference.checked_rows(build, CORNER, LIBRARY) if row["edge"] == "rise"]
    with pytest.raises(reference.ReferenceError, match="lacks a rise or a fall row"):
        reports.ac_coefficients(rows)


def test_report_effort_table_against_the_inverter(tmp_path):
    # a copy of the hand cell stands as inv_1, so tau is its T1: 20 ps rising and 8 ps falling
    build = hand_build(tmp_path, cells=("inv_1", "hand_1"))
    text = reports.first_cells(build, [CORNER], [LIBRARY])
    assert "tau = 20.00 ps (rise) and 8.00 ps (fall)." in text
    assert "| hand_1 | A | - | negative | 1.00 | 1.00 | 0.50 | 0.75 | 1.00 | 0.62 |" in text


def test_report_without_the_inverter_has_no_effort_table(tmp_path):
    text = reports.first_cells(hand_build(tmp_path), [CORNER], [LIBRARY])
    assert "tau = " not in text and "| g rise |" not in text


def test_report_pin_table_from_the_states(tmp_path):
    build = hand_build(tmp_path)
    text = reports.first_cells(build, [CORNER], [LIBRARY])
    assert "| cell | pin | states | rise over states | fall over states | rise_capacitance | fall_capacitance " \
           "| capacitance |" in text
    assert "| hand_1 | A | 1 | 2.050 to 2.050 | 2.040 to 2.040 | 2.050 | 2.040 | 2.050 |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_pin_table_spans_the_states_in_either_order(order):
    states = [{"cell": "sky130_fd_sc_hd__nand2_1", "pin": "A", "when": when, "pin_rise_ff": rise, "pin_fall_ff": fall,
               "rise_capacitance_ff": 2.2, "fall_capacitance_ff": 2.1, "capacitance_ff": 2.2}
              for when, rise, fall in (("B", 2.2, 1.9), ("!B", 2.0, 2.1))][::order]
    assert "| nand2_1 | A | 2 | 2.000 to 2.200 | 1.900 to 2.100 | 2.200 | 2.100 | 2.200 |" in reports._pin_table(states)
