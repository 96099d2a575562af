#!/usr/bin/env python3
"""Butterfly test cases."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
SWEEP = np.round(np.linspace(0.0, 1.0, 201), 6)


def inverter(trip, gain, supply=1.0):
    """Piecewise-linear inverter, flat at both rails."""
    knee = trip - supply / (2 * gain)
    return np.clip(supply - gain * (SWEEP - knee), 0.0, supply)


def write(name, q_of_x, x_of_q, sweep=SWEEP):
    path = HERE / f"butterfly_{name}.csv"
    with path.open("w") as out:
        out.write("sweep,q_of_x,x_of_q\n")
        for row in zip(sweep, q_of_x, x_of_q):
            out.write(",".join(f"{value:.6f}" for value in row) + "\n")
    print(f"wrote {path.name}")


# Write cases with a known answer
write("symmetric_gain4", inverter(0.5, 4), inverter(0.5, 4))
write("low_x_small", inverter(0.3, 20), inverter(0.5, 20))
write("high_x_small", inverter(0.7, 20), inverter(0.5, 20))

# Write cases that must be refused
bump = inverter(0.5, 4)
bump[60:70] += 0.2
write("bump", bump, inverter(0.5, 4))
write("monostable", inverter(0.15, 2), inverter(0.85, 2))
hole = inverter(0.5, 4)
hole[100] = np.nan
write("not_finite", inverter(0.5, 4), hole)
write("short", inverter(0.5, 4)[::40], inverter(0.5, 4)[::40], SWEEP[::40])


def write_run(name, hold, read, levels, garble=False):
    """One run folder in the form that the cell_margins deck writes."""
    folder = HERE / f"cell_margins_{name}"
    folder.mkdir(exist_ok=True)
    (hold_supply, hold_curves), (read_supply, read_curves) = hold, read
    names = ["v-sweep", "v(xhq.x)", "v(xhq.q)", "v(xhx.q)", "v(xhx.x)",
             "v(xrq.x)", "v(xrq.q)", "v(xrx.q)", "v(xrx.x)"]
    columns = [SWEEP,
               hold_supply * SWEEP, hold_supply * hold_curves[0],
               hold_supply * SWEEP, hold_supply * hold_curves[1],
               read_supply * SWEEP, read_supply * read_curves[0],
               read_supply * SWEEP, read_supply * read_curves[1]]
    lines = [" " + " ".join(f"{title:<14}" for title in names)]
    lines += [" " + " ".join(f"{value:.7e}" for value in row) for row in zip(*columns)]
    if garble:
        lines[50] = lines[50][:40]
    (folder / "butterfly.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {folder.name}/butterfly.txt")
    if levels is None:
        return
    supply, one, zero = levels
    (folder / "write_levels.txt").write_text(
        " yes             supply_level    yes             lowest_one      yes             lowest_zero    \n"
        f" 1.00000000e+00  {supply:.8e}  1.00000000e+00  {one:.8e}  1.00000000e+00  {zero:.8e} \n")
    print(f"wrote {folder.name}/write_levels.txt")


# Write run folders: hold at 1.14 V, read at 1.62 V
HOLD = (1.14, (inverter(0.5, 4), inverter(0.5, 4)))
READ = (1.62, (inverter(0.3, 20), inverter(0.5, 20)))
write_run("one_worse", HOLD, READ, (1.62, 1.40, 0.60))
write_run("zero_worse", HOLD, READ, (1.62, 0.60, 1.40))
write_run("no_levels", HOLD, READ, None)
write_run("garbled", HOLD, READ, (1.62, 1.40, 0.60), garble=True)
