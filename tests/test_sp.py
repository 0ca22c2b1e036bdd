# ======================================================================
# test_sp.py   Mixed-mode figures of pads against their half circuits
# ======================================================================

import numpy as np
import pytest

from support import assert_refused, edited

PORT_OHM = 50.0
GAIN_BAND = (125e9, 155e9)
MATCH_BAND = (130e9, 150e9)
STABILITY_BAND = (1e9, 300e9)


# ----------------------------------------------------------------------
# Half-circuit model
# ----------------------------------------------------------------------
# A pad that is symmetric in its two lines splits into a differential
# half, in which each resistor across the lines counts as half its value
# to ground, and a common-mode half, in which it carries no current. Each
# half is shunt, series, shunt, seen from 50 ohm ports.

def half_circuit_s(series_ohm, shunt_siemens):
    a = 1 + series_ohm * shunt_siemens
    b = series_ohm
    c = shunt_siemens * (2 + series_ohm * shunt_siemens)
    d = a
    denominator = a + b / PORT_OHM + c * PORT_OHM + d
    s11 = (a + b / PORT_OHM - c * PORT_OHM - d) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / PORT_OHM - c * PORT_OHM + d) / denominator
    return s11, s21, s21, s22


def rollett(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def decibel(value):
    return 20 * np.log10(abs(value))


def in_band(frequency, low, high):
    """Sweep points inside the band plus both edges, in rising order."""
    inside = frequency[(frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))]
    return np.unique(np.concatenate([[low], inside, [high]]))


def edge_of(index, values):
    return "low" if index == 0 else "high" if index == len(values) - 1 else "inside"


def expected_figures(pad, frequency):
    """Figures of a pad and the band edge where each worst value lies."""
    ground = 1 / pad["ground_ohm"]
    across = 2 / pad["across_ohm"]

    def mode(points, shunt):
        return half_circuit_s(pad["series"](2 * np.pi * points), shunt * np.ones(len(points)))

    gain_points = in_band(frequency, *GAIN_BAND)
    match_points = in_band(frequency, *MATCH_BAND)
    stability_points = in_band(frequency, *STABILITY_BAND)
    k_dm, delta_dm = rollett(*mode(stability_points, ground + across))
    k_cm, delta_cm = rollett(*mode(stability_points, ground))
    s21_db = decibel(mode(gain_points, ground + across)[2])
    s11_db = decibel(mode(match_points, ground + across)[0])
    at = lambda hertz: float(decibel(mode(np.array([hertz]), ground + across)[2])[0])

    return {
        "s21_140_db":   at(140e9),
        "s21_min_db":   s21_db.min(),
        "s11_max_db":   s11_db.max(),
        "k_dm_min":     k_dm.min(),
        "delta_dm_max": delta_dm.max(),
        "k_cm_min":     k_cm.min(),
        "delta_cm_max": delta_cm.max(),
        "s21_125_db":   at(125e9),
        "s21_155_db":   at(155e9),
    }, {
        "s21":      edge_of(s21_db.argmin(), s21_db),
        "s11":      edge_of(s11_db.argmax(), s11_db),
        "k_dm":     edge_of(k_dm.argmin(), k_dm),
        "delta_dm": edge_of(delta_dm.argmax(), delta_dm),
        "k_cm":     edge_of(k_cm.argmin(), k_cm),
        "delta_cm": edge_of(delta_cm.argmax(), delta_cm),
    }


def assert_figures(figures, expected, db_tolerance):
    assert set(figures) == set(expected)
    for name, value in expected.items():
        if name.endswith("_db"):
            assert figures[name] == pytest.approx(value, abs=db_tolerance), name
        else:
            assert figures[name] == pytest.approx(value, rel=1e-4), name


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------
# Values and sweeps of the decks in tests/cases

RESISTIVE_PAD = {"series": lambda omega: 60.0 + 0 * omega, "ground_ohm": 300.0, "across_ohm": 220.0}
LOWPASS_PAD = {"series": lambda omega: 10.0 + 1j * omega * 60e-12, "ground_ohm": 200.0, "across_ohm": 200.0}
HIGHPASS_PAD = {"series": lambda omega: 10.0 + 1 / (1j * omega * 40e-15), "ground_ohm": 200.0, "across_ohm": 200.0}
FINE_GRID = np.linspace(1e9, 300e9, 300)
COARSE_GRID = np.linspace(1e9, 300e9, 139)


def test_resistive_pad(pad_run, reduce):
    expected, _ = expected_figures(RESISTIVE_PAD, FINE_GRID)
    result = reduce("sp", pad_run)
    assert result.returncode == 0, result.stderr
    assert_figures(result.figures, expected, db_tolerance=1e-3)

    # Both modes differ, so a pairing error cannot pass
    assert abs(expected["k_dm_min"] - expected["k_cm_min"]) > 1
    assert abs(expected["delta_dm_max"] - expected["delta_cm_max"]) > 0.05


def test_swapped_port_is_caught(simulate, reduce, tmp_path):
    text = edited("sp_pad.sp", "portnum 2", "portnum 9")
    text = text.replace("portnum 3", "portnum 2").replace("portnum 9", "portnum 3")
    result = reduce("sp", simulate(tmp_path, "sp_pad.sp", text))
    expected, _ = expected_figures(RESISTIVE_PAD, FINE_GRID)
    assert result.returncode == 0, result.stderr
    assert abs(result.figures["s21_140_db"] - expected["s21_140_db"]) > 1


@pytest.mark.parametrize("deck, pad, grid, worst, tolerance", [
    ("sp_lowpass.sp", LOWPASS_PAD, FINE_GRID,
     {"s21": "high", "s11": "low", "k_dm": "low", "delta_dm": "low", "k_cm": "low", "delta_cm": "low"}, 1e-3),
    ("sp_highpass.sp", HIGHPASS_PAD, COARSE_GRID,
     {"s21": "low", "s11": "high", "k_dm": "high", "delta_dm": "high", "k_cm": "high", "delta_cm": "high"}, 2e-3),
])
def test_worst_band_edge(simulate, reduce, tmp_path, deck, pad, grid, worst, tolerance):
    expected, location = expected_figures(pad, grid)
    assert location == worst
    assert abs(expected["s21_125_db"] - expected["s21_155_db"]) > 0.2

    result = reduce("sp", simulate(tmp_path, deck))
    assert result.returncode == 0, result.stderr
    assert_figures(result.figures, expected, db_tolerance=tolerance)


def test_band_edge_outside_sweep_refused(simulate, reduce, tmp_path):
    text = edited("sp_lowpass.sp", "sp lin 300 1e9 300e9", "sp lin 171 130e9 300e9")
    assert_refused(reduce("sp", simulate(tmp_path, "sp_lowpass.sp", text)), "outside the sweep")
