"""Datasheet tables and plots from a sign-off run"""

import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results: written by newel/datasheet.py from a signoff run; edit the script, not the table -->"
END = "<!-- end of results -->"
SOURCES = {"macro": "transistors (extracted column and replica), model for trim", "trim_logic": "model",
           "trim_flow": "routed netlist", "cell_margins": "transistors (schematic)",
           "sense_timing": "transistors (extracted replica)", "retention": "transistors (extracted column)",
           "round_trip": "transistors (extracted column and replica), model for trim"}


def load_rows(run):
    """Rows of the run's report: name, about, limits, worst, where, status."""
    report = json.loads((run / "report.json").read_text())
    if "spec" not in report.get("checks", {}):
        raise RuntimeError(f"{run}/report.json has no spec check")
    table = (run / "spec" / "table.md").read_text().strip().split("\n")[2:]
    values = list(csv.DictReader((run / "spec" / "values.csv").open()))
    return report, table, values


def results_table(run, label):
    """The README's table: one line a row of the specification, as the run judged it."""
    report, table, _ = load_rows(run)
    limits = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        limits |= {row["about"]: row for row in _spec_rows(path)}
    lines = [f"Figures from {label}. The run's verdict: {report.get('verdict', 'none recorded')}.", "",
             "| Row | Limit | Worst | Unit | Where | Status | Source |", "|---|---|---|---|---|---|---|"]
    for line in table:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        about, limit, worst, unit, where, _, _, status = cells
        bench = limits.get(about, {}).get("figure", ".").split(".")[0]
        lines.append(f"| {about} | {limit} | {worst} | {unit} | {where} | {status_word(status)} | {SOURCES.get(bench, bench)} |")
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
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        raise RuntimeError("README.md has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{START}\n{table}\n{END}{tail}")


def plot_butterfly(run, out):
    """Hold and read butterflies of the first tt sample at 0 C."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folders = sorted((run / "spec" / "cell_margins").glob("tt_temp_0_*"))
    if not folders:
        raise RuntimeError(f"no cell_margins run at tt under {run}")
    data = np.loadtxt(folders[0] / "butterfly.txt", skiprows=1)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.4))
    for axis, (x1, q1, q2, x2, title) in zip(axes, [(1, 2, 3, 4, "hold, vdda = 1.14 V"), (5, 6, 7, 8, "read, vdd = 1.62 V")]):
        axis.plot(data[:, x1], data[:, q1], label="inverter 1 (Q from X)")
        axis.plot(data[:, x2], data[:, q2], label="loop (X from Q)")
        axis.set_xlabel("X (V)")
        axis.set_ylabel("Q (V)")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Butterfly, tt, 0 C, one mismatch sample ({folders[0].name})", fontsize=9)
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
    write_readme(results_table(run, label))
    figures = ROOT / "doc" / "figures"
    figures.mkdir(exist_ok=True)
    plot_butterfly(run, figures / "butterfly_tt.png")
    plot_sense_delay(run, figures / "sense_delay.png")
    print("datasheet: wrote README.md results, doc/figures/butterfly_tt.png, doc/figures/sense_delay.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
