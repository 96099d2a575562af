"""Model read access against the extracted column"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROW = "model_agreement"


def printed(log, names=("model_access_ns", "access_ns", "model_error_pct")):
    """The named figures that one die printed as 'name = number'."""
    if not log.is_file():
        raise RuntimeError(f"no die log at {log}")
    found = dict(re.findall(r"(?m)^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", log.read_text(errors="replace")))
    if missing := [name for name in names if name not in found]:
        raise RuntimeError(f"{log} has no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def verdict(run):
    """The status and text of the model agreement row as the run judged it."""
    report = json.loads((run / "report.json").read_text())
    items = [item for item in report.get("checks", {}).get("spec", {}).get("items", []) if item.get("name") == ROW]
    if len(items) != 1:
        raise RuntimeError(f"{run}/report.json judged no single {ROW} row")
    return items[0]["status"], items[0].get("text", "")


def dies(run):
    """(where, die figures) for every die that the run judged on the model agreement row."""
    rows = [row for row in csv.DictReader((run / "spec" / "values.csv").open()) if row["row"] == ROW]
    if not rows:
        raise RuntimeError(f"{run}/spec/values.csv holds no value of {ROW}")
    found = []
    for row in rows:
        folder = run / "spec" / "macro" / re.sub(r"[^\w.+-]", "_", row["where"])
        found.append((row["where"], printed(folder / "command.log")))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/newel_sram", help="folder of a signoff run that judged the macro")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        status, text = verdict(run)
        found = dies(run)
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"model-check failed: {error}", file=sys.stderr)
        return 1

    # Each die, then each corner's worst
    print(f"model-check: model read access against the extracted column, from the dies of {run}")
    print(f"{'die':<16} {'model (ns)':>11} {'extracted (ns)':>15} {'error (%)':>10}")
    worst = {}
    for where, figures in found:
        print(f"{where:<16} {figures['model_access_ns']:>11.3f} {figures['access_ns']:>15.3f} {figures['model_error_pct']:>10.2f}")
        corner = where.split()[0]
        worst[corner] = max(worst.get(corner, 0.0), figures["model_error_pct"])
    print("worst error per corner: " + ", ".join(f"{corner} {error:.2f} %" for corner, error in worst.items()))
    corner, error = max(worst.items(), key=lambda item: item[1])
    print(f"worst error: {error:.2f} % at {corner}")
    print(f"signoff judged {ROW}: {status}, {text}")
    return 0 if status == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
