"""Extracted netlist reduction"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Coupling capacitors under this value are grounded on both of their nets
COUPLING_FLOOR = 0.5e-15
SUPPLIES = ("vss", "vdd", "vdda")
GROUND = "vss"


def value(text):
    """A SPICE capacitance in farads, with or without a scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([afpnu]?)f?", text.lower())
    if match is None:
        raise ValueError(f"capacitance {text!r} is not a number")
    return float(match[1]) * scales.get(match[2], 1.0)


def reduce_netlist(text, floor=COUPLING_FLOOR, supplies=SUPPLIES, ground=GROUND):
    """The netlist with each coupling capacitor under floor moved to ground on both of its nets.

    Capacitors to a supply and coupling capacitors of floor or more are kept as they are, and every
    net keeps its whole capacitance. Returns the text and the counts of kept and grounded capacitors.
    """
    lines = text.split("\n")
    if not any(re.match(r"(?i)\.subckt\s", line) for line in lines):
        raise ValueError("the netlist holds no subcircuit")
    output, grounded, kept, moved, inside = [], defaultdict(float), 0, 0, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if inside:
                raise ValueError(f"line {number}: a subcircuit opens inside another")
            inside = True
        elif words and words[0].lower() == ".ends":
            for index, (net, farads) in enumerate(sorted(grounded.items())):
                output.append(f"Cground{index} {net} {ground} {farads:.6g}")
            grounded.clear()
            inside = False
        elif words and words[0][0] in "cC":
            if len(words) != 4:
                raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line!r}")
            _, first, second, farads = words[0], words[1], words[2], value(words[3])
            if farads < 0:
                raise ValueError(f"line {number}: negative capacitance {words[3]}")
            if first in supplies or second in supplies or farads >= floor:
                kept += 1
            else:
                grounded[first] += farads
                grounded[second] += farads
                moved += 1
                continue
        output.append(line)
    if inside:
        raise ValueError("the last subcircuit has no .ends")
    return "\n".join(output), kept, moved


# Wire of the extracted column that the block decks stand in for, fF: the read bitline, each word line over
# 16 columns and 2 fF from its row driver, and each control line over 16 columns and 12 fF at the top level.
# Typed from make extract on the drawn column; the tests hold them to the extraction at hand within 5 %.
COLUMN_WIRE_FF = {"rbl": 16, "rwl": 35, "wwl": 46, "lcl": 36, "sae": 31, "clk": 25, "pre_b": 32, "park": 44}
ROW_DRIVER_SPAN_FF = 2
TOP_LEVEL_FF = 12


def subcircuit(text, name):
    """One subcircuit of a netlist, from its .subckt line to its .ends."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if found is None:
        raise ValueError(f"the netlist holds no {name} subcircuit")
    return found[0]


def capacitance(body):
    """The capacitance on each net of a subcircuit's text, every capacitor to ground or not."""
    nets = defaultdict(float)
    for line in body.split("\n"):
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) != 4:
                raise ValueError(f"a capacitor needs two nets and a value: {line!r}")
            for net in words[1:3]:
                nets[net] += value(words[3])
    return nets


class Column:
    """The column of a netlist, as the macro's benches see it: how its inner nets are named, and their capacitance."""

    def __init__(self, text):
        self.body = subcircuit(text, "column")
        # the extraction flattens the column, so x1/n becomes x1_n
        self.flat = re.search(r"(?im)^x\S*\s.*\ssense_stage\s*$", self.body) is None
        self.capacitance = capacitance(self.body)

    @classmethod
    def read(cls, path):
        return cls(Path(path).read_text(errors="replace"))

    def net(self, bit, instance, net):
        """A net of one of the instances in column bit of the macro."""
        return f"xsram.xarray.xcol{bit}.{instance}{'_' if self.flat else '.'}{net}"

    def sense_node(self, bit):
        return self.net(bit, "xsense", "sense")


def column_wire(text):
    """The block decks' wire loads, fF, from an extracted column netlist."""
    nets = Column(text).capacitance
    loads = {"rbl": nets["rbl"] * 1e15}
    for line in ("rwl", "wwl", "lcl"):
        rows = [nets[f"{line}{row}"] for row in range(16)]
        loads[line] = 16 * sum(rows) / len(rows) * 1e15 + ROW_DRIVER_SPAN_FF
    for line in ("sae", "clk", "pre_b", "park"):
        loads[line] = 16 * nets[line] * 1e15 + TOP_LEVEL_FF
    return loads


def total_capacitance(text):
    """Every capacitor's value added up, in farads."""
    return sum(value(line.split()[3]) for line in text.split("\n") if line[:1] and line[0] in "cC" and len(line.split()) == 4)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()
    try:
        text = arguments.source.read_text()
        reduced, kept, moved = reduce_netlist(text)
    except (OSError, ValueError) as error:
        print(f"extraction: {arguments.source}: {error}", file=sys.stderr)
        return 1
    header = (f"* reduced by newel/extraction.py from {arguments.source.name}: coupling capacitors under "
              f"{COUPLING_FLOOR * 1e15:g} fF grounded on both nets\n")
    arguments.target.write_text(header + reduced)
    print(f"extraction: {arguments.target}: {kept} capacitors kept, {moved} coupling capacitors grounded, "
          f"{total_capacitance(text) * 1e15:.1f} fF of capacitors before and {total_capacitance(reduced) * 1e15:.1f} fF after")
    return 0


if __name__ == "__main__":
    sys.exit(main())
