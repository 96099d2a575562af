"""Bitcell margins from the cell_margins deck."""

import os
import pathlib
import sys

import numpy as np

from newel.butterfly import ButterflyError, lobe_squares


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: the deck wrote no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ButterflyError(f"{path}: the file holds no data")
    header, rows = lines[0], lines[1:]
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise ButterflyError(f"{path}: a row is short or holds a value that is not a number") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise ButterflyError(f"{path}: rows do not match the header {' '.join(header)}")
    return {name: values[:, index] for index, name in enumerate(header)}


def column(table, name, path):
    if name not in table:
        raise ButterflyError(f"{path}: no column {name}")
    return table[name]


def butterfly_margin(table, path, forced_x, forced_q):
    """Lobe squares from the instance with X forced and the one with Q forced."""
    return lobe_squares(column(table, f"v({forced_x}.x)", path), column(table, f"v({forced_x}.q)", path),
                        column(table, f"v({forced_q}.q)", path), column(table, f"v({forced_q}.x)", path))


def margins(folder):
    """Hold SNM, read SNM and write margin in mV from one run's files."""
    folder = pathlib.Path(folder)

    # Extract both butterflies
    curves = folder / "butterfly.txt"
    butterfly = read_table(curves)
    hold = butterfly_margin(butterfly, curves, "xhq", "xhx")
    read = butterfly_margin(butterfly, curves, "xrq", "xrx")
    print(f"hold lobes {hold[0] * 1e3:.1f} mV (X low) and {hold[1] * 1e3:.1f} mV (X high)")
    print(f"read lobes {read[0] * 1e3:.1f} mV (X low) and {read[1] * 1e3:.1f} mV (X high)")

    # Take the worse write from the lowest writing WWL levels
    search = folder / "write_levels.txt"
    levels = read_table(search)
    supply = column(levels, "supply_level", search)[0]
    one = column(levels, "lowest_one", search)[0]
    zero = column(levels, "lowest_zero", search)[0]
    print(f"lowest writing WWL {one:.3f} V for a 1 and {zero:.3f} V for a 0 at {supply:.3f} V")

    return {
        "hold_snm_mv": hold[2] * 1e3,
        "read_snm_mv": read[2] * 1e3,
        "write_margin_mv": (supply - max(one, zero)) * 1e3,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading margins in {folder}")
    try:
        figures = margins(folder)
    except ButterflyError as error:
        print(f"cell_margins: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
