from pathlib import Path

import pytest

from accord import catalogue, kits, netlists
from accord.kits import KitError
from accord.logic import LogicError
from accord.netlists import NetlistError

TT = "tt_025C_1v80"
FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hdll__nand3_1.cdl"


@pytest.mark.parametrize("library_name", ["hd", "hdll"])
def test_inv_1(library_name):
    cell = catalogue.load(library_name, TT, "inv_1")
    assert cell.library == kits.library(library_name)
    assert cell.corner == kits.corner(TT)
    assert (cell.name, cell.full_name) == ("inv_1", f"sky130_fd_sc_{library_name}__inv_1")
    assert (cell.inputs, cell.output, cell.function) == (["A"], "Y", "(!A)")
    assert cell.area == pytest.approx(3.7536)
    assert cell.subckt.name == cell.full_name
    assert len(cell.subckt.devices) == 2
    assert [(arc.pin, arc.sense) for arc in cell.arcs] == [("A", "negative_unate")]


@pytest.mark.parametrize("library_name, area", [("hd", 5.0048), ("hdll", 6.256)])
def test_nand3_1(library_name, area):
    cell = catalogue.load(f"sky130_fd_sc_{library_name}", TT, f"sky130_fd_sc_{library_name}__nand3_1")
    assert cell.name == "nand3_1"
    assert cell.inputs == ["A", "B", "C"]
    assert cell.output == "Y"
    assert cell.area == pytest.approx(area)
    assert set(cell.subckt.ports) == {"A", "B", "C", "Y", "VGND", "VNB", "VPB", "VPWR"}
    assert [arc.when_string for arc in cell.arcs] == ["B&C", "A&C", "A&B"]
    assert {arc.sense for arc in cell.arcs} == {"negative_unate"}


def test_hdll_subckt_runs_converted():
    cell = catalogue.load("hdll", TT, "nand3_1")
    assert "sky130_fd_pr__nfet_01v8" in cell.subckt.text
    assert "topography" not in cell.subckt.text


def test_other_corner():
    cell = catalogue.load("hd", "ss_n40C_1v44", "inv_1")
    assert cell.corner.vdd == 1.44


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        catalogue.load("hd", TT, "inv_1")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        catalogue.load("nokit", TT, "inv_1")


def test_unknown_corner():
    with pytest.raises(KitError, match="tt_025C_1v79"):
        catalogue.load("hd", "tt_025C_1v79", "inv_1")


@pytest.mark.parametrize("library_name", ["hd", "hdll"])
def test_unknown_cell(library_name):
    with pytest.raises(KitError, match=f"sky130_fd_sc_{library_name}__inv_0") as error:
        catalogue.load(library_name, TT, "inv_0")
    assert str(kits.library(library_name).liberty_path(TT)) in str(error.value)


def test_multiple_outputs():
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd__ha_1 .*COUT.*SUM"):
        catalogue.load("hd", TT, "ha_1")


def test_output_without_function():
    with pytest.raises(KitError, match="GCLK of cell sky130_fd_sc_hd__dlclkp_1"):
        catalogue.load("hd", TT, "dlclkp_1")


def test_sequential_function_is_refused():
    with pytest.raises(LogicError, match="IQ"):
        catalogue.load("hd", TT, "dfxtp_1")


def test_subckt_missing_liberty_pin(monkeypatch):
    renamed = FIXTURE.read_text().replace(" VPWR Y\n", " VPWR Z\n", 1)
    monkeypatch.setattr(netlists, "read_cell", lambda library, cell: netlists.parse_subckt(renamed, FIXTURE))
    with pytest.raises(KitError, match=r"\['A', 'B', 'C', 'Y'\].*\['A', 'B', 'C', 'VGND', 'VNB', 'VPB', 'VPWR', 'Z'\]"):
        catalogue.load("hdll", TT, "nand3_1")


def test_garbled_netlist_line(tmp_path):
    path = tmp_path / "nand3_1.cdl"
    text = FIXTURE.read_text().replace("MMN1 sndA B sndB VNB nfet_01v8", "MMN1 sndA B VNB nfet_01v8")
    path.write_text(text)
    with pytest.raises(NetlistError, match=rf"{path}:12: .*MMN1 sndA B VNB nfet_01v8"):
        netlists.parse_subckt(path.read_text(), path)
