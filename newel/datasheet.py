"""Datasheet tables and plots from a sign-off run"""

import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from newel.model_check import printed

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results: written by newel/datasheet.py from a signoff run; edit the script, not the table -->"
END = "<!-- end of results -->"
RST_START = ".. results: written by newel/datasheet.py from a signoff run; edit the script, not the table"
RST_END = ".. end of results"
DIE_FIGURES = ("trim_code", "access_ns", "model_access_ns", "model_error_pct", "sense_ratio", "idd_ua", "cycles", "cpu_s")
SOURCES = {"macro": "transistors (extracted column and replica), model for trim", "trim_logic": "model",
           "trim_flow": "routed netlist", "cell_margins": "transistors (schematic)",
           "sense_timing": "transistors (extracted replica)", "retention": "transistors (extracted column)",
           "round_trip": "transistors (extracted column and replica), model for trim",
           "trim_search": "model (block runs on the extracted column and replica)"}
NETLISTS = ("with the column and the replica extracted from their layout (capacitance, coupling under 0.5 fF grounded), "
            "the other cells from their schematics, whose kit cells carry no layout parasitics, and the trim from the model")


def load_rows(run):
    """Rows of the run's report: name, about, limits, worst, where, status."""
    report = json.loads((run / "report.json").read_text())
    if "spec" not in report.get("checks", {}):
        raise RuntimeError(f"{run}/report.json has no spec check")
    table = (run / "spec" / "table.md").read_text().strip().split("\n")[2:]
    values = list(csv.DictReader((run / "spec" / "values.csv").open()))
    return report, table, values


def judged_rows(run):
    """The run's verdict, and each row of the specification as it judged it: about, limit, worst, unit, where,
    status and the figure's source."""
    report, table, _ = load_rows(run)
    limits = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        limits |= {row["about"]: row for row in _spec_rows(path)}
    rows = []
    for line in table:
        about, limit, worst, unit, where, _, _, status = [cell.strip() for cell in line.strip("|").split("|")]
        bench = limits.get(about, {}).get("figure", ".").split(".")[0]
        rows.append([about, limit, worst, unit, where, status_word(status), SOURCES.get(bench, bench)])
    return report.get("verdict", "none recorded"), rows


def heading(label, verdict):
    """The sentence above each results table: the run, the netlists behind its figures and its verdict."""
    return f"Figures from {label}, {NETLISTS}. The run's verdict: {verdict}."


def results_table(run, label):
    """The README's table: one line a row of the specification, as the run judged it."""
    verdict, rows = judged_rows(run)
    lines = [heading(label, verdict), "",
             "| Row | Limit | Worst | Unit | Where | Status | Source |", "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def status_word(status):
    """Met or missed, with the stretch mark; where the figure comes from stands in the Source column."""
    word = status.split()[0] if status.split() else ""
    if word not in ("met", "missed"):
        return status
    return word + (" (stretch)" if "stretch" in status else "")


def _spec_rows(path):
    import tomllib
    return tomllib.loads(path.read_text()).get("spec", [])


def write_readme(table):
    write_between(ROOT / "README.md", table)


def run_folder(run, bench, where):
    """The folder in which signoff ran one point of a bench, from the point as its table names it."""
    return run / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def worst_point(values, row):
    """The point at which a row's figure is least, as values.csv names it."""
    found = [(float(value["value"]), value["where"]) for value in values if value["row"] == row]
    if not found:
        raise RuntimeError(f"the run holds no value of {row}")
    return min(found)


def plot_butterfly(run, out):
    """The hold butterfly where the hold SNM is least and the read butterfly where the read SNM is least."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    _, _, values = load_rows(run)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.5))
    for axis, row, (x1, q1, q2, x2), kind in zip(axes, ("hold_snm", "read_snm"), ((1, 2, 3, 4), (5, 6, 7, 8)), ("hold", "read")):
        snm, where = worst_point(values, row)
        curves = run_folder(run, "cell_margins", where) / "butterfly.txt"
        if not curves.is_file():
            raise RuntimeError(f"no butterfly at {curves}")
        data = np.loadtxt(curves, skiprows=1)
        axis.plot(data[:, x1], data[:, q1], label="inverter 1 (Q from X)")
        axis.plot(data[:, x2], data[:, q2], label="loop (X from Q)")
        axis.set_xlabel("X (V)")
        axis.set_ylabel("Q (V)")
        axis.set_title(f"{kind}, SNM {snm:.1f} mV\n{where}", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("Butterflies at the worst point over corners and mismatch (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_sense_delay(run, out):
    """Sense delay against trim code at every corner that sense_timing ran."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.4))
    found = 0
    for folder in sorted((run / "spec" / "sense_timing").glob("*")):
        text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
        delays = [re.findall(rf"(?m)^sense_delay_ps_c{code}\s*=\s*(\S+)", text) for code in range(8)]
        if all(delays):
            axis.semilogy(range(8), [float(delay[-1]) for delay in delays], marker="o", label=folder.name)
            found += 1
    if not found:
        raise RuntimeError(f"no sense_timing run with sense delays under {run}")
    axis.set_xlabel("trim code")
    axis.set_ylabel("sense delay (ps)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title("Sense delay, data RWL to SAE", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def die_figures(run):
    """{point: figures} of every die of the macro bench at a corner's own supply and temperature."""
    found = {}
    for log in sorted((run / "spec" / "macro").glob("*_sample_*/command.log")):
        found[log.parent.name.replace("_", " ")] = printed(log, DIE_FIGURES)
    if not found:
        raise RuntimeError(f"no die of the macro bench under {run}")
    return found


def round_trips(run):
    """{point: figures} of every retention round trip; the wake-up is None where the cells never came within the band."""
    found = {}
    for log in sorted((run / "spec" / "round_trip").glob("*_sample_*/command.log")):
        figures = printed(log, ("errors", "wait_ns", "cycles", "cpu_s"))
        wake = re.search(r"(?m)^wakeup_ns = (\S+)\s*$", log.read_text(errors="replace"))
        figures["wakeup_ns"] = float(wake[1]) if wake else None
        found[log.parent.name.replace("_", " ")] = figures
    if not found:
        raise RuntimeError(f"no retention round trip under {run}")
    return found


def plot_access_current(run, out):
    """Read access and supply current of every die, by corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    dies = die_figures(run)
    present = {point.split()[0] for point in dies}
    corners = [corner for corner in ("tt", "ss", "ff", "sf", "fs") if corner in present] + sorted(present - {"tt", "ss", "ff", "sf", "fs"})
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2))
    for axis, name, label, limit, limit_corner in ((axes[0], "access_ns", "read access (ns)", 6, "ss"),
                                                  (axes[1], "idd_ua", "supply current (uA)", 70, "tt")):
        for point, figures in dies.items():
            axis.plot(corners.index(point.split()[0]), figures[name], "o", color="C0")
        axis.plot([corners.index(limit_corner) - 0.3, corners.index(limit_corner) + 0.3], [limit, limit], color="C3",
                  label=f"limit at {limit_corner}")
        axis.set_xticks(range(len(corners)), corners)
        axis.set_ylabel(label)
        axis.set_ylim(0, 1.15 * max(limit, *(figures[name] for figures in dies.values())))
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Every die after trim, at its corner's supply and temperature (extracted column and replica)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines += [f"   * - {cells[0]}", *(f"     - {cell}" for cell in cells[1:])]
    return "\n".join(lines)


def characteristics(run, label):
    """The datasheet's electrical characteristics: each row of the specification as judged, then every die."""
    verdict, rows = judged_rows(run)
    dies = die_figures(run)
    die_rows = [[point, f"{figures['trim_code']:.0f}", f"{figures['access_ns']:.3f}", f"{figures['model_access_ns']:.3f}",
                 f"{figures['model_error_pct']:.1f}", f"{figures['sense_ratio']:.3f}", f"{figures['idd_ua']:.2f}",
                 f"{figures['cycles']:.0f}", f"{figures['cpu_s']:.0f}"] for point, figures in dies.items()]
    return "\n".join([
        heading(label, verdict), "",
        rst_table(["Row", "Limit", "Worst", "Unit", "Where", "Status", "Source"], rows), "",
        "Each die of the macro bench at its corner's own supply and temperature, after its trim search on its own "
        "model. Access and supply current are from the whole-macro run on the extracted column and replica, the "
        "model's access from the die's own block runs.", "",
        rst_table(["Die", "Kept code", "Access (ns)", "Model access (ns)", "Model error (%)", "Sense ratio",
                   "Supply current (uA)", "Cycles", "CPU (s)"], die_rows), "",
        "Each retention round trip (1.62 V, 0 C, vret 1.14 V, extracted column and replica): the wake-up from the "
        "start of vdda's rise until every high storage node is within 5 % of vdd, and the release of ret after "
        "that start.", "",
        rst_table(["Round trip", "Bits wrong", "Wake-up (ns)", "ret released (ns)", "Clocked cycles", "CPU (s)"],
                  [[point, f"{trip['errors']:.0f}",
                    "not reached" if trip["wakeup_ns"] is None else f"{trip['wakeup_ns']:.1f}",
                    f"{trip['wait_ns']:.1f}", f"{trip['cycles']:.0f}", f"{trip['cpu_s']:.0f}"]
                   for point, trip in round_trips(run).items()])])


def write_between(path, text):
    """Replace what stands between the results markers of a file."""
    start, end = (RST_START, RST_END) if path.suffix == ".rst" else (START, END)
    whole = path.read_text()
    if start not in whole or end not in whole:
        raise RuntimeError(f"{path} has no results markers")
    head, rest = whole.split(start, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{start}\n\n{text}\n\n{end}{tail}" if path.suffix == ".rst" else f"{head}{start}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/newel_sram", help="folder of a whole signoff run")
    parser.add_argument("--label", help="how the README names the run")
    args = parser.parse_args(argv)
    run = ROOT / args.run
    if not (run / "report.json").is_file():
        print(f"no signoff run in {run}: run 'make corners' first", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    label = args.label or f"signoff run signoff/newel_sram.toml, commit {commit}"
    print(f"datasheet: results from {run}")
    try:
        write_readme(results_table(run, label))
        write_between(ROOT / "doc" / "datasheet.rst", characteristics(run, label))
        figures = ROOT / "doc" / "figures"
        figures.mkdir(exist_ok=True)
        plot_butterfly(run, figures / "butterfly.png")
        plot_sense_delay(run, figures / "sense_delay.png")
        plot_access_current(run, figures / "access_current.png")
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    print("datasheet: wrote the README's results, the datasheet's electrical characteristics, doc/figures/butterfly.png, "
          "doc/figures/sense_delay.png and doc/figures/access_current.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
