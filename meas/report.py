# ======================================================================
# report.py   Figure printing and refusal exit
# ======================================================================

import math
import os
import sys
from pathlib import Path

from meas import Refusal


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise Refusal("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise Refusal(f"{path}: no such run folder")
    return path


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise Refusal(f"{name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(reduce, program):
    # Every figure is computed and checked before the first line is
    # printed, so a refusal never leaves part of a set on stdout.
    try:
        lines = format_figures(reduce(run_folder()))
    except Refusal as error:
        print(f"{program}: refused: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"{program}: failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(3)
    print("\n".join(lines))
