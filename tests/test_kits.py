import gzip
import os
from pathlib import Path

import pytest

from accord import kits
from accord.kits import KitError

TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def hd_header():
    return kits.read_header("hd", TT)


@pytest.fixture(scope="module")
def hdll_header():
    return kits.read_header("hdll", TT)


def fake_kit(root: Path, header: str, cells: str) -> Path:
    path = root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{TT}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(f'library ("sky130_fd_sc_hd__{TT}") {{\n{header}\n{cells}\n}}\n')
    return path


FAKE_HEADER = """\
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
"""

FAKE_CELL = """\
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0023900000;
            fall_capacitance : 0.0022140000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                test_cell () {
                }
            }
        }
    }
"""


# pdk root

def test_pdk_root_reads_environment():
    assert kits.pdk_root() == Path(os.environ["PDK_ROOT"])
    assert kits.pdk_root().is_dir()


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.pdk_root()


def test_pdk_root_empty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.pdk_root()


def test_pdk_root_not_a_directory(monkeypatch, tmp_path):
    plain_file = tmp_path / "pdk"
    plain_file.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(plain_file))
    with pytest.raises(KitError, match="PDK_ROOT") as error:
        kits.pdk_root()
    assert str(plain_file) in str(error.value)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="absent"):
        kits.pdk_root()


# corners

def test_corner_table():
    assert list(kits.CORNERS) == ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"]
    assert kits.corner("tt_025C_1v80") == kits.Corner("tt_025C_1v80", "tt", 1.80, 25.0)
    assert kits.corner("ss_n40C_1v44") == kits.Corner("ss_n40C_1v44", "ss", 1.44, -40.0)
    assert kits.corner("ff_100C_1v95") == kits.Corner("ff_100C_1v95", "ff", 1.95, 100.0)


@pytest.mark.parametrize("name", ["tt_025C_1v81", "tt_100C_1v80", "TT_025C_1V80", ""])
def test_unknown_corner(name):
    with pytest.raises(KitError, match=f"'{name}'"):
        kits.corner(name)


def test_corner_is_frozen():
    with pytest.raises(AttributeError):
        kits.corner(TT).vdd = 1.9


# libraries

@pytest.mark.parametrize("name, full, short, cdl, netlist, liberty", [
    (name, "sky130_fd_sc_hd", "hd", False, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
     f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{TT}.lib") for name in ("sky130_fd_sc_hd", "hd")
] + [
    (name, "sky130_fd_sc_hdll", "hdll", True, "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
     f"sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{TT}.lib.gz") for name in ("sky130_fd_sc_hdll", "hdll")
])
def test_library_paths(name, full, short, cdl, netlist, liberty):
    library = kits.library(name)
    assert (library.name, library.short, library.cdl) == (full, short, cdl)
    root = kits.pdk_root()
    assert library.netlist_path() == root / netlist
    assert library.liberty_path(TT) == root / liberty


@pytest.mark.parametrize("library_name", ["hd", "hdll"])
@pytest.mark.parametrize("corner_name", list(kits.CORNERS))
def test_every_corner_has_liberty(library_name, corner_name):
    assert kits.library(library_name).liberty_path(corner_name).is_file()


@pytest.mark.parametrize("name", ["nokit", "sky130_fd_sc_hdl", "sky130_fd_sc_hd_", "HD", ""])
def test_unknown_library(name):
    with pytest.raises(KitError, match=f"'{name}'"):
        kits.library(name)


def test_liberty_path_unknown_corner():
    with pytest.raises(KitError, match="ss_n40C_1v60"):
        kits.library("hd").liberty_path("ss_n40C_1v60")


def test_missing_kit_files(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice")):
        kits.library("hd").netlist_path()
    with pytest.raises(KitError, match=str(tmp_path / "sky130_fd_sc_hdll/nldm")):
        kits.library("hdll").liberty_path(TT)
    with pytest.raises(KitError, match="sky130.lib.spice"):
        kits.models_path()


def test_models_path():
    assert kits.models_path() == kits.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kits.models_path().is_file()


# library header

def test_hd_header(hd_header):
    assert hd_header.slew_derate_from_library == 1.0
    assert hd_header.input_threshold_pct_rise == hd_header.input_threshold_pct_fall == 50.0
    assert hd_header.output_threshold_pct_rise == hd_header.output_threshold_pct_fall == 50.0
    assert hd_header.slew_lower_threshold_pct_rise == hd_header.slew_lower_threshold_pct_fall == 20.0
    assert hd_header.slew_upper_threshold_pct_rise == hd_header.slew_upper_threshold_pct_fall == 80.0
    assert hd_header.time_unit == "1ns"
    assert hd_header.capacitive_load_unit == (1.0, "pf")
    assert (hd_header.voltage, hd_header.temperature) == (1.8, 25.0)


def test_hdll_header(hdll_header):
    assert hdll_header.slew_derate_from_library == 0.75
    assert hdll_header.input_threshold_pct_rise == hdll_header.input_threshold_pct_fall == 50.0
    assert hdll_header.output_threshold_pct_rise == hdll_header.output_threshold_pct_fall == 50.0
    assert hdll_header.slew_lower_threshold_pct_rise == hdll_header.slew_lower_threshold_pct_fall == 20.0
    assert hdll_header.slew_upper_threshold_pct_rise == hdll_header.slew_upper_threshold_pct_fall == 80.0
    assert hdll_header.time_unit == "1ns"
    assert hdll_header.capacitive_load_unit == (1.0, "pf")
    assert (hdll_header.voltage, hdll_header.temperature) == (1.8, 25.0)


@pytest.mark.parametrize("library_name", ["hd", "hdll"])
def test_header_text_stops_before_first_cell(library_name, hd_header, hdll_header):
    header = hd_header if library_name == "hd" else hdll_header
    assert header.text.startswith(f'library ("sky130_fd_sc_{library_name}__{TT}")')
    assert 'cell ("' not in header.text
    assert "slew_derate_from_library" in header.text
    assert header.text.endswith("\n")


@pytest.mark.parametrize("corner_name", ["ss_n40C_1v44", "ff_100C_1v95"])
def test_header_operating_conditions_follow_corner(corner_name):
    corner = kits.corner(corner_name)
    header = kits.read_header("hd", corner_name)
    assert (header.voltage, header.temperature) == (corner.vdd, corner.temp)


@pytest.mark.parametrize(
    "attribute",
    ["slew_derate_from_library", "slew_upper_threshold_pct_rise", "time_unit", "capacitive_load_unit"],
)
def test_header_missing_attribute(monkeypatch, tmp_path, attribute):
    header = "\n".join(line for line in FAKE_HEADER.splitlines() if attribute not in line)
    path = fake_kit(tmp_path, header, FAKE_CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=attribute) as error:
        kits.read_header("hd", TT)
    assert str(path) in str(error.value)


def test_header_missing_operating_conditions(monkeypatch, tmp_path):
    header = FAKE_HEADER.replace('operating_conditions ("tt_025C_1v80")', 'operating_conditions ("ss_n40C_1v44")')
    fake_kit(tmp_path, header, FAKE_CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=r"operating_conditions \(tt_025C_1v80\)"):
        kits.read_header("hd", TT)


def test_header_garbled_number(monkeypatch, tmp_path):
    header = FAKE_HEADER.replace("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : one")
    path = fake_kit(tmp_path, header, FAKE_CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="slew_derate_from_library") as error:
        kits.read_header("hd", TT)
    assert str(path) in str(error.value)


def test_header_garbled_load_unit(monkeypatch, tmp_path):
    header = FAKE_HEADER.replace('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(one, "pf")')
    fake_kit(tmp_path, header, FAKE_CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="capacitive_load_unit"):
        kits.read_header("hd", TT)


def test_fake_header_reads(monkeypatch, tmp_path):
    fake_kit(tmp_path, FAKE_HEADER, FAKE_CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    header = kits.read_header("hd", TT)
    assert header.slew_derate_from_library == 1.0
    assert header.voltage == 1.8


def test_gzip_liberty(monkeypatch, tmp_path):
    path = tmp_path / "sky130_fd_sc_hdll/nldm" / f"sky130_fd_sc_hdll__{TT}.lib.gz"
    path.parent.mkdir(parents=True)
    text = f'library ("sky130_fd_sc_hdll__{TT}") {{\n{FAKE_HEADER}\n{FAKE_CELL.replace("_hd__", "_hdll__")}\n}}\n'
    with gzip.open(path, "wt") as stream:
        stream.write(text.replace("1.0000000000;\n    slew_lower", "0.7500000000;\n    slew_lower"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kits.read_header("hdll", TT).slew_derate_from_library == 0.75
    assert kits.read_cell("hdll", TT, "inv_1").functions == {"Y": "(!A)"}


# cells

def test_read_cell_hd_nand3():
    cell = kits.read_cell("hd", TT, "nand3_1")
    assert cell.name == "sky130_fd_sc_hd__nand3_1"
    assert cell.area == pytest.approx(5.0048)
    assert cell.inputs == ["A", "B", "C"]
    assert cell.outputs == ["Y"]
    assert cell.functions == {"Y": "(!A) | (!B) | (!C)"}
    assert set(cell.capacitance) == {"A", "B", "C"}
    assert cell.capacitance["A"] == pytest.approx((0.00235, 0.002253))


def test_read_cell_full_and_short_names_agree():
    assert kits.read_cell("hd", TT, "sky130_fd_sc_hd__inv_1") == kits.read_cell("hd", TT, "inv_1")


def test_read_cell_hdll_inv():
    cell = kits.read_cell("hdll", TT, "inv_1")
    assert cell.name == "sky130_fd_sc_hdll__inv_1"
    assert cell.area == pytest.approx(3.7536)
    assert (cell.inputs, cell.outputs, cell.functions) == (["A"], ["Y"], {"Y": "(!A)"})
    assert cell.capacitance["A"] == pytest.approx((0.002468, 0.002219))


def test_read_cell_multiple_outputs():
    cell = kits.read_cell("hd", TT, "ha_1")
    assert cell.outputs == ["COUT", "SUM"]
    assert cell.functions == {"COUT": "(A&B)", "SUM": "(A&!B) | (!A&B)"}


@pytest.mark.parametrize("name", ["nand3_9", "sky130_fd_sc_hd__nand3", "sky130_fd_sc_hdll__nand3_1", "NAND3_1"])
def test_read_cell_unknown(name):
    with pytest.raises(KitError, match=name.removeprefix("sky130_fd_sc_hd__")) as error:
        kits.read_cell("hd", TT, name)
    assert str(kits.library("hd").liberty_path(TT)) in str(error.value)


def test_read_cell_skips_nested_test_cell(monkeypatch, tmp_path):
    fake_kit(tmp_path, FAKE_HEADER, FAKE_CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kits.read_cell("hd", TT, "inv_1").inputs == ["A"]
    with pytest.raises(KitError, match="test_cell"):
        kits.read_cell("hd", TT, "test_cell")


def test_read_cell_missing_area(monkeypatch, tmp_path):
    path = fake_kit(tmp_path, FAKE_HEADER, FAKE_CELL.replace("        area : 3.7536000000;\n", ""))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="area") as error:
        kits.read_cell("hd", TT, "inv_1")
    assert str(path) in str(error.value)


def test_read_cell_unbalanced_braces(monkeypatch, tmp_path):
    path = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{TT}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(f'library ("x") {{\n{FAKE_HEADER}\n{FAKE_CELL.rstrip().removesuffix("}")}\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="unbalanced") as error:
        kits.read_cell("hd", TT, "inv_1")
    assert str(path) in str(error.value)


def test_library_names_once_each_in_order():
    assert kits.library_names(["hdll", "sky130_fd_sc_hd", "sky130_fd_sc_hdll", "hd"]) == [
        "sky130_fd_sc_hdll", "sky130_fd_sc_hd"]


def test_library_names_refuse_an_unknown_library():
    with pytest.raises(kits.KitError):
        kits.library_names(["hd", "nokit"])
