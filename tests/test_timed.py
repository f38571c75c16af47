import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from accord import catalogue, cli, kits, liberty, published, timed
from accord.chain import STAGE_COUNT
from accord.timed import BOUND, TimedError, Verdict
from tests.checkouts import knows_the_project

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
COMMITTED = {library: ROOT / "libs" / CORNER / f"{library}.lib" for library in (HD, HDLL)}
SAMPLE_HDLL = ROOT / "libs" / "sample" / CORNER / f"{HDLL}.lib"
SAMPLE_FF = ROOT / "libs" / "sample" / "ff_100C_1v95" / f"{HD}.lib"
SCRIPTS = "accord timed --write-scripts"

CHAIN = """library = "sky130_fd_sc_hd"
corner = "tt_025C_1v80"
transition_ps = 50
load_ff = 5
{extra}
[[stage]]
cell = "nand3_1"
pin = "C"
when = "A&B"

[[stage]]
cell = "xor2_1"
pin = "A"
when = "!B"
copies = 1

[[stage]]
cell = "inv_1"
pin = "A"
when = ""

[[stage]]
cell = "buf_1"
pin = "A"
when = ""

[[stage]]
cell = "inv_1"
pin = "A"
when = ""
"""


BASE = CHAIN.format(extra="")


def chain_file(tmp_path, text=BASE, name="probe"):
    path = tmp_path / "sta" / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def copy_chain(tmp_path, name, pending="accord:release:other   a reason\n"):
    """A checkout with one committed chain and its files, and a pending list, that reaches the project's commits."""
    for suffix in (".toml", ".v", ".tcl", timed.DELAYS_SUFFIX):
        target = tmp_path / "sta" / f"{name}{suffix}"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "sta" / f"{name}{suffix}", target)
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text(pending)
    if not (tmp_path / ".git").exists():
        knows_the_project(tmp_path)
    return tmp_path


def committed(name):
    return timed.link(timed.read_chain(ROOT / "sta" / f"{name}.toml"))


# chains

def test_every_committed_chain_reads_and_links():
    paths = sorted((ROOT / "sta").glob("*.toml"))
    assert len(paths) >= 10
    for path in paths:
        linked = timed.link(timed.read_chain(path))
        low, high = STAGE_COUNT
        assert low <= len(linked.chain.stages) <= high


def test_edges_follow_the_senses(tmp_path):
    linked = timed.link(timed.read_chain(chain_file(tmp_path)))
    # nand3 C inverts, xor2 A when !B follows, inv inverts, buf follows, inv inverts
    assert linked.edges("rise") == ["fall", "rise", "rise", "fall", "fall", "rise"]
    assert linked.edges("fall") == ["rise", "fall", "fall", "rise", "rise", "fall"]


@pytest.mark.parametrize("text, message", [
    ("not = [toml", "not TOML"),
    (CHAIN.format(extra="colour = 1\n"), "unknown keys colour"),
    (BASE.replace('transition_ps = 50', 'transition_ps = 0'), "transition_ps is 0"),
    (BASE.replace('load_ff = 5', 'load_ff = "5"'), "load_ff is '5'"),
    (BASE.replace('library = "sky130_fd_sc_hd"', 'library = "nokit"'), "nokit"),
    (BASE.replace("copies = 1", "copies = -1"), "copies is -1"),
    (BASE.rsplit("[[stage]]", 1)[0], "4 stages"),
    (BASE + "".join(f'\n[[stage]]\ncell = "inv_1"\npin = "A"\nwhen = ""\n' for _ in range(4)), "9 stages"),
])
def test_a_garbled_chain_fails(tmp_path, text, message):
    with pytest.raises(TimedError, match=message):
        timed.read_chain(chain_file(tmp_path, text))


def test_a_missing_chain_fails(tmp_path):
    with pytest.raises(TimedError, match="no chain"):
        timed.read_chain(tmp_path / "none.toml")


def test_a_state_that_is_no_arc_fails(tmp_path):
    path = chain_file(tmp_path, BASE.replace('when = "!B"', 'when = "B&A"'))
    with pytest.raises(TimedError, match="is no arc of the cell"):
        timed.link(timed.read_chain(path))


# generated netlists and scripts

def test_committed_netlists_and_scripts_are_current():
    for path in sorted((ROOT / "sta").glob("*.toml")):
        assert timed.stale_files(timed.link(timed.read_chain(path)), SCRIPTS) == []


def test_an_edited_script_is_stale(tmp_path):
    root = copy_chain(tmp_path, "hd-1")
    script = root / "sta" / "hd-1.tcl"
    script.write_text(script.read_text().replace("set_case_analysis 0", "set_case_analysis 1"))
    (root / "sta" / "hd-1.v").unlink()
    problems = timed.stale_files(timed.link(timed.read_chain(root / "sta" / "hd-1.toml")), SCRIPTS)
    assert len(problems) == 2
    assert "hd-1.v: missing" in problems[0] and "hd-1.tcl: differs" in problems[1]


def test_the_netlist_ties_every_side_pin_to_its_case_port(tmp_path):
    linked = timed.link(timed.read_chain(chain_file(tmp_path)))
    netlist = timed.netlist_text(linked, SCRIPTS)
    script = timed.script_text(linked, SCRIPTS)
    assert "sky130_fd_sc_hd__nand3_1 s1 (.A(s1_A), .B(s1_B), .C(in), .Y(n1));" in netlist
    # the copy on stage 1's output is of stage 2's pin, with stage 2's side level
    assert "sky130_fd_sc_hd__xor2_1 c2_1 (.A(n2), .B(s3_B)" not in netlist
    assert "sky130_fd_sc_hd__inv_1 c2_1 (.A(n2), .Y(d2_1));" in netlist
    assert "set_case_analysis 1 [get_ports s1_A]" in script
    assert "set_case_analysis 0 [get_ports s2_B]" in script
    assert "set_input_transition 0.05 [get_ports in]" in script
    assert "set_load 0.005 [get_ports out]" in script


# OpenSTA's report

@pytest.fixture(scope="module")
def hd_report():
    linked = committed("hd-1")
    done = subprocess.run([*timed.STA_COMMAND, str(linked.chain.sibling(".tcl"))], capture_output=True, text=True,
                          env={**os.environ, "LIBERTY": str(COMMITTED[HD])}, check=True)
    assert done.stderr == ""
    return linked, done.stdout


def test_the_report_reads_both_paths(hd_report):
    linked, text = hd_report
    paths = timed.parse_report(text, linked, "probe")
    assert set(paths) == {"rise", "fall"}
    for path in paths.values():
        assert len(path.stages) == len(linked.chain.stages)
        assert sum(path.stages) == pytest.approx(path.arrival, abs=1e-2)
        assert 100 < path.arrival < 2000


def report_lines(text):
    return text.split("\n")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + ["Warning: 171 something odd"] + lines[5:], "warned"),
    (lambda lines: ["No paths found."] + lines, "no path"),
    (lambda lines: lines[:40], "ends"),
    (lambda lines: lines + ["extra"], "follows the end"),
    (lambda lines: [line.replace(" ^ s2/A ", " v s2/A ") for line in lines], "the chain's senses"),
    (lambda lines: [line.replace("data arrival time", "data required time") for line in lines], "no line"),
    (lambda lines: [line for line in lines if "(Path is unconstrained)" not in line], "Path is unconstrained"),
    (lambda lines: [line.replace("s3/A (sky130_fd_sc_hd__inv_1)", "s3/B (sky130_fd_sc_hd__inv_1)", 1)
                    for line in lines], "expected s3/A"),
])
def test_a_bad_report_fails(hd_report, change, message):
    linked, text = hd_report
    changed = "\n".join(change(report_lines(text)))
    assert changed != text
    with pytest.raises(TimedError, match=message):
        timed.parse_report(changed, linked, "probe")


def test_a_time_that_does_not_add_up_fails(hd_report):
    linked, text = hd_report
    lines = report_lines(text)
    number = next(index for index, line in enumerate(lines) if "s1/Y" in line)
    fields = lines[number].split()
    lines[number] = lines[number].replace(fields[3], f"{float(fields[3]) + 0.001:.6f}", 1)
    with pytest.raises(TimedError, match="is not the time before"):
        timed.parse_report("\n".join(lines), linked, "probe")


def test_a_violation_of_the_tables_fails(tmp_path):
    linked = timed.link(timed.read_chain(chain_file(tmp_path, BASE.replace("load_ff = 5",
                                                                                              "load_ff = 400"))))
    for path, text in timed.generated_files(linked, SCRIPTS).items():
        path.write_text(text)
    with pytest.raises(TimedError, match="expected 'end of chain probe'"):
        timed.time_chain(linked, COMMITTED[HD])


def test_a_missing_cell_fails(tmp_path):
    linked = committed("hd-2")
    with pytest.raises(TimedError, match="warned|no path"):
        timed.time_chain(linked, SAMPLE_FF.parent.parent / CORNER / f"{HD}.lib")


def test_the_first_stage_is_the_table_by_hand(tmp_path):
    """Stage 1 of hd-ff from OpenSTA against a bilinear lookup done here in the written table."""
    linked = committed("hd-ff")
    paths = timed.time_chain(linked, SAMPLE_FF)
    library = parse_liberty(SAMPLE_FF.read_text())
    [cell] = [group for group in library.get_groups("cell") if "inv_1" in str(group.args[0])]
    [pin_a] = [group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "A"]
    [pin_y] = [group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "Y"]
    [timing] = pin_y.get_groups("timing")
    for out_edge in ("rise", "fall"):
        stage_edge = linked.edges(out_edge)[1]
        # stage 1 drives one inv_1 pin and no copies, and the pin capacitance follows its net's edge
        load = float(pin_a[f"{stage_edge}_capacitance"])
        table = timing.get_groups(f"cell_{stage_edge}")[0]
        slews = [float(value) for value in str(table["index_1"][0]).strip('"').split(",")]
        loads = [float(value) for value in str(table["index_2"][0]).strip('"').split(",")]
        values = np.array([[float(value) for value in str(row).strip('"').split(",")] for row in table["values"]])
        slew = linked.chain.transition_ps / 1000
        i = max(index for index, value in enumerate(slews[:-1]) if value <= slew)
        j = max(index for index, value in enumerate(loads[:-1]) if value <= load)
        u = (slew - slews[i]) / (slews[i + 1] - slews[i])
        v = (load - loads[j]) / (loads[j + 1] - loads[j])
        hand = ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j] + (1 - u) * v * values[i, j + 1]
                + u * v * values[i + 1, j + 1])
        assert paths[out_edge].stages[0] == pytest.approx(1000 * hand, rel=2e-4)


# written libraries

def test_a_written_library_names_its_kit_corner_and_cells():
    written = timed.read_liberty(SAMPLE_HDLL)
    assert (written.library, written.corner) == (HDLL, CORNER)
    assert set(written.cells) == {"inv_1", "nand3_1", "nand2_1", "buf_1"}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("_accord", "", 1), "no written library"),
    (lambda text: text.replace("sky130_fd_sc_hdll__tt_025C_1v80_accord", "nokit__tt_025C_1v80_accord", 1), "nokit"),
    (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"', 1), "not 1ns"),
    (lambda text: text.replace('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1, "ff")', 1),
     "not \\(1, pf\\)"),
])
def test_a_library_that_is_not_written_here_fails(tmp_path, change, message):
    path = tmp_path / "probe.lib"
    text = SAMPLE_HDLL.read_text()
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(TimedError, match=message):
        timed.read_liberty(path)


# committed delays

def test_every_committed_delays_file_reads():
    for path in sorted((ROOT / "sta").glob("*.toml")):
        delays = timed.read_delays(timed.read_chain(path))
        assert all(delays.path_delay(edge) > 0 for edge in timed.EDGES)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1] + [lines[-1] + "\n"][:0], None),
    (lambda lines: ["# written somehow"] + lines[1:], "does not name the command"),
    (lambda lines: lines[:1] + ["# chain transition 51 ps" + lines[1].split("ps", 1)[1]] + lines[2:], "holds"),
    (lambda lines: lines[:2] + ["# deck gear"] + lines[3:], "simulated afresh"),
    (lambda lines: lines[:3] + ["edge,stage,ps"] + lines[4:], "the header"),
    (lambda lines: lines + [lines[-1]], "again"),
    (lambda lines: [line for line in lines if not line.startswith("fall,delay,3,")], "no value for fall delay 3"),
    (lambda lines: [line.replace("rise,delay,path,", "rise,delay,path,-") for line in lines], "not a positive time"),
    (lambda lines: [line.replace("rise,slew,out,", "rise,slew,out,x") for line in lines], "is not a time"),
    (lambda lines: lines + ["rise,delay,9,1"], "not an edge, quantity and stage"),
])
def test_a_garbled_delays_file_fails(tmp_path, change, message):
    root = copy_chain(tmp_path, "hd-1")
    path = root / "sta" / "hd-1.delays.csv"
    lines = path.read_text().rstrip("\n").split("\n")
    changed = "\n".join(change(lines)) + "\n"
    if message is None:
        # a file cut inside its last line
        path.write_text(path.read_text()[:-3])
        message = "truncated"
    else:
        path.write_text(changed)
    with pytest.raises(TimedError, match=message):
        timed.read_delays(timed.read_chain(root / "sta" / "hd-1.toml"))


def test_a_path_delay_that_its_stages_do_not_add_up_to_fails(tmp_path, capsys):
    root = copy_chain(tmp_path, "hdll-1")
    path = root / "sta" / "hdll-1.delays.csv"
    lines = path.read_text().split("\n")
    moved = [f"rise,delay,path,{float(line.split(',')[3]) * 1.099:.6g}" if line.startswith("rise,delay,path,")
             else line for line in lines]
    path.write_text("\n".join(moved))
    # the committed OpenSTA delay lies within 10 % of the moved path, so only the sum can catch it
    assert timed.timed(root, samples=[SAMPLE_HDLL]) == 1
    assert "rise path reads" in capsys.readouterr().err


@pytest.mark.parametrize("digits, count", [(0.0004, 0), (0.0009, 1)])
def test_a_path_just_inside_and_just_past_its_written_digits(tmp_path, digits, count):
    root = copy_chain(tmp_path, "hd-1")
    path = root / "sta" / "hd-1.delays.csv"
    chain = timed.read_chain(root / "sta" / "hd-1.toml")
    delays = timed.read_delays(chain)
    total = sum(delays.values[("fall", "delay", str(number))] for number in range(1, 8))
    # each of the eight written values carries half a unit of its last digit, 0.0005 ps at three decimals
    lines = [f"fall,delay,path,{total + 8 * digits:.3f}" if line.startswith("fall,delay,path,") else line
             for line in path.read_text().split("\n")]
    lines = [line if not line.startswith("fall,delay,") or line.startswith("fall,delay,path,")
             else f"{line.rsplit(',', 1)[0]},{float(line.rsplit(',', 1)[1]):.3f}" for line in lines]
    path.write_text("\n".join(lines))
    assert len(timed.read_delays(chain).problems) == count


def test_delays_of_a_commit_that_git_does_not_know_fail(tmp_path, capsys):
    root = copy_chain(tmp_path, "hdll-1")
    path = root / "sta" / "hdll-1.delays.csv"
    path.write_text(path.read_text().replace("at commit ", "at commit 0000000", 1))
    assert cli.main(["timed", "--root", str(root), "--sample", str(SAMPLE_HDLL)]) == 2
    assert "hdll-1.delays.csv:1: the delays name a commit that cannot be found" in capsys.readouterr().err


def test_a_negative_stage_delay_is_read(tmp_path):
    root = copy_chain(tmp_path, "hd-1")
    path = root / "sta" / "hd-1.delays.csv"
    path.write_text(path.read_text().replace("rise,delay,1,", "rise,delay,1,-"))
    delays = timed.read_delays(timed.read_chain(root / "sta" / "hd-1.toml"))
    assert delays.values[("rise", "delay", "1")] < 0


def test_a_missing_delays_file_fails(tmp_path):
    root = copy_chain(tmp_path, "hd-1")
    (root / "sta" / "hd-1.delays.csv").unlink()
    with pytest.raises(TimedError, match="no committed delays"):
        timed.read_delays(timed.read_chain(root / "sta" / "hd-1.toml"))


def fresh_result(delays, scale):
    result = {}
    for edge in timed.EDGES:
        stages = sorted((key for key in delays.values if key[0] == edge and key[1] == "delay" and key[2] != "path"),
                        key=lambda key: int(key[2]))
        result[edge] = {"path": delays.values[(edge, "delay", "path")] * 1e-12 * scale.get("path", 1),
                        "stages": [delays.values[key] * 1e-12 for key in stages],
                        "slew": delays.values[(edge, "slew", "out")] * 1e-12 * scale.get("slew", 1)}
    return result


@pytest.mark.parametrize("scale, count", [
    ({}, 0), ({"path": 1.0009}, 0), ({"path": 1.0011}, 2), ({"path": 0.9989}, 2), ({"slew": 1.0049}, 0),
    ({"slew": 1.0051}, 2),
])
def test_a_fresh_run_must_repeat_the_committed_values(scale, count):
    delays = timed.read_delays(timed.read_chain(ROOT / "sta" / "hd-1.toml"))
    assert len(timed.fresh_problems(delays, fresh_result(delays, scale))) == count


# the gate

def shifted_checkout(tmp_path, error):
    """hdll-1 with its rise path delay moved so that OpenSTA on the sample is off by error."""
    root = copy_chain(tmp_path, "hdll-1")
    linked = timed.link(timed.read_chain(root / "sta" / "hdll-1.toml"))
    sta = timed.time_chain(linked, SAMPLE_HDLL)["rise"].arrival
    path = root / "sta" / "hdll-1.delays.csv"
    lines = path.read_text().split("\n")
    committed = timed.read_delays(linked.chain).path_delay("rise")
    # every stage moves with the path, so that the stages still add up to it
    scale = sta / (1 + error) / committed
    lines = [f"{line.rsplit(',', 1)[0]},{float(line.rsplit(',', 1)[1]) * scale:.6g}"
             if line.startswith("rise,delay,") else line for line in lines]
    path.write_text("\n".join(lines))
    return root


@pytest.mark.parametrize("error, status", [(BOUND * 1.001, 1), (-BOUND * 1.001, 1), (BOUND * 0.999, 0),
                                           (-BOUND * 0.999, 0)])
def test_a_path_just_past_the_bound_fails_and_one_just_inside_passes(tmp_path, error, status, capsys):
    root = shifted_checkout(tmp_path, error)
    assert timed.timed(root, samples=[SAMPLE_HDLL]) == status
    output = capsys.readouterr()
    assert ("past the bound" in output.out) == bool(status)
    assert ("past 10 %" in output.err) == bool(status)


def test_a_listed_miss_with_its_error_passes_and_a_wrong_one_fails(tmp_path, capsys):
    root = shifted_checkout(tmp_path, 0.12)
    cells = ["nand3_1", "inv_1", "buf_1", "nand2_1"]
    rows = "".join(f"accord:timed:{HDLL}/{cell}   hdll-1 rise +12.00 %\n" for cell in cells)
    (root / "signoff" / "pending").write_text(rows)
    assert timed.timed(root, samples=[SAMPLE_HDLL]) == 0
    (root / "signoff" / "pending").write_text(rows.replace("+12.00", "+11.00"))
    assert timed.timed(root, samples=[SAMPLE_HDLL]) == 1
    assert "must give the measured miss 'hdll-1 rise +12.00 %'" in capsys.readouterr().err


def test_a_listed_cell_without_a_miss_must_go():
    verdicts = [Verdict("hd-1", Path("x.lib"), edge, 100.0, 100.0) for edge in timed.EDGES]
    chains = [timed.read_chain(ROOT / "sta" / "hd-1.toml")]
    pending = {f"accord:timed:{HD}/inv_1": "hd-1 rise +12.00 %"}
    [problem] = timed.listing_problems(chains, verdicts, pending, whole=True)
    assert "no timed chain that holds the cell misses" in problem
    assert timed.listing_problems(chains, verdicts, pending, whole=False) == []


def test_the_worst_verdict_is_the_farthest_in_either_order():
    small = Verdict("a", Path("x.lib"), "rise", 103.0, 100.0)
    large = Verdict("b", Path("x.lib"), "fall", 94.0, 100.0)
    assert timed.worst_verdict([small, large]) is large
    assert timed.worst_verdict([large, small]) is large
    with pytest.raises(TimedError):
        timed.worst_verdict([])


def fake_delays(linked):
    """Delays of any value, for checks that read the coverage and not the gate."""
    count = len(linked.chain.stages)
    result = {edge: {"path": 100e-12 * count, "stages": [100e-12] * count, "slew": 50e-12} for edge in timed.EDGES}
    linked.chain.sibling(timed.DELAYS_SUFFIX).write_text(
        timed.delays_text(linked.chain, result, "accord timed --simulate --write", "0123456789ab"))


SAMPLE_HD = ROOT / "libs" / "sample" / CORNER / f"{HD}.lib"


def coverage_problems(tmp_path, text):
    linked = timed.link(timed.read_chain(chain_file(tmp_path, text)))
    for path, generated in timed.generated_files(linked, SCRIPTS).items():
        path.write_text(generated)
    fake_delays(linked)
    chain = linked.chain
    found = timed.time_chains(ROOT, [chain], {chain.name: linked}, {chain.name: timed.read_delays(chain)}, [],
                              [timed.read_liberty(SAMPLE_HD)], tmp_path / "build")
    return found.problems


def test_every_cell_of_the_sample_in_a_chain_passes(tmp_path):
    text = BASE.replace('cell = "inv_1"\npin = "A"\nwhen = ""\n', 'cell = "nand2_1"\npin = "B"\n'
                                                                                  'when = "A"\n', 1)
    assert coverage_problems(tmp_path, text) == []


def test_a_cell_of_the_library_in_no_chain_fails(tmp_path):
    [problem] = coverage_problems(tmp_path, BASE)
    assert problem.endswith("no chain timed on it holds nand2_1")


def test_a_cell_timed_only_through_a_negative_arc_fails(tmp_path):
    text = BASE.replace('cell = "inv_1"\npin = "A"\nwhen = ""\n', 'cell = "nand2_1"\npin = "B"\n'
                                                                                  'when = "A"\n', 1)
    [problem] = coverage_problems(tmp_path, text.replace('when = "!B"', 'when = "B"'))
    assert problem.endswith("no chain timed on it takes xor2_1 through a positive-unate arc")


def test_a_committed_library_without_a_chain_cell_times_it_on_every_committed_model(tmp_path, capsys):
    cell_models, _ = liberty.collect(ROOT, CORNER, HDLL, ["inv_1", "nand3_1", "nand2_1"])
    partial = tmp_path / f"{HDLL}.lib"
    liberty.write(partial, HDLL, CORNER, cell_models, "accord liberty", "0123456789ab")
    chain = timed.read_chain(ROOT / "sta" / "hdll-1.toml")
    linked = timed.link(chain)
    found = timed.time_chains(ROOT, [chain], {chain.name: linked}, {chain.name: timed.read_delays(chain)},
                              [timed.read_liberty(partial)], [], tmp_path / "build")
    assert found.problems == []
    assert [verdict.liberty for verdict in found.verdicts] == [tmp_path / "build" / "timed" / CORNER / f"{HDLL}.lib"] * 2
    assert "lacks buf_1, so it is timed on" in capsys.readouterr().out


def test_a_cell_listed_as_a_timed_miss_is_left_out_of_the_library(tmp_path):
    root = tmp_path
    for path in [published.published_path(ROOT, CORNER, HD), ROOT / "libs" / "models" / HD / CORNER / "inv_1.json"]:
        target = root / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    (root / "signoff").mkdir()
    (root / "signoff" / "pending").write_text(f"accord:timed:{HD}/inv_1   hd-1 rise +12.00 %\n")
    [cell_model], _ = liberty.collect(root, CORNER, HD, ["inv_1"])
    assert not cell_model.written and cell_model.timed == "hd-1 rise +12.00 %"
    (root / "signoff" / "pending").write_text("accord:release:other   a reason\n")
    [cell_model], _ = liberty.collect(root, CORNER, HD, ["inv_1"])
    assert cell_model.written


# a second simulation

@pytest.mark.spice
def test_the_ngspice_path_delays_repeat_in_a_batch_deck_written_here(tmp_path):
    """hd-ff from a deck of its own with .measure, the ramp worked out here (30 ps over 20 to 80 %, derate 1)."""
    chain = timed.read_chain(ROOT / "sta" / "hd-ff.toml")
    delays = timed.read_delays(chain)
    corner = kits.corner(chain.corner)
    cell = catalogue.load(HD, corner.name, "inv_1")
    ports = cell.subckt.ports

    def instance(name, input_net, output_net):
        nodes = {"A": input_net, "Y": output_net, "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        return f"x{name} {' '.join(nodes[port] for port in ports)} sky130_fd_sc_hd__inv_1"

    nets = ["in", "n1", "n2", "n3", "n4", "out"]
    lines = [instance(f"s{number}", nets[number - 1], nets[number]) for number in range(1, 6)]
    for number, stage in enumerate(chain.stages, 1):
        lines += [instance(f"c{number}_{copy}", nets[number], f"d{number}_{copy}")
                  for copy in range(1, stage.copies + 1)]
    ramp = 30e-12 / 0.6
    vdd = corner.vdd
    half = vdd / 2
    deck = "\n".join([
        "* second simulation of hd-ff",
        f".lib {kits.models_path()} ff",
        f".temp {corner.temp}",
        cell.subckt.text.strip(),
        f"vsupply vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 100p 0 {100e-12 + ramp:.6g} {vdd} 3n {vdd} {3e-9 + ramp:.6g} 0)",
        *lines,
        "cload out 0 3f",
        ".options reltol=1e-5",
        ".tran 0.1p 6n 0 0.25p",
        f".measure tran fall_path trig v(in) val={half} rise=1 targ v(out) val={half} fall=1",
        f".measure tran rise_path trig v(in) val={half} fall=1 targ v(out) val={half} rise=1",
        ".end",
    ])
    (tmp_path / "second.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "second.sp")], capture_output=True, text=True,
                          cwd=tmp_path, timeout=None)
    measured = {}
    for line in done.stdout.splitlines():
        for edge in timed.EDGES:
            if line.strip().startswith(f"{edge}_path"):
                measured[edge] = float(line.split("=")[1].split()[0]) * 1e12
    assert set(measured) == set(timed.EDGES), done.stdout[-2000:]
    for edge in timed.EDGES:
        print(f"{edge}: batch deck {measured[edge]:.3f} ps, committed {delays.path_delay(edge):.3f} ps")
        assert measured[edge] == pytest.approx(delays.path_delay(edge), rel=5e-3)
    # the two edges differ by far more than the tolerance, so a swap would show
    assert abs(delays.path_delay("rise") - delays.path_delay("fall")) > 0.05 * delays.path_delay("rise")


# the command

def test_the_command_passes_on_the_committed_chains_and_libraries(capsys):
    samples = sorted(map(str, (ROOT / "libs" / "sample").glob("*/*.lib")))
    assert cli.main(["timed", "--root", str(ROOT), "--liberty", *map(str, COMMITTED.values()), "--sample",
                     *samples]) == 0
    assert "timed paths: 24 of 24 chain edges within 10 %, 0 problems" in capsys.readouterr().out


def test_a_chain_of_a_corner_without_its_library_fails(capsys):
    assert cli.main(["timed", "--root", str(ROOT), "--liberty", *map(str, COMMITTED.values())]) == 1
    output = capsys.readouterr().err
    assert output.count("so the chain is not timed") == 4 and "hd-ss.toml: no given Liberty" in output


def test_the_command_exits_with_two_on_a_missing_liberty(tmp_path, capsys):
    assert cli.main(["timed", "--root", str(ROOT), "--sample", str(tmp_path / "none.lib")]) == 2
    assert "none.lib: cannot be read" in capsys.readouterr().err


def test_write_needs_simulate(capsys):
    assert cli.main(["timed", "--root", str(ROOT), "--write"]) == 2
    assert "needs --simulate" in capsys.readouterr().err


def test_the_report_names_the_delays_run_and_the_worst_path():
    chain = timed.read_chain(ROOT / "sta" / "hd-1.toml")
    delays = timed.read_delays(chain)
    verdicts = [Verdict("hd-1", Path("a.lib"), "rise", 103.0, 100.0), Verdict("hd-1", Path("a.lib"), "fall", 94.0, 100.0)]
    details = {("hd-1", verdict.edge, "a.lib"): {"stages": [(10.0, 8.0), (20.0, 25.0)], "slew": (30.0, 31.0)}
               for verdict in verdicts}
    for order in (verdicts, verdicts[::-1]):
        text = timed.report_text(timed.Timing(order, details, []), {"hd-1": chain}, {"hd-1": delays}, "accord timed",
                                 "0123456789ab")
        assert f"`{delays.command}` at commit {delays.commit}" in text
        assert "| hd-1 | `a.lib` | fall | 94.00 | 100.00 | -6.00 % | -20.0 to +25.0 % | 30.0 against 31.0 |" in text
        assert text.rstrip().endswith("The worst path is hd-1 fall on `a.lib` at -6.00 %.")
