# ======================================================================
# noise.py   Noise figure at 140 GHz from noise.raw and ac.raw
# ======================================================================

from meas import CARRIER_HZ, DIFFERENTIAL_OHM
from meas.band import magnitude_db, power_db, value_at
from meas.fundamental import decibel
from meas.guard import check_log
from meas.rawfile import read_vectors
from meas.report import main

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0

# ngspice gives V/sqrt(Hz) unless the deck sets sqrnoise, and the header
# type is the only place where the two differ
DENSITY_TYPE = "voltage^2-density"


def output_density(path):
    sweep = read_vectors(path, "frequency", ["onoise_spectrum"],
                         types={"onoise_spectrum": DENSITY_TYPE})
    density_db = power_db(sweep["onoise_spectrum"])
    return 10 ** (value_at(sweep["frequency"], density_db, CARRIER_HZ) / 10)


def voltage_gain_squared(path):
    sweep = read_vectors(path, "frequency", ["vout"], complex_data=True)
    gain_db = magnitude_db(sweep["vout"])
    return 10 ** (value_at(sweep["frequency"], gain_db, CARRIER_HZ) / 10)


def noise_factor(density, gain_squared):
    source_density = 4 * BOLTZMANN * REFERENCE_KELVIN * DIFFERENTIAL_OHM * gain_squared
    return 1 + density / source_density


def reduce(folder):
    check_log(folder)
    density = output_density(folder / "noise.raw")
    gain_squared = voltage_gain_squared(folder / "ac.raw")
    return {"nf_140_db": decibel(noise_factor(density, gain_squared))}


if __name__ == "__main__":
    main(reduce, "meas.noise")
