import csv

import pytest

from accord import proofs
from accord.proofs import ProofError


def row(name, predicted, stage, edge="rise"):
    return {"cell": name, "pin": "A", "when": "", "edge": edge,
            "fo3_predicted_ps": predicted, "fo3_stage_ps": stage}


# reference file

def test_read_reference_missing_file(tmp_path):
    with pytest.raises(ProofError):
        proofs.read_reference(tmp_path / "reference.csv")


@pytest.mark.parametrize("text", ["", "cell,pin,when,edge,fo3_predicted_ps,fo3_stage_ps\n"])
def test_read_reference_empty(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(ProofError):
        proofs.read_reference(path)


def test_read_reference_rows(tmp_path):
    path = tmp_path / "reference.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(row("inv_1", "", "")))
        writer.writeheader()
        writer.writerow(row("inv_1", "39.0", "40.0"))
        writer.writerow(row("inv_1", "41.0", "42.0", edge="fall"))
    rows = proofs.read_reference(path)
    assert [(item["edge"], item["fo3_stage_ps"]) for item in rows] == [("rise", "40.0"), ("fall", "42.0")]


# fanout-3 misses

def test_fanout3_misses_around_bound():
    # 100 ps is bounded by 5 % (5 ps), 20 ps by the 2 ps floor
    rows = [
        row("percent_high_inside", "104.99", "100"),
        row("percent_high_past", "105.01", "100"),
        row("percent_low_inside", "95.01", "100"),
        row("percent_low_past", "94.99", "100"),
        row("floor_high_inside", "21.99", "20"),
        row("floor_high_past", "22.01", "20"),
        row("floor_low_inside", "18.01", "20"),
        row("floor_low_past", "17.99", "20"),
    ]
    misses = proofs.fanout3_misses(rows)
    assert [miss["cell"] for miss in misses] == ["percent_high_past", "percent_low_past",
                                                 "floor_high_past", "floor_low_past"]


def test_fanout3_misses_figures():
    misses = proofs.fanout3_misses([row("inv_1", "105.01", "100", edge="fall"), row("inv_2", "17.99", "20")])
    first, second = misses
    assert (first["cell"], first["pin"], first["when"], first["edge"]) == ("inv_1", "A", "", "fall")
    assert first["predicted_ps"] == pytest.approx(105.01, rel=1e-9)
    assert first["stage_ps"] == pytest.approx(100.0, rel=1e-9)
    assert first["error_pct"] == pytest.approx(100 * (105.01 - 100) / 100, rel=1e-6)
    assert first["ratio"] == pytest.approx((105.01 - 100) / 5, rel=1e-6)
    assert second["edge"] == "rise"
    assert second["error_pct"] == pytest.approx(100 * (17.99 - 20) / 20, rel=1e-6)
    assert second["ratio"] == pytest.approx((20 - 17.99) / 2, rel=1e-6)


def test_fanout3_misses_none():
    assert proofs.fanout3_misses([row("inv_1", "39.0", "40.0")]) == []


@pytest.mark.parametrize("predicted, stage", [("abc", "40"), ("39", "abc"), ("", "40"), ("39", None)])
def test_fanout3_misses_garbled(predicted, stage):
    with pytest.raises(ProofError):
        proofs.fanout3_misses([row("inv_1", predicted, stage)])


@pytest.mark.parametrize("column", ["fo3_predicted_ps", "fo3_stage_ps"])
def test_fanout3_misses_missing_column(column):
    broken = row("inv_1", "39.0", "40.0")
    del broken[column]
    with pytest.raises(ProofError):
        proofs.fanout3_misses([broken])


@pytest.mark.parametrize("predicted, stage", [("0", "40"), ("39", "0"), ("-39", "40"), ("39", "-40"),
                                              ("nan", "40"), ("39", "nan")])
def test_fanout3_misses_not_positive(predicted, stage):
    with pytest.raises(ProofError):
        proofs.fanout3_misses([row("inv_1", predicted, stage)])


def test_fanout3_misses_infinite_stage():
    with pytest.raises(ProofError):
        proofs.fanout3_misses([row("inv_1", "39", "inf")])
