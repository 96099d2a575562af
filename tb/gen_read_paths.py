#!/usr/bin/env python3
"""Read path deck generator"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from newel.extraction import COLUMN_WIRE_FF as WIRE  # noqa: E402

ROWS = 4
COLUMNS = 16
PATHS = ROWS * COLUMNS
SENSE_P = "L=0.35 W=1.5"
SENSE_N = "L=1 W=0.42"
# input inverter of sky130_fd_sc_hd__dfxtp_1
FLOP_INPUT = "L=0.15 W=0.42"
# 15 idle read devices of 0.42/0.15, each with its own drain and source
IDLE = "L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3 nrd=0.046 nrs=0.046 sa=0 sb=0 sd=0 mult=1 m=1"
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
             "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def deck_text():
    lines = ["* Read paths of one batch of cells", "* typed out by tb/gen_read_paths.py", "",
             ".param vdd=1.8",
             "* 1 writes a 1 in the cycle before the read; 0 leaves every X at its DC level",
             ".param fresh=1",
             "* Gear and a tight truncation error resolve each sense node's edge",
             ".options klu method=gear trtol=1", ""]

    # supplies and row timing
    lines += ["* supplies",
              "vdd vdd 0 {vdd}",
              "vdda vdda 0 {vdd}",
              "vbench vbench 0 {vdd}", "",
              "* one write in the clock's high phase at 20 MHz, then a read in the next cycle",
              "vwre wre_source 0 pwl(0 0 1n 0 1.1n {vdd*fresh} 26n {vdd*fresh} 26.1n 0)",
              "vrde rde_source 0 pwl(0 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0)",
              "vpre pre_source 0 pwl(0 0 51.5n 0 51.6n {vdd} 56.5n {vdd} 56.6n 0)",
              "vdata data_source 0 {vdd}",
              "rsel vbench sel 1k",
              "rpark park 0 1k", ""]

    # drivers and rows
    lines.append("* row drivers and the word line wire of 16 extracted columns")
    for row in range(ROWS):
        lines += [f"xwre_drive{row} wre_source 0 0 vbench vbench wre{row} sky130_fd_sc_hd__buf_2",
                  f"xrde_drive{row} rde_source 0 0 vbench vbench rde{row} sky130_fd_sc_hd__buf_2",
                  f"xpre_drive{row} pre_source 0 0 vbench vbench pre_b{row} sky130_fd_sc_hd__buf_4",
                  f"xdata_drive{row} data_source 0 0 vbench vbench wbl{row} sky130_fd_sc_hd__buf_4",
                  f"xrow{row} sel rde{row} wre{row} rwl{row} wwl{row} lcl{row} vdd vdda 0 wl_driver",
                  f"crwl{row} rwl{row} 0 {WIRE['rwl']}f", f"cwwl{row} wwl{row} 0 {WIRE['wwl']}f", f"clcl{row} lcl{row} 0 {WIRE['lcl']}f"]
    lines.append("")

    # paths
    lines += ["* paths: cell, read bitline, precharge and the sense stage's skewed inverter",
              "* The 15 idle cells of a column load each bitline through their read devices, which stand here",
              "* as one device 15 read devices wide with their junctions, gate off and source on a stored 0.",
              "* Each bitline also carries the extracted column's bitline wire. Each sense node drives the input inverter of",
              "* the output flop, which loads it as the whole flop does, within 0.3 % of the development at fs."]
    for path in range(PATHS):
        row = path // COLUMNS
        lines += [f"xcell{path} wbl{row} rbl{path} wwl{row} rwl{row} lcl{row} vdda 0 bitcell",
                  f"xpre{path} pre_b{row} park rbl{path} vdd 0 precharge",
                  f"xsp{path} sense{path} rbl{path} vdd vdd sky130_fd_pr__pfet_01v8_lvt {SENSE_P} nf=1 {JUNCTIONS}",
                  f"xsn{path} sense{path} rbl{path} 0 0 sky130_fd_pr__nfet_01v8 {SENSE_N} nf=1 {JUNCTIONS}",
                  f"xidle{path} rbl{path} 0 vdda 0 sky130_fd_pr__nfet_01v8 {IDLE}",
                  f"crbl{path} rbl{path} 0 {WIRE['rbl']}f",
                  f"xfp{path} flop{path} sense{path} vdd vdd sky130_fd_pr__pfet_01v8_hvt {FLOP_INPUT} nf=1 {JUNCTIONS}",
                  f"xfn{path} flop{path} sense{path} 0 0 sky130_fd_pr__nfet_01v8 {FLOP_INPUT} nf=1 {JUNCTIONS}"]
    lines.append("")

    # starting state
    lines += ["* start every cell at 0 for a write of 1, or at 1 with X settling to its DC level"]
    for path in range(PATHS):
        lines.append(f".nodeset v(xcell{path}.x)={{vdd*(1-fresh)}} v(xcell{path}.q)={{vdd*fresh}} v(xcell{path}.qb)={{vdd*(1-fresh)}}")
    lines.append("")

    # measures
    lines += [".control",
              "set num_threads=1",
              "save v(vdd) " + " ".join(f"v(rwl{row})" for row in range(ROWS)) + " " + " ".join(f"v(sense{path})" for path in range(PATHS)),
              "tran 20p 57n 0 250p",
              "let half = v(vdd)[0]/2"]
    for row in range(ROWS):
        lines.append(f"meas tran rwl{row}_rise when v(rwl{row})=$&half rise=1")
    lines.append("* a path that never develops prints a failed measure, which the reader counts as never")
    for path in range(PATHS):
        lines.append(f"meas tran sense{path}_rise when v(sense{path})=$&half rise=1 from=51n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("read_paths.sp")
    target.write_text(deck_text())
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
