# ======================================================================
# test_rppd.py   Thermal noise of the kit rppd resistor
# ======================================================================

import re

import pytest
from scipy.constants import Boltzmann, zero_Celsius

from meas.rawfile import read_vectors
from support import KIT


def test_rppd_noise_is_4ktr(simulate, pdk_root, tmp_path):
    spiceinit = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    folder = simulate(tmp_path, "rppd_noise.sp", extra=[spiceinit],
                      environment={"PDK_ROOT": str(pdk_root), "PDK": KIT})
    log = (folder / "run.log").read_text()
    temperature = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    assert temperature, log

    impedance = read_vectors(folder / "ac.raw", "frequency", ["zin"], complex_data=True)
    noise = read_vectors(folder / "noise.raw", "frequency", ["onoise_spectrum"],
                         types={"onoise_spectrum": "voltage^2-density"})
    resistance = impedance["zin"].real
    assert 900 < resistance[1] < 1300

    kelvin = float(temperature[-1]) + zero_Celsius
    expected = 4 * Boltzmann * kelvin * resistance
    assert noise["onoise_spectrum"] == pytest.approx(expected, rel=0.02)
