"""Trim search on a corner's block runs"""

import subprocess
import sys

from newel import blocks, model


def trim(setting, leakage=False):
    """The corner's block runs, then the trim search on their model: (parameters, the search's verdict)."""
    parameters = blocks.characterise(setting, leakage)
    found = model.search(setting.folder / "model.txt", setting.folder / "trim")
    blocks.progress(f"trim search kept code {found['code']}{' and raised trim_fail' if found['fail'] else ''}")
    return parameters, found


def main():
    try:
        setting = blocks.Setting.from_environment()
        parameters, found = trim(setting, leakage=True)
    except (RuntimeError, subprocess.SubprocessError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    model.print_verdict(found)
    print(f"sense_ratio = {parameters.sense_ratio(found['code']):.4f}")
    print(f"cpu_s = {setting.cpu_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
