"""newel-sram macro die"""

import subprocess
import sys

from newel import blocks
from newel.transient import (ALL_ONES, BITS, NEVER_PS, SLOWEST_CODE, WORDS, Plan, access_time, add_pattern,
                             average_current, capture_windows, figure, measure, rwl_fall_after_sae, simulate)
from newel.trim import trim

CYCLE_LIMIT = 75
FASTEST_CODE = 0
# A word of 1s read at the fastest and at the slowest code
PROBE_WORDS = (12,)
RATIO_LOW = 1.2
RATIO_HIGH = 2.0


def die_plan(code):
    """The pattern at the kept code, then words of 1s written and read at code 0 and at code 7."""
    plan = Plan()
    plan.add(trim=code)
    add_pattern(plan, code)
    for probe_code in (FASTEST_CODE, SLOWEST_CODE):
        for word in PROBE_WORDS:
            plan.write(word, ALL_ONES, trim=probe_code)
            plan.read(word, trim=probe_code)
    return plan


def sense_ratio(fires, slowest):
    """Both ends of the sense ratio, and the one nearer its limit."""
    low, high = min(fires) / slowest, max(fires) / slowest
    return low, high, (low if low - RATIO_LOW < RATIO_HIGH - high else high)


def progress(text):
    print(f"macro: {text}", flush=True)


def run():
    setting = blocks.Setting.from_environment()
    progress(f"corner {setting.corner}, vdd {setting.vdd} V")

    # Characterise the corner and trim on its model
    parameters, found = trim(setting)
    code, trim_fail, model_access = found["code"], found["fail"], found["model_access_ns"] * 1e-9

    # Run the die, and the blocks that the trim search does not need while it waits for a memory slot
    plan = die_plan(code)
    if len(plan.cycles) > CYCLE_LIMIT:
        raise RuntimeError(f"the die plan has {len(plan.cycles)} cycles, more than {CYCLE_LIMIT}")
    progress(f"die: {len(plan.cycles)} cycles, pattern at code {code}, then words of 1s at codes {FASTEST_CODE} and "
             f"{SLOWEST_CODE}, din at the complement of the word in every read")
    later = blocks.Backlog(setting, blocks.after_die_runs(setting, code))
    vectors, _, die_seconds = simulate(plan, "die", setting.folder, setting.header_path, setting.netlist, setting.column,
                                       idle=later.step)
    progress(f"die took {die_seconds:.0f} CPU seconds, {die_seconds / len(plan.cycles):.2f} s per cycle")
    reads = measure(plan, vectors, setting.vdd, setting.column)
    pattern_reads = [read for read in reads[:2 * WORDS]]
    fastest_reads = [read for read in reads[2 * WORDS:] if read.code == FASTEST_CODE]
    slowest_reads = [read for read in reads[2 * WORDS:] if read.code == SLOWEST_CODE]
    if len(pattern_reads) != 2 * WORDS or any(read.code != code for read in pattern_reads) or \
            len(fastest_reads) != len(PROBE_WORDS) or len(slowest_reads) != len(PROBE_WORDS):
        raise RuntimeError("the die run lost track of its reads")
    start, stop = plan.edge(1), plan.edge(1 + 4 * WORDS)
    idd = average_current(vectors, start, stop)
    del vectors

    # Finish the blocks that the trim search does not need
    ratio_long_term = blocks.after_die(setting, parameters, code, later.finish())
    block_seconds = setting.cpu_seconds
    for read in reads:
        if read.errors:
            progress(f"word {read.word} at code {read.code} read {read.value:04x}, not {read.expected:04x}")

    # Judge the pattern's timing
    developments = [delay for read in pattern_reads for delay in read.development.values()]
    if len(developments) != WORDS * BITS:
        raise RuntimeError(f"the pattern read {len(developments)} cells holding 1, not {WORDS * BITS}")
    slowest = max(developments)
    fires = [read.sense for read in pattern_reads if read.sense is not None]
    access = access_time(pattern_reads)
    if access is None or len(fires) != len(pattern_reads):
        raise RuntimeError("a pattern read fired no SAE or moved no dout")
    low, high, ratio = sense_ratio(fires, slowest)
    lead, hold = capture_windows(pattern_reads)
    rwl_fall = rwl_fall_after_sae(pattern_reads)

    # Report
    figure("trim_code", code)
    figure("trim_fail", int(trim_fail))
    for code_index in range(8):
        figure(f"sense_code{code_index}_ns", parameters.sense_ps[code_index] / 1000)
    figure("model_development_ns", parameters.slowest_ps / 1000)
    figure("model_capture_ns", parameters.capture_ps / 1000)
    figure("slowest_development_ns", slowest * 1e9 if slowest < NEVER_PS * 1e-12 else float(NEVER_PS))
    figure("sense_ratio_low", low)
    figure("sense_ratio_high", high)
    figure("sense_ratio", ratio)
    figure("long_term_ratio", ratio_long_term)
    figure("capture_lead_ns", lead * 1e9)
    figure("hold_window_ns", hold * 1e9)
    figure("rwl_fall_after_sae_ns", rwl_fall * 1e9)
    figure("errors", sum(read.errors for read in pattern_reads))
    figure("access_ns", access * 1e9)
    figure("idd_ua", idd * 1e6)
    figure("fastest_errors", sum(read.errors for read in fastest_reads))
    figure("slowest_errors", sum(read.errors for read in slowest_reads))
    figure("model_access_ns", model_access * 1e9)
    figure("model_error_pct", abs(model_access - access) / access * 100)
    figure("cycles", len(plan.cycles))
    figure("block_cpu_s", round(block_seconds))
    figure("die_cpu_s", round(die_seconds))
    figure("cpu_s", round(block_seconds + die_seconds))


def main():
    try:
        run()
    except (RuntimeError, subprocess.SubprocessError, OSError) as error:
        print(f"macro bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
