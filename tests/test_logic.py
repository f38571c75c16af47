import itertools

import pytest

from accord import kits, logic
from accord.logic import Arc, LogicError

TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def hd_functions():
    cells = {}
    for name in ("inv_1", "nand3_1", "a21oi_2", "mux2i_1", "xor2_1"):
        cell = kits.read_cell("hd", TT, name)
        output = cell.outputs[0]
        cells[name] = (cell.functions[output], cell.inputs, output)
    return cells


def table(text: str, pins: str) -> list[int]:
    function = logic.parse(text)
    return [function(dict(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


def reference(expression, pins: str) -> list[int]:
    return [int(expression(*levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


# operators

@pytest.mark.parametrize(
    "text, expected",
    [
        ("!A", lambda a, b: not a),
        ("A'", lambda a, b: not a),
        ("A''", lambda a, b: a),
        ("!!A", lambda a, b: a),
        ("A&B", lambda a, b: a and b),
        ("A*B", lambda a, b: a and b),
        ("A B", lambda a, b: a and b),
        ("(A)(B)", lambda a, b: a and b),
        ("A|B", lambda a, b: a or b),
        ("A+B", lambda a, b: a or b),
        ("A^B", lambda a, b: a != b),
        ("0", lambda a, b: 0),
        ("1", lambda a, b: 1),
        ("A&1", lambda a, b: a),
        ("B|0", lambda a, b: b),
    ],
)
def test_operators(text, expected):
    assert table(text, "AB") == reference(expected, "AB")


# precedence is not, then and, then xor, then or

@pytest.mark.parametrize(
    "text, expected",
    [
        ("!A&B", lambda a, b, c: (not a) and b),
        ("A'B", lambda a, b, c: (not a) and b),
        ("!(A&B)", lambda a, b, c: not (a and b)),
        ("A|B&C", lambda a, b, c: a or (b and c)),
        ("A&B|C", lambda a, b, c: (a and b) or c),
        ("A B+C", lambda a, b, c: (a and b) or c),
        ("A^B&C", lambda a, b, c: a != (b and c)),
        ("A&B^C", lambda a, b, c: (a and b) != c),
        ("A|B^C", lambda a, b, c: a or (b != c)),
        ("A^B|C", lambda a, b, c: (a != b) or c),
        ("(A|B)&C", lambda a, b, c: (a or b) and c),
        ("!A^B", lambda a, b, c: (not a) != b),
    ],
)
def test_precedence(text, expected):
    assert table(text, "ABC") == reference(expected, "ABC")


def test_pins_in_order_of_appearance():
    assert logic.parse("(!A1&!B1) | (!A2&!B1)").pins == ("A1", "B1", "A2")
    assert logic.parse("D[3] & D[0]").pins == ("D[3]", "D[0]")
    assert logic.parse("1").pins == ()


@pytest.mark.parametrize("text", ["", "   ", "A &", "& A", "(A", "A)", "A # B", "10", "!", "A B |", "()", "A'(", "2"])
def test_garbled_function(text):
    with pytest.raises(LogicError) as error:
        logic.parse(text)
    assert repr(text) in str(error.value)


def test_function_needs_every_level():
    with pytest.raises(LogicError, match="B"):
        logic.parse("A&B")({"A": 1})


# arcs

def test_inv_arc(hd_functions):
    assert logic.arcs(*hd_functions["inv_1"]) == [Arc("A", "Y", "negative_unate", (), "")]


def test_nand3_arcs(hd_functions):
    function, inputs, output = hd_functions["nand3_1"]
    assert function == "(!A) | (!B) | (!C)"
    assert logic.arcs(function, inputs, output) == [
        Arc("A", "Y", "negative_unate", (("B", 1), ("C", 1)), "B&C"),
        Arc("B", "Y", "negative_unate", (("A", 1), ("C", 1)), "A&C"),
        Arc("C", "Y", "negative_unate", (("A", 1), ("B", 1)), "A&B"),
    ]


def test_nand3_from_brief_form_matches_kit(hd_functions):
    function, inputs, output = hd_functions["nand3_1"]
    assert logic.arcs("!((A&B)&C)", inputs, output) == logic.arcs(function, inputs, output)


def test_a21oi_arcs(hd_functions):
    found = logic.arcs(*hd_functions["a21oi_2"])
    assert len(found) == 5
    assert [(arc.pin, arc.when_string) for arc in found] == [
        ("A1", "A2&!B1"),
        ("A2", "A1&!B1"),
        ("B1", "!A1&!A2"),
        ("B1", "!A1&A2"),
        ("B1", "A1&!A2"),
    ]
    assert {arc.sense for arc in found} == {"negative_unate"}
    assert found[0].when == (("A2", 1), ("B1", 0))


def test_mux2i_arcs(hd_functions):
    found = logic.arcs(*hd_functions["mux2i_1"])
    assert [(arc.pin, arc.when_string, arc.sense) for arc in found] == [
        ("A0", "!A1&!S", "negative_unate"),
        ("A0", "A1&!S", "negative_unate"),
        ("A1", "!A0&S", "negative_unate"),
        ("A1", "A0&S", "negative_unate"),
        ("S", "!A0&A1", "negative_unate"),
        ("S", "A0&!A1", "positive_unate"),
    ]


def test_xor2_arcs(hd_functions):
    found = logic.arcs(*hd_functions["xor2_1"])
    assert [(arc.pin, arc.output, arc.when_string, arc.sense) for arc in found] == [
        ("A", "X", "!B", "positive_unate"),
        ("A", "X", "B", "negative_unate"),
        ("B", "X", "!A", "positive_unate"),
        ("B", "X", "A", "negative_unate"),
    ]


def test_unused_input_has_no_arc():
    assert logic.arcs("(A)", ["A", "TE_B"], "Z") == [Arc("A", "Z", "positive_unate", (("TE_B", 0),), "!TE_B"),
                                                     Arc("A", "Z", "positive_unate", (("TE_B", 1),), "TE_B")]
    assert logic.arcs("1", ["A"], "HI") == []


def test_unknown_pin():
    with pytest.raises(LogicError, match="IQ"):
        logic.arcs("IQ", ["CLK", "D"], "Q")
    with pytest.raises(LogicError, match="C"):
        logic.arcs("!(A&B&C)", ["A", "B"], "Y")


def test_repeated_input():
    with pytest.raises(LogicError, match="repeats"):
        logic.arcs("!A", ["A", "A"], "Y")


def test_garbled_function_in_arcs():
    with pytest.raises(LogicError, match="'!\\(A&B'"):
        logic.arcs("!(A&B", ["A", "B"], "Y")
