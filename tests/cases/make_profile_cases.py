#!/usr/bin/env python3
"""Supply profile test cases"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
NS = 1e-9
# The profile's plan: an idle cycle, six write and read pairs, the closing write, clock rising 25 ns in and every 50 ns
FIRST_EDGE = 25 * NS
PERIOD = 50 * NS
PAIRS = 6
CYCLES = 2 * PAIRS + 2
STOP = FIRST_EDGE + CYCLES * PERIOD - PERIOD / 2
# Charge per cycle in pC of each block, (read, write), in the measured pairs; the first pairs draw three times as much
CHARGES = {
    "replica": (0.9, 0.3),
    "periphery": (0.6, 1.2),
    "control": (0.25, 0.2),
    "rows": (0.08, 0.05),
    "vdda": (0.01, 0.04),
}
SETTLING_FACTOR = 3
# vdda also leaks 20 nA throughout, 1 fC a cycle
VDDA_LEAKAGE = 20e-9
# A quarter of each cycle's charge is drawn in its low phase
ACCESS_SHARE = 0.75


def cycle_charges(index):
    """Each block's charge in one cycle in coulombs: none in the idle cycle."""
    if index == 0:
        return {name: 0.0 for name in CHARGES}
    # pairs 2 to 5, cycles 5 to 12, are measured
    factor = 1 if index > 4 else SETTLING_FACTOR
    writing = index % 2 == 1
    return {name: factor * (write if writing else read) * 1e-12 for name, (read, write) in CHARGES.items()}


# Write triangles of 2 ns after the clock's rise and its fall, each holding its share of the cycle's charge; the
# closing write, cut off at its clock's fall, draws nothing
rows = [(0.0, {name: 0.0 for name in CHARGES})]
for index in range(CYCLES - 1):
    edge, charge = FIRST_EDGE + index * PERIOD, cycle_charges(index)
    for start, share in ((1 * NS, ACCESS_SHARE), (26 * NS, 1 - ACCESS_SHARE)):
        rows.append((edge + start, {name: 0.0 for name in CHARGES}))
        rows.append((edge + start + NS, {name: value * share / NS for name, value in charge.items()}))
        rows.append((edge + start + 2 * NS, {name: 0.0 for name in CHARGES}))
rows.append((STOP, {name: 0.0 for name in CHARGES}))

path = HERE / "profile_currents.csv"
with path.open("w") as out:
    out.write("time,i(vdd),i(vdda),i(vsupply_replica),i(vsupply_periphery),i(vsupply_control),i(vsupply_rows)\n")
    for time, current in rows:
        blocks = [current[name] for name in ("replica", "periphery", "control", "rows")]
        vdda = current["vdda"] + VDDA_LEAKAGE
        # Each block has a supply of its own, so vdd itself feeds nothing and every supply's current is negative
        out.write(",".join(f"{value:.9e}" for value in (time, 0.0, 0.0 - vdda, *(0.0 - block for block in blocks))) + "\n")
print(f"wrote {path.name}, {len(rows)} points")
