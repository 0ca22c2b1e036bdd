# ======================================================================
# test_model.py   Fit of the Verilog-A model
# ======================================================================

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from meas import Refusal
from meas.fundamental import fit_carrier
from meas.model import (compression_current, one_db_drive, output_ip3_dbm, output_resistance,
                        stage1_node, stage2_node, tone_powers_dbm)
from meas.rawfile import read_vectors
from support import CASES, ROOT, assert_refused

FREQUENCY = np.arange(100e9, 200.5e9, 1e9)
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def parallel_rlc(frequency, gm, r, l, c):
    omega = 2 * np.pi * frequency
    return gm / (1 / r + 1j * omega * c + 1 / (1j * omega * l))


# ----------------------------------------------------------------------
# Resonant nodes
# ----------------------------------------------------------------------

def test_stage1_node_returns_r_l_c():
    transfer = parallel_rlc(FREQUENCY, 0.048, 150.0, 33e-12, 40e-15)
    node = stage1_node(FREQUENCY, transfer, 0.048)
    assert node["r1"] == pytest.approx(150.0, rel=0.01)
    assert node["l1"] == pytest.approx(33e-12, rel=0.01)
    assert node["c1"] == pytest.approx(40e-15, rel=0.01)


def test_stage2_node_returns_gm_l_c_beside_the_load():
    # 60 ohm beside the 100 ohm load
    transfer = parallel_rlc(FREQUENCY, 0.04, 37.5, 20e-12, 70e-15)
    node = stage2_node(FREQUENCY, transfer, 60.0)
    assert node["gm2"] == pytest.approx(0.04, rel=0.01)
    assert node["l2"] == pytest.approx(20e-12, rel=0.01)
    assert node["c2"] == pytest.approx(70e-15, rel=0.01)


def test_a_node_tuned_off_the_carrier_is_read_as_such():
    # resonance at 1 / (2 pi sqrt(60p 30f)) = 118.6 GHz, outside the band
    transfer = parallel_rlc(FREQUENCY, 0.05, 90.0, 60e-12, 30e-15)
    node = stage1_node(FREQUENCY, transfer, 0.05)
    assert node["l1"] == pytest.approx(60e-12, rel=0.01)
    assert node["c1"] == pytest.approx(30e-15, rel=0.01)


def test_a_truncated_sweep_is_refused():
    short = FREQUENCY[FREQUENCY <= 128e9]
    with pytest.raises(Refusal, match="the fit needs"):
        stage1_node(short, parallel_rlc(short, 0.05, 150.0, 33e-12, 40e-15), 0.05)


def test_a_flat_transfer_is_refused():
    with pytest.raises(Refusal, match="no resonance"):
        stage1_node(FREQUENCY, np.full(len(FREQUENCY), 3.0 + 0j), 0.05)


def test_output_resistance_from_s22():
    impedance = 1 / (1 / 60.0 + 1j * 2 * np.pi * FREQUENCY * 50e-15
                     + 1 / (1j * 2 * np.pi * FREQUENCY * 30e-12))
    s22 = (impedance - 100) / (impedance + 100)
    assert output_resistance(FREQUENCY, s22) == pytest.approx(60.0, rel=1e-3)


def test_an_active_output_is_refused():
    s22 = np.full(len(FREQUENCY), 1.2 + 0j)
    with pytest.raises(Refusal, match="output conductance"):
        output_resistance(FREQUENCY, s22)


# ----------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------
# The gains are measured on sampled waveforms with the carrier fit of
# the benches, apart from the describing function that the fit uses.

GM, ISAT = 0.05, 8e-3
CARRIER = 140e9


def carrier_gain(peak):
    time = np.arange(0, 30 / CARRIER, 1 / (CARRIER * 64))
    current = ISAT * np.tanh(GM * peak * np.sin(2 * np.pi * CARRIER * time) / ISAT)
    return abs(fit_carrier(time, current)) / peak


def known_one_db_peak():
    """Bisection on the sampled gain itself."""
    target = carrier_gain(1e-4) * 10 ** (-1 / 20)
    low, high = 1e-3, 1.0
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if carrier_gain(middle) > target else (low, middle)
    return low


@pytest.mark.parametrize("share_a", [0.3, 0.5, 0.8])
def test_tanh_compressor_one_db_point(share_a):
    known = known_one_db_peak()
    # tanh(x) compresses by 1 dB at x = 0.7127
    assert known == pytest.approx(0.7127 * ISAT / GM, rel=0.01)
    drive_a, drive_b = share_a * known, 2 * share_a * known
    ratio = carrier_gain(drive_b) / carrier_gain(drive_a)
    isat = compression_current(GM, drive_a, drive_b, ratio)
    found = one_db_drive(GM, isat)
    assert 20 * math.log10(found / known) == pytest.approx(0.0, abs=0.1)


def test_swapped_drives_are_refused():
    with pytest.raises(Refusal, match="not rising"):
        compression_current(GM, 0.2, 0.1, 0.9)


def test_a_stage_without_compression_gets_the_floor():
    isat = compression_current(GM, 0.01, 0.02, 1.001)
    step = GM * 0.02 / isat, GM * 0.01 / isat
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    gain = [2 * np.mean(np.tanh(x * np.sin(theta)) * np.sin(theta)) / x for x in step]
    assert 20 * math.log10(gain[0] / gain[1]) == pytest.approx(-0.01, abs=1e-4)


def test_a_garbled_ratio_is_refused():
    with pytest.raises(Refusal, match="gain ratio"):
        compression_current(GM, 0.01, 0.02, float("nan"))


# ----------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------

A1, A3 = 4.0, 2.0


def cubic_oip3_dbm():
    """Tones of peak A at the input give IM3 = 3/4 a3 A^3, which meets a1 A
    at A^2 = 4 a1 / (3 a3); each tone then has a1 A at the output."""
    peak = math.sqrt(4 * A1 / (3 * A3)) * A1
    return 10 * math.log10(peak ** 2 / (2 * 100) / 1e-3)


def test_two_tone_run_on_a_cubic(simulate, tmp_path):
    folder = simulate(tmp_path, "two_tone_cubic.sp")
    wave = read_vectors(folder / "lna_tran.raw", "time", ["vout"])
    oip3 = output_ip3_dbm(tone_powers_dbm(wave["time"], wave["vout"]))
    assert oip3 == pytest.approx(cubic_oip3_dbm(), abs=0.5)
    assert 23 < cubic_oip3_dbm() < 23.6


def sampled_cubic(duration, step):
    time = np.arange(0, duration, step)
    tones = 0.1 * (np.sin(2 * np.pi * 140e9 * time) + np.sin(2 * np.pi * 141e9 * time))
    return time, A1 * tones - A3 * tones ** 3


def test_two_tone_samples_of_a_cubic():
    time, vout = sampled_cubic(2.5e-9, 0.1e-12)
    assert output_ip3_dbm(tone_powers_dbm(time, vout)) == pytest.approx(cubic_oip3_dbm(), abs=0.5)


def test_a_truncated_two_tone_record_is_refused():
    time, vout = sampled_cubic(1.5e-9, 0.1e-12)
    with pytest.raises(Refusal, match="shorter than"):
        tone_powers_dbm(time, vout)


def test_a_coarse_two_tone_record_is_refused():
    time, vout = sampled_cubic(2.5e-9, 1e-12)
    with pytest.raises(Refusal, match="too coarse"):
        tone_powers_dbm(time, vout)


@pytest.mark.parametrize("low, high, im3_low, im3_high", [
    (-10.0, -11.0, -50.0, -48.0),
    (-11.0, -10.0, -48.0, -50.0),
])
def test_ip3_takes_the_weaker_tone_and_the_stronger_product(low, high, im3_low, im3_high):
    powers = {"low": low, "high": high, "im3_low": im3_low, "im3_high": im3_high}
    assert output_ip3_dbm(powers) == pytest.approx(-11.0 + 37.0 / 2)


def test_products_above_the_tones_are_refused():
    with pytest.raises(Refusal, match="not under the tones"):
        output_ip3_dbm({"low": -10.0, "high": -10.0, "im3_low": -5.0, "im3_high": -50.0})


# ----------------------------------------------------------------------
# The whole fit on an ideal amplifier of known parameters
# ----------------------------------------------------------------------
# The bench's own amplifier decks run on tests/cases/model_amp.spice in
# place of the cells, then the fit, OpenVAF and the model's decks.

KNOWN = {"r1": 150.0, "l1": 33e-12, "c1": 40e-15, "isat1": 7e-3,
         "gm2": 40e-3, "r2": 60.0, "l2": 20e-12, "c2": 70e-15, "isat2": 20e-3}
THERMAL_VOLT = BOLTZMANN * 300.15 / ELECTRON


def model_step(step, folder):
    env = dict(os.environ, SIGNOFF_TEMP="27", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "meas.model", step, str(folder)], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=300, check=False)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def run_deck(ngspice, folder, name):
    with open(folder / f"{name}.log", "w") as log:
        subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, timeout=300, check=True)


@pytest.fixture(scope="module")
def fitted(ngspice, tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_fit")
    for deck in (ROOT / "bench" / "model").glob("*.sp"):
        shutil.copy(deck, folder)
    (folder / "amp.spice").write_text(
        f".param vdd = 2.5\n.temp 27\n.include {CASES / 'model_amp.spice'}\n")
    run_deck(ngspice, folder, "amp_sp")
    assert model_step("drive", folder).returncode == 0
    run_deck(ngspice, folder, "amp_noise")
    run_deck(ngspice, folder, "amp_tran")
    fit = figures_of(model_step("fit", folder))
    return folder, fit


def test_fit_returns_the_known_amplifier(fitted):
    _, fit = fitted
    assert fit["gm1_ms"] == pytest.approx(1e3 * 5e-3 / (4 * THERMAL_VOLT), rel=0.01)
    assert fit["r1_ohm"] == pytest.approx(KNOWN["r1"], rel=0.01)
    assert fit["l1_ph"] == pytest.approx(1e12 * KNOWN["l1"], rel=0.01)
    assert fit["c1_ff"] == pytest.approx(1e15 * KNOWN["c1"], rel=0.01)
    assert fit["gm2_ms"] == pytest.approx(1e3 * KNOWN["gm2"], rel=0.01)
    assert fit["r2_ohm"] == pytest.approx(KNOWN["r2"], rel=0.01)
    assert fit["l2_ph"] == pytest.approx(1e12 * KNOWN["l2"], rel=0.01)
    assert fit["c2_ff"] == pytest.approx(1e15 * KNOWN["c2"], rel=0.01)
    assert fit["isat1_ma"] == pytest.approx(1e3 * KNOWN["isat1"], rel=0.03)
    assert fit["isat2_ma"] == pytest.approx(1e3 * KNOWN["isat2"], rel=0.03)
    assert fit["istage1_ma"] == pytest.approx(5.0, rel=1e-3)
    assert fit["istage2_ma"] == pytest.approx(6.0, rel=1e-3)
    # the tank resistors are the only noise, 4kT/R at 27 C
    for stage, key in ((1, "r1"), (2, "r2")):
        expected = 1e12 * math.sqrt(4 * BOLTZMANN * 300.15 / KNOWN[key])
        assert fit[f"in{stage}_pa"] == pytest.approx(expected, rel=0.02)


def test_compiled_model_matches_the_known_amplifier(fitted, ngspice, tmp_path):
    source, _ = fitted
    folder = tmp_path / "lna"
    shutil.copytree(source, folder)
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    subprocess.run([openvaf, str(ROOT / "model" / "snola_lna.va"), "-o", "snola_lna.osdi"],
                   cwd=folder, capture_output=True, timeout=300, check=True)
    for deck in ("lna_sp", "lna_noise", "lna_tran"):
        run_deck(ngspice, folder, deck)
    report = figures_of(model_step("report", folder))
    assert report["s21_err_db"] < 0.05
    assert report["nf_err_db"] < 0.05
    assert 15 < report["amp_s21_140_db"] < 25


@pytest.mark.parametrize("damage", ["missing", "truncated", "error", "no_current", "collapsed"])
def test_a_damaged_run_fails_the_fit(fitted, tmp_path, damage):
    source, _ = fitted
    folder = tmp_path / damage
    shutil.copytree(source, folder)
    if damage == "missing":
        (folder / "amp_tran_b.raw").unlink()
        reason = "amp_tran_b.raw: missing"
    elif damage == "truncated":
        data = (folder / "amp_ac.raw").read_bytes()
        (folder / "amp_ac.raw").write_bytes(data[: len(data) // 2])
        reason = "amp_ac.raw"
    elif damage == "error":
        with open(folder / "amp_noise.log", "a") as log:
            log.write("Error: no such vector vo1\n")
        reason = "amp_noise.log"
    elif damage == "no_current":
        log = folder / "amp_sp.log"
        log.write_text(log.read_text().replace("istage1_ma", "istage_ma"))
        reason = "istage1_ma"
    else:
        log = folder / "amp_sp.log"
        log.write_text(re.sub(r"istage2_ma = \S+", "istage2_ma = 0.4", log.read_text()))
        reason = "the bias has collapsed"
    assert_refused(model_step("fit", folder), reason)
