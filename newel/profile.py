"""Supply profile of the macro"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from newel import transient
from newel.blocks import Setting
from newel.trim import trim
from newel.transient import BITS, PERIOD, Plan, figure, pattern

PAIRS = 6
MEASURED_PAIRS = 4
# Each block's vdd port, by instance in the macro's top level; the row drivers' LCL drivers stay on vdda
BLOCKS = (
    ("replica", "replica", ("xreplica",)),
    ("periphery", "column periphery", ("xarray",)),
    ("control", "control and decoder", ("xcontrol", "xdecoder")),
    ("rows", "row drivers", tuple(f"xrow{row}" for row in range(16))),
)
VDDA_LABEL = "vdda"
TOLERANCE = 0.01
# dout is read 0.2 ns before the clock falls, as the macro bench reads it
SAMPLE_LEAD = 0.2e-9
TOP = "newel_sram"
VDD_PORT = re.compile(r"(?i)(?<!\S)vdd(?!\S)")


def progress(text):
    print(f"profile: {text}", flush=True)


# Plan

def profile_plan(code, pairs=PAIRS):
    """One idle cycle, then each checkerboard word written and read in the next cycle; returns the plan and its
    (write, read, word) cycles."""
    if pairs < MEASURED_PAIRS + 2:
        raise RuntimeError(f"{pairs} write and read pairs leave no pairs for the supplies to settle")
    plan, data, pairs_run = Plan(), pattern(0), []
    plan.add(trim=code)
    for word in range(pairs):
        write = plan.write(word, data[word], trim=code)
        read = plan.read(word, trim=code)
        pairs_run.append((write, read, word))

    # Close the last read with the next write, so that its low phase sees the pattern's own input changes
    plan.write(pairs, data[pairs], trim=code)
    return plan, pairs_run


# Supply split

def statements(lines):
    """Line indexes of each statement, a line with its '+' continuations."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            found[-1].append(index)
        else:
            found.append([index])
    return found


def supply_net(key):
    return f"vdd_{key}"


def supply_source(key):
    return f"vsupply_{key}"


def split_supplies(text, folder, blocks=BLOCKS):
    """The macro's top level with each listed instance's vdd port on its block's own net, that net added to the
    macro's ports, and relative includes made absolute from folder."""
    lines = text.split("\n")
    owner = {instance: key for key, _, instances in blocks for instance in instances}
    moved, inside, header = set(), False, None
    for statement in statements(lines):
        first = lines[statement[0]].split()
        word = first[0].lower() if first else ""

        if word == ".include" and len(first) == 2:
            path = Path(first[1].strip('"'))
            if not path.is_absolute():
                lines[statement[0]] = f'.include "{(Path(folder) / path).resolve()}"'
        elif word == ".subckt" and len(first) > 1 and first[1].lower() == TOP:
            inside, header = True, statement
        elif word == ".ends" and inside:
            inside = False
        elif inside and word and not word.startswith("*"):
            found = sum(len(VDD_PORT.findall(" ".join(lines[index].split()[1 if index == statement[0] else 0:])))
                        for index in statement)
            if word not in owner:
                if found:
                    raise RuntimeError(f"{first[0]} sits on vdd but belongs to no block of the profile")
                continue
            if found != 1:
                raise RuntimeError(f"{first[0]} has {found} vdd ports, not one")
            for index in statement:
                lines[index] = VDD_PORT.sub(supply_net(owner[word]), lines[index])
            moved.add(word)

    if header is None:
        raise RuntimeError(f"the top level has no subcircuit {TOP}")
    if missing := [instance for instance in owner if instance not in moved]:
        raise RuntimeError(f"the top level has no instance {', '.join(missing)}")
    lines.insert(header[-1] + 1, "+ " + " ".join(supply_net(key) for key, _, _ in blocks))
    return "\n".join(lines)


def split_deck(text, top, blocks=BLOCKS):
    """A macro deck that includes the split top level, gives each block net a supply of its own with vdd's ramp
    and level, and saves the supplies' currents.

    Each block gets a source to ground, not a 0 V source in series with vdd: with the series sources the run
    took four times as long and stopped at 21.6 ns with a time step too small.
    """
    nets = " ".join(supply_net(key) for key, _, _ in blocks)
    ramp = re.search(r"(?m)^vdd vdd 0 (.*)$", text)
    if ramp is None:
        raise RuntimeError("the macro deck has no vdd source to copy")
    sources = "\n".join(f"{supply_source(key)} {supply_net(key)} 0 {ramp[1]}" for key, _, _ in blocks)
    currents = " ".join(f"i({supply_source(key)})" for key, _, _ in blocks)
    changes = [
        (r'(?m)^\.include "[^"\n]*spice/newel_sram\.spice"$', lambda match: f'.include "{top}"'),
        (r"(?m)^(xsram\s.*)(\snewel_sram)$", lambda match: f"{match[1]} {nets}{match[2]}"),
        (r"(?m)^vdd vdd 0 .*$", lambda match: f"{match[0]}\n* each block on its own supply\n{sources}"),
        (r"(?m)^save .*$", lambda match: f"{match[0]} {currents}"),
    ]
    for pattern_text, change in changes:
        text, count = re.subn(pattern_text, change, text)
        if count != 1:
            raise RuntimeError(f"the macro deck has {count} lines matching {pattern_text!r}, not one")
    return text


def simulate_split(plan, folder, header, netlist, column, top):
    """Run the plan through the macro bench's simulate, its deck split.

    simulate writes its deck through transient.deck, so that writer is wrapped for this run alone and put back.
    """
    original = transient.deck

    def written(*args, **kwargs):
        return split_deck(original(*args, **kwargs), top)

    transient.deck = written
    try:
        return transient.simulate(plan, "profile", folder, header, netlist, column)
    finally:
        transient.deck = original


# Measurement

def charges(time, current, edges):
    """The charge of a piecewise linear current between each pair of consecutive edges."""
    time, current, edges = numpy.asarray(time), numpy.asarray(current), numpy.asarray(edges)
    if len(time) != len(current) or len(time) < 2 or numpy.any(numpy.diff(time) < 0) or not numpy.all(numpy.isfinite(current)):
        raise RuntimeError("the current is not a finite waveform on a rising time axis")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise RuntimeError(f"the cycles from {edges[0]:.4e} s to {edges[-1]:.4e} s are not all inside the run")
    total = numpy.concatenate([[0.0], numpy.cumsum((current[1:] + current[:-1]) / 2 * numpy.diff(time))])
    step = numpy.clip(numpy.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    at_edge = numpy.interp(edges, time, current)
    integral = total[step] + (edges - time[step]) * (current[step] + at_edge) / 2
    return numpy.diff(integral)


@dataclass
class Row:
    label: str
    read: list = field(default_factory=list)
    write: list = field(default_factory=list)

    @property
    def read_pc(self):
        return numpy.mean(self.read) * 1e12

    @property
    def write_pc(self):
        return numpy.mean(self.write) * 1e12

    @property
    def average_ua(self):
        return (numpy.sum(self.read) + numpy.sum(self.write)) / (len(self.read) + len(self.write)) / PERIOD * 1e6


def vector(vectors, name):
    if name not in vectors:
        raise RuntimeError(f"the run saved no {name}")
    return vectors[name]


def measure(plan, pairs, vectors, blocks=BLOCKS):
    """Each block's charge in the write and read cycles of the last pairs, and the total of vdd and vdda."""
    time = vector(vectors, "time")
    currents = {label: -vector(vectors, f"i({supply_source(key)})") for key, label, _ in blocks}
    currents[VDDA_LABEL] = -vector(vectors, "i(vdda)")
    total = -(vector(vectors, "i(vdd)") + vector(vectors, "i(vdda)"))
    for key, _, _ in blocks:
        total = total - vector(vectors, f"i({supply_source(key)})")

    rows = [Row(label) for label in currents] + [Row("total I(vdd) + I(vdda)")]
    for write, read, _ in pairs[-MEASURED_PAIRS:]:
        if read != write + 1:
            raise RuntimeError(f"cycle {read} does not read right after its write in cycle {write}")
        edges = [plan.edge(write), plan.edge(read), plan.edge(read + 1)]
        for row, current in zip(rows, [*currents.values(), total]):
            written, read_back = charges(time, current, edges)
            row.write.append(written)
            row.read.append(read_back)

    parts, whole = sum(row.average_ua for row in rows[:-1]), rows[-1].average_ua
    if abs(parts - whole) > TOLERANCE * abs(whole):
        raise RuntimeError(f"the blocks add up to {parts:.2f} uA, not the {whole:.2f} uA of I(vdd) + I(vdda)")
    return rows


def read_errors(plan, pairs, vectors, vdd):
    """Bits read wrong in the measured reads, dout sampled as the macro bench samples it."""
    time, errors = vector(vectors, "time"), 0
    for _, read, word in pairs[-MEASURED_PAIRS:]:
        expected = pattern(0)[word]
        sample = plan.edge(read) + PERIOD / 2 - SAMPLE_LEAD
        value = sum(1 << bit for bit in range(BITS) if numpy.interp(sample, time, vector(vectors, f"v(dout{bit})")) > vdd / 2)
        errors += bin(value ^ expected).count("1")
    return errors


# Report

def table(rows, heading, notes=()):
    """The profile as a text table: charge per cycle, average current and share of the total."""
    whole = rows[-1].average_ua
    lines = [heading, "", f"| {'Block':<24} | Read (pC) | Write (pC) | Average (uA) | Share (%) |",
             f"|{'-' * 26}|-----------|------------|--------------|-----------|"]
    for row in rows:
        share = row.average_ua / whole * 100 if whole else float("nan")
        lines.append(f"| {row.label:<24} | {row.read_pc:9.3f} | {row.write_pc:10.3f} | {row.average_ua:12.2f} | {share:9.1f} |")
    parts = sum(row.average_ua for row in rows[:-1])
    lines += ["", f"The blocks add up to {parts:.2f} uA.", *notes]
    return "\n".join(lines) + "\n"


def requested_code():
    """The trim code asked for in PROFILE_CODE, or None for the corner's kept code."""
    text = os.environ.get("PROFILE_CODE", "").strip()
    if not text:
        return None
    if not re.fullmatch(r"[0-7]", text):
        raise RuntimeError(f"PROFILE_CODE={text} is not a trim code from 0 to 7")
    return int(text)


def run():
    setting = Setting.from_environment()
    progress(f"corner {setting.corner}, vdd {setting.vdd} V, mismatch off")

    # Choose the code
    code, block_seconds = requested_code(), 0.0
    if code is None:
        _, found = trim(setting)
        code, trim_fail, block_seconds = found["code"], found["fail"], setting.cpu_seconds
        progress(f"kept code {code}{', trim_fail raised' if trim_fail else ''}, {block_seconds:.0f} CPU seconds of block runs")
    else:
        progress(f"code {code} as asked")

    # Write the corner without mismatch and the split top level
    header = setting.folder / "profile_models.spice"
    header.write_text(setting.models())
    source = Path.cwd() / "spice" / "newel_sram.spice"
    top = setting.folder / "newel_sram_split.spice"
    top.write_text(split_supplies(source.read_text(), source.parent))
    progress(f"top level split into {', '.join(label for _, label, _ in BLOCKS)} and {VDDA_LABEL}: {top}")

    # Simulate
    plan, pairs = profile_plan(code)
    progress(f"{len(plan.cycles)} cycles: idle, {len(pairs)} write and read pairs, the next write; "
             f"the last {MEASURED_PAIRS} pairs measured")
    vectors, _, seconds = simulate_split(plan, setting.folder, header, setting.netlist, setting.column, top)
    progress(f"took {seconds:.0f} CPU seconds, {seconds / len(plan.cycles):.2f} s per cycle")

    # Measure and report
    rows = measure(plan, pairs, vectors)
    errors = read_errors(plan, pairs, vectors, setting.vdd)
    if errors:
        progress(f"{errors} bits read wrong in the measured reads")
    words = ", ".join(str(word) for _, _, word in pairs[-MEASURED_PAIRS:])
    heading = (f"Supply profile at {setting.corner}, {setting.vdd} V, code {code}, mismatch off: {len(plan.cycles)} cycles, "
               f"the write and read pairs of words {words} measured")
    notes = [f"Read cycles drive din with the complement of the word read. Bits read wrong in the measured reads: {errors}.",
             f"The whole-macro run took {seconds:.0f} CPU seconds"
             + (f", after {block_seconds:.0f} of block runs for the trim search." if block_seconds else ".")]
    text = table(rows, heading, notes)
    (setting.folder / "profile.txt").write_text(text)
    print(text, flush=True)

    figure("trim_code", code)
    for (key, _, _), row in zip(BLOCKS, rows):
        figure(f"{key}_ua", float(row.average_ua))
    figure("vdda_ua", float(rows[len(BLOCKS)].average_ua))
    figure("idd_ua", float(rows[-1].average_ua))
    figure("errors", errors)
    figure("cycles", len(plan.cycles))
    figure("cpu_s", round(block_seconds + seconds))


def main():
    try:
        run()
    except (RuntimeError, subprocess.SubprocessError, OSError) as error:
        print(f"profile failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
