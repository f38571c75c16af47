import json
import shutil
from pathlib import Path

import pytest
from PIL import Image

from accord import histograms, nldm
from accord.histograms import HistogramError

CASE = Path(__file__).resolve().parent / "cases" / "histograms"
KIT = CASE / "reference.tt_025C_1v80.csv"
MODEL = CASE / "libs" / "models" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "inv_1.json"
CORNER = "tt_025C_1v80"
HD = "sky130_fd_sc_hd"
PS = 1e-12


def filled(histogram):
    return {edge: count for edge, count in zip(histogram.edges, histogram.bins) if count}


@pytest.fixture(scope="module")
def unseen():
    return histograms.unseen_points(CASE, CORNER, HD)


@pytest.fixture(scope="module")
def kit():
    return histograms.kit_rows(KIT)


# bins

def test_a_value_on_an_edge_goes_to_the_bin_above():
    values = [-1.5, -1.500001, -0.1, -0.100001, 0.0, 0.999999, 1.0, 1.499999, 1.5]
    found = histograms.count(values, histograms.UNSEEN_EDGES)
    assert filled(found) == {-1.5: 1, -0.2: 1, -0.1: 1, 0.0: 1, 0.9: 1, 1.0: 1, 1.4: 1}
    assert (found.below, found.above, found.total) == (1, 1, 9)


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(HistogramError, match="not finite"):
        histograms.count([0.1, float("nan")], histograms.UNSEEN_EDGES)


# kit tables

def test_own_110_ps_against_kit_100_ps_is_plus_10_percent(kit):
    _, rows = kit
    [row] = [row for row in rows if row["table"] == "cell_rise" and row["index"] == "0 0"]
    assert (row["own_ps"], row["kit_ps"]) == (110, 100)
    assert row["pct"] == pytest.approx(10, abs=1e-12)


def test_kit_bins_of_the_case(kit, unseen):
    library, rows = kit
    assert library == HD
    found = histograms.histograms(unseen, rows)
    delay, transition = found["kit delay"], found["kit transition"]
    assert filled(delay) == {-60.0: 1, -10.0: 1, -5.0: 1, 5.0: 1, 10.0: 1, 55.0: 1}
    assert (delay.below, delay.above, delay.left_out) == (2, 1, 2)
    assert filled(transition) == {-25.0: 1, -20.0: 1, 0.0: 1, 15.0: 1, 20.0: 1}
    assert (transition.below, transition.above, transition.left_out) == (0, 0, 0)


def test_crlf_lines_read_as_lf(tmp_path, kit):
    path = tmp_path / "reference.csv"
    path.write_bytes(KIT.read_bytes().replace(b"\n", b"\r\n"))
    assert [row["pct"] for row in histograms.kit_rows(path)[1]] == [row["pct"] for row in kit[1]]


def rewritten(tmp_path, line, text):
    lines = KIT.read_text().splitlines()
    lines[line - 1] = text
    path = tmp_path / "reference.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line, text, message", [
    (1, "cell,arc,timing_type,table,index,kit_ps,own_ps", "the header reads"),
    (3, "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 1,109.999", "6 fields, not 7"),
    (3, "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 1,10x,100", "own_ps '10x' is not a number"),
    (3, "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 1,110,nan", "kit_ps 'nan' is not a number"),
    (3, "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 1,110,1e999", "kit_ps '1e999' is not finite"),
    (3, "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 x,110,100", "index '0 x'"),
    (3, "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_slew,0 1,110,100", "table 'cell_slew'"),
    (3, "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,110,100", "appears twice"),
    (3, "nokit__inv_1,A-Y,combinational,cell_rise,0 1,110,100", "unknown library"),
    (3, "hd__inv_1,A-Y,combinational,cell_rise,0 1,110,100", "not written LIBRARY__CELL"),
    (3, "sky130_fd_sc_hd,A-Y,combinational,cell_rise,0 1,110,100", "not written LIBRARY__CELL"),
    (3, "sky130_fd_sc_hdll__inv_1,A-Y,combinational,cell_rise,0 1,110,100", "not in sky130_fd_sc_hd"),
    (3, "", "1 fields, not 7"),
    (12, "sky130_fd_sc_hd__inv_1,A-Y,combinational,rise_transition,0 0,120,0", "kit transition 0 ps is not positive"),
    (12, "sky130_fd_sc_hd__inv_1,A-Y,combinational,rise_transition,0 0,120,-3", "kit transition -3 ps is not"),
])
def test_a_garbled_line_fails_with_its_number(tmp_path, line, text, message):
    path = rewritten(tmp_path, line, text)
    with pytest.raises(HistogramError, match=f"{path}:{line}: .*{message}"):
        histograms.kit_rows(path)


@pytest.mark.parametrize("text, where", [("", ":1: empty"), ("\n", ":1: empty"),
                                         (histograms.HEADER + "\n", ":2: no rows")])
def test_an_empty_table_fails(tmp_path, text, where):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(HistogramError, match=f"{path}{where}"):
        histograms.kit_rows(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(histograms.AccordError, match="absent.csv: cannot be read"):
        histograms.kit_rows(tmp_path / "absent.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_kit_error_is_the_largest_either_way_round(kit, order):
    _, rows = kit
    chosen = [row for row in rows if row["table"] == "rise_transition"][::order]
    assert histograms.worst_kit(chosen)["pct"] == pytest.approx(20)
    mixed = [row for row in rows if row["index"] in ("0 0", "0 1") and row["table"] == "cell_fall"][::order]
    assert histograms.worst_kit(mixed)["pct"] == pytest.approx(-60.02)


# unseen points

def test_unseen_bins_of_the_case(unseen):
    found = histograms.histograms(unseen, [])
    assert filled(found["unseen delay rise"]) == {-0.2: 7, -0.1: 5, 0.0: 4}
    assert filled(found["unseen delay fall"]) == {-0.3: 5, -0.2: 5, -0.1: 4, 0.0: 2}
    assert filled(found["unseen slew rise"]) == {-0.2: 5, -0.1: 8, 0.0: 3}
    assert filled(found["unseen slew fall"]) == {-0.2: 4, -0.1: 8, 0.0: 1, 0.1: 2, 0.2: 1}
    assert all((histogram.below, histogram.above) == (0, 0) for name, histogram in found.items()
               if name.startswith("unseen"))


def by_hand(record, number, edge, quantity):
    """The refined table's value at one unseen point, interpolated on its four neighbours, against the direct run."""
    slew, load = record["unseen"]["points"][number]
    slews, loads = record["refined"]["slews"], record["refined"]["loads"]
    i = max(index for index, value in enumerate(slews[:-1]) if value <= slew)
    j = max(index for index, value in enumerate(loads[:-1]) if value <= load)
    surface = nldm.Surface.from_record(record["surfaces"][edge][quantity])
    corner = {(a, b): surface(slews[i + a], loads[j + b]) for a in (0, 1) for b in (0, 1)}
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    lookup = ((1 - u) * (1 - v) * corner[0, 0] + u * (1 - v) * corner[1, 0] + (1 - u) * v * corner[0, 1]
              + u * v * corner[1, 1])
    direct = record["unseen"]["direct"][edge][quantity][number]
    return 100 * (lookup - direct) / direct, (lookup - direct) / max(0.05 * abs(direct), 2 * PS)


def test_one_unseen_error_by_hand(unseen):
    [record] = json.loads(MODEL.read_text())["arcs"]
    number = 15
    slew, load = record["unseen"]["points"][number]
    found = {(point["edge"], point["quantity"]): point for point in unseen
             if (point["slew"], point["load"]) == (slew, load)}
    pct, ratio = by_hand(record, number, "fall", "delay")
    assert found["fall", "delay"]["pct"] == pytest.approx(pct, rel=1e-9)
    assert found["fall", "delay"]["signed"] == pytest.approx(ratio, rel=1e-9)
    # the rise value at this point differs in sign, so a swapped edge cannot pass
    assert pct == pytest.approx(-0.5319, abs=1e-4) and found["rise", "delay"]["pct"] == pytest.approx(0.1233, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_unseen_point_has_the_largest_ratio_either_way_round(unseen, order):
    delays = [point for point in unseen if point["quantity"] == "delay"][::order]
    worst = histograms.worst_unseen(delays)
    assert worst["ratio"] == pytest.approx(0.2409, abs=1e-4) and worst["edge"] == "fall"


def test_a_library_without_committed_models_fails(tmp_path):
    with pytest.raises(HistogramError, match="no committed models"):
        histograms.unseen_points(tmp_path, CORNER, HD)


# figure

def test_draw_writes_a_small_png_that_names_its_command(tmp_path, capsys, kit, unseen):
    counts = histograms.draw(CASE, CORNER, [KIT], tmp_path / "out", "accord histograms --configs case", "0123456789ab")
    assert counts == {HD: histograms.histograms(unseen, kit[1])}
    path = tmp_path / "out" / f"{HD}.{CORNER}.png"
    assert path.stat().st_size < 100_000
    with Image.open(path) as image:
        assert image.size == (960, 288)
        assert image.info["Description"] == ("written by `accord histograms --configs case` at commit 0123456789ab; "
                                             "do not edit")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"wrote {path}"
    assert lines[1].startswith(f"{HD} {CORNER}: unseen delay 32 values, 0 outside, ")
    assert "kit delay 11 entries, 3 outside, 2 at or below 0 ps left out" in lines[1]


def test_a_table_without_transitions_still_summarises(kit, unseen):
    _, rows = kit
    delays = [row for row in rows if row["kind"] == "delay"]
    line = histograms.summary(HD, CORNER, unseen, delays, histograms.histograms(unseen, delays))
    assert line.endswith("kit transition 0 entries, 0 outside, median -, worst -")


def test_two_tables_of_one_library_fail(tmp_path):
    copy = tmp_path / "copy.csv"
    shutil.copy(KIT, copy)
    with pytest.raises(HistogramError, match="is also in"):
        histograms.draw(CASE, CORNER, [KIT, copy], tmp_path / "out", "accord histograms", "0123456789ab")
    assert not (tmp_path / "out").exists()


def test_signoff_table_path():
    assert histograms.signoff_table("build", "hd-library", CORNER) == Path(
        "build/signoff/hd-library/models/reference.tt_025C_1v80.csv")
