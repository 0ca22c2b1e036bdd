# ======================================================================
# sp.py   Mixed-mode S-parameter figures from sp.raw
# ======================================================================

import numpy as np
import skrf

from meas import CARRIER_HZ, Refusal
from meas.band import band_values, magnitude_db, value_at
from meas.guard import check_log
from meas.rawfile import read_vectors
from meas.report import main

PORTS = 4
PORT_OHM = 50.0
MIXED_MODE_OHM = [100.0, 100.0, 25.0, 25.0]

GAIN_BAND_HZ = (125e9, 155e9)
MATCH_BAND_HZ = (130e9, 150e9)
STABILITY_BAND_HZ = (1e9, 300e9)


def read_single_ended(path):
    """Four-port network of the inp, inn, outp, outn sweep, 50 ohm ports."""
    names = [f"s_{row}_{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)]
    sweep = read_vectors(path, "frequency", names, complex_data=True)
    frequency = sweep["frequency"]

    single_ended = np.empty((len(frequency), PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            single_ended[:, row, column] = sweep[f"s_{row + 1}_{column + 1}"]

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=single_ended, z0=PORT_OHM)


def read_mixed_mode(path):
    """Frequency and mixed-mode S of the inp, inn, outp, outn sweep."""
    network = read_single_ended(path)
    network.se2gmm(p=2)
    if not np.allclose(network.z0, MIXED_MODE_OHM):
        raise Refusal(f"mixed-mode reference impedances are {network.z0[0]}")
    return network.f, network.s


def rollett(two_port):
    s11, s12 = two_port[:, 0, 0], two_port[:, 0, 1]
    s21, s22 = two_port[:, 1, 0], two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def reduce(folder):
    check_log(folder)
    frequency, mixed = read_mixed_mode(folder / "sp.raw")
    differential = mixed[:, 0:2, 0:2]
    common = mixed[:, 2:4, 2:4]

    s21_db = magnitude_db(differential[:, 1, 0])
    s11_db = magnitude_db(differential[:, 0, 0])
    k_dm, delta_dm = rollett(differential)
    k_cm, delta_cm = rollett(common)

    return {
        "s21_140_db":   value_at(frequency, s21_db, CARRIER_HZ),
        "s21_min_db":   float(np.min(band_values(frequency, s21_db, *GAIN_BAND_HZ))),
        "s11_max_db":   float(np.max(band_values(frequency, s11_db, *MATCH_BAND_HZ))),
        "k_dm_min":     float(np.min(band_values(frequency, k_dm, *STABILITY_BAND_HZ))),
        "delta_dm_max": float(np.max(band_values(frequency, delta_dm, *STABILITY_BAND_HZ))),
        "k_cm_min":     float(np.min(band_values(frequency, k_cm, *STABILITY_BAND_HZ))),
        "delta_cm_max": float(np.max(band_values(frequency, delta_cm, *STABILITY_BAND_HZ))),
        "s21_125_db":   value_at(frequency, s21_db, GAIN_BAND_HZ[0]),
        "s21_155_db":   value_at(frequency, s21_db, GAIN_BAND_HZ[1]),
    }


if __name__ == "__main__":
    main(reduce, "meas.sp")
