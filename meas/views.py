# ======================================================================
# views.py   Touchstone files and model cards for customers
# ======================================================================

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from meas import Refusal
from meas.guard import check_log
from meas.model import PARAMETERS
from meas.runlog import value
from meas.sp import read_single_ended

LIMITS = Path("signoff/snola.limits.toml")
MODEL_TYPE = "snola_lna"
FITTED_NAME = "snola_fit"
PORT_NAMES = ["inp", "inn", "outp", "outn"]

# The example deck and the model bench print the gain to 6 digits
EXAMPLE_TOLERANCE_DB = 0.01

# signoff names the source of each cell in the header of cells.spice
EXTRACTED = re.compile(r"^\* snola_core, extracted by Magic$", re.MULTILINE)
CARD = re.compile(r"^\.model\s+(\S+)\s+(\S+)\s+(.+)$", re.IGNORECASE)


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

def check_extracted(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise Refusal(f"{cells}: missing")
    if not EXTRACTED.search(cells.read_text()):
        raise Refusal(f"{cells}: snola_core is not the extracted core")
    return folder


def bench_folder(run, bench, corner):
    """Run folder of one bench at one corner, on the extracted core."""
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise Refusal(f"{folder}: missing")
    return check_extracted(folder)


# ----------------------------------------------------------------------
# Corner conditions
# ----------------------------------------------------------------------

def corner_conditions(corner, limits=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["corner"]}
    if corner not in rows:
        raise Refusal(f"corner '{corner}' is not in {limits}")
    row = rows[corner]
    passive = ", ".join(f"{key} {row[key]}" for key in ["res", "cap", "hbt"] if key in row)
    text = f"process {row['process']}, vdd {row['vdd']} V, {row['temp']} C"
    return f"{text}, {passive}" if passive else text


# ----------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------

def write_touchstone(raw_path, output, comments):
    """Four-port Touchstone of an sp.raw, ports in bench order."""
    network = read_single_ended(raw_path)
    network.frequency.unit = "ghz"
    network.comments = "\n".join(f" {line}" for line in comments)
    output = Path(output)
    network.write_touchstone(filename=output.stem, dir=output.parent, form="ri")
    if not output.is_file():
        raise Refusal(f"{output}: not written")
    return output


def touchstone_comments(corner, commit):
    return [
        "SNOLA 140 GHz differential LNA, four-port S-parameters",
        f"Corner {corner}: {corner_conditions(corner)}",
        "Amplifier with its extracted core (snola_core), bias blocks as schematics",
        f"Commit {commit}",
        "Ports: " + ", ".join(f"{number} {name}" for number, name in enumerate(PORT_NAMES, 1))
        + ", 50 ohm each",
    ]


# ----------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------

def renamed_card(path, name):
    """The fitted .model line of lna.spice under a new model name."""
    path = Path(path)
    if not path.is_file():
        raise Refusal(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    if len(lines) != 1:
        raise Refusal(f"{path}: {len(lines)} card lines, expected one .model line")

    match = CARD.match(lines[0].strip())
    if not match or match[1] != FITTED_NAME or match[2] != MODEL_TYPE:
        raise Refusal(f"{path}: expected '.model {FITTED_NAME} {MODEL_TYPE} ...', found '{lines[0][:60]}'")

    parameters = match[3].split()
    names = [parameter.partition("=")[0] for parameter in parameters]
    if sorted(names) != sorted(PARAMETERS):
        raise Refusal(f"{path}: parameters {names}, expected {PARAMETERS}")
    for parameter in parameters:
        try:
            number = float(parameter.partition("=")[2])
        except ValueError as error:
            raise Refusal(f"{path}: '{parameter}' has no numeric value") from error
        if not math.isfinite(number):
            raise Refusal(f"{path}: '{parameter}' is not finite")
    return f".model {name} {MODEL_TYPE} " + " ".join(parameters)


def write_card(card_path, output, corner, commit):
    card = renamed_card(card_path, f"{MODEL_TYPE}_{corner}")
    Path(output).write_text(
        f"* SNOLA behavioural model, fitted at corner {corner}: {corner_conditions(corner)}\n"
        f"* fitted to the amplifier with its extracted core, commit {commit}\n"
        f"* load snola_lna.osdi with pre_osdi before this card\n"
        f"{card}\n")
    return Path(output)


# ----------------------------------------------------------------------
# Example deck
# ----------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise Refusal(f"{path}: missing")
    return path.read_text(errors="replace")


def check_example(example_log, command_log):
    """Gain of the example deck against the model bench's at the same corner."""
    example = value(read_text(example_log), "s21_140_db")
    fitted = value(read_text(command_log), "s21_140_db")
    if not abs(example - fitted) <= EXAMPLE_TOLERANCE_DB:
        raise Refusal(f"example gives S21 = {example:.4f} dB at 140 GHz, the model bench {fitted:.4f} dB")
    return example


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def write_views(arguments):
    run, out = Path(arguments.run), Path(arguments.out)
    if not run.is_dir():
        raise Refusal(f"{run}: no such run folder")
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in arguments.corners:
        sp = bench_folder(run, "sp", corner)
        check_log(sp)
        written.append(write_touchstone(sp / "sp.raw",
                                        out / f"snola_{corner}.s4p",
                                        touchstone_comments(corner, arguments.commit)))
        written.append(write_card(bench_folder(run, "model", corner) / "lna.spice",
                                  out / f"snola_lna_{corner}.spice",
                                  corner, arguments.commit))
    for path in written:
        print(path)


def compare_example(arguments):
    gain_db = check_example(arguments.example_log, arguments.command_log)
    print(f"example.sp: S21 = {gain_db:.3f} dB at 140 GHz, as the model bench gives")


def main():
    parser = argparse.ArgumentParser(description="Customer views from a signoff sim run of sp and model")
    commands = parser.add_subparsers(required=True)
    write = commands.add_parser("write", help="Touchstone files and model cards")
    write.add_argument("run", help="run folder, such as build/views/run")
    write.add_argument("out", help="folder for the views")
    write.add_argument("commit", help="commit the run was made from")
    write.add_argument("corners", nargs="+")
    write.set_defaults(action=write_views)
    example = commands.add_parser("example", help="gain of the example deck against the model bench")
    example.add_argument("example_log")
    example.add_argument("command_log")
    example.set_defaults(action=compare_example)
    arguments = parser.parse_args()

    try:
        arguments.action(arguments)
    except Refusal as error:
        print(f"views: refused: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
