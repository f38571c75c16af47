import json
import re
import tomllib
from pathlib import Path

import pytest

from accord import liberty, reports
from accord.reference import ReferenceError

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def configuration(path):
    return tomllib.loads(path.read_text())


def cells_of(path):
    return re.findall(r'^    cell \("([^"]+)"\)', path.read_text(), re.MULTILINE)


@pytest.mark.parametrize("path", CONFIGURATIONS, ids=lambda path: path.stem)
def test_every_configuration_includes_the_locked_limits_of_its_library(path):
    library = path.stem.split("-", 1)[0]
    assert configuration(path)["include"] == f"signoff/{library}.limits.toml"
    assert (ROOT / "signoff" / f"{library}.limits.toml").is_file()


@pytest.mark.parametrize("path", CONFIGURATIONS, ids=lambda path: path.stem)
def test_every_committed_lib_of_a_configuration_holds_exactly_its_cells(path):
    settings = configuration(path)
    for corner in settings["corner"]:
        for lib in corner.get("lib", []):
            committed = ROOT / lib if lib.startswith("libs/") else None
            for rebuilt in settings.get("rebuilt", []):
                if rebuilt["built"] == lib:
                    committed = ROOT / rebuilt["committed"]
            if committed is None:
                continue
            assert sorted(cells_of(committed)) == sorted(settings["library"]["cells"]), committed


@pytest.mark.parametrize("path", CONFIGURATIONS, ids=lambda path: path.stem)
def test_every_rebuilt_view_is_committed(path):
    for rebuilt in configuration(path).get("rebuilt", []):
        assert (ROOT / rebuilt["committed"]).is_file()


def test_the_sample_configurations_hold_the_make_sample():
    sample = re.search(r"^SAMPLE \?= (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE).group(1).split()
    for library, extra in (("hd", ["xor2_1"]), ("hdll", [])):
        listed = configuration(ROOT / "signoff" / f"{library}.toml")["library"]["cells"]
        assert sorted(cell.split("__", 1)[1] for cell in listed) == sorted(sample + extra)


def test_the_library_configurations_list_every_written_cell():
    for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        short = library.rsplit("_", 1)[1]
        listed = configuration(ROOT / "signoff" / f"{short}-library.toml")["library"]["cells"]
        assert sorted(listed) == sorted(cells_of(liberty.committed_library(ROOT, "tt_025C_1v80", library)))


# the report of saved signoff runs

REFERENCE_TEXT = "9.5 % (at most 25), the median of 100 entries; sky130_fd_sc_hd__inv_1 is furthest, at 12.25%"


def saved(tmp_path, verdict="PASS", item=REFERENCE_TEXT, report_verdict=None):
    build, root = tmp_path / "build", tmp_path / "root"
    (build / "signoff" / "hd").mkdir(parents=True)
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "hd.toml").write_text('include = "signoff/hd.limits.toml"\n[[corner]]\nname = "tt_025C_1v80"\n'
                                              'lib = ["build/x.lib"]\n[library]\ncells = ["sky130_fd_sc_hd__inv_1"]\n')
    (build / "signoff-hd.txt").write_text(f"# signoff run signoff/hd.toml at commit 0123456789ab\nlines\n"
                                          f"SIGNOFF {verdict} hd: 5 passed\n")
    items = [] if item is None else [{"name": "tt_025C_1v80/plain", "status": "pass", "text": item}]
    report = {"verdict": report_verdict or verdict, "checks": {"reference": {"items": items},
                                                               "arcs": {"items": [{"status": "pass"}] * 3}}}
    (build / "signoff" / "hd" / "report.json").write_text(json.dumps(report))
    return build, root


def test_report_gives_the_verdict_and_the_kit_median(tmp_path):
    build, root = saved(tmp_path)
    text = reports.signoff_report(["hd"], build, root, "accord signoff-report")
    assert "| `hd` | inv_1 | tt_025C_1v80 | reference 1 of 1, arcs 3 of 3 | SIGNOFF PASS hd |" in text
    assert "| `hd` | tt_025C_1v80 | 9.50 % | 100 | inv_1 (12.2 %) | 25 % | pass |" in text
    assert "signoff run signoff/hd.toml at commit 0123456789ab" in text


@pytest.mark.parametrize("case", ["no median", "garbled median", "other verdict", "garbled report", "no run"])
def test_a_missing_or_garbled_saved_run_fails(tmp_path, case):
    build, root = saved(tmp_path, item=None if case == "no median" else
                        REFERENCE_TEXT.replace("median of", "mean of") if case == "garbled median" else REFERENCE_TEXT,
                        report_verdict="FAIL" if case == "other verdict" else None)
    if case == "garbled report":
        (build / "signoff" / "hd" / "report.json").write_text("{")
    if case == "no run":
        (build / "signoff-hd.txt").unlink()
    with pytest.raises(ReferenceError):
        reports.signoff_report(["hd"], build, root, "accord signoff-report")
