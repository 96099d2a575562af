"""Trim search on the timed model"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/newel_sram_model.sv", "rtl/trim_search.sv", "tb/trim_run.sv"]
FIGURES = ("trim_code", "trim_fail", "model_access_ps", "search_cycles")


def search(die_path, work_dir):
    """Run the trim search of one die file in Icarus; returns the kept code, the flag and the model's access."""
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    die = Path(die_path).resolve()
    if not die.is_file():
        raise RuntimeError(f"no die file at {die}")

    # compile and run
    binary = work / "trim_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in SOURCES)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+die={die}"], capture_output=True, text=True)
    (work / "trim_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"the trim search failed on {die}: {(done.stdout + done.stderr).strip()[-400:]}")

    # read the verdict
    found = dict(re.findall(r"(?m)^(\w+) = (-?\d+)\s*$", done.stdout))
    if missing := [name for name in FIGURES if name not in found]:
        raise RuntimeError(f"the trim search printed no {', '.join(missing)}; see {work / 'trim_run.log'}")
    return {"code": int(found["trim_code"]), "fail": found["trim_fail"] == "1",
            "model_access_ns": int(found["model_access_ps"]) / 1000, "cycles": int(found["search_cycles"])}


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
