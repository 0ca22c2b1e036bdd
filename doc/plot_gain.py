# ======================================================================
# plot_gain.py   Gain against input power, model and extracted
# ======================================================================

import sys
from pathlib import Path

import matplotlib

from meas.guard import check_log
from meas.p1db import list_runs, measure_run
from meas.records import compression_points

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "fast_cold"]
COLOURS = {"tt": "tab:blue", "fast_cold": "tab:red"}


def extracted_points(folder):
    log = check_log(folder)
    runs = [measure_run(input_dbm, path) for input_dbm, path in list_runs(folder, log)]
    return [(run["input_dbm"], run["gain_db"]) for run in runs]


def main(run, records, output, run_name):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        model = sorted(compression_points(Path(records) / corner / "compression"))
        extracted = sorted(extracted_points(Path(run) / "spec" / "p1db" / corner))
        axis.plot([point[0] for point in model], [point[1] for point in model],
                  color=COLOURS[corner], label=f"model, {corner}")
        axis.plot([point[0] for point in extracted], [point[1] for point in extracted],
                  color=COLOURS[corner], marker="o", linestyle="none",
                  label=f"extracted, {corner}")

    axis.set_xlabel("Available input power at 140 GHz (dBm)")
    axis.set_ylabel("Available power gain (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title(f"SNOLA gain against input power, {run_name}\n"
                   f"model lines, extracted points (doc/plot_gain.py)", fontsize=8)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: python doc/plot_gain.py RUN RECORDS OUTPUT RUN_NAME", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
