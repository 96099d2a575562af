"""Extracted netlist reduction tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from newel.extraction import COLUMN_WIRE_FF, column_wire, reduce_netlist, total_capacitance, value

ROOT = Path(__file__).resolve().parent.parent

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


# Wire loads of the block decks

def column_netlist(rbl_ff, rwl_ff):
    lines = [".subckt column rbl sae clk pre_b park vss " + " ".join(f"rwl{row} wwl{row} lcl{row}" for row in range(16))]
    lines += [f"C0 rbl vss {rbl_ff / 2}f", f"C1 rbl sae {rbl_ff / 2}f"]
    for row in range(16):
        lines += [f"Cr{row} rwl{row} vss {rwl_ff}f", f"Cw{row} wwl{row} lcl{row} 1f"]
    lines += [".ends", ".subckt other rbl vss", "C9 rbl vss 100f", ".ends"]
    return "\n".join(lines) + "\n"


def test_column_wire_of_a_known_column():
    loads = column_wire(column_netlist(rbl_ff=20, rwl_ff=2))
    assert loads["rbl"] == pytest.approx(20)
    # 16 columns of 2 fF and the row driver's 2 fF
    assert loads["rwl"] == pytest.approx(34)
    assert loads["wwl"] == pytest.approx(18) and loads["lcl"] == pytest.approx(18)
    # sae takes half of rbl's coupling capacitor in each of 16 columns, and 12 fF at the top level
    assert loads["sae"] == pytest.approx(16 * 10 + 12)
    assert loads["clk"] == pytest.approx(12)


def test_column_wire_needs_a_column():
    with pytest.raises(ValueError, match="no column"):
        column_wire(".subckt other rbl vss\nC0 rbl vss 1f\n.ends\n")


def test_block_deck_loads_follow_the_drawn_column():
    extracted = ROOT / "build" / "extracted" / "column.spice"
    assert extracted.exists(), "build/extracted/column.spice is missing; run make extract"
    loads = column_wire(extracted.read_text())
    for line, typed in COLUMN_WIRE_FF.items():
        assert typed == pytest.approx(loads[line], rel=0.05), f"{line}: typed {typed} fF, extracted {loads[line]:.1f} fF"


@pytest.mark.parametrize("generator, deck", [("tb/gen_read_paths.py", "tb/read_paths.sp"), ("tb/gen_periphery.py", "tb/periphery.sp")])
def test_generated_decks_are_current(tmp_path, generator, deck):
    target = tmp_path / "deck.sp"
    subprocess.run([sys.executable, str(ROOT / generator), str(target)], check=True, capture_output=True)
    assert target.read_text() == (ROOT / deck).read_text(), f"{deck} differs from what {generator} writes"
