"""Round trip measurement tests"""

import numpy
import pytest

from newel.extraction import Column
from newel.round_trip import VDDA_RAMP, WORDS, high_nodes, pulsed, refresh_lines, round_trip, settle_time, wakeup
from newel.transient import ALL_ONES, BITS, PERIOD, pattern

NS = 1e-9
VDD = 1.62
VRET = 1.14
NODES = ["xsram.xarray.xcol0.xcell0.q", "xsram.xarray.xcol1.xcell0.qb"]


def ramp_vectors(lag=0.0, dip=None):
    """High nodes that follow a vdda ramp from VRET at 100 ns to VDD at 600 ns, the second one lag seconds later."""
    time = numpy.linspace(0, 1000 * NS, 10001)
    follower = numpy.interp(time, [100 * NS, 600 * NS], [VRET, VDD])
    lagging = numpy.interp(time, [100 * NS + lag, 600 * NS + lag], [VRET, VDD])
    if dip is not None:
        lagging = numpy.where((time > dip) & (time < dip + 10 * NS), VDD * 0.9, lagging)
    return {"time": time, f"v({NODES[0]})": follower, f"v({NODES[1]})": lagging}


def test_wakeup_of_a_ramp():
    # 5 % below 1.62 V is 1.539 V, 415.6 ns into a 500 ns ramp from 1.14 V
    awake = wakeup(ramp_vectors(), NODES, VDD, 100 * NS, 900 * NS)
    assert awake == pytest.approx(415.6 * NS, abs=0.2 * NS)


def test_the_slowest_node_sets_the_wakeup():
    awake = wakeup(ramp_vectors(lag=50 * NS), NODES, VDD, 100 * NS, 900 * NS)
    assert awake == pytest.approx(465.6 * NS, abs=0.2 * NS)


def test_a_dip_after_the_ramp_moves_the_wakeup_to_its_end():
    awake = wakeup(ramp_vectors(dip=700 * NS), NODES, VDD, 100 * NS, 900 * NS)
    assert awake == pytest.approx(610 * NS, abs=0.2 * NS)


def test_a_falling_node_never_wakes():
    vectors = ramp_vectors()
    vectors[f"v({NODES[1]})"] = vectors[f"v({NODES[1]})"][::-1].copy()
    assert wakeup(vectors, NODES, VDD, 100 * NS, 900 * NS) is None


def test_a_node_still_rising_at_the_stop_never_wakes():
    assert wakeup(ramp_vectors(), NODES, VDD, 100 * NS, 450 * NS) is None


def test_settle_from_above():
    time = numpy.linspace(0, 100 * NS, 1001)
    values = numpy.interp(time, [0, 100 * NS], [2.0, 1.0])
    # band 1.5 +- 0.1 V is entered from above at 1.6 V, 40 ns in
    assert settle_time(time, values, 1.5, 0.1, 0, 55 * NS) == pytest.approx(40 * NS)


def test_a_missing_node_fails():
    vectors = ramp_vectors()
    del vectors[f"v({NODES[1]})"]
    with pytest.raises(RuntimeError, match="saved no"):
        wakeup(vectors, NODES, VDD, 100 * NS, 900 * NS)


def test_a_garbled_waveform_fails():
    vectors = ramp_vectors()
    vectors[f"v({NODES[0]})"][5000] = numpy.nan
    with pytest.raises(RuntimeError, match="not a finite waveform"):
        wakeup(vectors, NODES, VDD, 100 * NS, 900 * NS)
    vectors = ramp_vectors()
    vectors[f"v({NODES[0]})"] = vectors[f"v({NODES[0]})"][:-3]
    with pytest.raises(RuntimeError, match="not a finite waveform"):
        wakeup(vectors, NODES, VDD, 100 * NS, 900 * NS)


def test_an_empty_window_fails():
    with pytest.raises(RuntimeError, match="no time points"):
        wakeup(ramp_vectors(), NODES, VDD, 2000 * NS, 3000 * NS)


def test_refresh_pulse_is_found_only_in_its_window():
    time = numpy.linspace(0, 100 * NS, 1001)
    pulse = numpy.where((time > 30 * NS) & (time < 50 * NS), VDD, 0.0)
    vectors = {"time": time, "v(wwl)": pulse}
    assert pulsed(vectors, "wwl", VDD / 2, 25 * NS, 75 * NS)
    assert not pulsed(vectors, "wwl", VDD / 2, 55 * NS, 100 * NS)
    # a line that rises and stays up is no pulse
    vectors["v(wwl)"] = numpy.where(time > 30 * NS, VDD, 0.0)
    assert not pulsed(vectors, "wwl", VDD / 2, 25 * NS, 75 * NS)


def test_the_refresh_is_looked_for_on_every_enabled_group():
    # codes 0 to 7 enable 39, 31, 25, 20, 16, 13, 10 and 8 of the replica cells, in groups of 8 2 3 3 4 5 6 8
    assert refresh_lines(7) == ["xsram.xreplica.w0"]
    assert refresh_lines(5) == ["xsram.xreplica.w0", "xsram.xreplica.w1", "xsram.xreplica.w2"]
    assert len(refresh_lines(0)) == 8


def test_plan_releases_between_idle_cycles_and_reads_before_any_write():
    trip = round_trip(4, VDD, VRET)
    cycles = trip.plan.cycles
    release = trip.release
    assert trip.clocked <= 20
    assert cycles[release - 1].ret == 1 and cycles[release].ret == 0
    assert cycles[release - 1].ce == 0 and cycles[release].ce == 0
    reads = cycles[release + 1:]
    writes = [cycle for cycle in cycles[:release] if cycle.ce]
    assert all(cycle.we for cycle in writes) and all(cycle.ce and not cycle.we for cycle in reads)
    assert [cycle.addr for cycle in reads] == [cycle.addr for cycle in writes] == list(WORDS)
    # din moves to the complement of the word read
    assert [cycle.din for cycle in reads] == [pattern(0)[word] ^ ALL_ONES for word in WORDS]
    assert all(cycle.trim == 4 for cycle in cycles)


def test_the_words_kept_hold_both_values_in_every_bit_and_address_bit():
    data = round_trip(4, VDD, VRET).data
    for bit in range(BITS):
        assert {value >> bit & 1 for value in data.values()} == {0, 1}
    for bit in range(4):
        assert {word >> bit & 1 for word in data} == {0, 1}


def test_plan_stops_the_clock_through_the_vdda_excursion():
    trip = round_trip(4, VDD, VRET)
    (fall, high), (low_start, low), _, (back, end) = trip.plan.vdda
    assert (high, low, end) == (VDD, VRET, VDD)
    assert low_start - fall == pytest.approx(VDDA_RAMP)
    stopped = [index for index, cycle in enumerate(trip.plan.cycles) if not cycle.clock]
    assert trip.plan.edge(stopped[0]) <= fall and trip.plan.edge(stopped[-1]) + PERIOD >= back
    assert all(trip.plan.cycles[index].ret for index in stopped)
    # ret falls at the input half a period ahead of the release edge
    assert trip.wait == pytest.approx(trip.plan.edge(trip.release) - PERIOD / 2 - (back - VDDA_RAMP))


SCHEMATIC_COLUMN = ".subckt column rbl vss\nxcell0 wbl rbl wwl0 rwl0 lcl0 vdda vss bitcell\nxsense rbl sae dout vdd vss sense_stage\n.ends\n"


def test_high_nodes_follow_the_stored_bit():
    nodes = high_nodes(dict(enumerate(pattern(0))), Column(SCHEMATIC_COLUMN))
    assert len(nodes) == 256
    # word 0 bit 0 holds 0 and word 0 bit 1 holds 1 in the checkerboard
    assert nodes[0] == "xsram.xarray.xcol0.xcell0.q"
    assert nodes[1] == "xsram.xarray.xcol1.xcell0.qb"


def test_high_nodes_of_an_extracted_column_are_flat():
    column = Column(".subckt column rbl vss\nX1 xsense_sense rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1\n.ends\n")
    nodes = high_nodes({0: pattern(1)[0], 1: pattern(1)[1]}, column)
    assert nodes[0] == "xsram.xarray.xcol0.xcell0_qb"
    assert nodes[17] == "xsram.xarray.xcol1.xcell1_qb"
    assert nodes[16] == "xsram.xarray.xcol0.xcell1_q"


def test_high_nodes_cover_the_written_words_alone():
    trip = round_trip(4, VDD, VRET)
    nodes = high_nodes(trip.data, Column(SCHEMATIC_COLUMN))
    assert len(nodes) == len(WORDS) * BITS
    assert nodes[BITS] == f"xsram.xarray.xcol0.xcell{WORDS[1]}.qb"
