# ======================================================================
# results_table.py   Corner tables for README and datasheet
# ======================================================================

import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]

# row, title, limit, unit
SPEC_ROWS = [
    ("s21_140", "S21 at 140 GHz", "at least 15", "dB"),
    ("s21_band", "Least S21, 125 to 155 GHz", "at least 12", "dB"),
    ("s11_band", "Worst S11, 130 to 150 GHz", "at most -8", "dB"),
    ("k_dm", "Least K, differential, 1 to 300 GHz", "above 1", ""),
    ("delta_dm", "Greatest delta, differential", "below 1", ""),
    ("k_cm", "Least K, common mode, 1 to 300 GHz", "above 1", ""),
    ("delta_cm", "Greatest delta, common mode", "below 1", ""),
    ("nf_140", "NF at 140 GHz", "at most 8", "dB"),
    ("ip1db", "Input P1dB at 140 GHz", "at least -24", "dBm"),
    ("gain", "Transient gain at 140 GHz, -40 dBm", "at least 15", "dB"),
    ("pdc", "DC power", "at most 60 at tt", "mW"),
    ("loop_pm", "Least bias loop phase margin", "at least 45", "deg"),
]

# figure of the power testbench, title, unit
BIAS_ROWS = [
    ("istage1_ma", "Stage 1 current", "mA"),
    ("istage2_ma", "Stage 2 current", "mA"),
    ("bias_ma", "Bias current, all blocks", "mA"),
    ("vreg_v", "vreg", "V"),
    ("iref1_ua", "iref1", "uA"),
    ("iref3_ua", "iref3", "uA"),
    ("x1_offset_mv", "Cascode node x1 less vcc/2", "mV"),
    ("m2_offset_mv", "Cascode node m2 less vcc/2", "mV"),
    ("sink_ua", "vb2 sink current", "uA"),
    ("vce_sink_top_v", "Upper sink device VCE", "V"),
    ("pdc_mw", "DC power", "mW"),
]


def cell(value):
    return "" if value is None else f"{value:.4g}"


def print_table(heads, lines):
    print("| " + " | ".join(heads + CORNERS) + " |")
    print("|" + "---|" * (len(heads) + len(CORNERS)))
    for labels, values in lines:
        print("| " + " | ".join(labels + [cell(value) for value in values]) + " |")


# ----------------------------------------------------------------------
# Specification rows from spec/values.csv of a signoff run
# ----------------------------------------------------------------------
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


def spec_table(path):
    values = read_values(path)
    lines = [([title, limit, unit], [values.get((row, corner)) for corner in CORNERS])
             for row, title, limit, unit in SPEC_ROWS]
    lines.append((["Start-up settling, worst ramp", "at most 1", "us"],
                  [startup_worst(values, corner) for corner in CORNERS]))
    print_table(["Row", "Limit", "Unit"], lines)


# ----------------------------------------------------------------------
# Bias from the power logs that make corners keeps
# ----------------------------------------------------------------------
def read_log(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bias_table(folder):
    logs = {corner: read_log(Path(folder) / corner / "power.log") for corner in CORNERS}
    lines = [([title, unit], [logs[corner].get(name) for corner in CORNERS])
             for name, title, unit in BIAS_ROWS]
    print_table(["Quantity", "Unit"], lines)


# ----------------------------------------------------------------------
# Compression and noise parts from the post logs of a signoff run
# ----------------------------------------------------------------------
# bench, figure, title, unit
EXTRA_ROWS = [
    ("p1db", "op1db_dbm", "Output P1dB at 140 GHz", "dBm"),
    ("p1db", "istage2_ref_ma", "Stage 2 current in the p1db run", "mA"),
    ("noise", "excess_input", "Noise part, input network", ""),
    ("noise", "excess_q1", "Noise part, Q1", ""),
    ("noise", "excess_q2", "Noise part, Q2", ""),
    ("noise", "excess_cascode", "Noise part, Lx and stage-1 tank", ""),
    ("noise", "excess_stage2", "Noise part, stage 2", ""),
    ("noise", "excess_core", "Noise part, extracted core devices", ""),
    ("noise", "excess_bias", "Noise part, bias and decoupling", ""),
]


def extra_table(folder):
    logs = {(bench, corner): read_log(Path(folder) / bench / corner / "post.log")
            for bench in ("p1db", "noise") for corner in CORNERS}
    lines = [([title, unit], [logs[(bench, corner)].get(name) for corner in CORNERS])
             for bench, name, title, unit in EXTRA_ROWS]
    print_table(["Quantity", "Unit"], lines)


# ----------------------------------------------------------------------
# Schematic figures beside extracted ones, where they differ
# ----------------------------------------------------------------------
# Only rows in dB are compared, and a row is listed when any corner
# differs by more than COMPARE_DB.
COMPARE_DB = 0.5


def compare_table(extracted_path, schematic_path):
    extracted = read_values(extracted_path)
    schematic = read_values(schematic_path)
    lines = []
    for row, title, limit, unit in SPEC_ROWS:
        if unit not in ("dB", "dBm"):
            continue
        pairs = [(extracted.get((row, corner)), schematic.get((row, corner))) for corner in CORNERS]
        if any(e is not None and s is not None and abs(e - s) > COMPARE_DB for e, s in pairs):
            lines.append(([title, "schematic", unit], [s for _, s in pairs]))
            lines.append(([title, "extracted", unit], [e for e, _ in pairs]))
    print_table(["Row", "Netlist", "Unit"], lines)


TABLES = {"spec": spec_table, "bias": bias_table, "extra": extra_table, "compare": compare_table}

if __name__ == "__main__":
    TABLES[sys.argv[1]](*sys.argv[2:])
