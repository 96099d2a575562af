"""Trim code carried over supply and temperature"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from newel import blocks, model
from newel.trim import trim

# The tester's condition, then the ends of the operating range
TESTER = (1.62, 25)
CARRIED = ((1.98, 25), (1.62, 0), (1.62, 70), (1.98, 0), (1.98, 70))
RATIO_LOW = 1.2
RATIO_HIGH = 2.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass
class Outcome:
    vdd: float
    temp: int
    first_pass: int
    errors: int
    ratio: float
    access_ns: float

    @property
    def label(self):
        return f"{self.vdd:.2f}".replace(".", "v") + f"_{self.temp}c"

    @property
    def holds(self):
        return self.errors == 0 and RATIO_LOW <= self.ratio <= RATIO_HIGH


def progress(text):
    print(f"trim carry: {text}", flush=True)


def condition(setting, vdd, temp):
    """The corner's setting moved to another supply and temperature, in a folder of its own."""
    folder = setting.folder / f"vdd_{vdd}_temp_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    text = setting.header_path.read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise RuntimeError(f"{setting.header_path} has no single .temp line and vdd parameter to set")
    header = folder / "header.spice"
    header.write_text(text)
    return blocks.Setting(folder, header, setting.netlist, vdd, f"{setting.corner} at {vdd} V, {temp} C")


def judge(setting, parameters, code, vdd, temp):
    """The march on the model at every code, and the sense ratio at the carried code, at one condition."""
    marches = [model.march(setting.folder / "model.txt", each, setting.folder / "march") for each in range(blocks.CODES)]
    errors, access = marches[code]
    first_pass = next((each for each, (wrong, _) in enumerate(marches) if wrong == 0), blocks.CODES)
    outcome = Outcome(vdd, temp, first_pass, errors, parameters.sense_ratio(code), access)
    progress(f"{vdd} V, {temp} C: first passing code {first_pass}, {errors} bits wrong at code {code}, "
             f"sense ratio {outcome.ratio:.3f}, model access {access:.3f} ns")
    return outcome


def run():
    setting = blocks.Setting.from_environment()
    progress(f"corner {setting.corner}: trim at {TESTER[0]} V, {TESTER[1]} C on the model, then carry the code")

    # Trim at the tester's condition
    tester = condition(setting, *TESTER)
    parameters, found = trim(tester)
    code = found["code"]
    outcomes = [judge(tester, parameters, code, *TESTER)]

    # Carry the code
    for vdd, temp in CARRIED:
        moved = condition(setting, vdd, temp)
        outcomes.append(judge(moved, blocks.characterise(moved, leakage=False), code, vdd, temp))
        setting.cpu_seconds += moved.cpu_seconds
    setting.cpu_seconds += tester.cpu_seconds

    # Report
    print(f"trim_code = {code}")
    print(f"trim_fail = {int(found['fail'])}")
    for outcome in outcomes:
        print(f"first_pass_{outcome.label} = {outcome.first_pass}")
        print(f"march_errors_{outcome.label} = {outcome.errors}")
        print(f"sense_ratio_{outcome.label} = {outcome.ratio:.4f}")
        print(f"model_access_ns_{outcome.label} = {outcome.access_ns:.3f}")
    # A die that raises trim_fail is rejected at test, so it counts as a failure here too
    print(f"failures = {sum(not outcome.holds for outcome in outcomes) + int(found['fail'])}")
    print(f"cpu_s = {setting.cpu_seconds:.0f}")


# Record of a whole make trim-carry

def read_corner(log):
    """The figures that one corner's bench printed, or a reason why there are none."""
    if not log.is_file():
        return None, f"no log at {log}"
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text(errors="replace")))
    if "failures" not in found:
        return None, f"the bench printed no verdict; see {log}"
    return found, ""


def record(run_folder, commit):
    """The record of a trim-carry run as a reStructuredText page; false where any condition failed or a corner gave no result."""
    lines = ["Trim carried over supply and temperature", "=" * 40, "",
             f".. Written by newel/trim_carry.py from make trim-carry run on commit {commit}. Run it again rather than edit this page.", "",
             f"Each process corner was trimmed on its model at {TESTER[0]} V and {TESTER[1]} C, the tester's condition. "
             "The kept code was then carried, unchanged, to the other supplies and temperatures, where the corner's "
             "block runs were made again on the extracted column and replica (256 read paths with fixed-seed mismatch, "
             "replica path at every code, capture lead, periphery). At each condition the march of the trim search ran "
             "on the model at the kept code, and the sense ratio is the replica's sense delay at that code over the "
             f"slowest of the 256 paths. A condition holds where the march reads no bit wrong and the ratio is {RATIO_LOW} to {RATIO_HIGH}. "
             "The first passing code is the lowest code at which the march on the model reads every bit right.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Kept code", "     - Supply (V)", "     - Temperature (C)", "     - First passing code",
             "     - Bits wrong", "     - Sense ratio", "     - Model access (ns)", "     - Holds"]
    good = True
    for process in PROCESSES:
        found, reason = read_corner(run_folder / process / "spec" / "trim_carry" / process / "command.log")
        labels = [Outcome(vdd, temp, 0, 0, 0, 0).label for vdd, temp in (TESTER, *CARRIED)]
        names = ["trim_code", "trim_fail", *(f"{kind}_{label}" for label in labels
                                for kind in ("first_pass", "march_errors", "sense_ratio", "model_access_ns"))]
        if found is not None and (missing := [name for name in names if name not in found]):
            found, reason = None, f"the bench printed no {missing[0]}"
        if found is None:
            good = False
            lines += [f"   * - {process}", f"     - {reason}", *["     -"] * 7]
            continue
        code = found["trim_code"] + (" (trim_fail)" if found.get("trim_fail") == "1" else "")
        for vdd, temp in (TESTER, *CARRIED):
            label = Outcome(vdd, temp, 0, 0, 0, 0).label
            ratio = float(found[f"sense_ratio_{label}"])
            errors = int(found[f"march_errors_{label}"])
            holds = errors == 0 and RATIO_LOW <= ratio <= RATIO_HIGH
            good &= holds
            lines += [f"   * - {process}", f"     - {code}", f"     - {vdd}", f"     - {temp}",
                      f"     - {found[f'first_pass_{label}']}", f"     - {errors}", f"     - {ratio:.3f}",
                      f"     - {found[f'model_access_ns_{label}']}", f"     - {'yes' if holds else 'no'}"]
            code = ""
        good &= found["failures"] == "0" and found.get("trim_fail") == "0"
    lines += ["", f"Every condition held: {'yes' if good else 'no'}.", ""]
    return "\n".join(lines), good


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="folder of a make trim-carry run; writes its record instead of running a corner")
    parser.add_argument("--out", default="doc/trim_carry.rst")
    args = parser.parse_args(argv)
    if args.record:
        stamp = Path(args.record) / "commit.txt"
        if not stamp.is_file():
            print(f"trim carry: no {stamp}; the record names the commit that the run was made on", file=sys.stderr)
            return 1
        text, good = record(Path(args.record), stamp.read_text().strip())
        Path(args.out).write_text(text)
        print(f"trim carry: wrote {args.out}; every condition held: {'yes' if good else 'no'}")
        return 0 if good else 1
    try:
        run()
    except (RuntimeError, subprocess.SubprocessError, OSError) as error:
        print(f"trim carry failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
