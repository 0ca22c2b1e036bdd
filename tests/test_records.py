# ======================================================================
# test_records.py   Reduction of the model records
# ======================================================================

import math

import numpy as np
import pytest

from meas import Refusal
from meas.model import emf_peak
from meas.records import (agreement_span, compression_record, im3_fit, largest_difference, one_db_input,
                          spectrum_record, two_tone_record)

A1, A3 = 4.0, 2.0
SWING, VOLTAGE_GAIN = 0.4, 5.0


def dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * 100) / 1e-3)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
# Each tone of peak A through a1 x - a3 x^3 gives a1 A - 9/4 a3 A^3 at its
# own frequency and 3/4 a3 A^3 at each product. The lines meet at
# A^2 = 4 a1 / (3 a3), where each tone is a1 A at the output.

def cubic_oip3_dbm():
    return dbm(A1 * math.sqrt(4 * A1 / (3 * A3)))


def cubic_powers(input_dbm, low_offset=0.0, high_offset=0.0):
    incident = emf_peak(input_dbm) / 2
    tone = dbm(A1 * incident - 2.25 * A3 * incident ** 3)
    product = dbm(0.75 * A3 * incident ** 3)
    return {"low": tone + low_offset, "high": tone + high_offset,
            "im3_low": product + high_offset, "im3_high": product + low_offset}


def tanh_gain_db(input_dbm):
    """Available gain of swing tanh(gain e / swing), by its describing function."""
    emf = emf_peak(input_dbm)
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    carrier = 2 * np.mean(SWING * np.tanh(VOLTAGE_GAIN * emf * np.sin(theta) / SWING)
                          * np.sin(theta))
    return 20 * math.log10(2 * carrier / emf)


def tanh_one_db_dbm():
    target = tanh_gain_db(-60) - 1
    low, high = -60.0, 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if tanh_gain_db(middle) > target else (low, middle)
    return low


# ----------------------------------------------------------------------
# Two-tone sweep
# ----------------------------------------------------------------------

def test_cubic_sweep_gives_slope_three_and_its_ip3():
    assert 23 < cubic_oip3_dbm() < 23.6
    fit = im3_fit([(pin, cubic_powers(pin)) for pin in range(-40, 5, 2)])
    assert fit["slope"] == pytest.approx(3.0, abs=0.01)
    assert fit["oip3_dbm"] == pytest.approx(cubic_oip3_dbm(), abs=0.2)
    assert fit["top_dbm"] == -10


@pytest.mark.parametrize("low_offset, high_offset", [(0.0, -1.0), (-1.0, 0.0)])
def test_the_weaker_tone_and_the_stronger_product_are_taken(low_offset, high_offset):
    fit = im3_fit([(pin, cubic_powers(pin, low_offset, high_offset)) for pin in range(-40, 5, 2)])
    # the weaker tone is 1 dB down and the stronger product is not
    assert fit["oip3_dbm"] == pytest.approx(cubic_oip3_dbm() - 1.5, abs=0.2)


def test_cubic_deck_gives_slope_three_and_its_ip3(simulate, tmp_path):
    folder = simulate(tmp_path, "records_cubic.sp")
    (folder / "run.log").rename(folder / "two_tone.log")
    record = two_tone_record(folder, cubic_oip3_dbm())
    assert record["slope"] == pytest.approx(3.0, abs=0.01)
    assert record["difference_db"] == pytest.approx(0.0, abs=0.2)
    assert record["passed"]
    assert not two_tone_record(folder, cubic_oip3_dbm() + 0.6)["passed"]


def test_a_sweep_too_short_for_the_fit_is_refused():
    with pytest.raises(Refusal, match="the fit needs"):
        im3_fit([(pin, cubic_powers(pin)) for pin in (-14, -12, -10, -8, -6)])


def test_a_floor_under_the_products_is_refused():
    points = [(pin, cubic_powers(pin)) for pin in range(-40, 5, 2)]
    points[0][1]["im3_low"] = points[0][1]["low"] - 30
    with pytest.raises(Refusal, match="keep the products"):
        im3_fit(points)


# ----------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------

@pytest.mark.parametrize("step", [1, 2])
def test_tanh_sweep_gives_its_one_db_point(step):
    known = tanh_one_db_dbm()
    assert -25 < known < -23
    points = [(pin, tanh_gain_db(pin)) for pin in range(-60, -12, step)]
    assert one_db_input(points) == pytest.approx(known, abs=0.1)
    assert one_db_input(points[::-1]) == pytest.approx(known, abs=0.1)


def test_tanh_deck_gives_its_one_db_point(simulate, tmp_path):
    folder = simulate(tmp_path, "records_tanh.sp")
    (folder / "run.log").rename(folder / "compression.log")
    record = compression_record(folder, -24.0)
    assert record["ip1db_dbm"] == pytest.approx(tanh_one_db_dbm(), abs=0.1)
    assert record["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert record["passed"]
    assert not compression_record(folder, record["ip1db_dbm"] + 1.1)["passed"]
    assert not compression_record(folder, record["ip1db_dbm"] - 1.1)["passed"]


def test_a_sweep_that_never_compresses_is_refused():
    points = [(pin, tanh_gain_db(pin)) for pin in range(-60, -28, 2)]
    with pytest.raises(Refusal, match="compresses the gain"):
        one_db_input(points)


def test_a_sweep_that_starts_compressed_is_refused():
    points = [(pin, tanh_gain_db(pin)) for pin in range(-36, -12, 2)]
    with pytest.raises(Refusal, match="under the 1 dB point"):
        one_db_input(points)


def test_too_few_runs_are_refused():
    with pytest.raises(Refusal, match="the sweep needs"):
        one_db_input([(-60, 20.0), (-20, 19.5), (-10, 15.0)])


@pytest.fixture
def tanh_run(simulate, tmp_path):
    folder = simulate(tmp_path / "run", "records_tanh.sp")
    (folder / "run.log").rename(folder / "compression.log")
    return folder


def test_a_truncated_run_file_is_refused(tanh_run):
    path = tanh_run / "compression_4.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(Refusal, match="compression_4.raw"):
        compression_record(tanh_run, -24.0)


def test_a_missing_run_file_is_refused(tanh_run):
    (tanh_run / "compression_7.raw").unlink()
    with pytest.raises(Refusal, match="raw files for runs"):
        compression_record(tanh_run, -24.0)


def test_a_log_with_an_error_is_refused(tanh_run):
    log = tanh_run / "compression.log"
    log.write_text(log.read_text() + "Error: no such vector vout\n")
    with pytest.raises(Refusal, match="compression.log: .Error"):
        compression_record(tanh_run, -24.0)


def test_a_missing_log_is_refused(tmp_path):
    with pytest.raises(Refusal, match="missing"):
        compression_record(tmp_path, -24.0)


# ----------------------------------------------------------------------
# Wide S21
# ----------------------------------------------------------------------

@pytest.mark.parametrize("difference", [[0.5, -1.5, 1.0, 0.2], [0.2, 1.0, -1.5, 0.5]])
def test_the_largest_difference_keeps_its_sign_and_place(difference):
    frequency = np.array([120e9, 130e9, 140e9, 150e9])
    value, where = largest_difference(frequency, np.array(difference), 120e9, 150e9)
    assert value == -1.5
    assert where == frequency[difference.index(-1.5)]


def test_a_band_outside_the_sweep_is_refused():
    with pytest.raises(Refusal, match="outside the sweep"):
        largest_difference(np.array([130e9, 140e9]), np.zeros(2), 125e9, 140e9)


def test_a_model_equal_to_the_amplifier_differs_by_nothing(pad_run, tmp_path):
    folder = tmp_path / "spectrum"
    folder.mkdir()
    (folder / "spectrum.raw").write_bytes((pad_run / "sp.raw").read_bytes())
    (folder / "spectrum.log").write_text((pad_run / "run.log").read_text())
    record = spectrum_record(folder, pad_run / "sp.raw")
    assert record["band_db"] == pytest.approx(0.0, abs=1e-9)
    assert record["start_hz"] == 1e9 and record["stop_hz"] == 300e9


def test_different_sweeps_are_refused(simulate, pad_run, tmp_path):
    other = simulate(tmp_path / "highpass", "sp_highpass.sp")
    folder = tmp_path / "spectrum"
    folder.mkdir()
    (folder / "spectrum.raw").write_bytes((other / "sp.raw").read_bytes())
    (folder / "spectrum.log").write_text((other / "run.log").read_text())
    with pytest.raises(Refusal, match="different sweeps"):
        spectrum_record(folder, pad_run / "sp.raw")


def test_the_agreement_span_stops_at_the_first_miss_either_side():
    frequency = np.arange(100e9, 181e9, 10e9)
    difference = np.array([0.0, 5.0, 1.0, 2.0, 0.0, -2.5, -3.5, 0.0, 9.0])
    assert agreement_span(frequency, difference) == (120e9, 150e9)
    assert agreement_span(frequency, -difference[::-1] * 0.1) == (100e9, 180e9)


def test_a_model_that_misses_at_the_carrier_has_no_span():
    frequency = np.arange(100e9, 181e9, 10e9)
    with pytest.raises(Refusal, match="140 GHz"):
        agreement_span(frequency, np.full(len(frequency), 4.0))


# ----------------------------------------------------------------------
# Records document
# ----------------------------------------------------------------------

def records_main(*arguments):
    from doc.records import main
    return main(["records.py", *map(str, arguments)])


def test_a_corner_without_runs_is_listed_and_fails(simulate, tmp_path):
    run, records = tmp_path / "run", tmp_path / "records"
    folder = simulate(records / "tt" / "compression", "records_tanh.sp")
    (folder / "run.log").rename(folder / "compression.log")
    card = ".model snola_fit snola_lna gm1=0.05\n"
    (folder / "lna.spice").write_text(card)
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    (run / "spec" / "model" / "tt" / "lna.spice").write_text(card)
    (run / "spec" / "p1db" / "tt").mkdir(parents=True)
    (run / "spec" / "p1db" / "tt" / "post.log").write_text("gain_ss_db = 19.9\n")
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nip1db,tt,-22.5,dBm,schematic\n")

    output = tmp_path / "records.md"
    assert records_main(run, records, output, "signoff run of nothing") == 1
    text = output.read_text()
    assert "| tt | -50 to -18 | 20.00 | 19.90 |" in text
    assert "| MISS |" in text
    assert "- slow_hot, compression:" in text

    (run / "spec" / "model" / "tt" / "lna.spice").write_text(card.replace("0.05", "0.06"))
    assert records_main(run, records, output, "signoff run of nothing") == 1
    assert "is not the model card" in output.read_text()


def test_a_run_without_values_fails(tmp_path):
    assert records_main(tmp_path, tmp_path, tmp_path / "records.md", "signoff run of nothing") == 1
    assert not (tmp_path / "records.md").exists()
