import csv
import json
from pathlib import Path

import numpy as np
import pytest

from accord import reference
from accord.fitting import FitError
from accord.reference import ReferenceError

CASES = Path(__file__).resolve().parent / "cases"
HAND = CASES / "hand_1" / "raw.json"
CORNER = "tt_025C_1v80"
LIBRARY = "sky130_fd_sc_hd"
PS = 1e-12
VDD = 1.8


def hand_build(root, corner=CORNER, cells=("hand_1",), command="accord run --cells hand_1", commit="0123456789ab",
               edit=None):
    """A build folder whose cells are copies of the hand-worked one, with manifest and reference.csv."""
    build = Path(root) / "build"
    for cell in cells:
        raw = json.loads(HAND.read_text())
        raw["corner"] = corner
        raw["cell"] = f"{LIBRARY}__{cell}"
        if edit:
            edit(raw)
        folder = reference.cell_folder(build, corner, LIBRARY, cell)
        folder.mkdir(parents=True, exist_ok=True)
        reference.write_raw(folder / reference.RAW, raw)
    reference.add_to_manifest(build, corner, LIBRARY, cells, command, commit)
    reference.write_reference(build, corner, LIBRARY, reference.recompute(build, corner, LIBRARY))
    return build


def table_path(build, corner=CORNER):
    return reference.reference_path(build, corner, LIBRARY)


def edit_table(build, change, corner=CORNER):
    """Rewrite reference.csv as lists of fields; change gets the header and the rows, line 2 first."""
    path = table_path(build, corner)
    with path.open(newline="") as handle:
        header, *rows = list(csv.reader(handle))
    change(header, rows)
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows([header, *rows])
    return path


def set_field(build, line, column, text):
    def change(header, rows):
        rows[line - 2][header.index(column)] = text

    return edit_table(build, change)


def disagreement(build):
    with pytest.raises(ReferenceError) as caught:
        reference.checked_rows(build, CORNER, LIBRARY)
    return str(caught.value)


# hand calculation

# rings at fanouts 1, 2 and 4 lie on exact lines, rise 30, 50, 90 ps (T0 10 ps, T1 20 ps) and fall 14, 22, 38 ps
# (T0 6 ps, T1 8 ps); fanout 3 sits 1 ps off both lines and must not enter the fit
# ELR sweeps are resistors, 6 kOhm to VDD for the rise and 3 kOhm to ground for the fall, V_L 0 V, V_H 1.8 V
# Ceff is (Idda - 2 nA) * period / 1.8 V, with the period five times the sum of rise and fall delay
HAND_ROWS = {
    "rise": {
        "library": "sky130_fd_sc_hd", "cell": "sky130_fd_sc_hd__hand_1", "corner": "tt_025C_1v80",
        "pin": "A", "when": "", "sense": "negative_unate", "edge": "rise",
        "v_high_v": 1.8, "v_low_v": 0.0, "iddq_na": 2.0,
        "elr_10_90_kohm": 8.239592,  # 5/8 * 6 * ln((1.8 - 0.18) / (1.8 - 1.62)) = 3.75 * ln 9
        "elr_50_100_kohm": 5.198604,  # 5/4 * 6 * ln(1.8 / 0.9) = 7.5 * ln 2
        "step_load_pf": 1.0, "step_ps": 5250.0, "step_from_elr_ps": 5200.0,
        "step_error_pct": 0.9615385,  # 50 / 5200
        "pincap_slew_ps": 100.0, "pincap_load_ff": 10.0, "pin_rise_ff": 2.05, "pin_fall_ff": 2.04,
        "pin_swing_rise_ff": 1.9, "pin_swing_fall_ff": 1.75,
        "rise_capacitance_ff": 2.05, "fall_capacitance_ff": 2.04, "capacitance_ff": 2.05,
        "tpd_fo1_ps": 30.0, "slew_fo1_ps": 24.0, "period_fo1_ps": 220.0, "idda_fo1_ua": 18.002,
        "ceff_fo1_ff": 2.2,  # 18 uA * 220 ps / 1.8 V
        "tpd_fo2_ps": 50.0, "slew_fo2_ps": 44.0, "period_fo2_ps": 360.0, "idda_fo2_ua": 27.002,
        "ceff_fo2_ff": 5.4,  # 27 uA * 360 ps / 1.8 V
        "tpd_fo3_ps": 71.0, "slew_fo3_ps": 64.0, "period_fo3_ps": 510.0, "idda_fo3_ua": 36.002,
        "ceff_fo3_ff": 10.2,  # 36 uA * 510 ps / 1.8 V
        "tpd_fo4_ps": 90.0, "slew_fo4_ps": 84.0, "period_fo4_ps": 640.0, "idda_fo4_ua": 45.002,
        "ceff_fo4_ff": 16.0,  # 45 uA * 640 ps / 1.8 V
        "t0_ps": 10.0, "t1_ps": 20.0,
        "fo3_predicted_ps": 70.0, "fo3_stage_ps": 72.0,
        "fo3_error_pct": -2.777778,  # -2 / 72
        "fo3_ratio": 0.5555556,  # 2 ps over 5 % of 72 ps
        "fo3_rest_ps": 72.0, "fo3_rest_ratio": 0.5555556, "fo3_rest_error_pct": -2.777778,
    },
    "fall": {
        "library": "sky130_fd_sc_hd", "cell": "sky130_fd_sc_hd__hand_1", "corner": "tt_025C_1v80",
        "pin": "A", "when": "", "sense": "negative_unate", "edge": "fall",
        "v_high_v": 1.8, "v_low_v": 0.0, "iddq_na": 2.0,
        "elr_10_90_kohm": 4.119796,  # 5/8 * 3 * ln(1.62 / 0.18) = 1.875 * ln 9
        "elr_50_100_kohm": 2.599302,  # 5/4 * 3 * ln(1.8 / 0.9) = 3.75 * ln 2
        "step_load_pf": 1.0, "step_ps": 2590.0, "step_from_elr_ps": 2600.0,
        "step_error_pct": -0.3846154,  # -10 / 2600
        "pincap_slew_ps": 100.0, "pincap_load_ff": 10.0, "pin_rise_ff": 2.05, "pin_fall_ff": 2.04,
        "pin_swing_rise_ff": 1.9, "pin_swing_fall_ff": 1.75,
        "rise_capacitance_ff": 2.05, "fall_capacitance_ff": 2.04, "capacitance_ff": 2.05,
        "tpd_fo1_ps": 14.0, "slew_fo1_ps": 16.0, "period_fo1_ps": 220.0, "idda_fo1_ua": 18.002,
        "ceff_fo1_ff": 2.2,
        "tpd_fo2_ps": 22.0, "slew_fo2_ps": 28.0, "period_fo2_ps": 360.0, "idda_fo2_ua": 27.002,
        "ceff_fo2_ff": 5.4,
        "tpd_fo3_ps": 31.0, "slew_fo3_ps": 40.0, "period_fo3_ps": 510.0, "idda_fo3_ua": 36.002,
        "ceff_fo3_ff": 10.2,
        "tpd_fo4_ps": 38.0, "slew_fo4_ps": 52.0, "period_fo4_ps": 640.0, "idda_fo4_ua": 45.002,
        "ceff_fo4_ff": 16.0,
        "t0_ps": 6.0, "t1_ps": 8.0,
        "fo3_predicted_ps": 30.0, "fo3_stage_ps": 29.0,
        "fo3_error_pct": 3.448276,  # 1 / 29
        "fo3_ratio": 0.5,  # 1 ps over the 2 ps floor, since 5 % of 29 ps is 1.45 ps
        "fo3_rest_ps": 33.0,
        "fo3_rest_ratio": 1.5,  # 3 ps over the 2 ps floor, since 5 % of 33 ps is 1.65 ps
        "fo3_rest_error_pct": -9.090909,  # -3 / 33
    },
}
# the array currents lie on exact lines through 9 nA (I_L 3 nA on each of 3 stages) with slopes of
# 2.5 n fF * 1.8 V * 3 per hertz at fanout n, so C_L is 2.5 n fF and the line has no residual
# CL0 and CL1 are the edge means 8 and 14 ps times (600 + 300) uA / 3.6 V, from the sweeps' 1.8 V / 3 kOhm and
# 1.8 V / 6 kOhm; the shares are 5 * 3 nA (I_L) and 5 * 2 nA (Iddq) over the whole ring's 88 to 220 uA
# the ring model sums the ELRs to 5.625 ln 9 kOhm (10 to 90 %) and 11.25 ln 2 kOhm (50 to 100 %), for
# t_pd = C_L * sum / 2 against the mean of the edges, and 1.8 V / sum + 5 * 3 nA against the ring's current
# k_AC is the edge's delay over C_L times the bare integral, 6 ln 9, 6 ln 2, 3 ln 9 or 3 ln 2 kOhm
HAND_EXTENSION = {
    "idsn_ua": 600.0,
    "idsp_ua": 300.0,
    "cl0_ff": 2.0,
    "cl1_ff": 3.5,
    "c_l_array_fo1_ff": 2.5,
    "i_l_fo1_na": 3.0,
    "i_l_error_fo1_na": 0.0,
    "array_residual_fo1_pct": 0.0,
    "ring_current_fo1_ua": 88.0,
    "leak_share_fo1_pct": 0.017045455,
    "iddq_share_fo1_pct": 0.011363636,
    "tpd_model_error_10_90_fo1_pct": -29.776203,
    "ring_current_error_10_90_fo1_pct": 65.515087,
    "tpd_model_error_50_100_fo1_pct": -55.693717,
    "ring_current_error_50_100_fo1_pct": 162.325235,
    "c_l_array_fo2_ff": 5.0,
    "i_l_fo2_na": 3.0,
    "i_l_error_fo2_na": 0.0,
    "array_residual_fo2_pct": 0.0,
    "ring_current_fo2_ua": 132.0,
    "leak_share_fo2_pct": 0.011363636,
    "iddq_share_fo2_pct": 0.007575758,
    "tpd_model_error_10_90_fo2_pct": -14.170915,
    "ring_current_error_10_90_fo2_pct": 10.343391,
    "tpd_model_error_50_100_fo2_pct": -45.847877,
    "ring_current_error_50_100_fo2_pct": 74.88349,
    "c_l_array_fo3_ff": 7.5,
    "i_l_fo3_na": 3.0,
    "i_l_error_fo3_na": 0.0,
    "array_residual_fo3_pct": 0.0,
    "ring_current_fo3_ua": 176.0,
    "leak_share_fo3_pct": 0.008522727,
    "iddq_share_fo3_pct": 0.005681818,
    "tpd_model_error_10_90_fo3_pct": -9.122145,
    "ring_current_error_10_90_fo3_pct": -17.242457,
    "tpd_model_error_50_100_fo3_pct": -42.662457,
    "ring_current_error_50_100_fo3_pct": 31.162617,
    "c_l_array_fo4_ff": 10.0,
    "i_l_fo4_na": 3.0,
    "i_l_error_fo4_na": 0.0,
    "array_residual_fo4_pct": 0.0,
    "ring_current_fo4_ua": 220.0,
    "leak_share_fo4_pct": 0.006818182,
    "iddq_share_fo4_pct": 0.004545455,
    "tpd_model_error_10_90_fo4_pct": -3.442279,
    "ring_current_error_10_90_fo4_pct": -33.793965,
    "tpd_model_error_50_100_fo4_pct": -39.078861,
    "ring_current_error_50_100_fo4_pct": 4.930094,
}
HAND_AC = {
    "rise": {
        "k_ac_10_90_fo1": 0.9102392,
        "k_ac_50_100_fo1": 2.8853901,
        "k_ac_10_90_fo2": 0.7585327,
        "k_ac_50_100_fo2": 2.4044917,
        "k_ac_10_90_fo3": 0.7180776,
        "k_ac_50_100_fo3": 2.2762522,
        "k_ac_10_90_fo4": 0.6826794,
        "k_ac_50_100_fo4": 2.1640426,
    },
    "fall": {
        "k_ac_10_90_fo1": 0.8495566,
        "k_ac_50_100_fo1": 2.6930307,
        "k_ac_10_90_fo2": 0.6675088,
        "k_ac_50_100_fo2": 2.1159527,
        "k_ac_10_90_fo3": 0.6270537,
        "k_ac_50_100_fo3": 1.9877132,
        "k_ac_10_90_fo4": 0.5764848,
        "k_ac_50_100_fo4": 1.8274137,
    },
}
for _edge in HAND_ROWS:
    HAND_ROWS[_edge].update(HAND_EXTENSION)
    HAND_ROWS[_edge].update(HAND_AC[_edge])
# figures that go through an ELR inherit its trapezoid error
ELR_DERIVED = ("elr_", "tpd_model_error_", "ring_current_error_", "k_ac_")
# the trapezoid rule on the 10 mV sweep reads 1/v about 1.2e-4 high over the 10-90 window
ELR_TOLERANCE = 5e-4
HAND_TOLERANCE = 1e-6


@pytest.fixture(scope="module")
def hand_rows():
    return {row["edge"]: row for row in reference.reference_rows(json.loads(HAND.read_text()))}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hand_cell_columns(hand_rows, edge):
    assert list(hand_rows[edge]) == list(HAND_ROWS[edge])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("column", list(HAND_ROWS["rise"]))
def test_hand_cell_values(hand_rows, edge, column):
    expected = HAND_ROWS[edge][column]
    found = hand_rows[edge][column]
    if isinstance(expected, str):
        assert found == expected
    elif column.startswith(ELR_DERIVED) and column.endswith("_pct"):
        # an error in % is the ratio of model to measurement, which carries the ELR's tolerance
        assert 1 + found / 100 == pytest.approx(1 + expected / 100, rel=ELR_TOLERANCE)
    elif column.startswith(ELR_DERIVED):
        assert found == pytest.approx(expected, rel=ELR_TOLERANCE)
    else:
        assert found == pytest.approx(expected, rel=HAND_TOLERANCE, abs=1e-9)


def test_hand_cell_table(tmp_path):
    build = hand_build(tmp_path)
    with table_path(build).open(newline="") as handle:
        rise, fall = csv.DictReader(handle)
    assert (rise["t0_ps"], rise["t1_ps"], rise["fo3_predicted_ps"], rise["fo3_stage_ps"]) == ("10", "20", "70", "72")
    assert (fall["t0_ps"], fall["t1_ps"], fall["fo3_predicted_ps"], fall["fo3_stage_ps"]) == ("6", "8", "30", "29")
    assert (rise["ceff_fo1_ff"], rise["fo3_ratio"], fall["fo3_ratio"]) == ("2.2", "0.555556", "0.5")
    assert (rise["when"], rise["iddq_na"], rise["v_low_v"]) == ("", "2", "0")


# synthetic cell with unequal logic levels

KEY = "A"
V_HIGH, V_LOW = 1.75, 0.05
IDDQ = 10e-9
RISE_OHMS, FALL_OHMS = 6e3, 3e3
SPLITS = {"rise": (12 * PS, 9 * PS), "fall": (8 * PS, 11 * PS)}
STAGE = {"rise": 40 * PS, "fall": 42 * PS}
STEP = {"measured": {"rise": 30 * PS, "fall": 15 * PS}, "expected": {"rise": 28 * PS, "fall": 16 * PS}}
PINCAP = {"slew": 500 * PS, "load": 2e-15, "measured": {KEY: {"rise": 2.1e-15, "fall": 1.8e-15}},
          "swing": {KEY: {"rise": 2.3e-15, "fall": 2.2e-15}}}
SLEW_PER_FANOUT = {"rise": 15 * PS, "fall": 10 * PS}
IDDA_PER_FANOUT = 20e-6


def ring_delay(edge, fanout):
    t0, t1 = SPLITS[edge]
    # fanout 3 sits 1 ps off the line because the fit must use fanouts 1, 2 and 4 only
    return t0 + fanout * t1 + (PS if fanout == 3 else 0.0)


def ring_period(fanout):
    return 5 * (ring_delay("rise", fanout) + ring_delay("fall", fanout))


def synthetic_raw():
    sweep = np.arange(0, VDD + 0.0005, 0.001)
    rings = {
        str(fanout): {
            "period": ring_period(fanout),
            "idda": IDDA_PER_FANOUT * fanout,
            "delay_rise": ring_delay("rise", fanout),
            "delay_fall": ring_delay("fall", fanout),
            "slew_rise": SLEW_PER_FANOUT["rise"] * fanout,
            "slew_fall": SLEW_PER_FANOUT["fall"] * fanout,
        }
        for fanout in (4, 1, 3, 2)
    }
    return {
        "library": "sky130_fd_sc_hdll",
        "cell": "sky130_fd_sc_hdll__inv_1",
        "corner": "tt_025C_1v80",
        "vdd": VDD,
        "arcs": [{"key": KEY, "pin": "A", "when": "", "sense": "negative_unate"}],
        "array": {KEY: {"v_high": V_HIGH, "v_low": V_LOW, "iddq": IDDQ}},
        "elr": {KEY: {
            "rise": {"v": list(sweep), "i": list((VDD - sweep) / RISE_OHMS)},
            "fall": {"v": list(sweep), "i": list(sweep / FALL_OHMS)},
        }},
        "step": {"load": 2e-12, "measured": {KEY: STEP["measured"]}, "expected": {KEY: STEP["expected"]}},
        "pincap": json.loads(json.dumps(PINCAP)),
        "rings": {KEY: rings},
        "stage": {KEY: {"delay_rise": STAGE["rise"], "delay_fall": STAGE["fall"], "period": 520e-12,
                        "rest_rise": STAGE["rise"], "rest_fall": STAGE["fall"]}},
    }


@pytest.fixture(scope="module")
def rows():
    return {row["edge"]: row for row in reference.reference_rows(synthetic_raw())}


def test_reference_rows_labels(rows):
    assert sorted(rows) == ["fall", "rise"]
    for edge, row in rows.items():
        assert row["library"] == "sky130_fd_sc_hdll"
        assert row["cell"] == "sky130_fd_sc_hdll__inv_1"
        assert row["corner"] == "tt_025C_1v80"
        assert (row["pin"], row["when"], row["sense"], row["edge"]) == ("A", "", "negative_unate", edge)


def test_reference_rows_array(rows):
    for row in rows.values():
        assert row["v_high_v"] == V_HIGH
        assert row["v_low_v"] == V_LOW
        assert row["iddq_na"] == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("edge, ohms", [("rise", RISE_OHMS), ("fall", FALL_OHMS)])
def test_reference_rows_elr(rows, edge, ohms):
    # V_L + V_H = VDD, so the pull-up and pull-down logarithms are equal and only R tells the edges apart
    swing = V_HIGH - V_LOW
    middle = (V_LOW + V_HIGH) / 2
    low, high = V_LOW + 0.1 * swing, V_LOW + 0.9 * swing
    if edge == "rise":
        expected_10_90 = 5 / 8 * ohms * np.log((VDD - low) / (VDD - high))
        expected_50_100 = 5 / 4 * ohms * np.log((VDD - V_LOW) / (VDD - middle))
    else:
        expected_10_90 = 5 / 8 * ohms * np.log(high / low)
        expected_50_100 = 5 / 4 * ohms * np.log(V_HIGH / middle)
    assert rows[edge]["elr_10_90_kohm"] == pytest.approx(expected_10_90 / 1e3, rel=1e-4)
    assert rows[edge]["elr_50_100_kohm"] == pytest.approx(expected_50_100 / 1e3, rel=1e-4)


def test_reference_rows_step(rows):
    assert rows["rise"]["step_load_pf"] == rows["fall"]["step_load_pf"] == pytest.approx(2.0, rel=1e-12)
    assert rows["rise"]["step_ps"] == pytest.approx(30.0, rel=1e-12)
    assert rows["rise"]["step_from_elr_ps"] == pytest.approx(28.0, rel=1e-12)
    assert rows["rise"]["step_error_pct"] == pytest.approx(100 * (30 - 28) / 28, rel=1e-9)
    assert rows["fall"]["step_ps"] == pytest.approx(15.0, rel=1e-12)
    assert rows["fall"]["step_from_elr_ps"] == pytest.approx(16.0, rel=1e-12)
    assert rows["fall"]["step_error_pct"] == pytest.approx(100 * (15 - 16) / 16, rel=1e-9)


def test_reference_rows_pincap(rows):
    # both edge rows carry the pin's figures, whose rise and fall are the input's edges
    for row in rows.values():
        assert row["pincap_slew_ps"] == pytest.approx(500.0, rel=1e-12)
        assert row["pincap_load_ff"] == pytest.approx(2.0, rel=1e-12)
        assert (row["pin_rise_ff"], row["pin_fall_ff"]) == pytest.approx((2.1, 1.8), rel=1e-12)
        assert (row["pin_swing_rise_ff"], row["pin_swing_fall_ff"]) == pytest.approx((2.3, 2.2), rel=1e-12)
        # one state, so the pin's greatest are its own, and the rise is the greater
        assert (row["rise_capacitance_ff"], row["fall_capacitance_ff"], row["capacitance_ff"]) == pytest.approx(
            (2.1, 1.8, 2.1), rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("fanout", [1, 2, 3, 4])
def test_reference_rows_rings(rows, edge, fanout):
    row = rows[edge]
    period = ring_period(fanout)
    idda = IDDA_PER_FANOUT * fanout
    assert row[f"tpd_fo{fanout}_ps"] == pytest.approx(ring_delay(edge, fanout) / PS, rel=1e-9)
    assert row[f"slew_fo{fanout}_ps"] == pytest.approx(SLEW_PER_FANOUT[edge] * fanout / PS, rel=1e-9)
    assert row[f"period_fo{fanout}_ps"] == pytest.approx(period / PS, rel=1e-9)
    assert row[f"idda_fo{fanout}_ua"] == pytest.approx(20.0 * fanout, rel=1e-9)
    assert row[f"ceff_fo{fanout}_ff"] == pytest.approx((idda - IDDQ) * period / VDD * 1e15, rel=1e-9)


def test_reference_rows_fanout3(rows):
    # rise 12 + 3 * 9 = 39 ps against 40 ps, bound max(2.0, 2) ps
    rise = rows["rise"]
    assert (rise["t0_ps"], rise["t1_ps"]) == pytest.approx((12.0, 9.0), rel=1e-9)
    assert rise["fo3_predicted_ps"] == pytest.approx(39.0, rel=1e-9)
    assert rise["fo3_ratio"] == pytest.approx(1 / 2.0, rel=1e-9)

    # fall 8 + 3 * 11 = 41 ps against 42 ps, bound max(2.1, 2) ps
    fall = rows["fall"]
    assert (fall["t0_ps"], fall["t1_ps"]) == pytest.approx((8.0, 11.0), rel=1e-9)
    assert fall["fo3_predicted_ps"] == pytest.approx(41.0, rel=1e-9)
    assert fall["fo3_ratio"] == pytest.approx(1 / 2.1, rel=1e-9)


def test_reference_rows_without_step():
    raw = synthetic_raw()
    del raw["step"]
    for row in reference.reference_rows(raw):
        assert "step_ps" not in row and "step_load_pf" not in row
        assert row["t0_ps"] > 0


def test_reference_rows_missing_fanout():
    raw = synthetic_raw()
    del raw["rings"][KEY]["2"]
    with pytest.raises(FitError):
        reference.reference_rows(raw)


@pytest.mark.parametrize("path", [
    ("stage", KEY),
    ("array", KEY),
    ("rings", KEY),
    ("elr", KEY, "fall"),
    ("stage", KEY, "delay_rise"),
    ("rings", KEY, "1", "idda"),
    ("step", "measured", KEY),
    ("step", "load"),
    ("pincap",),
    ("pincap", "slew"),
    ("pincap", "load"),
    ("pincap", "measured", KEY),
    ("pincap", "swing", KEY, "fall"),
])
def test_reference_rows_missing_key(path):
    raw = synthetic_raw()
    parent = raw
    for name in path[:-1]:
        parent = parent[name]
    del parent[path[-1]]
    with pytest.raises(KeyError):
        reference.reference_rows(raw)


# pin capacitance over a pin's states

def pin_row(pin, when, rise, fall, cell="sky130_fd_sc_hd__nand3_1"):
    return [{"cell": cell, "pin": pin, "when": when, "edge": edge, "pin_rise_ff": rise, "pin_fall_ff": fall}
            for edge in ("rise", "fall")]


@pytest.mark.parametrize("first, second", [((2.0, 1.5), (1.7, 1.9)), ((1.7, 1.9), (2.0, 1.5))])
def test_pin_capacitances_take_the_greatest_state_of_each_edge(first, second):
    rows = pin_row("A", "B", *first) + pin_row("A", "!B", *second)
    assert reference.pin_capacitances(rows) == {("sky130_fd_sc_hd__nand3_1", "A"):
                                                {"rise": 2.0, "fall": 1.9, "capacitance": 2.0}}


@pytest.mark.parametrize("rise, fall, greater", [(1.2, 1.3, 1.3), (1.3, 1.2, 1.3)])
def test_pin_capacitance_is_the_greater_edge(rise, fall, greater):
    found = reference.pin_capacitances(pin_row("A", "", rise, fall))
    assert found[("sky130_fd_sc_hd__nand3_1", "A")] == {"rise": rise, "fall": fall, "capacitance": greater}


def test_pin_capacitances_of_one_state_keep_pins_and_cells_apart():
    rows = (pin_row("A", "B", 2.0, 1.5) + pin_row("B", "A", 1.1, 1.2)
            + pin_row("A", "", 3.0, 3.5, cell="sky130_fd_sc_hdll__inv_1"))
    assert reference.pin_capacitances(rows) == {
        ("sky130_fd_sc_hd__nand3_1", "A"): {"rise": 2.0, "fall": 1.5, "capacitance": 2.0},
        ("sky130_fd_sc_hd__nand3_1", "B"): {"rise": 1.1, "fall": 1.2, "capacitance": 1.2},
        ("sky130_fd_sc_hdll__inv_1", "A"): {"rise": 3.0, "fall": 3.5, "capacitance": 3.5},
    }


@pytest.mark.parametrize("column", ["pin_rise_ff", "pin_fall_ff"])
@pytest.mark.parametrize("value", [None, "1.9", float("nan"), True])
def test_pin_capacitances_refuse_a_missing_value(column, value):
    rows = pin_row("A", "B", 2.0, 1.5) + pin_row("A", "!B", 1.7, 1.9)
    if value is None:
        del rows[2][column]
    else:
        rows[2][column] = value
    with pytest.raises(ReferenceError, match=f"{column} of sky130_fd_sc_hd__nand3_1 A when !B rise"):
        reference.pin_capacitances(rows)


def test_pin_capacitances_refuse_a_row_without_its_pin():
    rows = pin_row("A", "B", 2.0, 1.5)
    del rows[0]["pin"]
    with pytest.raises(ReferenceError, match="names no cell and pin"):
        reference.pin_capacitances(rows)


# raw.json of one cell

def test_cell_rows_missing_file(tmp_path):
    path = tmp_path / "raw.json"
    with pytest.raises(ReferenceError, match=f"{path}: no raw measurements"):
        reference.cell_rows(path)


def test_cell_rows_truncated_names_file_and_line(tmp_path):
    path = tmp_path / "raw.json"
    path.write_text("".join(HAND.read_text().splitlines(True)[:20]))
    with pytest.raises(ReferenceError, match=f"{path}:21: not valid JSON"):
        reference.cell_rows(path)


@pytest.mark.parametrize("text", ["", "{", "[1, 2", "not json"])
def test_cell_rows_garbled(tmp_path, text):
    path = tmp_path / "raw.json"
    path.write_text(text)
    with pytest.raises(ReferenceError, match=f"{path}:1: not valid JSON"):
        reference.cell_rows(path)


@pytest.mark.parametrize("key", ["arcs", "array", "elr", "pincap", "rings", "stage", "vdd", "library"])
def test_cell_rows_missing_key(tmp_path, key):
    raw = json.loads(HAND.read_text())
    del raw[key]
    path = tmp_path / "raw.json"
    reference.write_raw(path, raw)
    with pytest.raises(ReferenceError, match=f"{path}: the raw measurements lack '{key}'"):
        reference.cell_rows(path)


@pytest.mark.parametrize("change, says", [
    (lambda raw: raw["rings"]["A:-"].pop("2"), "fanout 2"),
    (lambda raw: raw["rings"]["A:-"]["1"].update(idda=1e-9), "does not exceed"),
    (lambda raw: raw["stage"]["A:-"].update(delay_fall=0.0), "stage delay"),
    (lambda raw: raw["step"]["expected"]["A:-"].update(rise=0.0), "do not reduce"),
    (lambda raw: raw["stage"]["A:-"].update(delay_fall="29 ps"), "do not reduce"),
    (lambda raw: raw.update(arcs=[]), "no arcs"),
    (lambda raw: raw["elr"]["A:-"]["fall"].update(i=[]), "output current"),
])
def test_cell_rows_unusable(tmp_path, change, says):
    raw = json.loads(HAND.read_text())
    change(raw)
    path = tmp_path / "raw.json"
    reference.write_raw(path, raw)
    with pytest.raises(ReferenceError, match=says) as caught:
        reference.cell_rows(path)
    assert str(caught.value).startswith(f"{path}: ")


def test_cell_rows_not_a_table(tmp_path):
    path = tmp_path / "raw.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(ReferenceError, match=str(path)):
        reference.cell_rows(path)


# cells of the manifest

def test_recompute_takes_cells_from_manifest(tmp_path):
    build = hand_build(tmp_path, cells=("hand_1", "hand_2"))
    stray = reference.cell_folder(build, CORNER, LIBRARY, "stray_1")
    stray.mkdir()
    (stray / reference.RAW).write_text("{")
    rows = reference.recompute(build, CORNER, LIBRARY)
    assert [(row["cell"], row["edge"]) for row in rows] == [
        ("sky130_fd_sc_hd__hand_1", "rise"), ("sky130_fd_sc_hd__hand_1", "fall"),
        ("sky130_fd_sc_hd__hand_2", "rise"), ("sky130_fd_sc_hd__hand_2", "fall")]


def test_recompute_missing_cell(tmp_path):
    build = hand_build(tmp_path)
    reference.add_to_manifest(build, CORNER, LIBRARY, ["hand_2"], "accord run --cells hand_2", "0123456789ab")
    path = reference.raw_path(build, CORNER, LIBRARY, "hand_2")
    with pytest.raises(ReferenceError, match=f"{path}: no raw measurements"):
        reference.recompute(build, CORNER, LIBRARY)


def test_recompute_no_manifest(tmp_path):
    with pytest.raises(ReferenceError, match="no run has written"):
        reference.recompute(tmp_path / "build", CORNER, LIBRARY)


@pytest.mark.parametrize("key, value", [("corner", "ff_100C_1v95"), ("library", "sky130_fd_sc_hdll"),
                                        ("cell", "sky130_fd_sc_hd__hand_2")])
def test_recompute_raw_in_wrong_folder(tmp_path, key, value):
    build = hand_build(tmp_path)
    path = reference.raw_path(build, CORNER, LIBRARY, "hand_1")
    raw = json.loads(path.read_text())
    raw[key] = value
    reference.write_raw(path, raw)
    with pytest.raises(ReferenceError, match="lies in the folder of"):
        reference.recompute(build, CORNER, LIBRARY)


# reference tables

def test_format_value():
    assert reference.format_value(22.549999) == "22.55"
    assert reference.format_value(1234567.0) == "1.23457e+06"
    assert reference.format_value(2) == "2"
    assert reference.format_value("B&C") == "B&C"


def test_write_reference_leaves_no_temporary(tmp_path):
    build = hand_build(tmp_path)
    folder = table_path(build).parent
    assert sorted(path.name for path in folder.iterdir() if path.is_file()) == [reference.MANIFEST, reference.REFERENCE]
    assert table_path(build).read_bytes().startswith(b"library,cell,corner,pin,when,sense,edge,")


def test_read_reference_rows_and_lines(tmp_path):
    build = hand_build(tmp_path)
    header, rows = reference.read_reference(table_path(build))
    assert header == list(HAND_ROWS["rise"])
    assert [(line, row["edge"], row["t1_ps"]) for line, row in rows] == [(2, "rise", "20"), (3, "fall", "8")]


def test_read_reference_missing_file(tmp_path):
    with pytest.raises(ReferenceError, match="no reference data"):
        reference.read_reference(tmp_path / "reference.csv")


@pytest.mark.parametrize("text, says", [
    ("", ":1: no header"),
    ("cell,pin,when,edge\r\n", "holds no arcs"),
    ("cell,pin,when,edge\r\ninv_1,A,,rise\r\ninv_1,A,rise\r\n", ":3: 3 fields under a header of 4"),
    ("cell,pin,when,edge\r\ninv_1,A,,rise\r\n\r\n", ":3: 0 fields"),
    ("cell,pin,pin,edge\r\ninv_1,A,A,rise\r\n", ":1: column pin appears more than once"),
    ('cell,pin,when,edge\r\ninv_1,A,"B&C,rise\r\n', "not CSV"),
])
def test_read_reference_garbled(tmp_path, text, says):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(ReferenceError, match=f"{path}{says}" if says.startswith(":") else says):
        reference.read_reference(path)


# reference.csv against the raw data

def test_checked_rows_agree(tmp_path):
    build = hand_build(tmp_path)
    rows = reference.checked_rows(build, CORNER, LIBRARY)
    assert [row["t1_ps"] for row in rows] == pytest.approx([20.0, 8.0], rel=1e-9)


@pytest.mark.parametrize("text", ["20.00004", "19.99996", "2.000004e1", "20.0000"])
def test_checked_rows_past_sixth_digit_passes(tmp_path, text):
    build = hand_build(tmp_path)
    set_field(build, 2, "t1_ps", text)
    reference.checked_rows(build, CORNER, LIBRARY)


@pytest.mark.parametrize("text", ["20.0001", "19.9999", "99"])
def test_checked_rows_at_sixth_digit_fails(tmp_path, text):
    build = hand_build(tmp_path)
    path = set_field(build, 2, "t1_ps", text)
    message = disagreement(build)
    assert f"{path}:2: t1_ps of sky130_fd_sc_hd__hand_1 A when - rise reads '{text}', the raw data give '20'" in message


@pytest.mark.parametrize("column", ["elr_50_100_kohm", "t0_ps", "fo3_ratio"])
@pytest.mark.parametrize("text", ["abc", "", "nan", "inf", "1_0", " 10", "10 ps"])
def test_checked_rows_not_a_number(tmp_path, column, text):
    build = hand_build(tmp_path)
    path = set_field(build, 3, column, text)
    message = disagreement(build)
    assert f"{path}:3: {column} of sky130_fd_sc_hd__hand_1 A when - fall is {text!r}, not a number" in message


@pytest.mark.parametrize("column, text", [("sense", "positive_unate"), ("library", "sky130_fd_sc_hdll"),
                                          ("corner", "tt_025C_1v8")])
def test_checked_rows_text_exactly(tmp_path, column, text):
    build = hand_build(tmp_path)
    path = set_field(build, 2, column, text)
    assert f"{path}:2: {column} of" in disagreement(build)


@pytest.mark.parametrize("column", ["cell", "pin", "when", "edge"])
def test_checked_rows_changed_key(tmp_path, column):
    build = hand_build(tmp_path)
    path = set_field(build, 3, column, "x")
    message = disagreement(build)
    assert f"{path}: no row for sky130_fd_sc_hd__hand_1 A when - fall" in message
    assert f"{path}:3: " in message and "is not in the raw data" in message


def test_checked_rows_missing_row(tmp_path):
    build = hand_build(tmp_path)
    path = edit_table(build, lambda header, rows: rows.pop(0))
    assert f"{path}: no row for sky130_fd_sc_hd__hand_1 A when - rise" in disagreement(build)


def test_checked_rows_repeated_row(tmp_path):
    build = hand_build(tmp_path)
    path = edit_table(build, lambda header, rows: rows.append(list(rows[1])))
    assert f"{path}:4: sky130_fd_sc_hd__hand_1 A when - fall again, first on line 3" in disagreement(build)


def test_checked_rows_extra_row(tmp_path):
    build = hand_build(tmp_path)

    def change(header, rows):
        extra = list(rows[0])
        extra[header.index("cell")] = "sky130_fd_sc_hd__inv_1"
        rows.append(extra)

    path = edit_table(build, change)
    assert f"{path}:4: sky130_fd_sc_hd__inv_1 A when - rise is not in the raw data" in disagreement(build)


def test_checked_rows_missing_column(tmp_path):
    build = hand_build(tmp_path)

    def change(header, rows):
        place = header.index("fo3_ratio")
        for fields in [header, *rows]:
            del fields[place]

    path = edit_table(build, change)
    assert f"{path}:1: no column fo3_ratio" in disagreement(build)


def test_checked_rows_extra_column(tmp_path):
    build = hand_build(tmp_path)

    def change(header, rows):
        header.append("fo3_verdict")
        for fields in rows:
            fields.append("pass")

    path = edit_table(build, change)
    assert f"{path}:1: column fo3_verdict is not computed from the raw data" in disagreement(build)


def test_checked_rows_lists_ten_differences(tmp_path):
    build = hand_build(tmp_path)

    def change(header, rows):
        for fields in rows:
            for place, column in enumerate(header):
                if column.startswith(("tpd_fo", "slew_fo")):
                    fields[place] = "1"

    edit_table(build, change)
    message = disagreement(build)
    assert message.count("reads '1'") == 10
    assert message.endswith("and 6 more")


def test_checked_rows_stale_after_new_raw(tmp_path):
    build = hand_build(tmp_path)
    path = reference.raw_path(build, CORNER, LIBRARY, "hand_1")
    raw = json.loads(path.read_text())
    raw["stage"]["A:-"]["delay_rise"] = 73e-12
    reference.write_raw(path, raw)
    message = disagreement(build)
    assert "fo3_stage_ps of sky130_fd_sc_hd__hand_1 A when - rise reads '72', the raw data give '73'" in message


# tau, g and p against the library's inv_1

def effort_row(cell, edge, t0, t1, pin="A", when=""):
    return {"cell": f"{LIBRARY}__{cell}", "pin": pin, "when": when, "edge": edge, "t0_ps": t0, "t1_ps": t1}


def effort_rows():
    # unequal edges, so a swapped tau shows
    return [effort_row("inv_1", "rise", 8.0, 20.0), effort_row("inv_1", "fall", 6.0, 10.0),
            effort_row("nand2_1", "rise", 30.0, 25.0, "B", "A"), effort_row("nand2_1", "fall", 12.0, 14.0, "B", "A")]


@pytest.mark.parametrize("order", [1, -1])
def test_effort_figures_in_closed_form(order):
    rows = {(row["cell"].split("__")[1], row["edge"]): row for row in reference.effort_figures(effort_rows()[::order])}
    nand_rise, nand_fall = rows[("nand2_1", "rise")], rows[("nand2_1", "fall")]
    assert (nand_rise["tau_ps"], nand_fall["tau_ps"]) == (20.0, 10.0)
    assert (nand_rise["g"], nand_rise["p"]) == pytest.approx((1.25, 1.5))
    assert (nand_fall["g"], nand_fall["p"]) == pytest.approx((1.4, 1.2))
    assert nand_rise["g_mean"] == nand_fall["g_mean"] == pytest.approx(1.325)
    assert nand_rise["p_mean"] == nand_fall["p_mean"] == pytest.approx(1.35)
    for edge in ("rise", "fall"):
        assert rows[("inv_1", edge)]["g"] == 1.0


def test_effort_figures_without_the_inverter_leave_rows_alone():
    rows = effort_rows()[2:]
    assert reference.effort_figures(rows) == rows


@pytest.mark.parametrize("rows, says", [
    (lambda rows: rows[1:], "no rise row"),
    (lambda rows: rows + [effort_row("inv_1", "fall", 6.0, 11.0)], "more than one fall row"),
    (lambda rows: rows[:3], "not one of each"),
    (lambda rows: rows[:2] + [{**rows[2], "t1_ps": float("nan")}, rows[3]], "finite"),
])
def test_effort_figures_refuse_incomplete_rows(rows, says):
    with pytest.raises(ReferenceError, match=says):
        reference.effort_figures(rows(effort_rows()))
