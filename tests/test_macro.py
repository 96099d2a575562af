"""Macro bench measurement tests: the capture lead and the die file."""

import pytest

from newel.macro import NEVER_PS, Read, capture_lead, die_records
from newel.model import read_die

PS = 1e-12


def read(sense_ps, developments_ps, value):
    """A read of a word whose bits in developments_ps hold 1, fired sense_ps after RWL, that gave value."""
    done = Read(word=0, expected=sum(1 << bit for bit in developments_ps), code=0, value=value)
    done.rwl, done.sae = 0.0, sense_ps * PS
    done.development = {bit: delay * PS for bit, delay in developments_ps.items()}
    return done


def test_lead_is_smallest_passing_slack_above_every_failure():
    # slacks: bit 0 fails at 40 ps, bit 1 passes at 70 ps, bit 2 passes at 120 ps
    reads = [read(300, {0: 260, 1: 230}, 0b10), read(400, {2: 280}, 0b100)]
    lead, failures = capture_lead(reads)
    assert lead == pytest.approx(70 * PS)
    assert failures == 1


def test_a_pass_below_a_failure_does_not_set_the_lead():
    # bit 0 passes at 20 ps, yet bit 1 fails at 50 ps: only slacks above 50 ps are trusted
    reads = [read(300, {0: 280, 1: 250}, 0b01), read(500, {2: 400}, 0b100)]
    lead, failures = capture_lead(reads)
    assert lead == pytest.approx(100 * PS)
    assert failures == 1


def test_cells_that_never_developed_are_left_out():
    reads = [read(300, {0: NEVER_PS, 1: 200}, 0b10)]
    lead, _ = capture_lead(reads)
    assert lead == pytest.approx(100 * PS)


def test_no_pass_above_the_failures_is_an_error():
    with pytest.raises(RuntimeError, match="capture lead is unknown"):
        capture_lead([read(300, {0: 200}, 0)])


def test_no_developed_cell_is_an_error():
    with pytest.raises(RuntimeError, match="capture lead is unknown"):
        capture_lead([read(300, {}, 0)])


def test_die_file_carries_the_capture_lead(tmp_path):
    die = tmp_path / "die.txt"
    sense = {code: (500 + 100 * code) * PS for code in range(8)}
    development = {(word, bit): 250 * PS for word in range(16) for bit in range(16)}
    die.write_text(die_records(900 * PS, 450 * PS, 85 * PS, sense, development))
    plain, read_sense, read_development = read_die(die)
    assert plain == {"clk_to_rwl_ps": 900, "sae_to_dout_ps": 450, "capture_ps": 85}
    assert read_sense[7] == 1200
    assert read_development[(15, 15)] == 250
