"""Datasheet table"""

from newel.datasheet import status_word


def test_status_keeps_met_or_missed_alone():
    assert status_word("met on the schematic") == "met"
    assert status_word("missed on the schematic") == "missed"


def test_status_keeps_the_stretch_mark():
    assert status_word("met on the schematic (stretch)") == "met (stretch)"
    assert status_word("missed on the schematic (stretch)") == "missed (stretch)"


def test_status_passes_other_words_through():
    assert status_word("pending") == "pending"
    assert status_word("") == ""
