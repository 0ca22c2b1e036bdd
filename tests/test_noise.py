# ======================================================================
# test_noise.py   Noise figure of a resistor and of a matched pad
# ======================================================================

import math

import numpy as np
import pytest

from meas.rawfile import read_vectors
from support import assert_refused, edited

SOURCE_OHM = 100.0


def test_series_resistor(simulate, reduce, tmp_path):
    series_ohm = 200.0
    result = reduce("noise", simulate(tmp_path, "noise_resistor.sp"))
    assert result.returncode == 0, result.stderr
    assert result.figures == {"nf_140_db": pytest.approx(10 * math.log10(1 + series_ohm / SOURCE_OHM), abs=0.01)}


def test_pad_noise_figure_is_its_loss(simulate, reduce, tmp_path):
    folder = simulate(tmp_path, "noise_pad.sp")
    result = reduce("noise", folder)
    assert result.returncode == 0, result.stderr

    # Available gain of a matched pad between 100 ohm ends is 4 |H|^2
    sweep = read_vectors(folder / "ac.raw", "frequency", ["vout"], complex_data=True)
    at_carrier = np.argmin(abs(sweep["frequency"] - 140e9))
    loss_db = -10 * math.log10(4 * abs(sweep["vout"][at_carrier]) ** 2)
    assert loss_db == pytest.approx(6.0, abs=0.01)
    assert result.figures == {"nf_140_db": pytest.approx(loss_db, abs=0.01)}


def test_density_in_volts_per_root_hertz_refused(simulate, reduce, tmp_path):
    text = edited("noise_resistor.sp", "set sqrnoise\n", "")
    assert_refused(reduce("noise", simulate(tmp_path, "noise_resistor.sp", text)), "voltage^2-density")


def test_carrier_outside_sweep_refused(simulate, reduce, tmp_path):
    text = edited("noise_resistor.sp", "noise v(outp,outn) vin lin 11 100e9 200e9",
                  "noise v(outp,outn) vin lin 11 150e9 200e9")
    assert_refused(reduce("noise", simulate(tmp_path, "noise_resistor.sp", text)), "outside the sweep")
