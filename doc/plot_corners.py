# ======================================================================
# plot_corners.py   Datasheet S-parameter and noise plots at every corner
# ======================================================================

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from meas import CARRIER_HZ, Refusal
from meas.band import magnitude_db
from meas.fundamental import decibel
from meas.guard import check_log
from meas.noise import noise_factor, output_density_db, voltage_gain_db
from meas.sp import GAIN_BAND_HZ, MATCH_BAND_HZ, read_mixed_mode
from meas.views import LIMITS, bench_folder

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPAN_GHZ = (100, 200)
LIMIT_STYLE = {"color": "red", "linestyle": "--", "linewidth": 1.2}
DPI = 90


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def read_limits(path):
    text = tomllib.loads(Path(path).read_text())
    corners = [corner["name"] for corner in text["corner"]]
    rows = {row["name"]: row for row in text["spec"]}
    return corners, rows


def run_folder(run, bench, corner):
    folder = bench_folder(run, bench, corner)
    check_log(folder)
    return folder


def differential_db(run, corner):
    frequency, mixed = read_mixed_mode(run_folder(run, "sp", corner) / "sp.raw")
    return frequency, {
        "S21": magnitude_db(mixed[:, 1, 0]),
        "S11": magnitude_db(mixed[:, 0, 0]),
        "S22": magnitude_db(mixed[:, 1, 1]),
    }


def noise_figure_db(run, corner):
    folder = run_folder(run, "noise", corner)
    frequency, density_db = output_density_db(folder / "noise.raw")
    gain_hz, gain_db = voltage_gain_db(folder / "ac.raw")
    if len(gain_hz) != len(frequency) or not np.allclose(gain_hz, frequency, rtol=1e-9):
        raise Refusal(f"{folder}: noise.raw and ac.raw are not on one sweep")
    factor = noise_factor(10 ** (density_db / 10), 10 ** (gain_db / 10))
    return frequency, np.array([decibel(value) for value in factor])


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def draw(axis, frequency, values, corner):
    shown = (frequency >= SPAN_GHZ[0] * 1e9) & (frequency <= SPAN_GHZ[1] * 1e9)
    axis.plot(frequency[shown] / 1e9, values[shown], label=corner, linewidth=1)


def carrier_limit(axis, value, marker, label=None):
    carrier_ghz = CARRIER_HZ / 1e9
    axis.plot([carrier_ghz - 3, carrier_ghz + 3], [value, value], label=label, **LIMIT_STYLE)
    axis.plot(carrier_ghz, value, marker=marker, color=LIMIT_STYLE["color"], markersize=6)


def dress(axis, label):
    axis.axvspan(GAIN_BAND_HZ[0] / 1e9, GAIN_BAND_HZ[1] / 1e9, color="0.92", zorder=0)
    axis.set_xlim(*SPAN_GHZ)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(label)
    axis.grid(True, linewidth=0.3)


def footer(figure, run_name):
    figure.text(0.01, 0.01, f"Extracted core, bias blocks as schematics, {run_name}",
                fontsize=7, color="0.3")


def plot_sparams(curves, rows, run_name, output):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.6), dpi=DPI)
    for axis, name in zip(axes, ["S21", "S11", "S22"]):
        for corner, (frequency, values) in curves.items():
            draw(axis, frequency, values[name], corner)
        dress(axis, f"Differential {name} (dB)")

    carrier_limit(axes[0], rows["s21_140"]["min"], "^")
    axes[0].hlines(rows["s21_band"]["min"], GAIN_BAND_HZ[0] / 1e9, GAIN_BAND_HZ[1] / 1e9,
                   label="limit", **LIMIT_STYLE)
    axes[1].hlines(rows["s11_band"]["max"], MATCH_BAND_HZ[0] / 1e9, MATCH_BAND_HZ[1] / 1e9,
                   **LIMIT_STYLE)
    axes[0].legend(fontsize=7, loc="lower center")

    figure.suptitle("SNOLA differential S-parameters at every corner", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run_name)
    figure.savefig(output)
    plt.close(figure)


def plot_noise(curves, rows, run_name, output):
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=DPI)
    for corner, (frequency, values) in curves.items():
        draw(axis, frequency, values, corner)
    dress(axis, "Noise figure (dB)")

    carrier_limit(axis, rows["nf_140"]["max"], "v", label="limit")
    axis.legend(fontsize=7)

    figure.suptitle("SNOLA noise figure at every corner", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run_name)
    figure.savefig(output)
    plt.close(figure)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("run", help="run folder, such as build/signoff/snola")
    parser.add_argument("run_name", help="name of the run for the footer")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    arguments = parser.parse_args()

    try:
        if not Path(arguments.run).is_dir():
            raise Refusal(f"{arguments.run}: no such run folder")
        corners, rows = read_limits(LIMITS)
        sparams = {corner: differential_db(arguments.run, corner) for corner in corners}
        noise = {corner: noise_figure_db(arguments.run, corner) for corner in corners}
    except Refusal as error:
        print(f"plot_corners: refused: {error}", file=sys.stderr)
        sys.exit(2)

    output = Path(arguments.out)
    output.mkdir(parents=True, exist_ok=True)
    plot_sparams(sparams, rows, arguments.run_name, output / "sparams.png")
    plot_noise(noise, rows, arguments.run_name, output / "nf.png")
    for name in ["sparams.png", "nf.png"]:
        print(f"{output / name} {(output / name).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
