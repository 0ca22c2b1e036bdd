# ======================================================================
# band.py   Values at and between swept frequencies
# ======================================================================

import numpy as np

from meas import Refusal

# Relative slack on a band edge, for a sweep point written as 124.99999 GHz
EDGE_SLACK = 1e-9


def check_span(frequency, low, high):
    if low < frequency[0] * (1 - EDGE_SLACK) or high > frequency[-1] * (1 + EDGE_SLACK):
        raise Refusal(f"{low / 1e9:g} to {high / 1e9:g} GHz lies outside the sweep "
                      f"from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")


def value_at(frequency, values, target):
    """Linear interpolation, refused outside the sweep."""
    check_span(frequency, target, target)
    return float(np.interp(target, frequency, values))


def band_values(frequency, values, low, high):
    """Sweep values from low to high inclusive, with both edges interpolated."""
    check_span(frequency, low, high)
    inside = (frequency >= low * (1 - EDGE_SLACK)) & (frequency <= high * (1 + EDGE_SLACK))
    edges = [value_at(frequency, values, low), value_at(frequency, values, high)]
    return np.concatenate([edges, values[inside]])


def power_db(values):
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise Refusal("a power quantity is zero or negative")
    return 10 * np.log10(values)


def magnitude_db(values):
    # Clip at -600 dB so that an exact match gives a number, not -inf
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))
