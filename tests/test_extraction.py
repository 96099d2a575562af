"""Extracted netlist reduction tests"""

import pytest

from newel.extraction import reduce_netlist, total_capacitance, value

NETLIST = """* column, extracted by Magic
.subckt column rbl wbl rwl0 vdd vss
X0 rbl rwl0 q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 rbl wbl 5.771e-15
C1 rbl rwl0 3e-17
C2 q rwl0 2e-16
C3 rbl vss 1e-15
C4 q vdd 4e-17
.ends
"""


def capacitors(text):
    return {tuple(line.split()[1:3]): value(line.split()[3]) for line in text.split("\n") if line[:1] and line[0] in "cC"}


def test_small_coupling_goes_to_ground_on_both_nets():
    reduced, kept, moved = reduce_netlist(NETLIST)
    assert (kept, moved) == (3, 2)
    caps = capacitors(reduced)
    # rbl keeps its 1 fF to vss and gains the 0.03 fF to rwl0
    assert caps[("rbl", "vss")] == pytest.approx(1e-15)
    assert caps[("rwl0", "vss")] == pytest.approx(2.3e-16)
    assert caps[("q", "vss")] == pytest.approx(2e-16)
    assert caps[("rbl", "wbl")] == pytest.approx(5.771e-15)
    assert ("rbl", "rwl0") not in caps and ("q", "rwl0") not in caps


def test_every_net_keeps_its_capacitance():
    reduced, _, _ = reduce_netlist(NETLIST)
    before, after = total_capacitance(NETLIST), total_capacitance(reduced)
    # each grounded coupling capacitor stands once on each of its two nets
    assert after - before == pytest.approx(3e-17 + 2e-16)


def test_a_lower_floor_keeps_more_coupling():
    _, kept, moved = reduce_netlist(NETLIST, floor=1e-17)
    assert (kept, moved) == (5, 0)


def test_devices_and_ports_pass_through():
    reduced, _, _ = reduce_netlist(NETLIST)
    assert ".subckt column rbl wbl rwl0 vdd vss" in reduced
    assert "X0 rbl rwl0 q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in reduced
    assert reduced.rstrip().endswith(".ends")


def test_values_with_a_scale():
    assert value("1.5f") == pytest.approx(1.5e-15)
    assert value("2e-16") == pytest.approx(2e-16)
    assert value("40a") == pytest.approx(4e-17)


def test_a_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="line 5"):
        reduce_netlist(NETLIST.replace("C1 rbl rwl0 3e-17", "C1 rbl rwl0"))
    with pytest.raises(ValueError, match="not a number"):
        reduce_netlist(NETLIST.replace("3e-17", "three"))


def test_a_netlist_without_its_end_fails():
    with pytest.raises(ValueError, match="no .ends"):
        reduce_netlist(NETLIST.replace(".ends\n", ""))
    with pytest.raises(ValueError, match="no subcircuit"):
        reduce_netlist("C0 a b 1f\n")
