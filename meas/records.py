# ======================================================================
# records.py   Long records of the fitted model
# ======================================================================

import numpy as np

from meas import CARRIER_HZ, Refusal
from meas.band import EDGE_SLACK, check_span, magnitude_db
from meas.fundamental import available_watt, decibel, fit_carrier, output_watt
from meas.model import check_run, output_ip3_dbm, tone_powers_dbm
from meas.p1db import compression_input, list_runs
from meas.rawfile import read_vectors
from meas.sp import GAIN_BAND_HZ, read_mixed_mode

# Pass rules
SLOPE_EXPECTED = 3.0
SLOPE_TOLERANCE = 0.2
IP3_TOLERANCE_DB = 0.5
IP1DB_TOLERANCE_DB = 1.0

# A cubic whose products sit 40 dB under the tones has compressed them
# by 0.04 dB, so the IP3 read there is within 0.02 dB of the intercept.
LINEAR_DBC = 40.0
LINEAR_POINTS_MIN = 4

# The gain of the lowest run is the small-signal reference
REFERENCE_MARGIN_DB = 20.0

# Span of the wide S21 over which the model is said to follow
AGREEMENT_DB = 3.0


# ----------------------------------------------------------------------
# Two-tone sweep
# ----------------------------------------------------------------------
def im3_fit(points):
    """IM3 slope and output IP3 over the low-power region of a sweep.

    points holds (input dBm, tone powers) pairs. The region runs up from
    the least power while the stronger product stays LINEAR_DBC under the
    weaker tone. The slope is the least-squares slope of the stronger
    product, and the IP3 the mean of the one-point IP3s of the region.
    """
    ordered = sorted(points, key=lambda point: point[0])
    region = []
    for input_dbm, powers in ordered:
        tone = min(powers["low"], powers["high"])
        product = max(powers["im3_low"], powers["im3_high"])
        if tone - product < LINEAR_DBC:
            break
        region.append((input_dbm, product, output_ip3_dbm(powers)))
    if len(region) < LINEAR_POINTS_MIN:
        raise Refusal(f"{len(region)} runs from the least power keep the products "
                      f"{LINEAR_DBC:g} dB under the tones, the fit needs {LINEAR_POINTS_MIN}")
    inputs, products, intercepts = (np.array(column) for column in zip(*region))
    slope = float(np.polyfit(inputs, products, 1)[0])
    return {"slope": slope, "oip3_dbm": float(np.mean(intercepts)), "points": len(region),
            "top_dbm": float(inputs[-1])}


def two_tone_points(folder):
    log = check_run(folder, "two_tone")
    points = []
    for input_dbm, path in list_runs(folder, log, "two_tone"):
        wave = read_vectors(path, "time", ["vout"])
        try:
            points.append((input_dbm, tone_powers_dbm(wave["time"], wave["vout"])))
        except Refusal as error:
            raise Refusal(f"{path.name}: {error}") from error
    return points


def two_tone_record(folder, bench_oip3_dbm):
    fit = im3_fit(two_tone_points(folder))
    difference = fit["oip3_dbm"] - bench_oip3_dbm
    passed = (abs(fit["slope"] - SLOPE_EXPECTED) <= SLOPE_TOLERANCE
              and abs(difference) <= IP3_TOLERANCE_DB)
    return {**fit, "bench_oip3_dbm": bench_oip3_dbm, "difference_db": difference,
            "passed": passed}


# ----------------------------------------------------------------------
# Single-tone compression
# ----------------------------------------------------------------------
def one_db_input(points):
    """Input power where a sweep's gain is 1 dB under that of its lowest run,
    read as the p1db testbench reads the transistors.

    points holds (input dBm, gain dB) pairs.
    """
    ordered = sorted(points)
    if len(ordered) < LINEAR_POINTS_MIN:
        raise Refusal(f"{len(ordered)} runs, the sweep needs {LINEAR_POINTS_MIN}")
    inputs = [point[0] for point in ordered]
    if not all(np.isfinite([gain for _, gain in ordered])) or len(set(inputs)) != len(inputs):
        raise Refusal("gains not finite or input powers repeated")

    runs = [{"input_dbm": input_dbm, "gain_db": gain_db} for input_dbm, gain_db in ordered]
    found = compression_input(runs, ordered[0][1])
    if found - inputs[0] < REFERENCE_MARGIN_DB:
        raise Refusal(f"the lowest run at {inputs[0]:g} dBm is less than "
                      f"{REFERENCE_MARGIN_DB:g} dB under the 1 dB point at {found:.4g} dBm")
    return float(found)


def compression_points(folder):
    log = check_run(folder, "compression")
    points = []
    for input_dbm, path in list_runs(folder, log, "compression"):
        wave = read_vectors(path, "time", ["vout"])
        try:
            output = output_watt(fit_carrier(wave["time"], wave["vout"]))
        except Refusal as error:
            raise Refusal(f"{path.name}: {error}") from error
        points.append((input_dbm, decibel(output / available_watt(input_dbm))))
    return points


def compression_record(folder, extracted_ip1db_dbm):
    points = compression_points(folder)
    ip1db = one_db_input(points)
    difference = ip1db - extracted_ip1db_dbm
    return {"ip1db_dbm": ip1db, "extracted_ip1db_dbm": extracted_ip1db_dbm,
            "difference_db": difference, "gain_db": min(points)[1], "points": points,
            "passed": abs(difference) <= IP1DB_TOLERANCE_DB}


# ----------------------------------------------------------------------
# Wide S21
# ----------------------------------------------------------------------
def largest_difference(frequency, difference, low, high):
    """Signed difference of greatest magnitude from low to high, and where."""
    check_span(frequency, low, high)
    inside = (frequency >= low * (1 - EDGE_SLACK)) & (frequency <= high * (1 + EDGE_SLACK))
    if not np.any(inside):
        raise Refusal(f"no sweep point from {low / 1e9:g} to {high / 1e9:g} GHz")
    index = np.nonzero(inside)[0][np.argmax(np.abs(difference[inside]))]
    return float(difference[index]), float(frequency[index])


def agreement_span(frequency, difference, limit=AGREEMENT_DB):
    """Frequencies either side of the carrier out to which the difference
    stays within limit."""
    carrier = int(np.argmin(np.abs(frequency - CARRIER_HZ)))
    if abs(difference[carrier]) > limit:
        raise Refusal(f"the difference at {frequency[carrier] / 1e9:g} GHz is "
                      f"{difference[carrier]:.3g} dB, over {limit:g} dB")
    outside = np.abs(difference) > limit
    below = np.nonzero(outside[:carrier])[0]
    above = np.nonzero(outside[carrier:])[0]
    low = frequency[below[-1] + 1] if len(below) else frequency[0]
    high = frequency[carrier + above[0] - 1] if len(above) else frequency[-1]
    return float(low), float(high)


def s21_difference(model_path, extracted_path):
    """Frequency and model less extracted differential S21 (dB)."""
    frequency, model = read_mixed_mode(model_path)
    extracted_frequency, extracted = read_mixed_mode(extracted_path)
    if len(frequency) != len(extracted_frequency) or \
            not np.allclose(frequency, extracted_frequency, rtol=1e-9, atol=0):
        raise Refusal(f"{model_path.name} and {extracted_path.name} have different sweeps")
    return frequency, magnitude_db(model[:, 1, 0]) - magnitude_db(extracted[:, 1, 0])


def spectrum_record(folder, extracted_path):
    check_run(folder, "spectrum")
    frequency, difference = s21_difference(folder / "spectrum.raw", extracted_path)
    low, high = GAIN_BAND_HZ
    band, band_hz = largest_difference(frequency, difference, low, high)
    below, below_hz = largest_difference(frequency, difference, frequency[0], low)
    above, above_hz = largest_difference(frequency, difference, high, frequency[-1])
    agree_low, agree_high = agreement_span(frequency, difference)
    return {"band_db": band, "band_hz": band_hz, "below_db": below, "below_hz": below_hz,
            "agree_low_hz": agree_low, "agree_high_hz": agree_high,
            "above_db": above, "above_hz": above_hz,
            "start_hz": float(frequency[0]), "stop_hz": float(frequency[-1])}
