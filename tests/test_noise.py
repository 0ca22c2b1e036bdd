# ======================================================================
# test_noise.py   Noise figure and contributors of resistive networks
# ======================================================================

import math

import numpy as np
import pytest

from meas.rawfile import read_vectors
from support import assert_refused, edited

SOURCE_OHM = 100.0
GROUPS = ["input", "q1", "q2", "cascode", "stage2", "core", "bias"]
SUMMARY = "noise v(outp,outn) vin lin 1 140e9 140e9 1"


def excess(**parts):
    return {f"excess_{group}": pytest.approx(parts.get(group, 0.0), abs=1e-3) for group in GROUPS}


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_series_resistor(simulate, reduce, tmp_path):
    series_ohm = 200.0
    result = reduce("noise", simulate(tmp_path, "noise_resistor.sp"))
    assert result.returncode == 0, result.stderr
    assert result.figures == {
        "nf_140_db": pytest.approx(10 * math.log10(1 + series_ohm / SOURCE_OHM), abs=0.01),
        **excess(input=series_ohm / SOURCE_OHM),
    }


def test_pad_noise_figure_is_its_loss(simulate, reduce, tmp_path):
    folder = simulate(tmp_path, "noise_pad.sp")
    result = reduce("noise", folder)
    assert result.returncode == 0, result.stderr

    # Available gain of a matched pad between 100 ohm ends is 4 |H|^2
    sweep = read_vectors(folder / "ac.raw", "frequency", ["vout"], complex_data=True)
    at_carrier = np.argmin(abs(sweep["frequency"] - 140e9))
    loss_db = -10 * math.log10(4 * abs(sweep["vout"][at_carrier]) ** 2)
    assert loss_db == pytest.approx(6.0, abs=0.01)
    assert result.figures == {
        "nf_140_db": pytest.approx(loss_db, abs=0.01),
        **excess(input=10 ** (loss_db / 10) - 1),
    }


def test_parts_by_group(simulate, reduce, tmp_path):
    # Leg resistances of 10, 20, 30, 15, 40, 35 and 25 ohm, each counted twice
    result = reduce("noise", simulate(tmp_path, "noise_parts.sp"))
    assert result.returncode == 0, result.stderr
    parts = dict(input=0.2, q1=0.4, q2=0.6, cascode=0.3, stage2=0.8, core=0.7, bias=0.5)
    assert result.figures == {
        "nf_140_db": pytest.approx(10 * math.log10(1 + sum(parts.values())), abs=0.01),
        **excess(**parts),
    }


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_density_in_volts_per_root_hertz_refused(simulate, reduce, tmp_path):
    text = edited("noise_resistor.sp", "set sqrnoise\n", "")
    assert_refused(reduce("noise", simulate(tmp_path, "noise_resistor.sp", text)), "voltage^2-density")


def test_carrier_outside_sweep_refused(simulate, reduce, tmp_path):
    text = edited("noise_resistor.sp", "noise v(outp,outn) vin lin 11 100e9 200e9",
                  "noise v(outp,outn) vin lin 11 150e9 200e9")
    assert_refused(reduce("noise", simulate(tmp_path, "noise_resistor.sp", text)), "outside the sweep")


def test_device_outside_every_group_refused(simulate, reduce, tmp_path):
    text = edited("noise_parts.sp", "xlxp  cp    dp    arm r=15", "xlzp  cp    dp    arm r=15")
    assert_refused(reduce("noise", simulate(tmp_path, "noise_parts.sp", text)), "no contributor group")


def test_run_without_summary_refused(simulate, reduce, tmp_path):
    text = edited("noise_parts.sp", SUMMARY, SUMMARY[:-2])
    assert_refused(reduce("noise", simulate(tmp_path, "noise_parts.sp", text)), "no device contributions")


def test_contributions_off_carrier_refused(simulate, reduce, tmp_path):
    text = edited("noise_parts.sp", SUMMARY, SUMMARY.replace("140e9", "150e9"))
    assert_refused(reduce("noise", simulate(tmp_path, "noise_parts.sp", text)), "not the carrier")


def test_missing_contributions_refused(simulate, reduce, tmp_path):
    text = edited("noise_parts.sp", "write noise140.raw all\n", "")
    assert_refused(reduce("noise", simulate(tmp_path, "noise_parts.sp", text)), "noise140.raw: missing")


def test_truncated_contributions_refused(simulate, reduce, tmp_path):
    folder = simulate(tmp_path, "noise_parts.sp")
    raw = folder / "noise140.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    assert_refused(reduce("noise", folder), "noise140.raw")
