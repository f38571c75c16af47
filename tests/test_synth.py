import json
import re
from pathlib import Path

import pytest

from accord import synth
from accord.synth import SynthError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY_FOLDER = ROOT / "libs" / "tt_025C_1v80"
LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
LIBRARY = "sky130_fd_sc_hd"
GARBLED = b"\xff\xfe\x00\x81" * 16


def liberty(name=LIBRARY):
    return LIBRARY_FOLDER / f"{name}.lib"


def families(cells):
    return {re.sub(r"_\d+$", "", name) for name in cells}


def with_function(source, target, cell, function):
    text, spans = synth.read_library(source)
    start, end = spans[cell]
    group, count = re.subn(r'function : "[^"]*"', f'function : "{function}"', text[start:end], count=1)
    assert count == 1
    target.write_text(text[:start] + group + text[end:])
    return target


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return synth.map_design(liberty(), tmp_path_factory.mktemp("mapped"), ROOT)


# whole libraries

@pytest.mark.parametrize("library", LIBRARIES)
def test_library_maps_and_proves(library, tmp_path):
    result = synth.synthesise(liberty(library), tmp_path, root=ROOT)
    assert result.proof.equivalent
    assert result.mapping.netlist.is_file()
    assert families(result.mapping.cells) >= {"inv", "nand2", "nor2", "a21oi", "o21ai", "xor2", "mux2i"}


def test_run_names_dependencies(tmp_path, capsys):
    assert synth.run([liberty()], tmp_path, root=ROOT) == 0
    output = capsys.readouterr().out
    assert "depends on nand2_1 or nor2_1 and on buf_1 or buf_2" in output
    assert "equivalent to synth/datapath.v" in output


def test_a_relative_build_folder_works(tmp_path, monkeypatch):
    # yosys runs in the script's own folder, so every path it is handed must be absolute
    monkeypatch.chdir(tmp_path)
    assert synth.run([liberty()], "build/synth", root=ROOT) == 0
    assert (tmp_path / "build" / "synth" / LIBRARY / "mapped.v").is_file()


def test_two_libraries_sharing_a_folder_fail(tmp_path):
    with pytest.raises(SynthError, match="share a build folder"):
        synth.run([liberty(), liberty()], tmp_path, root=ROOT)


# cells left out

@pytest.mark.parametrize("library", LIBRARIES)
def test_without_nand2_maps_through_nor2(library, tmp_path):
    result = synth.synthesise(liberty(library), tmp_path, ["nand2_1"], ROOT)
    assert result.proof.equivalent
    assert "nand2_1" not in result.mapping.cells
    assert result.mapping.cells["nor2_1"] > 0
    copy = tmp_path / f"{library}-without-nand2_1.lib"
    assert result.mapping.liberty == copy
    assert "nand2_1" not in synth.read_library(copy)[1]


@pytest.mark.parametrize("library", LIBRARIES)
def test_without_buf1_maps_with_buf2(library, tmp_path):
    result = synth.synthesise(liberty(library), tmp_path, ["buf_1"], ROOT)
    assert result.proof.equivalent
    assert "buf_1" not in result.present and "buf_2" in result.present


@pytest.mark.parametrize("library", LIBRARIES)
def test_without_nand2_and_nor2_fails_in_abc(library, tmp_path):
    with pytest.raises(SynthError, match=r"neither nand2_1 nor its spare nor2_1.*ABC failed with status 6"):
        synth.synthesise(liberty(library), tmp_path, ["nand2_1", "nor2_1"], ROOT)


@pytest.mark.parametrize("library", LIBRARIES)
def test_without_both_buffers_fails_in_abc(library, tmp_path):
    with pytest.raises(SynthError, match=r"neither buf_1 nor its spare buf_2.*ABC failed with status B"):
        synth.synthesise(liberty(library), tmp_path, ["buf_1", "buf_2"], ROOT)


def test_without_unknown_cell_fails(tmp_path):
    with pytest.raises(SynthError, match="no cell nand4_1 to leave out"):
        synth.synthesise(liberty(), tmp_path, ["nand4_1"], ROOT)


# proof

def test_wrong_function_fails_the_proof(mapped, tmp_path, capsys, monkeypatch):
    assert mapped.cells["nand2_1"] > 0
    edited = with_function(liberty(), tmp_path / "edited.lib", "nand2_1", "(A&B)")
    proof = synth.prove(mapped.netlist, edited, tmp_path, ROOT)
    assert not proof.equivalent
    assert set(proof.inputs) == {"a", "b", "carry_in", "select"}
    assert proof.differing and all(gold != gate for gold, gate in proof.differing.values())

    # the run reports the miss and exits 1
    original = synth.prove
    monkeypatch.setattr(synth, "prove", lambda netlist, library, folder, root: original(netlist, edited, folder, root))
    assert synth.run([liberty()], tmp_path / "run", root=ROOT) == 1
    output = capsys.readouterr()
    assert "the netlist differs" in output.err and "the netlist differs" not in output.out


def test_function_with_unknown_pin_fails(tmp_path):
    edited = with_function(liberty(), tmp_path / "edited.lib", "nand2_1", "(!A) | (!Q)")
    with pytest.raises(SynthError, match='cannot find var "Q'):
        synth.synthesise(edited, tmp_path, root=ROOT)


def test_netlist_with_a_cell_the_library_lacks_fails(mapped, tmp_path):
    copy = synth.write_without(liberty(), tmp_path / "copy.lib", ["nand2_1"])
    with pytest.raises(SynthError, match="sky130_fd_sc_hd__nand2_1.*is not part of the design"):
        synth.prove(mapped.netlist, copy, tmp_path, ROOT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SynthError, match="no such netlist"):
        synth.prove(tmp_path / "mapped.v", liberty(), tmp_path, ROOT)


# bad inputs

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SynthError, match="no such Liberty file"):
        synth.synthesise(tmp_path / "absent.lib", tmp_path, root=ROOT)


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_bytes(GARBLED)
    with pytest.raises(SynthError, match="not a text file"):
        synth.synthesise(garbled, tmp_path, root=ROOT)


def test_truncated_liberty_fails(tmp_path):
    text = liberty().read_text()
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(SynthError, match="unbalanced braces"):
        synth.synthesise(truncated, tmp_path, root=ROOT)


def test_liberty_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text('library ("empty") {\n    delay_model : "table_lookup";\n}\n')
    with pytest.raises(SynthError, match="holds no cell groups"):
        synth.synthesise(empty, tmp_path, root=ROOT)


def test_path_that_yosys_would_split_fails(tmp_path):
    folder = tmp_path / "two words"
    with pytest.raises(SynthError, match="yosys would split"):
        synth.synthesise(liberty(), folder, root=ROOT)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SynthError, match="yosys is not on PATH"):
        synth.synthesise(liberty(), tmp_path, root=ROOT)


def test_run_past_the_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(synth, "TIMEOUT_S", 0.01)
    with pytest.raises(SynthError, match="did not finish"):
        synth.map_design(liberty(), tmp_path, ROOT)


# statistics

def statistics_case(mapped, tmp_path, change):
    record = json.loads((mapped.netlist.parent / "statistics.json").read_text())
    change(record["modules"])
    path = tmp_path / "statistics.json"
    path.write_text(json.dumps(record))
    return path


def test_statistics_read_back(mapped):
    _, spans = synth.read_library(liberty())
    cells, area = synth.read_statistics(mapped.netlist.parent / "statistics.json", spans)
    assert cells == mapped.cells and area == mapped.area > 0


def one_more_cell(modules):
    modules["\\datapath"]["num_cells"] += 1


def internal_cell(modules):
    modules["\\datapath"]["num_cells"] += 1
    modules["\\datapath"]["num_cells_by_type"]["$_AND_"] = 1


def count_as_text(modules):
    counts = modules["\\datapath"]["num_cells_by_type"]
    counts["sky130_fd_sc_hd__inv_1"] = str(counts["sky130_fd_sc_hd__inv_1"])


def second_module(modules):
    modules["\\extra"] = dict(modules["\\datapath"])


def no_area(modules):
    del modules["\\datapath"]["area"]


def process_left(modules):
    modules["\\datapath"]["num_processes"] = 1


@pytest.mark.parametrize("change, message", [
    (one_more_cell, "add up to"),
    (internal_cell, "not in the library"),
    (count_as_text, "not positive whole numbers"),
    (second_module, "expected datapath alone"),
    (no_area, "no 'area' figure"),
    (process_left, "1 processes"),
])
def test_unexpected_statistics_fail(mapped, tmp_path, change, message):
    _, spans = synth.read_library(liberty())
    with pytest.raises(SynthError, match=message):
        synth.read_statistics(statistics_case(mapped, tmp_path, change), spans)


def test_garbled_statistics_fail(tmp_path):
    path = tmp_path / "statistics.json"
    path.write_bytes(GARBLED)
    with pytest.raises(SynthError, match="cannot be read"):
        synth.read_statistics(path, {})
    with pytest.raises(SynthError, match="wrote no statistics"):
        synth.read_statistics(tmp_path / "absent.json", {})
