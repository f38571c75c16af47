import re
from pathlib import Path

import pytest

from accord.published import PublishedError, pending_rows

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
ACCURACY_KEYS = re.compile(r"fo3|fanout|unseen|timed|median|playback|:arcs(:|$)|:reference(:|$)|:gate:", re.IGNORECASE)


def accuracy_rows(rows):
    return [key for key, _ in rows if ACCURACY_KEYS.search(key)]


def test_pending_rows_have_keys_and_reasons():
    rows = pending_rows(PENDING.read_text())
    assert rows
    assert len({key for key, _ in rows}) == len(rows)


def test_no_accuracy_gate_stands_on_the_pending_list():
    assert accuracy_rows(pending_rows(PENDING.read_text())) == []


@pytest.mark.parametrize("key", ["hd:spec:inv_1_A_rise_fo3", "hdll:arcs", "hd:reference:inv_1", "accord:gate:unseen",
                                 "hd-library:liberty:timed_paths", "accord:budget:kit_median",
                                 "accord:release:effort-playback"])
def test_accuracy_keys_are_recognised(key):
    assert accuracy_rows([(key, "reason")]) == [key]


def test_plain_rows_are_not_taken_for_accuracy_gates():
    assert accuracy_rows([("accord:cell:sky130_fd_sc_hd/a21oi_2", "reason"), ("hd:rebuilt", "reason"),
                          ("accord:effort:sky130_fd_sc_hd/xor2_1", "reason")]) == []


@pytest.mark.parametrize("text", ["accord:cell:x", "nokey reason", "accord:cell:x    "])
def test_garbled_rows_fail(text):
    with pytest.raises(PublishedError):
        pending_rows(text)
