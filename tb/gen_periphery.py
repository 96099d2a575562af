#!/usr/bin/env python3
"""Periphery deck generator"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from newel.extraction import COLUMN_WIRE_FF as WIRE  # noqa: E402

ROWS = 16
BITS = 16
ROW = 5
PERIOD = 50
FIRST_EDGE = 25
# Idle, write a checkerboard, read it, write its inverse and read that. The last read moves every dout from a
# known level, the even bits down and the odd bits up.
WRITES = [0, 1, 0, 1, 0]
ACCESS = [0, 1, 1, 1, 1]
DATA = {"even": [0, 1, 1, 0, 0], "odd": [0, 0, 0, 1, 1]}
READS = (2, 4)
STOP = FIRST_EDGE + len(WRITES) * PERIOD - PERIOD / 2
CONTROL = "clk ce we ret addr0 addr1 addr2 addr3 sae ra0 ra1 ra2 ra3 rder wre pre_b park rfe rde dclk vdd 0"


def pulse_source(name, levels):
    """A source through the bench's 500 ohm that moves with 100 ps edges on the falling clock edge before each access."""
    points, level = ["0 0 10n {vdd*%d}" % levels[0]], levels[0]
    for cycle, value in enumerate(levels):
        if value != level:
            time = FIRST_EDGE + cycle * PERIOD - PERIOD / 2
            points.append(f"{time - 0.05:g}n {{vdd*{level}}} {time + 0.05:g}n {{vdd*{value}}}")
            level = value
    return [f"v{name} {name}_source 0 pwl({' '.join(points)})", f"r{name} {name}_source {name} 500"]


def deck_text():
    lines = ["* Periphery timing of a read", "* typed out by tb/gen_periphery.py", "",
             ".include ../spice/replica.spice", "",
             ".param vdd=1.8",
             "* Gear and 1 fC for the flops, as in the macro bench. A truncation error factor of 15 let the control's",
             "* SAE latch flip between two far-apart time points at ss, and 7 at fs, which ended a read with no SAE.",
             "* A factor of 3 gives the figures of factor 1 to within 4 ps at every corner in two thirds of the time.",
             "* Bypass skips the devices that are idle, most of the rows in every cycle.",
             ".options klu method=gear chgtol=1e-15 trtol=3 bypass=1", "",
             "* supplies, bench drivers on their own",
             "vdd vdd 0 pwl(0 0 10n {vdd})",
             "vdda vdda 0 pwl(0 0 10n {vdd})",
             "vbench vbench 0 pwl(0 0 10n {vdd})", ""]

    # inputs
    clock = ["0 0"]
    for cycle in range(len(WRITES)):
        edge = FIRST_EDGE + cycle * PERIOD
        clock.append(f"{edge - 0.05:g}n 0 {edge + 0.05:g}n {{vdd}} {edge + PERIOD / 2 - 0.05:g}n {{vdd}} {edge + PERIOD / 2 + 0.05:g}n 0")
    lines += ["* inputs: idle, then write a checkerboard, read, write its inverse, read on one row",
              f"vclk clk_source 0 pwl({' '.join(clock)})", "rclk clk_source clk 500"]
    lines += pulse_source("ce", ACCESS) + pulse_source("we", WRITES)
    for side, levels in DATA.items():
        lines += pulse_source(f"data_{side}", levels)
    lines += ["rret ret 0 500"]
    lines += [f"raddr{bit} {'vbench' if ROW >> bit & 1 else '0'} addr{bit} 500" for bit in range(4)]
    lines += ["* the slowest code, so that every read develops at every corner",
              "rtrim0 vbench trim0 1k", "rtrim1 vbench trim1 1k", "rtrim2 vbench trim2 1k", ""]

    # control, decoder and rows
    lines += ["* control, decoder and word line drivers",
              f"xcontrol {CONTROL} control",
              "xdecoder ra0 ra1 ra2 ra3 " + " ".join(f"sel{row}" for row in range(ROWS)) + " vdd 0 row_decoder"]
    lines += [f"xrow{row} sel{row} rde wre rwl{row} wwl{row} lcl{row} vdd vdda 0 wl_driver" for row in range(ROWS)]
    lines += ["* word line wire of 16 extracted columns, and on idle rows their 16 cells as lumped loads (estimate)"]
    for row in range(ROWS):
        cells = (0, 0, 0) if row == ROW else (10, 18, 8)
        wire = [WIRE[line] + load for line, load in zip(("rwl", "wwl", "lcl"), cells)]
        lines += [f"crwl{row} rwl{row} 0 {wire[0]}f", f"cwwl{row} wwl{row} 0 {wire[1]}f", f"clcl{row} lcl{row} 0 {wire[2]}f"]
    lines += ["* control wire of 16 extracted columns and the top level, the columns' clock wire on the gated write clock",
              *(f"c{line} {line} 0 {WIRE[line]}f" for line in ("pre_b", "park", "sae")), f"cdclk dclk 0 {WIRE['clk']}f",
              "crde rde 0 8f", "cwre wre 0 8f", ""]

    # replica and read paths
    lines += ["* replica",
              "xreplica rder rfe trim0 trim1 trim2 pre_b park sae rde vdd 0 replica", "",
              "* accessed cells, each on its own bitline with the extracted column's wire and 5 fF of idle junctions (estimate)",
              *(f"xdata_drive_{side} data_{side} 0 0 vbench vbench wbl_{side} sky130_fd_sc_hd__buf_4" for side in DATA)]
    for bit in range(BITS):
        lines += [f"xcell{bit} wbl_{'odd' if bit % 2 else 'even'} rbl{bit} wwl{ROW} rwl{ROW} lcl{ROW} vdda 0 bitcell",
                  f"xpre{bit} pre_b park rbl{bit} vdd 0 precharge",
                  f"xsense{bit} rbl{bit} sae dout{bit} vdd 0 sense_stage",
                  f"crbl{bit} rbl{bit} 0 {WIRE['rbl'] + 5}f",
                  f"xnext{bit} dout{bit} 0 0 vbench vbench next{bit} sky130_fd_sc_hd__buf_1",
                  f"cdout{bit} dout{bit} 0 10f"]
    lines.append("")

    # measures
    last = FIRST_EDGE + READS[-1] * PERIOD
    lines += [".control",
              "set num_threads=1",
              "save v(vdd) v(clk) v(sae) v(rwl%d) " % ROW + " ".join(f"v(dout{bit})" for bit in range(BITS)),
              f"tran 20p {STOP:g}n 0 2n uic",
              "let half = v(vdd)[length(time) - 1] / 2",
              "",
              "* clock to word line on both reads",
              *(f"meas tran {name} when v({node})=$&half rise=1 from={FIRST_EDGE + cycle * PERIOD - 1}n"
                for cycle in READS for name, node in ((f"clk_{cycle}", "clk"), (f"rwl_{cycle}", f"rwl{ROW}"))),
              "let clk_to_rwl_ps = max(%s) * 1e12" % ", ".join(f"rwl_{cycle} - clk_{cycle}" for cycle in READS),
              "echo \"clk_to_rwl_ps = $&clk_to_rwl_ps\"",
              "",
              "* SAE to dout on the last read, falling on the even bits and rising on the odd ones",
              f"meas tran sae_last when v(sae)=$&half rise=1 from={last - 1}n",
              "set worst = 0",
              *(line for start, edge in ((0, "fall"), (1, "rise")) for line in (
                  f"foreach bit {' '.join(str(bit) for bit in range(start, BITS, 2))}",
                  f"  meas tran dout_$bit when v(dout$bit)=$&half {edge}=1 from={last}n",
                  "  let larger = max($worst, (dout_$bit - sae_last) * 1e12)",
                  "  set worst = \"$&larger\"",
                  "end")),
              "echo \"sae_to_dout_ps = $worst\"",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("periphery.sp")
    target.write_text(deck_text())
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
