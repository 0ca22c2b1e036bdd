# ======================================================================
# test_coil.py   Q of the lumped coil model at 140 GHz
# ======================================================================

import math

import numpy as np
import pytest

from meas.rawfile import read_vectors
from support import ROOT

COIL_MODEL = ROOT / "netlist" / "coil.spice"
OMEGA = 2 * math.pi * 140e9

# Inductance, series-branch admittance and one-port impedance in coil_q.sp
COILS = [(40e-12, "y_2_1", "z_7_7"), (100e-12, "y_4_3", "z_8_8"), (120e-12, "y_6_5", "z_9_9")]


@pytest.fixture(scope="module")
def coil_sweep(simulate, tmp_path_factory):
    folder = simulate(tmp_path_factory.mktemp("coil_q"), "coil_q.sp", extra=[COIL_MODEL])
    names = [name for _, series, port in COILS for name in (series, port)]
    sweep = read_vectors(folder / "coil.raw", "frequency", names, complex_data=True)
    at_carrier = int(np.argmin(abs(sweep["frequency"] - 140e9)))
    assert sweep["frequency"][at_carrier] == pytest.approx(140e9)
    return {name: sweep[name][at_carrier] for name in names}


def one_port_q(inductance):
    """Q of L and R in series, shunted by the winding capacitance at the port."""
    resistance = OMEGA * inductance / 12
    capacitance = 0.03e-15 * inductance / 1e-12
    admittance = 1j * OMEGA * capacitance + 1 / (resistance + 1j * OMEGA * inductance)
    return -admittance.imag / admittance.real


@pytest.mark.parametrize("inductance, series, port", COILS, ids=["40pH", "100pH", "120pH"])
def test_series_branch_q(coil_sweep, inductance, series, port):
    branch = -1 / coil_sweep[series]
    assert branch.imag / branch.real == pytest.approx(12, abs=0.1)
    assert branch.imag / OMEGA == pytest.approx(inductance, rel=1e-3)


@pytest.mark.parametrize("inductance, series, port", COILS, ids=["40pH", "100pH", "120pH"])
def test_one_port_q(coil_sweep, inductance, series, port):
    impedance = coil_sweep[port]
    assert impedance.imag / impedance.real == pytest.approx(one_port_q(inductance), rel=0.01)
