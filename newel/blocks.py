"""Block runs for the timed model"""

import os
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from newel import memory, ngspice
from newel.extraction import Column

ROOT = Path(__file__).resolve().parent.parent
CODES = 8
NEVER_PS = 1000000
# Four batches of 64 read paths, each batch its own fixed seed, so every corner's model draws the same 256 cells
PATH_SEEDS = (1001, 1002, 1003, 1004)
PATHS_PER_BATCH = 64


@dataclass
class Setting:
    """Where the block runs take their corner from: signoff's header and cells for this corner and sample."""

    folder: Path
    header_path: Path
    netlist: Path
    vdd: float
    corner: str = ""
    cpu_seconds: float = 0.0
    vret: float = None
    seed: str = ""

    @classmethod
    def from_environment(cls, folder=None, needs=()):
        names = ("vdd", "dir", "header", "netlist", *needs)
        if missing := [name for name in names if not os.environ.get(f"SIGNOFF_{name.upper()}")]:
            raise RuntimeError(f"SIGNOFF_{missing[0].upper()} is not set; the block runs take their corner from signoff")
        folder = Path(folder or os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        vret = os.environ.get("SIGNOFF_VRET")
        return cls(folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                   float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", ""),
                   vret=float(vret) if vret else None, seed=os.environ.get("SIGNOFF_SEED", ""))

    @cached_property
    def column(self):
        try:
            return Column.read(self.netlist)
        except ValueError as error:
            raise RuntimeError(f"{self.netlist}: {error}") from None

    def models(self, seed=None):
        """The corner's header with the die's own mismatch replaced: none, or the draw of a fixed seed."""
        text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=\d", f".param MC_MM_SWITCH={int(seed is not None)}", self.header_path.read_text())
        text, seeds = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed or 1}", text)
        if switches != 1 or seeds != 1:
            raise RuntimeError("the corner's header has no single MC_MM_SWITCH parameter and seed option to set")
        return text


@dataclass
class Run:
    """One block run: a bench deck at the setting's corner, with its models and its own changes."""

    name: str
    deck: str
    models: str
    changes: tuple = ()


@dataclass
class Parameters:
    """The model's figures of one corner, in ps and nA."""

    sense_ps: dict = field(default_factory=dict)
    development_ps: list = field(default_factory=list)
    capture_ps: int = 0
    clk_to_rwl_ps: int = 0
    sae_to_dout_ps: int = 0
    leak_na: int = None

    @property
    def slowest_ps(self):
        return max(self.development_ps)

    def sense_ratio(self, code):
        """Sense delay at a code over the slowest read path's development."""
        return self.sense_ps[code] / self.slowest_ps

    def records(self):
        lines = [f"clk_to_rwl_ps {self.clk_to_rwl_ps}", f"sae_to_dout_ps {self.sae_to_dout_ps}", f"capture_ps {self.capture_ps}"]
        if self.leak_na is not None:
            lines.append(f"leak_na {self.leak_na}")
        lines += [f"sense_ps {code} {self.sense_ps[code]}" for code in range(CODES)]
        lines.append(f"dev_default_ps {self.slowest_ps}")
        return "\n".join(lines) + "\n"


def progress(text):
    print(f"blocks: {text}", flush=True)


def deck_body(path, header, changes=()):
    """A bench deck without its title line or the header's parameters, with its includes made absolute and its own
    parameters changed."""
    given = {name.lower() for name in re.findall(r"(?m)^\.param\s+(\w+)\s*=", header)}
    lines = [line for line in Path(path).read_text().split("\n")[1:]
             if not (match := re.match(r"\.param\s+(\w+)\s*=", line)) or match[1].lower() not in given]
    text = "\n".join(lines)
    text = re.sub(r'(?m)^\.include\s+"?\.\./([^"\s]+)"?', lambda match: f'.include "{ROOT / match[1]}"', text)
    for old, new in changes:
        if old not in text:
            raise RuntimeError(f"{path} has no line {old!r} to change")
        text = text.replace(old, new)
    return text


def run_deck(setting, run):
    """Run one block deck in the setting's own folder and return its log text."""
    body = deck_body(ROOT / run.deck, run.models, run.changes)
    deck = setting.folder / f"{run.name}.sp"
    deck.write_text(f"* newel-sram block run {run.name}\n{run.models}\n.include \"{setting.netlist}\"\n{body}\n")
    with memory.Reservation(memory.BLOCK_GIB):
        done = ngspice.run(deck, setting.folder / f"{run.name}.log", setting.folder)
    setting.cpu_seconds += done.cpu_seconds
    progress(f"{run.name}: {done.cpu_seconds:.1f} CPU seconds, {done.megabytes:.0f} MB")
    return done.text


class Backlog:
    """Block runs that wait for idle time: the bench runs one of them whenever it would otherwise wait."""

    def __init__(self, setting, runs):
        self.setting, self.waiting, self.texts = setting, list(runs), {}

    def step(self):
        """Run the next waiting deck; false once none is left."""
        if not self.waiting:
            return False
        run = self.waiting.pop(0)
        self.texts[run.name] = run_deck(self.setting, run)
        return True

    def finish(self):
        while self.step():
            pass
        return self.texts


def run_decks(setting, runs):
    """Run block decks one after another; returns their logs by name."""
    return Backlog(setting, runs).finish()


def printed(text, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError(f"the block run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RuntimeError(f"the block run printed {name} = {found[-1]}, not a number") from None


def developments(text, rows=4, columns=16):
    """Each path's bitline development in ps, from its row's RWL rise to its sense node's rise; never where it failed."""
    rises = {name: value for name, value in re.findall(r"(?m)^(\w+_rise)\s*=\s*(\S+)", text)}
    failed = set(re.findall(r"(?m)^\s*meas tran (\w+_rise) .*failed!", text))
    found = []
    for row in range(rows):
        if f"rwl{row}_rise" not in rises:
            raise RuntimeError(f"row {row} raised no read word line")
        for path in range(row * columns, (row + 1) * columns):
            name = f"sense{path}_rise"
            if name in rises:
                found.append(int(round((float(rises[name]) - float(rises[f"rwl{row}_rise"])) * 1e12)))
            elif name in failed:
                found.append(NEVER_PS)
            else:
                raise RuntimeError(f"the read path run printed nothing for path {path}")
    return found


# Block runs

def sense_run(setting, refresh=True, only=None):
    """The replica path at every code, or at one, read in the cycle after a refresh or with the replica at its DC level."""
    changes = [] if refresh else [(".param refresh=1", ".param refresh=0")]
    if only is not None:
        # run the one code, and skip the steps between codes that were not run
        changes += [("let code = 0", f"let code = {only}"), ("while code < 8", f"while code < {only + 1}"), ("while k < 7", "while k < 0")]
    return Run("sense_timing" + ("" if refresh else "_dc"), "tb/sense_timing.sp", setting.models(), tuple(changes))


def sense_delays(text, codes=range(CODES)):
    return {code: int(round(printed(text, f"sense_delay_ps_c{code}"))) for code in codes}


def path_runs(setting, fresh=True):
    """The 256 read paths in batches of 64, each with its fixed seed."""
    changes = () if fresh else ((".param fresh=1", ".param fresh=0"),)
    return [Run(f"read_paths_{seed}" + ("" if fresh else "_dc"), "tb/read_paths.sp", setting.models(seed), changes)
            for seed in PATH_SEEDS]


def path_developments(texts, runs):
    found = [delay for run in runs for delay in developments(texts[run.name])]
    if len(found) != len(PATH_SEEDS) * PATHS_PER_BATCH:
        raise RuntimeError(f"the read path runs gave {len(found)} paths")
    return found


def retention_run(setting):
    """The array in retention, its cells probed as the netlist's column names them."""
    changes = () if setting.column.flat else (("xcell{$row}_x", "xcell{$row}.x"),)
    return Run("retention", "tb/retention.sp", setting.models(), changes)


def characterise(setting, leakage=True):
    """Run the block decks at the corner and return the model's parameters; the trim search needs no leakage."""
    parameters = Parameters()
    progress(f"corner {setting.corner or '?'}: replica path at every code, {len(PATH_SEEDS) * PATHS_PER_BATCH} read paths "
             f"with mismatch in {len(PATH_SEEDS)} batches, capture lead of the output flop, periphery")
    paths = path_runs(setting)
    runs = [sense_run(setting), *paths, Run("capture", "tb/capture.sp", setting.models()),
            Run("periphery", "tb/periphery.sp", setting.models())]
    texts = run_decks(setting, runs)
    parameters.sense_ps = sense_delays(texts["sense_timing"])
    parameters.development_ps = path_developments(texts, paths)
    parameters.capture_ps = int(round(printed(texts["capture"], "capture_ps")))
    parameters.clk_to_rwl_ps = int(round(printed(texts["periphery"], "clk_to_rwl_ps")))
    parameters.sae_to_dout_ps = int(round(printed(texts["periphery"], "sae_to_dout_ps")))
    (setting.folder / "model.txt").write_text(parameters.records())
    progress(f"slowest development {parameters.slowest_ps} ps, capture lead {parameters.capture_ps} ps, "
             f"{setting.cpu_seconds:.0f} CPU seconds")
    if leakage:
        progress("array leakage in retention")
        add_leakage(setting, parameters, run_deck(setting, retention_run(setting)))
    return parameters


def add_leakage(setting, parameters, text):
    """Add the array's leakage in retention to the model's parameter file."""
    parameters.leak_na = int(round(printed(text, "leakage_ua") * 1000))
    (setting.folder / "model.txt").write_text(parameters.records())


def after_die_runs(setting, code):
    """The runs that the trim search does not need: the leakage for the model, and the replica at the kept code and
    the 256 read paths, all at their DC levels, as after a long run of reads."""
    return [retention_run(setting), sense_run(setting, refresh=False, only=code), *path_runs(setting, fresh=False)]


def after_die(setting, parameters, code, texts):
    """Add the leakage to the model's file and return the sense ratio after reads alone."""
    add_leakage(setting, parameters, texts["retention"])
    paths = path_runs(setting, fresh=False)
    return sense_delays(texts["sense_timing_dc"], [code])[code] / max(path_developments(texts, paths))
