"""newel-sram macro die"""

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
CYCLE_LIMIT = 140
STEP = 20e-12
MAX_STEP = 5e-9
# Supplies ramp in the first 10 ns, and the first rising edge is idle
RAMP = 10e-9
FIRST_EDGE = 25e-9
# A whole-macro ngspice run holds about 2.9 GB (a model card for each of its 4,200 devices), so dies that run
# side by side take turns in this many memory slots, sized for 3.2 GB each and 3 GB for the rest of the machine
SLOT_GB = 3.2
SLOT_FOLDER = Path("/tmp/newel-sram-macro-slots")
# Devices whose mismatch draw both runs must share
DRAW_PROBES = {
    "cell0_m1": "xsram.xarray.xcol0.xcell0.xm1.msky130_fd_pr__nfet_01v8",
    "cell255_m7": "xsram.xarray.xcol15.xcell15.xm7.msky130_fd_pr__nfet_01v8",
    "replica_m7": "xsram.xreplica.xcell0.xm7.msky130_fd_pr__nfet_01v8",
}


@dataclass
class Cycle:
    """Inputs held through one clock period; trim changes in the low phase before the edge."""

    ce: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    trim: int = SLOWEST_CODE


@dataclass
class Plan:
    cycles: list = field(default_factory=list)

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
        levels["clk"] += [(edge, 1), (edge + PERIOD / 2, 0)]
        values = {"ce": cycle.ce, "we": cycle.we, "ret": 0} | {f"addr{i}": cycle.addr >> i & 1 for i in range(4)}
        values |= {f"din{j}": cycle.din >> j & 1 for j in range(BITS)} | {f"trim{i}": cycle.trim >> i & 1 for i in range(3)}
        for name, value in values.items():
            levels[name].append((edge - PERIOD / (4 if name.startswith("trim") else 2), value))
    lines = []
    for name, points in levels.items():
        start = 0 if name == "clk" else points[0][1]
        lines.append(f"v{name} {name}_source 0 PWL({pwl(start, points)})")
        lines.append(f"r{name} {name}_source {name} {SOURCE_OHMS}")
    return lines


def deck(plan, header, netlist, raw, title):
    pins = " ".join(["clk ce we addr0 addr1 addr2 addr3", *(f"din{j}" for j in range(BITS)), *(f"dout{j}" for j in range(BITS)),
                     "trim0 trim1 trim2 ret vdd vdda 0"])
    saved = ["clk", "xsram.sae", *(f"xsram.rwl{k}" for k in range(WORDS)), *(f"dout{j}" for j in range(BITS)),
             *(f"xsram.xarray.xcol{j}.xsense.sense" for j in range(BITS))]
    lines = [f"* {title}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{Path.cwd() / "spice" / "newel_sram.spice"}"',
             "* Gear integration, because the trapezoidal rule rings after a large step. A charge tolerance of 1 fC,",
             "* because with 10 fC or 3 fC the step passes over the output flops' clock edges, and a flop then missed",
             "* SAE's rise or fell back to its old bit at SAE's fall. A truncation error factor of 15 halves the time",
             "* points of factor 7.",
             "* Bypass skips devices whose terminals did not move.",
             ".options klu method=gear chgtol=1e-15 trtol=15 bypass=1",
             "",
             "* supplies from 0 V, bench drivers on their own supply",
             f"vdd vdd 0 PWL(0 0 {RAMP:.4e} {{vdd}})",
             f"vdda vdda 0 PWL(0 0 {RAMP:.4e} {{vdd}})",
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
              *(f"let {name} = @m.{path}[delvto]" for name, path in DRAW_PROBES.items()),
              *(f"print {name}" for name in DRAW_PROBES),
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


def simulate(plan, name, folder, header, netlist):
    """Run one deck in ngspice; returns its vectors, its log text and the CPU seconds that it took."""
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(plan, header, netlist, raw, f"newel-sram macro die, {name}"))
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


def draws(text):
    """The mismatch threshold shifts that the deck printed, in mV."""
    found = {}
    for name in DRAW_PROBES:
        match = re.search(rf"(?m)^{name} = (\S+)", text)
        if not match:
            raise RuntimeError(f"the deck printed no {name}")
        found[name] = float(match[1]) * 1000
    return found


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
                sensed = crossing(time, vectors[f"v(xsram.xarray.xcol{bit}.xsense.sense)"], half, read.rwl, window)
                read.development[bit] = NEVER_PS * 1e-12 if sensed is None else sensed - read.rwl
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


def picoseconds(seconds):
    return int(round(seconds * 1e12))


def capture_lead(reads):
    """The capture lead: how far sense fire must lead a cell's own development for the output latch to take the cell's 1.

    Each bit that holds 1 in a read is one observation: its slack is the read's sense fire less that cell's development
    in the same read, and it passed if the bit read as 1. The capture lead is the smallest passing slack above every failing
    one, so every observation at or above it passed. The bench gives it one word read at every code, whose fast codes
    supply the failures.
    """
    observed = [(read.sense - delay, bool(read.value >> bit & 1)) for read in reads if read.sense is not None
                for bit, delay in read.development.items() if delay < NEVER_PS * 1e-12]
    if not observed:
        raise RuntimeError("no read developed a 1, so the capture lead is unknown")
    failing = [slack for slack, passed in observed if not passed]
    floor = max(failing) if failing else float("-inf")
    above = [slack for slack, passed in observed if passed and slack > floor]
    if not above:
        raise RuntimeError("no read passed above the slowest failing one, so the capture lead is unknown")
    return min(above), len(failing)


def die_records(clk_to_rwl, sae_to_dout, capture, sense, development):
    lines = [f"clk_to_rwl_ps {picoseconds(clk_to_rwl)}", f"sae_to_dout_ps {picoseconds(sae_to_dout)}",
             f"capture_ps {picoseconds(capture)}"]
    lines += [f"sense_ps {code} {picoseconds(sense[code])}" for code in range(8)]
    lines += [f"dev_ps {word} {bit} {min(picoseconds(value), NEVER_PS)}" for (word, bit), value in sorted(development.items())]
    return "\n".join(lines) + "\n"


# Die

def phase_one():
    """At the slowest code, the pattern, then one read at each faster code."""
    plan = Plan()
    plan.add()
    reads = add_pattern(plan, SLOWEST_CODE)
    last_word, last_value = reads[-1][1], reads[-1][2]
    for code in range(SLOWEST_CODE - 1, -1, -1):
        plan.add(ce=1, we=0, addr=last_word, din=last_value, trim=code)
    return plan


def phase_two(code, slowest_word, slowest_value):
    """At the chosen code, the pattern, then the word of the slowest cell written and read at code 0."""
    plan = Plan()
    plan.add(trim=code)
    add_pattern(plan, code)
    plan.add(ce=1, we=1, addr=slowest_word, din=slowest_value, trim=0)
    plan.add(ce=1, we=0, addr=slowest_word, din=slowest_value, trim=0)
    return plan


def report_wrong(reads):
    for read in reads:
        if read.errors:
            progress(f"word {read.word} at code {read.code} read {read.value:04x}, not {read.expected:04x}")


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def progress(text):
    print(f"macro: {text}", flush=True)


def run():
    environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("corner", "vdd", "seed", "dir", "header", "netlist")}
    if missing := [name for name in ("vdd", "dir", "header", "netlist") if not environment[name]]:
        raise RuntimeError(f"SIGNOFF_{missing[0].upper()} is not set; the macro bench runs under signoff")
    vdd = float(environment["vdd"])
    folder = Path(environment["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(environment["header"]).resolve(), Path(environment["netlist"]).resolve()
    progress(f"corner {environment['corner']}, vdd {vdd} V, seed {environment['seed'] or 'none'}")

    # Run the slowest code
    first = phase_one()
    progress(f"phase 1: {len(first.cycles)} cycles, pattern at code {SLOWEST_CODE}, then codes 6 to 0")
    vectors, text, seconds = simulate(first, "phase1", folder, header, netlist)
    progress(f"phase 1 took {seconds:.0f} CPU seconds, {seconds / len(first.cycles):.2f} s per cycle")
    first_draws = draws(text)
    reads = measure(first, vectors, vdd)
    del vectors
    slow_reads = [read for read in reads if read.code == SLOWEST_CODE]
    code_reads = {read.code: read for read in reads if read.code != SLOWEST_CODE}
    if len(slow_reads) != 2 * WORDS or sorted(code_reads) != list(range(SLOWEST_CODE)):
        raise RuntimeError("phase 1 lost track of its reads")
    if any(read.rwl is None or read.sae is None for read in reads):
        raise RuntimeError("a phase 1 read raised no read word line or no SAE")
    slowest_errors = sum(read.errors for read in slow_reads)
    report_wrong(reads)

    # Collect the die's timing
    development = {(read.word, bit): value for read in slow_reads for bit, value in read.development.items()}
    if len(development) != WORDS * BITS:
        raise RuntimeError(f"phase 1 read {len(development)} cells as 1, not {WORDS * BITS}")
    sense = {code: code_reads[code].sense for code in code_reads} | {SLOWEST_CODE: min(read.sense for read in slow_reads)}
    clk_to_rwl = max(read.rwl - read.clk for read in slow_reads)
    sae_to_dout = [crossed - read.sae for read in every_bit_changes(slow_reads) for crossed in read.dout.values() if crossed is not None]
    if not sae_to_dout:
        raise RuntimeError("no phase 1 read moved dout")
    sae_to_dout = max(sae_to_dout)
    # the word read at every code: its pattern read at code 7, then codes 6 to 0
    capture, capture_failures = capture_lead([slow_reads[-1], *code_reads.values()])
    progress(f"capture lead {capture * 1e12:.0f} ps, from {capture_failures} bits read wrong at the fast codes")
    (slowest_word, slowest_bit), slowest = max(development.items(), key=lambda item: item[1])
    slowest_value = next(read.expected for read in slow_reads if read.word == slowest_word and read.expected >> slowest_bit & 1)
    progress(f"slowest cell word {slowest_word} bit {slowest_bit}, {slowest * 1e9:.3f} ns")

    # Search the trim on the model
    die = folder / "die.txt"
    die.write_text(die_records(clk_to_rwl, sae_to_dout, capture, sense, development))
    found = model.search(die, folder / "trim")
    code, trim_fail, model_access = found["code"], found["fail"], found["model_access_ns"] * 1e-9
    progress(f"trim search kept code {code}{' and raised trim_fail' if trim_fail else ''}")

    # Run the chosen code and code 0 on the same draw
    second = phase_two(code, slowest_word, slowest_value)
    progress(f"phase 2: {len(second.cycles)} cycles, pattern at code {code}, then word {slowest_word} at code 0")
    vectors, text, seconds = simulate(second, "phase2", folder, header, netlist)
    progress(f"phase 2 took {seconds:.0f} CPU seconds, {seconds / len(second.cycles):.2f} s per cycle")
    second_draws = draws(text)
    if any(abs(first_draws[name] - second_draws[name]) > 1e-6 for name in DRAW_PROBES):
        raise RuntimeError(f"the two runs drew different devices: {first_draws} and {second_draws}")
    reads = measure(second, vectors, vdd)
    report_wrong(reads)
    pattern_reads, fastest_read = reads[:-1], reads[-1]
    if len(pattern_reads) != 2 * WORDS or fastest_read.code != 0:
        raise RuntimeError("phase 2 lost track of its reads")
    start, stop = second.edge(1), second.edge(1 + 4 * WORDS)
    idd = average_current(vectors, start, stop)
    del vectors
    access = access_time(pattern_reads)
    fires = [read.sense for read in pattern_reads if read.sense is not None]
    if access is None or not fires:
        raise RuntimeError("no phase 2 read moved dout or fired SAE")

    # Report
    for name, value in first_draws.items():
        figure(f"draw_{name}_mv", value)
    figure("slowest_errors", slowest_errors)
    figure("slowest_development_ns", slowest * 1e9)
    for code_index in range(8):
        figure(f"sense_code{code_index}_ns", sense[code_index] * 1e9)
    figure("clk_to_rwl_ns", clk_to_rwl * 1e9)
    figure("sae_to_dout_ns", sae_to_dout * 1e9)
    figure("capture_ns", capture * 1e9)
    figure("trim_code", code)
    figure("trim_fail", int(trim_fail))
    figure("errors", sum(read.errors for read in pattern_reads))
    figure("access_ns", access * 1e9)
    figure("idd_ua", idd * 1e6)
    figure("fastest_errors", fastest_read.errors)
    figure("sense_ratio", min(fires) / slowest)
    figure("model_access_ns", model_access * 1e9)
    figure("model_error_pct", abs(model_access - access) / access * 100)
    figure("cycles", len(first.cycles) + len(second.cycles))


def main():
    first = phase_one()
    second = phase_two(SLOWEST_CODE, 0, 0)
    if len(first.cycles) + len(second.cycles) > CYCLE_LIMIT:
        print(f"the die plan has {len(first.cycles) + len(second.cycles)} cycles, more than {CYCLE_LIMIT}", file=sys.stderr)
        return 1
    try:
        run()
    except (RuntimeError, subprocess.SubprocessError) as error:
        print(f"macro bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
