# ======================================================================
# fundamental.py   Carrier fit and power of a transient
# ======================================================================

import math

import numpy as np
from scipy.interpolate import CubicSpline

from meas import CARRIER_HZ, DIFFERENTIAL_OHM, Refusal

FIT_CYCLES = 20
POINTS_PER_CYCLE = 64

# A cubic spline through ngspice's own points keeps the carrier amplitude
# within 0.01 dB down to ten points a cycle. Coarser steps are refused
# because the simulated waveform itself is no longer trustworthy there.
STEPS_PER_CYCLE_MIN = 10


def resample(time, values, end, cycles, frequency=CARRIER_HZ):
    """Uniform samples over the given number of cycles ending at end."""
    period = 1.0 / frequency
    start = end - cycles * period
    if start < time[0] - 1e-6 * period or end > time[-1] + 1e-6 * period:
        raise Refusal(f"record from {time[0]:.4g} s to {time[-1]:.4g} s misses "
                      f"the window from {start:.4g} s to {end:.4g} s")

    first = max(np.searchsorted(time, start, side="right") - 2, 0)
    last = min(np.searchsorted(time, end, side="left") + 2, len(time))
    span_time = time[first:last]
    if np.max(np.diff(span_time)) > period / STEPS_PER_CYCLE_MIN:
        raise Refusal(f"time step up to {np.max(np.diff(span_time)):.3g} s, "
                      f"coarser than a {STEPS_PER_CYCLE_MIN}th of the carrier period")

    step = period / POINTS_PER_CYCLE
    grid = start + (np.arange(cycles * POINTS_PER_CYCLE) + 0.5) * step
    return grid, CubicSpline(span_time, values[first:last])(grid)


def window_mean(time, values, end, cycles, frequency=CARRIER_HZ):
    return float(np.mean(resample(time, values, end, cycles, frequency)[1]))


def fit_carrier(time, values, frequency=CARRIER_HZ, cycles=FIT_CYCLES):
    """Peak phasor of the carrier over the last cycles, fitted with DC."""
    grid, samples = resample(time, values, time[-1], cycles, frequency)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    (_, in_phase, quadrature), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(in_phase, -quadrature)


def available_watt(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def output_watt(phasor):
    return abs(phasor) ** 2 / (2 * DIFFERENTIAL_OHM)


def decibel(ratio):
    if not ratio > 0:
        raise Refusal(f"power ratio {ratio} has no decibel value")
    return 10 * math.log10(ratio)
