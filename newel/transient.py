"""Whole-macro transients"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from newel import macro_raw, memory, ngspice

PERIOD = 50e-9
EDGE = 100e-12
SOURCE_OHMS = 500
WORDS = 16
BITS = 16
ALL_ONES = (1 << BITS) - 1
NEVER_PS = 1000000
SLOWEST_CODE = 7
STEP = 20e-12
MAX_STEP = 5e-9
# Supplies ramp in the first 10 ns, and the first rising edge is idle
RAMP = 10e-9
FIRST_EDGE = 25e-9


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

    def write(self, addr, value, **values):
        return self.add(ce=1, we=1, addr=addr, din=value, **values)

    def read(self, addr, **values):
        """A read of addr with din at the complement of the word stored there, so that every din bit moves at the edge."""
        return self.add(ce=1, we=0, addr=addr, din=~self.stored(len(self.cycles))[addr] & ALL_ONES, **values)

    def stored(self, index):
        """The words that the plan has written before cycle index, by address."""
        words = {}
        for cycle in self.cycles[:index]:
            if cycle.ce and cycle.we:
                words[cycle.addr] = cycle.din
        return Memory(words)

    def edge(self, index):
        return FIRST_EDGE + index * PERIOD

    @property
    def stop(self):
        return FIRST_EDGE + len(self.cycles) * PERIOD - PERIOD / 2


class Memory(dict):
    """Words by address; reading an address never written is an error in the plan."""

    def __missing__(self, addr):
        raise RuntimeError(f"the plan reads word {addr}, which it never wrote")


def pattern(inverse):
    """Checkerboard words: bit (word, bit) is 1 where word + bit is odd, or even for the inverse."""
    return [sum(1 << bit for bit in range(BITS) if (word + bit + inverse) % 2) for word in range(WORDS)]


def add_pattern(plan, code):
    """Write and at once read every word, checkerboard then inverse."""
    for inverse in (0, 1):
        for word, value in enumerate(pattern(inverse)):
            plan.write(word, value, trim=code)
            plan.read(word, trim=code)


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


def deck(plan, header, netlist, column, raw, title, saves=()):
    pins = " ".join(["clk ce we addr0 addr1 addr2 addr3", *(f"din{j}" for j in range(BITS)), *(f"dout{j}" for j in range(BITS)),
                     "trim0 trim1 trim2 ret vdd vdda 0"])
    saved = ["clk", "xsram.sae", *(f"xsram.rwl{k}" for k in range(WORDS)), *(f"dout{j}" for j in range(BITS)),
             *(column.sense_node(j) for j in range(BITS)), *saves]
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

def simulate(plan, name, folder, header, netlist, column, saves=(), idle=lambda: False):
    """Run one whole-macro deck in ngspice; returns its vectors, its log text and the CPU seconds that it took."""
    raw = folder / f"{name}.raw"
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(plan, header, netlist, column, raw, f"newel-sram macro, {name}", saves))
    raw.unlink(missing_ok=True)
    with memory.Reservation(memory.MACRO_GIB, slot=True, idle=idle):
        done = ngspice.run(deck_path, folder / f"{name}.log", folder)
    if not raw.exists():
        raise RuntimeError(f"ngspice wrote no {raw}; see {folder / f'{name}.log'}")
    vectors = macro_raw.read(raw)
    if vectors["time"][-1] < plan.stop * 0.999:
        raise RuntimeError(f"{deck_path} stopped at {vectors['time'][-1]:.4e} s of {plan.stop:.4e} s; see {folder / f'{name}.log'}")
    return vectors, done.text, done.cpu_seconds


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
    rwl_fall: float = None
    development: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    dout: dict = field(default_factory=dict)

    @property
    def errors(self):
        return bin(self.value ^ self.expected).count("1")

    @property
    def sense(self):
        return None if self.rwl is None or self.sae is None else self.sae - self.rwl


def measure(plan, vectors, vdd, column):
    """Every read of the plan: the word read against the word that the plan wrote there, and the edges that the
    model takes."""
    if missing := [name for name in ("time", "v(clk)", "v(xsram.sae)") if name not in vectors]:
        raise RuntimeError(f"the run saved no {missing[0]}")
    time, half = vectors["time"], vdd / 2
    reads, previous = [], None
    for index, cycle in enumerate(plan.cycles):
        if not (cycle.ce and not cycle.we):
            continue
        edge, read = plan.edge(index), Read(cycle.addr, plan.stored(index)[cycle.addr], cycle.trim)
        window = edge + PERIOD / 2
        read.clk = crossing(time, vectors["v(clk)"], half, edge - PERIOD / 4, edge + PERIOD / 4)
        word_line = vectors[f"v(xsram.rwl{cycle.addr})"]
        read.rwl = crossing(time, word_line, half, edge, window)
        read.sae = crossing(time, vectors["v(xsram.sae)"], half, edge, window)
        if read.rwl is not None:
            read.rwl_fall = crossing(time, word_line, half, read.rwl, edge + PERIOD, rising=False)
        sample = window - 0.2e-9
        for bit in range(BITS):
            if numpy.interp(sample, time, vectors[f"v(dout{bit})"]) > half:
                read.value |= 1 << bit
            if read.expected >> bit & 1 and read.rwl is not None:
                node = vectors[f"v({column.sense_node(bit)})"]
                sensed = crossing(time, node, half, read.rwl, window)
                read.development[bit] = NEVER_PS * 1e-12 if sensed is None else sensed - read.rwl
                # the sense node falls back once the precharge returns after the word line
                if sensed is not None and read.sae is not None and sensed < read.sae:
                    released = crossing(time, node, half, read.sae, edge + PERIOD, rising=False)
                    read.hold[bit] = (released if released is not None else edge + PERIOD) - read.sae
            # Time dout only where it must change, so a stale bit is an error and never an access time
            if previous is not None and (read.expected ^ previous.expected) >> bit & 1:
                read.dout[bit] = crossing(time, vectors[f"v(dout{bit})"], half, edge, window, rising=bool(read.expected >> bit & 1))
        reads.append(read)
        previous = read
    return reads


def rwl_fall_after_sae(reads):
    """The accessed RWL's 50 % fall after SAE's 50 % rise, the latest over the reads; a read without either fails."""
    lags = []
    for read in reads:
        if read.sae is None or read.rwl_fall is None:
            raise RuntimeError(f"the read of word {read.word} at code {read.code} had no "
                               f"{'SAE' if read.sae is None else 'read word line fall'}")
        lags.append(read.rwl_fall - read.sae)
    if not lags:
        raise RuntimeError("no read to time the read word line's fall on")
    return max(lags)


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
