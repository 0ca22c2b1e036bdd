# ======================================================================
# test_p1db.py   Compression point of synthetic amplifiers
# ======================================================================

import math

import numpy as np
import pytest

from meas import Refusal
from meas.p1db import compression_input
from support import CASES, assert_refused

SWEEP = CASES / "p1db_sweep.inc"
TANH_GAIN = 5.0
TANH_SWING = 0.4
REFERENCE_DBM = -40.0


# ----------------------------------------------------------------------
# Tanh describing function
# ----------------------------------------------------------------------
# The carrier of swing*tanh(gain*e/swing) for e = peak*sin(theta), by the
# trapezoidal rule over one period, which is exact to rounding for a
# smooth periodic integrand.

def tanh_gain_db(input_dbm):
    available = 1e-3 * 10 ** (input_dbm / 10)
    peak = math.sqrt(8 * 100 * available)
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    output = TANH_SWING * np.tanh(TANH_GAIN * peak * np.sin(theta) / TANH_SWING)
    carrier = 2 * np.mean(output * np.sin(theta))
    return 10 * math.log10(carrier ** 2 / 200 / available)


def tanh_compression_dbm():
    target = tanh_gain_db(REFERENCE_DBM) - 1
    low, high = REFERENCE_DBM, 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if tanh_gain_db(middle) > target else (low, middle)
    return low


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def test_tanh_compressor(simulate, reduce, tmp_path):
    result = reduce("p1db", simulate(tmp_path, "p1db_tanh.sp", extra=[SWEEP]))
    assert result.returncode == 0, result.stderr

    input_dbm = tanh_compression_dbm()
    reference_db = tanh_gain_db(REFERENCE_DBM)
    assert -25 < input_dbm < -23
    assert result.figures["ip1db_dbm"] == pytest.approx(input_dbm, abs=0.1)
    assert result.figures["op1db_dbm"] == pytest.approx(input_dbm + reference_db - 1, abs=0.1)
    assert result.figures["gain_ss_db"] == pytest.approx(reference_db, abs=0.01)
    assert result.figures["istage2_ref_ma"] == pytest.approx(6.0, abs=1e-6)
    assert set(result.figures) == {"ip1db_dbm", "op1db_dbm", "gain_ss_db", "istage2_ref_ma"}


@pytest.mark.parametrize("deck, reason", [
    ("p1db_flat.sp", "compresses"),
    ("p1db_collapsed.sp", "collapsed"),
    ("p1db_drift.sp", "istage2 moved"),
])
def test_untrustworthy_sweep_refused(simulate, reduce, tmp_path, deck, reason):
    assert_refused(reduce("p1db", simulate(tmp_path, deck, extra=[SWEEP])), reason)


def test_missing_run_refused(simulate, reduce, tmp_path):
    folder = simulate(tmp_path / "run", "p1db_tanh.sp", extra=[SWEEP])
    (folder / "p1db_7.raw").unlink()
    assert_refused(reduce("p1db", folder), "raw files for runs")


def test_short_run_refused(simulate, reduce, tmp_path):
    text = SWEEP.read_text().replace("tran 0.2p 3.5n 0 0.2p", "tran 0.2p 2.5n 0 0.2p")
    assert text != SWEEP.read_text()
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / SWEEP.name).write_text(text)
    assert_refused(reduce("p1db", simulate(folder, "p1db_tanh.sp")), "misses the window")


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

def runs(points):
    return [{"input_dbm": dbm, "gain_db": gain} for dbm, gain in points]


def test_interpolation_between_bracketing_runs():
    points = [(-40, 20.0), (-30, 19.8), (-20, 18.4), (-10, 15.0)]
    assert compression_input(runs(points), 20.0) == pytest.approx(-30 + 10 * 0.8 / 1.4)


def test_run_order_does_not_matter():
    points = [(-40, 20.0), (-10, 15.0), (-20, 18.4), (-30, 19.8)]
    assert compression_input(runs(points), 20.0) == pytest.approx(-30 + 10 * 0.8 / 1.4)


def test_first_crossing_is_taken():
    points = [(-40, 20.0), (-30, 18.0), (-20, 19.5), (-10, 17.0)]
    assert compression_input(runs(points), 20.0) == pytest.approx(-40 + 10 * 1.0 / 2.0)


def test_expansion_alone_does_not_compress():
    with pytest.raises(Refusal):
        compression_input(runs([(-40, 20.0), (-30, 20.5), (-20, 19.2)]), 20.0)
