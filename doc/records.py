# ======================================================================
# records.py   Model records against the extracted amplifier
# ======================================================================

import sys
from pathlib import Path

from doc.datasheet import corner_names, read_config, read_figures, read_values
from meas import Refusal
from meas.records import (AGREEMENT_DB, IP1DB_TOLERANCE_DB, IP3_TOLERANCE_DB, LINEAR_DBC,
                          SLOPE_EXPECTED, SLOPE_TOLERANCE, compression_record, spectrum_record,
                          two_tone_record)
from meas.sp import GAIN_BAND_HZ


CONFIG = read_config()
CORNERS = corner_names(CONFIG)


def spec_value(values, row, corner):
    if (row, corner, "") not in values:
        raise Refusal(f"spec/values.csv has no row {row} at {corner}")
    return values[(row, corner, "")][0]


def extracted_reference_db(run, corner):
    """Small-signal gain of the p1db testbench, against which ip1db is read."""
    path = Path(run) / "spec" / "p1db" / corner / "post.log"
    return read_figures(path, ["gain_ss_db"])["gain_ss_db"]


def verdict(record):
    return "pass" if record["passed"] else "MISS"


def gigahertz(hertz):
    return f"{hertz / 1e9:g}"


# ----------------------------------------------------------------------
# Records of one corner
# ----------------------------------------------------------------------
def check_model(run, folder, corner):
    """Refuse record runs made on another fit than the run's own."""
    card = Path(run) / "spec" / "model" / corner / "lna.spice"
    used = folder / "lna.spice"
    for path in (card, used):
        if not path.is_file():
            raise Refusal(f"{path}: missing")
    if card.read_text() != used.read_text():
        raise Refusal(f"{used} is not the model card of {card}")


def corner_records(run, records, corner, values):
    """Every record of a corner, or the refusal in its place."""
    folder = Path(records) / corner
    makers = {
        "two_tone": lambda: two_tone_record(folder / "two_tone",
                                            spec_value(values, "model_oip3", corner)),
        "compression": lambda: {**compression_record(folder / "compression",
                                                     spec_value(values, "ip1db", corner)),
                                "extracted_gain_db": extracted_reference_db(run, corner)},
        "spectrum": lambda: spectrum_record(folder / "spectrum",
                                            Path(run) / "spec" / "sp" / corner / "sp.raw"),
    }
    results = {}
    for name, make in makers.items():
        try:
            check_model(run, folder / name, corner)
            results[name] = make()
        except (Refusal, ValueError) as error:
            results[name] = {"refused": str(error)}
    return results


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def refused_row(corner, record, width):
    return [corner] + ["no result"] * (width - 2) + ["FAILED"] if "refused" in record else None


def two_tone_table(results):
    heads = ["Corner", "Runs fitted", "IM3 slope (dB/dB)", "OIP3, sweep (dBm)",
             "OIP3, model bench (dBm)", "Difference (dB)", "Record"]
    rows = []
    for corner in CORNERS:
        record = results[corner]["two_tone"]
        rows.append(refused_row(corner, record, len(heads)) or
                    [corner, f"{record['points']}", f"{record['slope']:.3f}",
                     f"{record['oip3_dbm']:.2f}", f"{record['bench_oip3_dbm']:.2f}",
                     f"{record['difference_db']:+.2f}", verdict(record)])
    return table(heads, rows)


def compression_table(results):
    heads = ["Corner", "Sweep (dBm)", "Model gain (dB)", "Extracted gain (dB)",
             "Model IP1dB (dBm)", "Extracted IP1dB (dBm)", "Difference (dB)", "Record"]
    rows = []
    for corner in CORNERS:
        record = results[corner]["compression"]
        if "refused" in record:
            rows.append(refused_row(corner, record, len(heads)))
            continue
        inputs = [point[0] for point in record["points"]]
        rows.append([corner, f"{min(inputs):g} to {max(inputs):g}", f"{record['gain_db']:.2f}",
                     f"{record['extracted_gain_db']:.2f}", f"{record['ip1db_dbm']:.2f}", f"{record['extracted_ip1db_dbm']:.2f}",
                     f"{record['difference_db']:+.2f}", verdict(record)])
    return table(heads, rows)


def spectrum_table(results):
    heads = ["Corner", "In band (dB)", "at (GHz)", "Below the band (dB)", "at (GHz)",
             "Above the band (dB)", "at (GHz)"]
    rows = []
    for corner in CORNERS:
        record = results[corner]["spectrum"]
        if "refused" in record:
            rows.append([corner] + ["no result"] * (len(heads) - 1))
            continue
        rows.append([corner, f"{record['band_db']:+.2f}", gigahertz(record["band_hz"]),
                     f"{record['below_db']:+.1f}", gigahertz(record["below_hz"]),
                     f"{record['above_db']:+.1f}", gigahertz(record["above_hz"])])
    return table(heads, rows)


def sweep_note(results):
    found = [results[corner]["compression"] for corner in CORNERS
             if "refused" not in results[corner]["compression"]]
    if not found:
        return ""
    under = [record["ip1db_dbm"] - min(record["points"])[0] for record in found]
    over = [max(record["points"])[0] - record["ip1db_dbm"] for record in found]
    return (f"On this run the sweeps start {min(under):.1f} to {max(under):.1f} dB under the "
            f"model's input compression and end {min(over):.1f} to {max(over):.1f} dB over it.")


def reference_note(results):
    found = [results[corner]["compression"] for corner in CORNERS
             if "refused" not in results[corner]["compression"]]
    if not found:
        return ""
    offsets = [record["gain_db"] - record["extracted_gain_db"] for record in found]
    if min(offsets) > 0:
        where = f"lies {min(offsets):.2f} to {max(offsets):.2f} dB under the model's gain"
    else:
        where = f"differs from the model's gain by {min(offsets):+.2f} to {max(offsets):+.2f} dB"
    return (f"The extracted gain is that of the p1db testbench's run at -40 dBm. It {where}, "
            "which follows S21. Each 1 dB point is read against its own reference, so a lower "
            "reference moves the extracted point to a higher input power.")


def out_of_band(results):
    found = [results[corner]["spectrum"] for corner in CORNERS
             if "refused" not in results[corner]["spectrum"]]
    if not found:
        return "No corner gave a wide sweep to compare."
    low, high = GAIN_BAND_HZ
    below = max(found, key=lambda record: abs(record["below_db"]))
    above = max(found, key=lambda record: abs(record["above_db"]))
    start = max(record["agree_low_hz"] for record in found)
    stop = min(record["agree_high_hz"] for record in found)

    def side(value):
        return "above" if value > 0 else "below"

    return (f"Away from the band the two part, as expected of a model with two resonant "
            f"nodes. At every corner the two stay within {AGREEMENT_DB:g} dB of each other "
            f"from {gigahertz(start)} to {gigahertz(stop)} GHz. Below {gigahertz(low)} GHz "
            f"the model's S21 lies {side(below['below_db'])} the extracted amplifier's by up "
            f"to {abs(below['below_db']):.0f} dB (at {gigahertz(below['below_hz'])} GHz), and "
            f"above {gigahertz(high)} GHz it lies {side(above['above_db'])} by up to "
            f"{abs(above['above_db']):.0f} dB (at {gigahertz(above['above_hz'])} GHz). "
            f"The model is therefore valid in the band alone.")


def failures(results):
    lines = []
    for corner in CORNERS:
        for name, record in results[corner].items():
            if "refused" in record:
                lines.append(f"- {corner}, {name}: {record['refused']}")
    return lines


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------
def document(run, run_name, records, results):
    missed = sum(1 for corner in CORNERS for record in results[corner].values()
                 if record.get("passed") is False)
    failed = failures(results)
    lines = [
        "# SNOLA model records",
        "",
        f"This file is generated by doc/records.py from {run_name} (folder {run}), with the "
        f"record runs in {records} (`make records`). Every figure is taken from the "
        "fitted Verilog-A model of its corner, model/snola_lna.va with the parameter card "
        "that the run's model bench wrote, and is compared with the extracted amplifier of "
        "the same run. A record that misses its rule is marked MISS and stays in the table.",
        "",
        "## 1 Set-up",
        "",
        "The decks in bench/records/ drive the model from a 100 ohm differential source "
        "(two 50 ohm resistors) into 50 ohm from each output to ground, with every tone "
        "ramped in over 100 ps. Each sweep is placed from the model's gain at 140 GHz. "
        "It runs from 40 dB under to 10 dB over the input power that an output compression "
        f"point of 0 dBm would give. {sweep_note(results)}",
        "",
        f"Of the {2 * len(CORNERS)} judged records (sections 2 and 3), {missed} missed. "
        f"{len(failed) or 'No'} record run{'' if len(failed) == 1 else 's'} could not be read.",
        "",
        "## 2 Two-tone linearity",
        "",
        "Tones at 140 and 141 GHz of equal available power are stepped by 2 dB over 26 "
        "runs. The IM3 slope is the least-squares slope of the stronger third-order "
        "product over the runs, counted from the lowest, whose products stay "
        f"{LINEAR_DBC:g} dB under the weaker tone. The output IP3 is extrapolated from "
        "the same runs at slopes 1 and 3. A record passes when the slope is "
        f"{SLOPE_EXPECTED:g} within {SLOPE_TOLERANCE:g} and the IP3 is within "
        f"{IP3_TOLERANCE_DB:g} dB of the model bench's one-point figure (row model_oip3).",
        "",
        "The two-tone records are given in the following table.",
        "",
        *two_tone_table(results),
        "",
        "## 3 Compression",
        "",
        "One tone at 140 GHz is stepped by 1 dB over 51 runs. The gain is the available "
        "power gain, and the input 1 dB compression point is read against the gain of the "
        "lowest run. The extracted figure is row ip1db of the run, from the p1db "
        f"testbench. A record passes when the two agree within {IP1DB_TOLERANCE_DB:g} dB.",
        "",
        "The compression records are given in the following table.",
        "",
        *compression_table(results),
        "",
        reference_note(results),
        "",
        "The curves at tt and fast_cold are drawn in plots/gain_pin.png (`make plot-gain`).",
        "",
        "## 4 Wide S21",
        "",
        "The model's differential S21 from 1 to 300 GHz is set against that of the "
        "extracted amplifier in the run's sp testbench, on the same 1 GHz grid. There is "
        "no pass rule. The table gives the model's S21 less the extracted S21 where the "
        "magnitude of that difference is greatest.",
        "",
        "The differences are given in the following table.",
        "",
        *spectrum_table(results),
        "",
        out_of_band(results),
    ]
    if failed:
        lines += ["", "## 5 Runs that could not be read", "",
                  "The following records have no result, because their runs were refused.",
                  "", *failed]
    return "\n".join(lines) + "\n", not failed


def main(argv):
    if len(argv) != 5:
        print("usage: python doc/records.py RUN RECORDS OUTPUT RUN_NAME", file=sys.stderr)
        return 2
    run, records, output, run_name = argv[1:]
    values_path = Path(run) / "spec" / "values.csv"
    if not values_path.is_file():
        print(f"records: {values_path} is missing", file=sys.stderr)
        return 1
    try:
        values = read_values(values_path, CONFIG)
    except Refusal as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    results = {corner: corner_records(run, records, corner, values) for corner in CORNERS}
    text, complete = document(run, run_name, records, results)
    Path(output).write_text(text)
    for line in failures(results):
        print(f"records: {line[2:]}", file=sys.stderr)
    print(f"records: wrote {output}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
