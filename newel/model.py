"""Trim search on the timed model"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("trim_code", "trim_fail", "model_access_ps", "search_cycles")


def icarus(bench, die_path, work_dir, arguments=()):
    """Compile the model with one of its benches, run it on a die file, and return the figures that it printed."""
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    die = Path(die_path).resolve()
    if not die.is_file():
        raise RuntimeError(f"no die file at {die}")

    # compile and run
    binary = work / f"{bench}.vvp"
    sources = ["rtl/newel_sram_model.sv", "rtl/trim_search.sv", f"tb/{bench}.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in sources)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+die={die}", *arguments], capture_output=True, text=True)
    (work / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"{bench} failed on {die}: {(done.stdout + done.stderr).strip()[-400:]}")
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)\s*$", done.stdout)}


def expect(found, names, log):
    if missing := [name for name in names if name not in found]:
        raise RuntimeError(f"the model's bench printed no {', '.join(missing)}; see {log}")


def search(die_path, work_dir):
    """Run the trim search of one die file in Icarus; returns the kept code, the flag and the model's access."""
    found = icarus("trim_run", die_path, work_dir)
    expect(found, FIGURES, Path(work_dir) / "trim_run.log")
    return {"code": found["trim_code"], "fail": found["trim_fail"] == 1,
            "model_access_ns": found["model_access_ps"] / 1000, "cycles": found["search_cycles"]}


def march(die_path, code, work_dir):
    """Run the trim search's march at one code on the model: (bits read wrong, the model's access in ns)."""
    found = icarus("march_run", die_path, work_dir, [f"+code={code}"])
    expect(found, ("march_errors", "model_access_ps"), Path(work_dir) / "march_run.log")
    return found["march_errors"], found["model_access_ps"] / 1000


def read_die(path):
    """Records of a die file: {key: value} and {(word, bit): ps}, {code: ps}."""
    plain, sense, development, default = {}, {}, {}, None
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [int(word) for word in words[1:]]
        except ValueError:
            raise RuntimeError(f"{path}:{number}: not a record of integers: {line!r}") from None
        if words[0] == "sense_ps" and len(values) == 2:
            sense[values[0]] = values[1]
        elif words[0] == "dev_ps" and len(values) == 3:
            development[(values[0], values[1])] = values[2]
        elif words[0] == "dev_default_ps" and len(values) == 1:
            default = values[0]
        elif words[0] in ("clk_to_rwl_ps", "sae_to_dout_ps", "capture_ps", "leak_na") and len(values) == 1:
            plain[words[0]] = values[0]
        else:
            raise RuntimeError(f"{path}:{number}: unknown record {line!r}")
    if default is not None:
        development = {(word, bit): development.get((word, bit), default) for word in range(16) for bit in range(16)}
    return plain, sense, development


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--die", required=True, help="a model parameter file")
    parser.add_argument("--work", default="build/trim", help="run folder")
    args = parser.parse_args(argv)
    try:
        result = search(args.die, args.work)
    except (RuntimeError, subprocess.SubprocessError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    print_verdict(result)
    return 0


def print_verdict(result):
    """The search's kept code, its flag and the model's access, as the command benches print figures."""
    print(f"trim_code = {result['code']}")
    print(f"trim_fail = {int(result['fail'])}")
    print(f"model_access_ns = {result['model_access_ns']:.3f}")


if __name__ == "__main__":
    sys.exit(main())
