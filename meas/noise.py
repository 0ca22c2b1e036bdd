# ======================================================================
# noise.py   Noise figure and its contributors at 140 GHz
# ======================================================================

import re

import numpy as np

from meas import CARRIER_HZ, DIFFERENTIAL_OHM, Refusal
from meas.band import magnitude_db, power_db, value_at
from meas.fundamental import decibel
from meas.guard import check_log
from meas.rawfile import check_axis, check_data, open_checked, read_vectors
from meas.report import main

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0

# ngspice gives V/sqrt(Hz) unless the deck sets sqrnoise, and the header
# type is the only place where the two differ
DENSITY_TYPE = "voltage^2-density"

# Contributor groups, matched in this order against the device path of
# each noise source. An extracted core numbers its devices (x12), because
# parallel instances cannot be told apart, so they count as one group.
# Whatever else sits in the core is bias or decoupling.
GROUPS = [
    ("input",   r"^xdut\.(xlin[pn]|xsb1[pn]|xsl1[pn]|xse1[pn]|xcore\.xcin[pn])\."),
    ("q1",      r"^xdut\.xcore\.xq1[pn][abc]\."),
    ("q2",      r"^xdut\.xcore\.xq2[pn][abc]\."),
    ("cascode", r"^xdut\.(xlx[pn]|xsc1[pn]|xsx1[pn]|xld1[pn]|xso1[pn]|xsv1[pn])\."),
    ("stage2",  r"^xdut\.(xcore\.(xq3[pn][ab]|xq4[pn][ab]|xcm[pn]|xcout[pn])|xlm[pn]|xsb3[pn]|xsl3[pn]"
                r"|xse3[pn]|xld2[pn]|xso2[pn]|xsv2[pn])\."),
    ("core",    r"^xdut\.xcore\.x\d+\."),
    ("bias",    r"^(xdut\.(xref|xcbias|xcore|xdecap)\.|rbond$)"),
]

# The device totals must add up to the output spectrum
SUM_TOLERANCE = 1e-3


def output_density_db(path):
    sweep = read_vectors(path, "frequency", ["onoise_spectrum"],
                         types={"onoise_spectrum": DENSITY_TYPE})
    return sweep["frequency"], power_db(sweep["onoise_spectrum"])


def voltage_gain_db(path):
    sweep = read_vectors(path, "frequency", ["vout"], complex_data=True)
    return sweep["frequency"], magnitude_db(sweep["vout"])


def output_density(path):
    frequency, density_db = output_density_db(path)
    return 10 ** (value_at(frequency, density_db, CARRIER_HZ) / 10)


def voltage_gain_squared(path):
    frequency, gain_db = voltage_gain_db(path)
    return 10 ** (value_at(frequency, gain_db, CARRIER_HZ) / 10)


def source_density(gain_squared):
    return 4 * BOLTZMANN * REFERENCE_KELVIN * DIFFERENTIAL_OHM * gain_squared


def noise_factor(density, gain_squared):
    return 1 + density / source_density(gain_squared)


def device_name(vector):
    # onoise_q.xdut.xcore.xq1p.qnpn13g2 names a device in a subcircuit,
    # onoise_rbond one at the top level
    name = vector[len("onoise_"):]
    return name.split(".", 1)[1] if re.match(r"^\w\.", name) else name


def group_of(vector):
    name = device_name(vector.lower())
    for group, pattern in GROUPS:
        if re.search(pattern, name):
            return group
    raise Refusal(f"noise source '{vector}' belongs to no contributor group")


def device_totals(path):
    """Density of each device at the carrier, from a one-point .noise run
    with one point a summary."""
    raw, points, names = open_checked(path)
    if points != 1 or names[0].lower() != "frequency":
        raise Refusal(f"{path}: expected one frequency point, found {points} of '{names[0]}'")
    frequency = check_axis(check_data(np.asarray(raw.get_axis()), points, path, names[0]), path)
    if abs(frequency[0] / CARRIER_HZ - 1) > 1e-9:
        raise Refusal(f"{path}: contributions are at {frequency[0] / 1e9:g} GHz, not the carrier")

    # A device total is a vector that no other vector extends with a suffix
    noise = [name for name in names if name.lower().startswith("onoise_")]
    lowered = {name.lower() for name in noise}
    totals = {}
    for name in noise:
        low = name.lower()
        if low == "onoise_spectrum":
            continue
        if any(low.startswith(other + "_") for other in lowered if other != low):
            continue
        trace = raw.get_trace(name)
        if trace.whattype != DENSITY_TYPE:
            raise Refusal(f"{path}: '{name}' is of type '{trace.whattype}', expected '{DENSITY_TYPE}'")
        totals[name] = float(check_data(np.asarray(trace.get_wave(0)), points, path, name)[0])
    if not totals:
        raise Refusal(f"{path}: no device contributions, run .noise with one point a summary")
    if "onoise_spectrum" not in lowered:
        raise Refusal(f"{path}: no onoise_spectrum")
    spectrum = float(np.asarray(raw.get_trace(
        next(name for name in noise if name.lower() == "onoise_spectrum")).get_wave(0))[0])
    total = sum(totals.values())
    if not abs(total / spectrum - 1) <= SUM_TOLERANCE:
        raise Refusal(f"{path}: device contributions add up to {total:.4g}, spectrum is {spectrum:.4g}")
    return totals, spectrum


def excess_parts(totals, gain_squared):
    """Each group's part of F - 1."""
    parts = {group: 0.0 for group, _ in GROUPS}
    for name, density in totals.items():
        parts[group_of(name)] += density / source_density(gain_squared)
    return parts


def reduce(folder):
    check_log(folder)
    density = output_density(folder / "noise.raw")
    gain_squared = voltage_gain_squared(folder / "ac.raw")
    totals, spectrum = device_totals(folder / "noise140.raw")
    if not abs(spectrum / density - 1) <= SUM_TOLERANCE:
        raise Refusal(f"carrier density is {spectrum:.4g} in noise140.raw and {density:.4g} in noise.raw")
    figures = {"nf_140_db": decibel(noise_factor(density, gain_squared))}
    for group, part in excess_parts(totals, gain_squared).items():
        figures[f"excess_{group}"] = part
    return figures


if __name__ == "__main__":
    main(reduce, "meas.noise")
