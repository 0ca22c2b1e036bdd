# ======================================================================
# support.py   Case paths, reduction runner and refusal check
# ======================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


@dataclass
class Reduction:
    returncode: int
    figures: dict
    stdout: str
    stderr: str


def edited(name, old, new):
    """Text of a case deck with one edit, which must apply."""
    text = (CASES / name).read_text()
    assert old in text, f"'{old}' is not in {name}"
    return text.replace(old, new)


def run_reduction(module, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", f"meas.{module}"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return Reduction(result.returncode, figures, result.stdout, result.stderr)


def assert_refused(result, reason):
    assert result.returncode != 0, result.stdout
    assert result.stdout.strip() == "", result.stdout
    assert reason in result.stderr, result.stderr
