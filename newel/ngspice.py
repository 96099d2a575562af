"""ngspice batch runs"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

PROGRAM = "ngspice"
TROUBLE = re.compile(r"(?m)^.*(?:\bError\b|\berror:|Timestep too small|simulation\(s\) aborted|Unable to open|"
                     r"Too (?:few|many) parameters|no such vector|Undefined parameter).*$")


@dataclass
class Done:
    text: str
    cpu_seconds: float
    megabytes: float


def run(deck, log, folder):
    """Run one deck in batch mode and return its log text with the CPU time and peak memory of that run alone.

    The run is reaped with wait4, so its own usage is known even while other runs of the bench go on.
    """
    with open(log, "w") as output:
        process = subprocess.Popen([PROGRAM, "-b", str(deck)], stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = Path(log).read_text(errors="replace")
    if process.returncode != 0 or (trouble := TROUBLE.findall(text)):
        reason = trouble[0].strip() if process.returncode == 0 else f"exit code {process.returncode}"
        raise RuntimeError(f"ngspice failed on {deck}: {reason}; see {log}")
    return Done(text, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024)
