"""Machine-wide memory reservations for ngspice runs"""

import fcntl
import math
import re
import time
from pathlib import Path

FOLDER = Path("/tmp/newel-sram-macro-slots")
# Memory is handed out in units of 0.1 GiB, with 2 GiB left for everything that reserves nothing
UNIT_GIB = 0.1
LEFT_GIB = 2.0
# A whole-macro run peaks at 2.79 GiB and a block run at 2.07 GiB (the retention deck); the other block decks
# stay under 1.3 GiB, but one size for every block run keeps the rule simple
MACRO_GIB = 2.9
BLOCK_GIB = 2.2
# Six whole-macro runs side by side at most, because seven each took 12 to 15 % more CPU time than six
MACRO_SLOTS = 6
WAIT_S = 2


def total_gib():
    with open("/proc/meminfo") as info:
        return int(re.search(r"MemTotal:\s+(\d+) kB", info.read())[1]) / 2**20


def units_of(gib):
    return math.ceil(round(gib / UNIT_GIB, 6))


class Reservation:
    """Exclusive locks on unit files (and on a macro slot where asked) held while one ngspice run goes on.

    Every bench on the machine takes its units from the same files, so runs that start side by side never
    add up to more than the machine holds. The units are taken all or none; while they cannot be had,
    idle() does other work of the bench, one step a call, until it returns false, and then the wait sleeps.
    """

    def __init__(self, gib, slot=False, idle=lambda: False, folder=None, machine_gib=None):
        self.need, self.slot, self.idle = units_of(gib), slot, idle
        self.folder = Path(folder or FOLDER)
        machine = machine_gib if machine_gib is not None else total_gib()
        self.units = max(0, math.floor(round((machine - LEFT_GIB) / UNIT_GIB, 6)))
        if self.need > self.units:
            raise RuntimeError(f"a run of {gib} GiB does not fit in the {self.units * UNIT_GIB:.1f} GiB that the machine lends")
        self.held = []

    def _take(self, name):
        handle = open(self.folder / name, "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return False
        self.held.append(handle)
        return True

    def _release(self):
        for handle in self.held:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()
        self.held = []

    def _try(self):
        if self.slot and not any(self._take(f"slot{index}") for index in range(MACRO_SLOTS)):
            return False
        taken = 0
        for index in range(self.units):
            if taken == self.need:
                break
            taken += self._take(f"unit{index}")
        if taken < self.need:
            self._release()
            return False
        return True

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        while not self._try():
            if not self.idle():
                time.sleep(WAIT_S)
        return self

    def __exit__(self, *_):
        self._release()
