import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from accord.cli import main
from accord.model_case import CaseError, check_case, read_case

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "leak-share" / "ring-model.toml"
PATCH = ROOT / "tests" / "faults" / "leak_term_dropped.patch"


def test_leak_case_agrees_with_the_model():
    assert check_case(CASE) == []


def test_leak_case_holds_thirty_percent_of_leak():
    values = read_case(CASE)
    assert values["leak_share_pct"] == 30.0
    assert values["i_l_ua"] * values["stages"] == pytest.approx(0.3 * values["ring_current_ua"])


def test_check_model_command(capsys):
    assert main(["check-model", str(CASE)]) == 0
    assert "1 of 1 cases agree" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, says", [
    ("ring_current_ua = 200.0", "ring_current_ua = 140.0", "ring_current_ua = 200, the case gives 140"),
    ("tpd_ps = 20.0", "tpd_ps = 40.0", "tpd_ps = 20, the case gives 40"),
    ("leak_share_pct = 30.0", "leak_share_pct = 30.001", "leak_share_pct = 30, the case gives 30.001"),
])
def test_wrong_hand_value_fails(tmp_path, capsys, old, new, says):
    case = tmp_path / "case.toml"
    case.write_text(CASE.read_text().replace(old, new))
    assert main(["check-model", str(case)]) == 1
    output = capsys.readouterr()
    assert says in output.err and says not in output.out


@pytest.mark.parametrize("text, says", [
    ("[inputs\n", "not TOML"),
    ("[expected]\ntpd_ps = 1.0\n", "no [inputs] table"),
])
def test_garbled_case_fails(tmp_path, text, says):
    case = tmp_path / "case.toml"
    case.write_text(text)
    with pytest.raises(CaseError, match=re.escape(says)):
        read_case(case)


@pytest.mark.parametrize("old, new, says", [
    ("stages = 5", "stages = 2.5", "stages is 2.5, not a positive whole number"),
    ("stages = 5", "stages = 0", "stages is 0, not a positive whole number"),
    ("c_l_ff = 4.0", "c_l_ff = \"4\"", "c_l_ff is '4', not a number"),
    ("c_l_ff = 4.0\n", "", "c_l_ff is None, not a number"),
    ("tpd_ps = 20.0", "tpd_ps = 20.0\ndelay_ps = 20.0", "unknown keys delay_ps"),
])
def test_bad_value_fails(tmp_path, old, new, says):
    case = tmp_path / "case.toml"
    case.write_text(CASE.read_text().replace(old, new))
    with pytest.raises(CaseError, match=re.escape(says)):
        read_case(case)


def test_missing_case_fails(tmp_path, capsys):
    assert main(["check-model", str(tmp_path / "none.toml")]) == 2
    assert "no model case" in capsys.readouterr().err


def test_leak_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "accord", copy / "accord")
    shutil.copytree(ROOT / "tests" / "cases", copy / "tests" / "cases")
    lines = PATCH.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
    run = subprocess.run([sys.executable, "-m", "accord", "check-model", str(CASE.relative_to(ROOT))], cwd=copy,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "the ring model gives ring_current_ua = 140" in run.stderr
