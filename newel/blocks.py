"""Block runs for the timed model"""

import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 8
NEVER_PS = 1000000
# Four batches of 64 read paths, each batch its own fixed seed, so every corner's model draws the same 256 cells
PATH_SEEDS = (1001, 1002, 1003, 1004)
PATHS_PER_BATCH = 64
TROUBLE = re.compile(r"(?m)^.*(?:\bError\b|\berror:|Timestep too small|simulation\(s\) aborted|Unable to open|"
                     r"Too (?:few|many) parameters|no such vector|Undefined parameter).*$")


@dataclass
class Setting:
    """Where the block runs take their corner from: signoff's header and cells for this corner and sample."""

    folder: Path
    header_path: Path
    netlist: Path
    vdd: float
    corner: str = ""
    cpu_seconds: float = 0.0
    reused: int = 0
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

    def models(self, seed=None):
        """The corner's header with the die's own mismatch replaced: none, or the draw of a fixed seed."""
        text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=\d", f".param MC_MM_SWITCH={int(seed is not None)}", self.header_path.read_text())
        text, seeds = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed or 1}", text)
        if switches != 1 or seeds != 1:
            raise RuntimeError("the corner's header has no single MC_MM_SWITCH parameter and seed option to set")
        return text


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


def run_key(models, netlist, body):
    """What decides a block run's result: the header, the cells, the deck and the project's files that it
    includes, less their comment lines."""
    texts = [models, netlist, body]
    for path in re.findall(r'(?m)^\.include\s+"([^"]+)"', body):
        if Path(path).is_relative_to(ROOT):
            texts.append(Path(path).read_text())
    lines = [line for text in texts for line in text.split("\n") if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:24]


def run_deck(setting, name, deck, models, changes=(), wait=True):
    """Run one bench deck at the setting's corner; returns its log text, or None where wait is false and the
    corner's other sample is running the same deck.

    The two samples of a corner make the same block runs, since the runs set their own mismatch. Whichever
    sample comes first runs a deck, and the other reads its log, found by the run's key in the bench's folder.
    """
    body = deck_body(ROOT / deck, models, changes)
    run = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    run.write_text(f"* newel-sram block run {name}\n{models}\n.include \"{setting.netlist}\"\n{body}\n")
    shared = setting.folder.parent / "block_runs"
    shared.mkdir(parents=True, exist_ok=True)
    key = run_key(models, setting.netlist.read_text(), body)
    with open(shared / f"{key}.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return None
        made = shared / f"{key}.log"
        if made.exists():
            shutil.copyfile(made, log)
            setting.reused += 1
            return log.read_text(errors="replace")

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", str(run)], stdout=output, stderr=subprocess.STDOUT, cwd=setting.folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        setting.cpu_seconds += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        text = log.read_text(errors="replace")
        if done.returncode != 0 or (trouble := TROUBLE.findall(text)):
            reason = trouble[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
            raise RuntimeError(f"ngspice failed on {run}: {reason}; see {log}")

        # publish the log only once the run has passed
        partial = shared / f"{key}.partial"
        shutil.copyfile(log, partial)
        os.replace(partial, made)
        return text


def run_decks(setting, runs):
    """Run independent block decks, each given as (name, deck, models, changes); returns their logs by name.

    A deck that the corner's other sample is running is passed over for the next one, so the two samples
    make different decks side by side and read each other's logs.
    """
    texts, pending = {}, list(runs)
    while pending:
        for index, run in enumerate(pending):
            if (text := run_deck(setting, *run, wait=False)) is not None:
                break
        else:
            index, text = 0, run_deck(setting, *pending[0])
        texts[pending.pop(index)[0]] = text
    return texts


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
    return ("sense_timing" + ("" if refresh else "_dc"), "tb/sense_timing.sp", setting.models(), changes)


def sense_delays(text, codes=range(CODES)):
    return {code: int(round(printed(text, f"sense_delay_ps_c{code}"))) for code in codes}


def path_runs(setting, fresh=True):
    """The 256 read paths in batches of 64, each with its fixed seed."""
    changes = () if fresh else ((".param fresh=1", ".param fresh=0"),)
    return [(f"read_paths_{seed}" + ("" if fresh else "_dc"), "tb/read_paths.sp", setting.models(seed), changes)
            for seed in PATH_SEEDS]


def path_developments(texts, runs):
    found = [delay for run in runs for delay in developments(texts[run[0]])]
    if len(found) != len(PATH_SEEDS) * PATHS_PER_BATCH:
        raise RuntimeError(f"the read path runs gave {len(found)} paths")
    return found


def characterise(setting, leakage=True):
    """Run the block decks at the corner and return the model's parameters; the trim search needs no leakage."""
    parameters = Parameters()
    progress(f"corner {setting.corner or '?'}: replica path at every code, {len(PATH_SEEDS) * PATHS_PER_BATCH} read paths "
             f"with mismatch in {len(PATH_SEEDS)} batches, capture lead of the output flop, periphery")
    paths = path_runs(setting)
    runs = [sense_run(setting), *paths, ("capture", "tb/capture.sp", setting.models(), ()),
            ("periphery", "tb/periphery.sp", setting.models(), ())]
    texts = run_decks(setting, runs)
    parameters.sense_ps = sense_delays(texts["sense_timing"])
    parameters.development_ps = path_developments(texts, paths)
    parameters.capture_ps = int(round(printed(texts["capture"], "capture_ps")))
    parameters.clk_to_rwl_ps = int(round(printed(texts["periphery"], "clk_to_rwl_ps")))
    parameters.sae_to_dout_ps = int(round(printed(texts["periphery"], "sae_to_dout_ps")))
    (setting.folder / "model.txt").write_text(parameters.records())
    progress(f"slowest development {parameters.slowest_ps} ps, capture lead {parameters.capture_ps} ps, "
             f"{setting.cpu_seconds:.0f} CPU seconds, {setting.reused} runs read from the corner's other sample")
    if leakage:
        add_leakage(setting, parameters)
    return parameters


def add_leakage(setting, parameters, text=None):
    """Add the array's leakage in retention to the model's parameter file, running the deck where no log is given."""
    if text is None:
        progress("array leakage in retention")
        text = run_deck(setting, "retention", "tb/retention.sp", setting.models())
    parameters.leak_na = int(round(printed(text, "leakage_ua") * 1000))
    (setting.folder / "model.txt").write_text(parameters.records())


def after_die(setting, parameters, code):
    """The leakage for the model, and the sense ratio after reads alone: the replica at the kept code and the 256
    read paths, all at their DC levels."""
    progress(f"array leakage in retention, replica and read paths at their DC levels at code {code}")
    paths = path_runs(setting, fresh=False)
    texts = run_decks(setting, [("retention", "tb/retention.sp", setting.models(), ()),
                                sense_run(setting, refresh=False, only=code), *paths])
    add_leakage(setting, parameters, texts["retention"])
    return sense_delays(texts["sense_timing_dc"], [code])[code] / max(path_developments(texts, paths))


def kept_code(setting):
    """The corner's trim code from its block runs and the trim search on the model: (code, trim_fail, CPU seconds)."""
    from newel import model

    characterise(setting, leakage=False)
    found = model.search(setting.folder / "model.txt", setting.folder / "trim")
    return found["code"], found["fail"], setting.cpu_seconds
