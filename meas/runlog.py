# ======================================================================
# runlog.py   Printed values from the simulator log
# ======================================================================

import math
import re
from pathlib import Path

from meas import Refusal

LOG_NAME = "run.log"


def read_log(folder):
    path = Path(folder) / LOG_NAME
    if not path.is_file():
        raise Refusal(f"{path}: missing")
    return path.read_text(errors="replace")


def parse_number(text, name):
    try:
        value = float(text)
    except ValueError as error:
        raise Refusal(f"line '{name} = {text}' does not parse") from error
    if not math.isfinite(value):
        raise Refusal(f"line '{name} = {text}' is not finite")
    return value


def values(log, name):
    """Every value printed as 'name = number', in log order."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", re.IGNORECASE | re.MULTILINE)
    return [parse_number(text, name) for text in pattern.findall(log)]


def value(log, name):
    """The value of a line that may repeat but must always agree."""
    found = values(log, name)
    if not found:
        raise Refusal(f"no line '{name} = ...' in the log")
    if any(item != found[0] for item in found):
        raise Refusal(f"lines '{name} = ...' disagree: {found}")
    return found[0]


def indexed_values(log, prefix):
    """Values printed as 'prefix_K = number', keyed by K."""
    pattern = re.compile(rf"^\s*{re.escape(prefix)}_(\d+)\s*=\s*(\S*)", re.IGNORECASE | re.MULTILINE)
    result = {}
    for index, text in pattern.findall(log):
        number = parse_number(text, f"{prefix}_{index}")
        if result.get(int(index), number) != number:
            raise Refusal(f"lines '{prefix}_{index} = ...' disagree")
        result[int(index)] = number
    return result
