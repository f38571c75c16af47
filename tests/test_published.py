import csv
import re
import subprocess
from pathlib import Path

import pytest

from accord import kits, published, reference
from accord.published import PublishedError

CORNER = "tt_025C_1v80"
LIBRARY = "sky130_fd_sc_hd"
COMMIT = "0123456789ab"
RUN = f"accord run --corner {CORNER} --cells inv_1 --jobs 1"


def fresh(commit, root):
    return []


def arc_rows(cell, pin, when, t0, t1, stages, library=LIBRARY):
    """Rows whose ring delays lie on T0 + n * T1 in ps, with the given fanout-3 stage delays per edge."""
    rows = []
    for edge, stage in zip(("rise", "fall"), stages):
        rows.append({"library": library, "cell": f"{library}__{cell}", "corner": CORNER, "pin": pin, "when": when,
                     "sense": "negative_unate", "edge": edge,
                     **{f"tpd_fo{n}_ps": t0 + n * t1 for n in (1, 2, 3, 4)},
                     **{f"period_fo{n}_ps": 10 * (t0 + n * t1) for n in (1, 2, 3, 4)},
                     **{f"c_l_array_fo{n}_ff": 1.0 + 2.0 * n for n in (1, 2, 3, 4)},
                     "t0_ps": t0, "t1_ps": t1, "fo3_predicted_ps": t0 + 3 * t1, "fo3_stage_ps": stage,
                     "fo3_ratio": abs(t0 + 3 * t1 - stage) / max(0.05 * stage, 2.0)})
    return rows


def inverter(stages=(70.0, 70.0), library=LIBRARY):
    return arc_rows("inv_1", "A", "", 10.0, 20.0, stages, library)


def nand2(stages=(60.0, 60.0)):
    return arc_rows("nand2_1", "A", "B", 15.0, 15.0, stages) + arc_rows("nand2_1", "B", "A", 18.0, 14.0, (60.0, 60.0))


def marked(state):
    return lambda text: re.sub(r"^(yes|withheld),", f"{state},", text, flags=re.MULTILINE)


def write(root, rows, runs=((RUN, COMMIT),), library=LIBRARY, edit=None):
    text = published.publish_text(rows, runs, f"accord publish --corner {CORNER}")
    if edit:
        text = edit(text)
    path = published.published_path(root, CORNER, library)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def problems(root, pending=frozenset()):
    found, _ = published.check_library(root, CORNER, LIBRARY, set(pending), changed=fresh)
    return found


def test_consistent_table_passes(tmp_path):
    write(tmp_path, inverter() + nand2())
    assert problems(tmp_path) == []


def test_publish_marks_a_cell_with_any_miss_withheld(tmp_path):
    path = write(tmp_path, inverter() + nand2(stages=(60.0, 66.0)))
    _, rows = published.read_published(path)
    states = {(row["cell"].split("__")[1], row["release"]) for row in rows}
    assert states == {("inv_1", "yes"), ("nand2_1", "withheld")}
    assert any("withheld" in problem and "signoff/pending" in problem for problem in problems(tmp_path))
    assert problems(tmp_path, {"accord:cell:sky130_fd_sc_hd/nand2_1"}) == []


@pytest.mark.parametrize("stage, passes", [(70.0 / 1.0501, False), (70.0 / 1.0499, True),
                                           (70.0 / 0.9501, True), (70.0 / 0.9499, False)])
def test_five_percent_bound_on_both_sides(tmp_path, stage, passes):
    # T0 + 3 * T1 = 70 ps, where 5 % of the stage delay exceeds 2 ps
    rows = inverter(stages=(stage, 70.0))
    write(tmp_path, rows, edit=marked("yes"))
    found = problems(tmp_path)
    assert (not any("fanout-3 miss" in problem for problem in found)) == passes


@pytest.mark.parametrize("stage, passes", [(21.99, True), (22.01, False), (18.01, True), (17.99, False)])
def test_two_picosecond_bound_on_both_sides(tmp_path, stage, passes):
    # T0 + 3 * T1 = 20 ps, where 2 ps exceeds 5 % of the stage delay
    rows = arc_rows("inv_1", "A", "", 5.0, 5.0, (stage, 20.0))
    path = write(tmp_path, rows, edit=marked("yes"))
    found = [problem for problem in problems(tmp_path) if "fanout-3 miss" in problem]
    assert (found == []) == passes, found
    assert path.is_file()


def test_missing_edge_fails(tmp_path):
    write(tmp_path, inverter()[:1])
    assert any("A when - fall has no row" in problem for problem in problems(tmp_path))


def test_row_of_no_arc_fails(tmp_path):
    extra = inverter()
    extra.append({**extra[0], "pin": "B"})
    write(tmp_path, extra)
    assert any("is not an arc" in problem for problem in problems(tmp_path))


def test_repeated_row_fails(tmp_path):
    rows = inverter()
    write(tmp_path, rows + rows[:1])
    assert any("appears 2 times" in problem for problem in problems(tmp_path))


@pytest.mark.parametrize("column, step", [("t0_ps", 2e-3), ("t1_ps", 2e-3), ("fo3_predicted_ps", 2e-3),
                                          ("fo3_ratio", 1e-3)])
@pytest.mark.parametrize("sign", [1, -1])
def test_written_figure_unlike_the_recomputation_fails(tmp_path, column, step, sign):
    rows = inverter()
    rows[1][column] = rows[1][column] + sign * 1.2 * step
    write(tmp_path, rows)
    assert any(column in problem and "give" in problem for problem in problems(tmp_path))


@pytest.mark.parametrize("column, step", [("t0_ps", 2e-3), ("fo3_ratio", 1e-3)])
def test_written_figure_within_its_rounding_passes(tmp_path, column, step):
    rows = inverter()
    rows[1][column] = rows[1][column] + 0.8 * step
    write(tmp_path, rows)
    assert problems(tmp_path) == []


@pytest.mark.parametrize("text", ["", "nan", "12 ps", "-"])
def test_delay_that_is_no_number_fails(tmp_path, text):
    rows = inverter()
    rows[0]["tpd_fo2_ps"] = text
    write(tmp_path, rows)
    assert any("tpd_fo2_ps" in problem for problem in problems(tmp_path))


def test_negative_delay_fails(tmp_path):
    rows = inverter()
    rows[0]["tpd_fo1_ps"] = -30.0
    write(tmp_path, rows)
    assert any("positive" in problem for problem in problems(tmp_path))


def test_released_cell_past_the_gate_fails(tmp_path):
    write(tmp_path, inverter(stages=(60.0, 70.0)), edit=marked("yes"))
    assert any("released" in problem and "fanout-3 miss" in problem for problem in problems(tmp_path))


def test_withheld_cell_within_the_gate_fails(tmp_path):
    write(tmp_path, inverter(), edit=marked("withheld"))
    assert any("within the fanout-3 bound" in problem
               for problem in problems(tmp_path, {"accord:cell:sky130_fd_sc_hd/inv_1"}))


def test_other_library_in_the_table_fails(tmp_path):
    write(tmp_path, inverter(library="sky130_fd_sc_hdll"))
    assert any("is not sky130_fd_sc_hd" in problem for problem in problems(tmp_path))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("\n", 1)[1], "command that wrote it"),
    (lambda text: text.replace(f" at commit {COMMIT}", ""), "unreadable run line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("# run")), "names no run"),
    (lambda text: text.rsplit("\n", 2)[0] + ",1\n", "differ in length"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "holds no rows"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    write(tmp_path, inverter(), edit=edit)
    with pytest.raises(PublishedError, match=message):
        problems(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(PublishedError, match="no committed reference data"):
        problems(tmp_path)


def test_run_outside_a_commit_is_not_published():
    with pytest.raises(PublishedError, match="not at a commit"):
        published.publish_text(inverter(), ((RUN, "0123456789ab with uncommitted changes"),), "accord publish")


def test_stale_run_fails(tmp_path):
    write(tmp_path, inverter())
    found, _ = published.check_library(tmp_path, CORNER, LIBRARY, set(),
                                       changed=lambda commit, root: ["accord/benches.py"])
    assert found == [f"{published.published_path(tmp_path, CORNER, LIBRARY)}: the run at {COMMIT} measured with "
                     "an older accord/benches.py"]


def git(root, *arguments):
    subprocess.run(["git", "-c", "user.name=accord", "-c", "user.email=accord@localhost", *arguments], cwd=root,
                   check=True, capture_output=True)


def test_stale_names_changed_measurement_files(tmp_path):
    (tmp_path / "accord").mkdir()
    (tmp_path / "accord" / "benches.py").write_text("a\n")
    (tmp_path / "accord" / "kits.py").write_text("a\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tmp_path, capture_output=True, text=True).stdout.strip()
    assert published.stale(head, tmp_path) == []
    (tmp_path / "accord" / "kits.py").write_text("b\n")
    assert published.stale(head, tmp_path) == []
    (tmp_path / "accord" / "benches.py").write_text("b\n")
    assert published.stale(head, tmp_path) == ["accord/benches.py"]
    assert "cannot compare" in published.stale("0000000", tmp_path)[0]


def test_specification_cells_must_be_committed_or_pending():
    by_cell = {f"{LIBRARY}__{cell}": [] for cell in kits.SPECIFICATION_CELLS if cell != "buf_1"}
    assert published.check_specification(LIBRARY, by_cell, set()) == [
        f"{LIBRARY} buf_1 is neither committed nor listed as accord:cell:{LIBRARY}/buf_1 in signoff/pending"]
    assert published.check_specification(LIBRARY, by_cell, {f"accord:cell:{LIBRARY}/buf_1"}) == []


@pytest.mark.parametrize("column", ["tpd_fo2_ps", "c_l_array_fo3_ff"])
@pytest.mark.parametrize("factor, passes", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_fresh_rows_agree_within_a_tenth_of_a_percent(tmp_path, factor, passes, column):
    path = write(tmp_path, inverter())
    _, rows = published.read_published(path)
    by_cell = {rows[0]["cell"]: rows}
    new = [{**row, **{column: float(row[column]) for column in published.FRESH_COLUMNS}} for row in inverter()]
    new[1][column] *= factor
    assert (published.check_fresh(path, by_cell, new) == []) == passes


def test_fresh_row_without_a_committed_one_fails(tmp_path):
    path = write(tmp_path, inverter())
    _, rows = published.read_published(path)
    new = [{**row} for row in nand2()]
    assert all("no committed row" in problem
               for problem in published.check_fresh(path, {rows[0]["cell"]: rows}, new))


def test_pending_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("accord:cell:x  reason\naccord:cell:y\n")
    with pytest.raises(PublishedError, match="without a reason"):
        published.pending_keys(path)
    assert reference.NUMBER.fullmatch("1e-3")


ROOT = Path(__file__).resolve().parent.parent
BEFORE = ROOT / "tests" / "cases" / "before-ten-instance-deck"
COMPARED = tuple(f"{kind}_fo{fanout}_ps" for fanout in (1, 2, 3, 4) for kind in ("tpd", "slew", "period")) + (
    "fo3_stage_ps", "fo3_rest_ps")


@pytest.mark.parametrize("library", ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
def test_first_cells_agree_with_the_twenty_instance_deck(library):
    # the last run of the 20-instance deck against the committed data of the 10-instance deck
    with (BEFORE / f"{library}.{CORNER}.csv").open() as handle:
        before = {(row["cell"], row["pin"], row["when"], row["edge"]): row
                  for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
    _, rows = published.read_published(published.published_path(ROOT, CORNER, library))
    after = {(row["cell"], row["pin"], row["when"], row["edge"]): row for row in rows}
    assert len(before) == 8
    for key, old in before.items():
        for column in COMPARED:
            assert float(after[key][column]) == pytest.approx(float(old[column]), rel=1e-3), (key, column)


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_cell_configurations_are_the_generator_output(library):
    from accord.signoff_bench import configuration

    path = ROOT / "signoff" / f"{library}-cells.toml"
    first, rest = path.read_text().split("\n", 1)
    command = first.removeprefix("# generated by `").removesuffix("`; do not edit")
    arguments = command.split()
    cells = arguments[arguments.index("--cells") + 1:arguments.index("--output")]
    corners = arguments[arguments.index("--corner") + 1:arguments.index("--cells")]
    assert path.read_text() == configuration(library, cells, corners, command)
    _, rows = published.read_published(published.published_path(ROOT, CORNER, f"sky130_fd_sc_{library}"))
    released = {row["cell"].split("__")[1] for row in rows if row["release"] == "yes"}
    assert set(cells) == released


def test_pending_row_without_a_key_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("accord:cell:x  reason\nnokey  reason\n")
    with pytest.raises(PublishedError, match="NAME:CHECK"):
        published.pending_keys(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(PublishedError, match="no pending list"):
        published.pending_keys(tmp_path / "pending")


# the three capacitances in the committed data

# measured in the run of runs/tt-reference.md: hd mux2i_1 A1 with !A0&S at fanout 1 is 2.3 % apart
RING_AND_ARRAY_SPREAD = 2.5
# the spread of Ceff (ring), C_L (array) and CL0 + n CL1 of inv_1 at tt_025C_1v80, as doc/method.rst states it
INVERTER_SPREAD = {"sky130_fd_sc_hd": 9.5, "sky130_fd_sc_hdll": 6.2}


@pytest.mark.parametrize("library", ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
def test_array_and_ring_capacitances_agree_on_every_committed_arc(library):
    _, rows = published.read_published(published.published_path(ROOT, CORNER, library))
    gaps = [abs(float(row[f"c_l_array_fo{fanout}_ff"]) / float(row[f"ceff_fo{fanout}_ff"]) - 1) * 100
            for row in rows for fanout in (1, 2, 3, 4)]
    assert len(gaps) == 4 * len(rows)
    assert max(gaps) <= RING_AND_ARRAY_SPREAD


@pytest.mark.parametrize("library", ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
def test_inverter_capacitances_within_the_stated_spread(library):
    from accord import reports

    _, rows = published.read_published(published.published_path(ROOT, CORNER, library))
    table = reports.reference_capacitances(rows)
    assert [line[0] for line in table] == ["fo1", "fo2", "fo3", "fo4", "per fanout"]
    assert round(max(line[4] for line in table), 1) <= INVERTER_SPREAD[library]
