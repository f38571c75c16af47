import pytest

from tests.spice_jobs import RC_DECK, failure_text, isolated, load_count, rc_measure

pytestmark = pytest.mark.spice


def test_bad_deck_line_raises_with_ngspice_message():
    deck = RC_DECK[:-1] + ["q1 out in 0 nomodel", ".end"]
    text = isolated(failure_text, deck, [])
    assert text is not None
    assert "could not load the deck" in text
    assert "nomodel" in text.lower()


def test_unknown_command_argument_raises():
    text = isolated(failure_text, RC_DECK, ["tran 10p 1n", "alter r9 5"])
    assert text is not None
    assert "alter r9 5" in text


def test_measure_returns_value():
    kind, value = isolated(rc_measure, "tran trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1")
    assert kind == "value"
    assert value == pytest.approx(1e3 * 1e-12 * 0.6931, rel=0.02)


def test_failed_measure_raises_with_ngspice_message():
    kind, text = isolated(rc_measure, "tran trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1")
    assert kind == "error"
    assert "delay" in text


def test_loads_are_counted_and_one_instance_per_process():
    loads, refusal = isolated(load_count, 2)
    assert loads == 2
    assert refusal is not None and "already in use" in refusal
