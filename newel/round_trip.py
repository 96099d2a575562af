"""Retention round trip"""

import subprocess
import sys
from dataclasses import dataclass

import numpy

from newel.blocks import Setting
from newel.transient import BITS, PERIOD, Plan, crossing, figure, measure, pattern, simulate
from newel.trim import trim

VDDA_RAMP = 500e-9
VDDA_HOLD = 1e-6
# Clocked cycles at full vdda before ret is released
WAKE_CYCLES = 2
# Six words of the checkerboard: each address bit at both levels, and each data bit holding both 0 and 1
WORDS = (0, 3, 5, 10, 12, 15)
# A high storage node is awake within this share of vdd
AWAKE_BAND = 0.05
# Refresh word line of each replica group; code k enables groups 0 to 7 - k, and group 0 at every code
REFRESH_LINE = "xsram.xreplica.w{group}"
WRITE_PULSE = "xsram.wre"


@dataclass
class Trip:
    plan: Plan
    data: dict
    rise: float
    release: int

    @property
    def wait(self):
        """From the start of vdda's rise to ret's fall at the input, ahead of the release edge."""
        return self.plan.edge(self.release) - PERIOD / 2 - self.rise

    @property
    def clocked(self):
        return sum(cycle.clock for cycle in self.plan.cycles)


def round_trip(code, vdd, vret):
    """Write part of the checkerboard, retain at vret, wake up and read every written word before any write."""
    plan, data = Plan(), {word: pattern(0)[word] for word in WORDS}

    # write the pattern
    plan.add(trim=code)
    for word, value in data.items():
        plan.write(word, value, trim=code)

    # enter retention
    plan.add(trim=code)
    plan.add(ret=1, trim=code)
    plan.add(ret=1, trim=code)

    # Stop the clock through the whole vdda excursion. A stopped clock is legal in retention, and the
    # simulator can then take long steps across the ramps and the hold.
    fall = plan.edge(len(plan.cycles))
    excursion = 2 * VDDA_RAMP + VDDA_HOLD
    for _ in range(round(excursion / PERIOD)):
        plan.add(ret=1, trim=code, clock=0)
    rise = fall + VDDA_RAMP + VDDA_HOLD
    plan.vdda = [(fall, vdd), (fall + VDDA_RAMP, vret), (rise, vret), (rise + VDDA_RAMP, vdd)]

    # wake up, then release ret into the blocked cycle that refreshes the replica
    for _ in range(WAKE_CYCLES):
        plan.add(ret=1, trim=code)
    release = plan.add(trim=code)

    # read back before any write
    for word in data:
        plan.read(word, trim=code)
    return Trip(plan, data, rise, release)


def refresh_lines(code):
    """The refresh word lines of the replica groups that the code enables."""
    return [REFRESH_LINE.format(group=group) for group in range(8 - code)]


def high_nodes(data, column):
    """The storage node that holds vdda in each written cell: QB where the cell holds 1, Q where it holds 0."""
    return [column.net(bit, f"xcell{word}", "qb" if value >> bit & 1 else "q")
            for word, value in data.items() for bit in range(BITS)]


# Measurement

def waveform(vectors, node):
    """A node's voltage vector, checked against the time axis."""
    name = f"v({node})"
    if "time" not in vectors or name not in vectors:
        raise RuntimeError(f"the run saved no {name if 'time' in vectors else 'time'}")
    time, values = vectors["time"], vectors[name]
    if len(values) != len(time) or not numpy.all(numpy.isfinite(values)) or numpy.any(numpy.diff(time) < 0):
        raise RuntimeError(f"{name} is not a finite waveform on a rising time axis")
    return time, values


def settle_time(time, values, target, tolerance, start, stop):
    """The time after which values stay within tolerance of target through stop, or None if they end outside."""
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise RuntimeError(f"no time points between {start:.4e} s and {stop:.4e} s")
    window = values[inside]
    outside = numpy.nonzero(numpy.abs(window - target) > tolerance)[0]
    if outside.size == 0:
        return float(time[inside[0]])
    last = outside[-1]
    if last == window.size - 1:
        return None

    # interpolate the entry into the band between the last point outside and the next
    k = inside[last]
    edge = target - tolerance if values[k] < target else target + tolerance
    share = (edge - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def wakeup(vectors, nodes, vdd, start, stop):
    """From start until every node is within the band of vdd, or None if one is still outside at stop."""
    latest = start
    for node in nodes:
        time, values = waveform(vectors, node)
        settled = settle_time(time, values, vdd, AWAKE_BAND * vdd, start, stop)
        if settled is None:
            return None
        latest = max(latest, settled)
    return latest - start


def pulsed(vectors, node, level, start, stop):
    """Whether the node rises through level and falls back within [start, stop]."""
    time, values = waveform(vectors, node)
    risen = crossing(time, values, level, start, stop)
    return risen is not None and crossing(time, values, level, risen, stop, rising=False) is not None


# Report

def progress(text):
    print(f"round trip: {text}", flush=True)


def run():
    setting = Setting.from_environment(needs=("vret",))
    vdd, vret = setting.vdd, setting.vret
    progress(f"corner {setting.corner}, vdd {vdd} V, vret {vret} V, seed {setting.seed or 'none'}")

    # Find the corner's code
    _, found = trim(setting)
    code, trim_fail, block_seconds = found["code"], found["fail"], setting.cpu_seconds

    # Simulate the round trip
    trip = round_trip(code, vdd, vret)
    nodes = high_nodes(trip.data, setting.column)
    refreshing = refresh_lines(code)
    progress(f"{len(trip.plan.cycles)} cycles of which {trip.clocked} clocked, {len(trip.data)} words written, "
             f"vdda at {vret} V for {VDDA_HOLD * 1e9:.0f} ns between {VDDA_RAMP * 1e9:.0f} ns ramps, "
             f"din at the complement of the word in every read")
    vectors, _, seconds = simulate(trip.plan, "round_trip", setting.folder, setting.header_path, setting.netlist,
                                   setting.column, saves=("vdda", *refreshing, WRITE_PULSE, *nodes))
    progress(f"took {seconds:.0f} CPU seconds, {seconds / trip.clocked:.2f} s per clocked cycle")

    # Check the supply excursion
    time, supply = waveform(vectors, "vdda")
    lowest = float(supply[(time >= trip.rise - VDDA_HOLD) & (time <= trip.rise)].min())
    if abs(lowest - vret) > 0.01:
        raise RuntimeError(f"vdda held at {lowest:.3f} V, not {vret} V")

    # Read back
    reads = measure(trip.plan, vectors, vdd, setting.column)
    if len(reads) != len(trip.data) or any(read.rwl is None or read.sae is None for read in reads):
        raise RuntimeError("a read after the round trip raised no read word line or no SAE")
    for read in reads:
        if read.errors:
            progress(f"word {read.word} read {read.value:04x}, not {read.expected:04x}")
    errors = sum(read.errors for read in reads)

    # Time the wake-up
    first_read = trip.plan.edge(trip.release + 1)
    awake = wakeup(vectors, nodes, vdd, trip.rise, first_read)

    # Find the refresh in the blocked cycle
    start, stop = trip.plan.edge(trip.release), first_read
    missed = [line for line in refreshing if not pulsed(vectors, line, vdd / 2, start, stop)]
    refreshed = not missed
    written = pulsed(vectors, WRITE_PULSE, vdd / 2, start, stop)
    progress(f"blocked cycle: {len(refreshing) - len(missed)} of the {len(refreshing)} enabled replica groups refreshed"
             f"{' (' + ', '.join(missed) + ' missing)' if missed else ''}, "
             f"{'a data row written' if written else 'no data row written'}")

    figure("trim_code", code)
    figure("trim_fail", int(trim_fail))
    figure("errors", errors)
    figure("sense_min_ns", min(read.sense for read in reads) * 1e9)
    if awake is not None:
        figure("wakeup_ns", awake * 1e9)
    figure("wait_ns", trip.wait * 1e9)
    figure("refresh_after_release", int(refreshed))
    figure("write_after_release", int(written))
    figure("cycles", trip.clocked)
    figure("block_cpu_s", round(block_seconds))
    figure("cpu_s", round(block_seconds + seconds))

    # A release before the array is awake voids the round trip
    if awake is None:
        raise RuntimeError(f"a high storage node was not within {AWAKE_BAND:.0%} of vdd by the first read")
    if awake > trip.wait:
        raise RuntimeError(f"ret fell {trip.wait * 1e9:.0f} ns after vdda started to rise, "
                           f"before the array woke up at {awake * 1e9:.0f} ns")


def main():
    try:
        run()
    except (RuntimeError, subprocess.SubprocessError, OSError) as error:
        print(f"round trip failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
