"""Whole-macro transients"""

import fcntl
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from newel import macro_raw, model

PERIOD = 50e-9
EDGE = 100e-12
SOURCE_OHMS = 500
WORDS = 16
BITS = 16
NEVER_PS = 1000000
SLOWEST_CODE = 7
STEP = 20e-12
MAX_STEP = 5e-9
# Supplies ramp in the first 10 ns, and the first rising edge is idle
RAMP = 10e-9
FIRST_EDGE = 25e-9
# A whole-macro ngspice run holds up to 2.72 GiB (a model card for each of its 4,200 devices), so dies that run
# side by side take turns in memory slots of 3.2 GiB each, with 3 GiB left for the rest of the machine. Seven
# slots would fit, but seven runs side by side each took 12 to 15 % more CPU time than six.
SLOT_GB = 3.2
SLOT_FOLDER = Path("/tmp/newel-sram-macro-slots")


@dataclass
class Cycle:
    """Inputs held through one clock period; trim changes in the low phase before the edge."""

    ce: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    trim: int = SLOWEST_CODE
    ret: int = 0
    clock: int = 1


@dataclass
class Plan:
    cycles: list = field(default_factory=list)
    # vdda as (time, volts) after its ramp; empty keeps it at vdd
    vdda: list = field(default_factory=list)

    def add(self, **values):
        self.cycles.append(Cycle(**values))
        return len(self.cycles) - 1

    def edge(self, index):
        return FIRST_EDGE + index * PERIOD

    @property
    def stop(self):
        return FIRST_EDGE + len(self.cycles) * PERIOD - PERIOD / 2


def pattern(inverse):
    """Checkerboard words: bit (word, bit) is 1 where word + bit is odd, or even for the inverse."""
    return [sum(1 << bit for bit in range(BITS) if (word + bit + inverse) % 2) for word in range(WORDS)]


def add_pattern(plan, code):
    """Write and at once read every word, checkerboard then inverse."""
    reads = []
    for inverse in (0, 1):
        for word, value in enumerate(pattern(inverse)):
            plan.add(ce=1, we=1, addr=word, din=value, trim=code)
            reads.append((plan.add(ce=1, we=0, addr=word, din=value, trim=code), word, value))
    return reads


# Nets inside a column

def flat_column(netlist):
    """Whether the netlist's column is flat, as extracted from its layout, where x1/n is named x1_n."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+column\s.*?^\.ends", text)
    if body is None:
        raise RuntimeError(f"{netlist} holds no column subcircuit")
    return re.search(r"(?im)^x\S*\s.*\ssense_stage\s*$", body[0]) is None


def column_net(flat, bit, instance, net):
    """A net of one of a column's instances, named as the netlist's column names it."""
    return f"xsram.xarray.xcol{bit}.{instance}{'_' if flat else '.'}{net}"


def sense_node(flat, bit):
    return column_net(flat, bit, "xsense", "sense")


# Stimulus

def volts(level):
    return "{vdd}" if level == 1 else "0"


def pwl(start, points):
    """A PWL list that ramps to its first level with the supplies, then moves with 100 ps edges."""
    text, level = [f"0 0 {RAMP:.4e} {volts(start)}"], start
    for time, value in points:
        if value != level:
            text.append(f"{picoseconds(time - EDGE / 2)}p {volts(level)} {picoseconds(time + EDGE / 2)}p {volts(value)}")
            level = value
    return " ".join(text)


def stimulus(plan):
    """Sources for every input pin, each through the bench's source resistance.

    Inputs move on the falling clock edge before the access, so that both share one burst of short time steps.
    The trim code moves a quarter period later, once any read pulse that the falling edge ends is over.
    """
    levels = {name: [] for name in ["clk", "ce", "we", "ret", *(f"addr{i}" for i in range(4)), *(f"din{j}" for j in range(BITS)),
                                    *(f"trim{i}" for i in range(3))]}
    for index, cycle in enumerate(plan.cycles):
        edge = plan.edge(index)
        if cycle.clock:
            levels["clk"] += [(edge, 1), (edge + PERIOD / 2, 0)]
        values = {"ce": cycle.ce, "we": cycle.we, "ret": cycle.ret} | {f"addr{i}": cycle.addr >> i & 1 for i in range(4)}
        values |= {f"din{j}": cycle.din >> j & 1 for j in range(BITS)} | {f"trim{i}": cycle.trim >> i & 1 for i in range(3)}
        for name, value in values.items():
            levels[name].append((edge - PERIOD / (4 if name.startswith("trim") else 2), value))
    lines = []
    for name, points in levels.items():
        start = 0 if name == "clk" or not points else points[0][1]
        lines.append(f"v{name} {name}_source 0 PWL({pwl(start, points)})")
        lines.append(f"r{name} {name}_source {name} {SOURCE_OHMS}")
    return lines


def vdda_source(plan):
    """The array supply: a ramp with the others, then the plan's own points."""
    points = [f"0 0 {RAMP:.4e} {{vdd}}"] + [f"{picoseconds(time)}p {level}" for time, level in plan.vdda]
    return f"vdda vdda 0 PWL({' '.join(points)})"


def deck(plan, header, netlist, raw, title, saves=()):
    pins = " ".join(["clk ce we addr0 addr1 addr2 addr3", *(f"din{j}" for j in range(BITS)), *(f"dout{j}" for j in range(BITS)),
                     "trim0 trim1 trim2 ret vdd vdda 0"])
    flat = flat_column(netlist)
    saved = ["clk", "xsram.sae", *(f"xsram.rwl{k}" for k in range(WORDS)), *(f"dout{j}" for j in range(BITS)),
             *(sense_node(flat, j) for j in range(BITS)), *saves]
    lines = [f"* {title}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{Path.cwd() / "spice" / "newel_sram.spice"}"',
             "* Gear integration, because the trapezoidal rule rings after a large step. A charge tolerance of 1 fC,",
             "* because with 10 fC or 3 fC the step passes over the output flops' clock edges, and a flop then missed",
             "* SAE's rise or fell back to its old bit at SAE's fall. A truncation error factor of 10, because 15 still",
             "* let a flop fall back at SAE's fall (about 100 ps steps across the edge), and 7 costs 10 % more.",
             "* Bypass skips devices whose terminals did not move.",
             ".options klu method=gear chgtol=1e-15 trtol=10 bypass=1",
             "",
             "* supplies from 0 V, bench drivers on their own supply",
             f"vdd vdd 0 PWL(0 0 {RAMP:.4e} {{vdd}})",
             vdda_source(plan),
             f"vbench bench 0 PWL(0 0 {RAMP:.4e} {{vdd}})",
             "",
             "* macro",
             f"xsram {pins} newel_sram",
             "",
             "* dout loads, a kit buffer and 10 fF of wire each"]
    for j in range(BITS):
        lines.append(f"xload{j} dout{j} 0 0 bench bench load{j} sky130_fd_sc_hd__buf_1")
        lines.append(f"cload{j} dout{j} 0 10f")
        lines.append(f"cnext{j} load{j} 0 2f")
    lines += ["", "* inputs", *stimulus(plan), ""]
    lines += [".control",
              "set num_threads=1",
              f"save {' '.join(f'v({node})' for node in saved)} i(vdd) i(vdda)",
              f"tran {STEP:.4e} {plan.stop:.4e} 0 {MAX_STEP:.4e} uic",
              f"write {raw}",
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# Simulation

class memory_slot:
    """Holds one of the machine's macro memory slots (an exclusive lock on a slot file) while a die simulates."""

    def __enter__(self):
        with open("/proc/meminfo") as info:
            total_gb = int(re.search(r"MemTotal:\s+(\d+) kB", info.read())[1]) / 2**20
        slots = max(1, int((total_gb - 3) // SLOT_GB))
        SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
        while True:
            for index in range(slots):
                self.file = open(SLOT_FOLDER / f"slot{index}", "w")
                try:
                    fcntl.flock(self.file, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return self
                except BlockingIOError:
                    self.file.close()
            # every slot is taken: look again a little later
            time.sleep(5)

    def __exit__(self, *_):
        fcntl.flock(self.file, fcntl.LOCK_UN)
        self.file.close()


def simulate(plan, name, folder, header, netlist, saves=()):
    """Run one deck in ngspice; returns its vectors, its log text and the CPU seconds that it took."""
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(plan, header, netlist, raw, f"newel-sram macro, {name}", saves))
    raw.unlink(missing_ok=True)
    with memory_slot():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace")
    trouble = re.findall(r"(?m)^.*(?:\bError\b|\berror:|Timestep too small|simulation\(s\) aborted|Unable to open|"
                         r"Too (?:few|many) parameters|no such vector).*$", text)
    if done.returncode != 0 or trouble or not raw.exists():
        raise RuntimeError(f"ngspice failed on {deck_path}: {(trouble or [f'exit code {done.returncode}'])[0].strip()}; see {log}")
    vectors = macro_raw.read(raw)
    if vectors["time"][-1] < plan.stop * 0.999:
        raise RuntimeError(f"{deck_path} stopped at {vectors['time'][-1]:.4e} s of {plan.stop:.4e} s; see {log}")
    return vectors, text, seconds


# Measurement

def crossing(time, values, level, start, stop, rising=True):
    """The first time in [start, stop] at which values pass level in the given direction, or None."""
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        return None
    first, last = inside[0], inside[-1]
    before, after = values[first:last], values[first + 1:last + 1]
    passed = (before < level) & (after >= level) if rising else (before > level) & (after <= level)
    hits = numpy.nonzero(passed)[0]
    if hits.size == 0:
        return None
    k = first + hits[0]
    share = (level - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


@dataclass
class Read:
    word: int
    expected: int
    code: int
    value: int = 0
    clk: float = None
    rwl: float = None
    sae: float = None
    development: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    dout: dict = field(default_factory=dict)

    @property
    def errors(self):
        return bin(self.value ^ self.expected).count("1")

    @property
    def sense(self):
        return None if self.rwl is None or self.sae is None else self.sae - self.rwl


def measure(plan, vectors, vdd):
    """Every read of the plan: the word read, and the edges that the model takes."""
    time, half = vectors["time"], vdd / 2
    flat = f"v({sense_node(True, 0)})" in vectors
    reads, previous = [], None
    for index, cycle in enumerate(plan.cycles):
        if not (cycle.ce and not cycle.we):
            continue
        edge, read = plan.edge(index), Read(cycle.addr, cycle.din, cycle.trim)
        window = edge + PERIOD / 2
        read.clk = crossing(time, vectors["v(clk)"], half, edge - PERIOD / 4, edge + PERIOD / 4)
        read.rwl = crossing(time, vectors[f"v(xsram.rwl{cycle.addr})"], half, edge, window)
        read.sae = crossing(time, vectors["v(xsram.sae)"], half, edge, window)
        sample = window - 0.2e-9
        for bit in range(BITS):
            if numpy.interp(sample, time, vectors[f"v(dout{bit})"]) > half:
                read.value |= 1 << bit
            if read.expected >> bit & 1 and read.rwl is not None:
                node = vectors[f"v({sense_node(flat, bit)})"]
                sensed = crossing(time, node, half, read.rwl, window)
                read.development[bit] = NEVER_PS * 1e-12 if sensed is None else sensed - read.rwl
                # the sense node falls back once the precharge returns at SAE
                if sensed is not None and read.sae is not None and sensed < read.sae:
                    released = crossing(time, node, half, read.sae, edge + PERIOD, rising=False)
                    read.hold[bit] = (released if released is not None else edge + PERIOD) - read.sae
            # Time dout only where it must change, so a stale bit is an error and never an access time
            if previous is not None and (read.expected ^ previous.expected) >> bit & 1:
                read.dout[bit] = crossing(time, vectors[f"v(dout{bit})"], half, edge, window, rising=bool(read.expected >> bit & 1))
        reads.append(read)
        previous = read
    return reads


def every_bit_changes(reads):
    """The reads after which each of the 16 bits had to move."""
    return [read for read in reads if len(read.dout) == BITS]


def access_time(reads):
    """clk 50 % rise to dout 50 %, worst over the bits and the reads where every bit changes."""
    times = [crossed - read.clk for read in every_bit_changes(reads) for crossed in read.dout.values() if crossed is not None and read.clk]
    return max(times) if times else None


def average_current(vectors, start, stop):
    """Average of I(vdd) + I(vdda), drawn from the supplies, over [start, stop]."""
    time = vectors["time"]
    inside = (time >= start) & (time <= stop)
    total = -(vectors["i(vdd)"] + vectors["i(vdda)"])
    return float(numpy.trapezoid(total[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def figure(name, value, digits=4):
    """Print one figure as 'name = value', as the command benches report them."""
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def picoseconds(seconds):
    return int(round(seconds * 1e12))


def capture_windows(reads):
    """The smallest lead of SAE over a sensed 1 that was captured, and the smallest hold of the sense node after SAE."""
    leads = [read.sense - delay for read in reads if read.sense is not None
             for bit, delay in read.development.items() if delay < NEVER_PS * 1e-12 and read.value >> bit & 1]
    holds = [held for read in reads for held in read.hold.values()]
    if not leads or not holds:
        raise RuntimeError("no read captured a sensed 1, so the capture windows are unknown")
    return min(leads), min(holds)
