import shutil
import subprocess
from pathlib import Path

import pytest

from accord import netlists
from accord.netlists import Device, NetlistError

TESTS = Path(__file__).parent
FIXTURE = TESTS / "fixtures" / "sky130_fd_sc_hdll__nand3_1.cdl"
DOUBLED_LENGTH = TESTS / "faults" / "doubled_length.patch"

KIT_INV = """\
.SUBCKT sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hdll__inv_1
"""

CONVERTED_INV = """\
.SUBCKT sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS sky130_fd_sc_hdll__inv_1
"""

GOOD_SPICE = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


@pytest.fixture(scope="module")
def hdll_nand3():
    return netlists.read_cell("hdll", "nand3_1")


# spice numbers

@pytest.mark.parametrize(
    "text, value",
    [
        ("650000u", 0.65),
        ("150000u", 0.15),
        ("1e+06u", 1.0),
        ("0.65", 0.65),
        ("1", 1.0),
        ("-2.5k", -2500.0),
        ("1meg", 1e6),
        ("1MEG", 1e6),
        (".5", 0.5),
        ("3f", 3e-15),
    ],
)
def test_spice_number(text, value):
    assert netlists.spice_number(text) == value


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "1x", "0.65um", "normal", "1e", "{w}"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        netlists.spice_number(text)


# cdl conversion

def test_convert_cdl_kit_example():
    assert netlists.convert_cdl(KIT_INV) == CONVERTED_INV


def test_convert_cdl_keeps_prefixed_model_and_other_lines():
    text = "MM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n* comment\nX2 a b c d sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
    assert netlists.convert_cdl(text) == (
        "XMM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n* comment\nX2 a b c d sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
    )


def test_parse_converted_inv():
    subckt = netlists.parse_subckt(KIT_INV, "inv_1.cdl")
    assert subckt.name == "sky130_fd_sc_hdll__inv_1"
    assert subckt.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert subckt.devices[0] == Device(
        name="XMMIN1",
        drain="Y",
        gate="A",
        source="VGND",
        bulk="VNB",
        model="sky130_fd_pr__nfet_01v8",
        w=0.65,
        l=0.15,
        m=1.0,
        mult=1.0,
        params={"sa": 0.265, "sb": 0.265, "sd": 0.28},
    )
    assert subckt.text == CONVERTED_INV


# kit netlists

def test_read_cell_hd_nand3():
    subckt = netlists.read_cell("hd", "nand3_1")
    assert subckt.name == "sky130_fd_sc_hd__nand3_1"
    assert subckt.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(subckt.devices) == 6
    nfets = [device for device in subckt.devices if device.model == "sky130_fd_pr__nfet_01v8"]
    pfets = [device for device in subckt.devices if device.model == "sky130_fd_pr__pfet_01v8_hvt"]
    assert sorted(device.gate for device in nfets) == ["A", "B", "C"]
    assert {(device.w, device.l) for device in nfets} == {(0.65, 0.15)}
    assert {(device.w, device.l) for device in pfets} == {(1.0, 0.15)}
    assert all(device.m == 1.0 and device.mult == 1.0 and device.params == {} for device in subckt.devices)
    assert subckt.text.startswith(".subckt sky130_fd_sc_hd__nand3_1 ")
    assert subckt.text.rstrip().endswith(".ends")


def test_read_cell_hdll_nand3(hdll_nand3):
    assert hdll_nand3.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device.name for device in hdll_nand3.devices] == ["XMMP0", "XMMP1", "XMMP2", "XMMN0", "XMMN1", "XMMN2"]
    assert hdll_nand3.devices[3] == Device(
        "XMMN0", "Y", "A", "sndA", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1.0, 1.0,
        {"sa": 0.265, "sb": 0.265, "sd": 0.28},
    )
    assert "\nXMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt " in hdll_nand3.text
    for dropped in ("topography", "area=", "perim=", "\n+"):
        assert dropped not in hdll_nand3.text


def test_read_cell_name_forms_agree():
    short = netlists.read_cell("hd", "inv_1")
    assert netlists.read_cell("sky130_fd_sc_hd", "sky130_fd_sc_hd__inv_1") == short
    assert netlists.read_cell("hd", "INV_1") == short


def test_read_cell_hd_continuation_in_ports():
    subckt = netlists.read_cell("hd", "lpflow_isobufsrckapwr_16")
    assert subckt.ports[-1] == "X"


@pytest.mark.parametrize("name", ["nand3_9", "nand3", "sky130_fd_sc_hd__nand3_1"])
def test_read_cell_unknown(name):
    with pytest.raises(NetlistError, match=name) as error:
        netlists.read_cell("hdll", name)
    assert "sky130_fd_sc_hdll.cdl" in str(error.value)


def test_read_cell_unsupported_device():
    with pytest.raises(NetlistError, match=r"sky130_fd_sc_hdll.cdl:\d+: .*rI12 VGND LO"):
        netlists.read_cell("hdll", "conb_1")


# fixture

def test_fixture_matches_kit(hdll_nand3):
    subckt = netlists.parse_subckt(FIXTURE.read_text(), FIXTURE)
    assert subckt.name == hdll_nand3.name
    assert subckt.ports == hdll_nand3.ports
    assert subckt.devices == hdll_nand3.devices
    assert subckt.text == hdll_nand3.text


def test_fixture_first_line_names_its_source():
    first = FIXTURE.read_text().splitlines()[0]
    assert first.startswith("*")
    assert "tests/fixtures/make_fixtures.sh" in first
    assert "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl" in first


def test_doubled_length_patch(tmp_path, hdll_nand3):
    copy = tmp_path / "tests" / "fixtures" / FIXTURE.name
    copy.parent.mkdir(parents=True)
    shutil.copy(FIXTURE, copy)
    subprocess.run(
        ["patch", "-p1", "--quiet", "--input", str(DOUBLED_LENGTH)], cwd=tmp_path, check=True, capture_output=True
    )

    patched = netlists.parse_subckt(copy.read_text(), copy)
    changed = [(new.name, old.l, new.l) for new, old in zip(patched.devices, hdll_nand3.devices) if new != old]
    assert changed == [("XMMN0", 0.15, 0.30)]


# garbled subcircuits

def write_spice(tmp_path: Path, device_line: str) -> tuple[Path, str]:
    path = tmp_path / "bad.spice"
    text = GOOD_SPICE.replace("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u", device_line)
    path.write_text(text)
    return path, text


def test_good_spice_parses(tmp_path):
    path, text = write_spice(tmp_path, "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
    subckt = netlists.parse_subckt(path.read_text(), path)
    assert [(device.w, device.l) for device in subckt.devices] == [(0.65, 0.15), (1.0, 0.15)]
    assert subckt.text == GOOD_SPICE


@pytest.mark.parametrize(
    "line",
    [
        "X1 VPWR A Y sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        "X1 VPWR A Y VPB VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u extra",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=wide l=150000u",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u w=1e+06u l=150000u",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt l=150000u",
        "Q1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        "M1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        ".include other.spice",
    ],
)
def test_garbled_device_line(tmp_path, line):
    path, text = write_spice(tmp_path, line)
    with pytest.raises(NetlistError) as error:
        netlists.parse_subckt(text, path)
    assert f"{path}:3:" in str(error.value)
    assert line in str(error.value)


def test_missing_ends(tmp_path):
    path = tmp_path / "bad.spice"
    text = GOOD_SPICE.replace(".ends\n", "")
    path.write_text(text)
    with pytest.raises(NetlistError, match=".ends") as error:
        netlists.parse_subckt(text, path)
    assert f"{path}:3:" in str(error.value)


def test_ends_names_other_subckt(tmp_path):
    text = GOOD_SPICE.replace(".ends", ".ends sky130_fd_sc_hd__inv_2")
    with pytest.raises(NetlistError, match="bad.spice:4: .*inv_2"):
        netlists.parse_subckt(text, tmp_path / "bad.spice")


def test_text_after_ends(tmp_path):
    text = GOOD_SPICE + "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
    with pytest.raises(NetlistError, match="bad.spice:5: text after .ends"):
        netlists.parse_subckt(text, tmp_path / "bad.spice")


@pytest.mark.parametrize("text", ["", "* only a comment\n", "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n"])
def test_missing_subckt_line(text):
    with pytest.raises(NetlistError, match="fragment.spice:1: expected .subckt"):
        netlists.parse_subckt(text, "fragment.spice")


def test_garbled_cdl_line_reports_kit_line_number(tmp_path):
    path = tmp_path / "bad.cdl"
    text = KIT_INV.replace("MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0", "MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0.0")
    path.write_text(text)
    with pytest.raises(NetlistError, match=r"bad.cdl:5: value of w is not a number: MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1\.0\.0 "):
        netlists.parse_subckt(text, path)
