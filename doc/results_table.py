# ======================================================================
# results_table.py   Corner table for README from a signoff run
# ======================================================================

import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]

ROWS = [
    ("s21_140", "S21 at 140 GHz", "dB", "at least 15"),
    ("s21_band", "Least S21, 125 to 155 GHz", "dB", "at least 12"),
    ("s11_band", "Worst S11, 130 to 150 GHz", "dB", "at most -8"),
    ("k_dm", "Least K, differential, 1 to 300 GHz", "", "above 1"),
    ("delta_dm", "Greatest delta, differential", "", "below 1"),
    ("k_cm", "Least K, common mode, 1 to 300 GHz", "", "above 1"),
    ("delta_cm", "Greatest delta, common mode", "", "below 1"),
    ("nf_140", "NF at 140 GHz", "dB", "at most 8"),
    ("ip1db", "Input P1dB at 140 GHz", "dBm", "at least -24"),
    ("gain", "Transient gain at 140 GHz, -40 dBm", "dB", "at least 15"),
    ("pdc", "DC power", "mW", "at most 60 at tt"),
    ("loop_pm", "Least bias loop phase margin", "deg", "at least 45"),
]


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
    return values


def startup_worst(values, corner):
    found = [value for (row, where), value in values.items()
             if row == "startup" and where.split()[0] == corner]
    return max(found) if found else None


def cell(value):
    return "" if value is None else f"{value:.4g}"


BIAS = [
    ("istage1_ma", "Stage 1 current", "mA"),
    ("istage2_ma", "Stage 2 current", "mA"),
    ("bias_ma", "Bias current, all blocks", "mA"),
    ("vreg_v", "vreg", "V"),
    ("iref1_ua", "iref1", "uA"),
    ("iref3_ua", "iref3", "uA"),
    ("x1_offset_mv", "Cascode node x1 less vcc/2", "mV"),
    ("sink_ua", "vb2 sink current", "uA"),
    ("vce_sink_top_v", "Upper sink device VCE", "V"),
    ("pdc_mw", "DC power", "mW"),
]


def read_log(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bias_table(folder):
    logs = {corner: read_log(Path(folder) / corner / "power.log") for corner in CORNERS}
    print("| Quantity | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, title, unit in BIAS:
        cells = [cell(logs[corner].get(name)) for corner in CORNERS]
        print(f"| {title} | {unit} | " + " | ".join(cells) + " |")


def main(path):
    if Path(path).is_dir():
        bias_table(path)
        return
    values = read_values(path)
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row, title, unit, limit in ROWS:
        cells = [cell(values.get((row, corner))) for corner in CORNERS]
        print(f"| {title} | {limit} | {unit} | " + " | ".join(cells) + " |")
    cells = [cell(startup_worst(values, corner)) for corner in CORNERS]
    print("| Start-up settling, worst ramp | at most 1 | us | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
