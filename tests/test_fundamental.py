# ======================================================================
# test_fundamental.py   Carrier fit on sampled waveforms
# ======================================================================

import math

import numpy as np
import pytest

from meas import Refusal
from meas.fundamental import fit_carrier, window_mean

CARRIER = 140e9
PERIOD = 1 / CARRIER


def uneven_time(stop, steps_per_cycle, seed=7):
    """Time points with steps spread from half to the full nominal step."""
    generator = np.random.default_rng(seed)
    nominal = PERIOD / steps_per_cycle
    steps = nominal * generator.uniform(0.5, 1.0, int(2 * stop / nominal))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(40 * PERIOD, 12)
    phase = 0.7
    wave = 0.3 + 0.25 * np.cos(2 * math.pi * CARRIER * time + phase) \
        + 0.05 * np.sin(2 * math.pi * 2 * CARRIER * time)
    phasor = fit_carrier(time, wave)
    assert abs(phasor) == pytest.approx(0.25, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(phase, abs=1e-3)


def test_only_the_last_cycles_count():
    time = uneven_time(60 * PERIOD, 20)
    amplitude = np.where(time < 35 * PERIOD, 1.0, 0.5)
    phasor = fit_carrier(time, amplitude * np.sin(2 * math.pi * CARRIER * time))
    assert abs(phasor) == pytest.approx(0.5, rel=1e-3)


def test_coarse_step_refused():
    time = uneven_time(40 * PERIOD, 6)
    with pytest.raises(Refusal, match="coarser"):
        fit_carrier(time, np.sin(2 * math.pi * CARRIER * time))


def test_short_record_refused():
    time = uneven_time(15 * PERIOD, 20)
    with pytest.raises(Refusal, match="misses the window"):
        fit_carrier(time, np.sin(2 * math.pi * CARRIER * time))


def test_window_mean_ignores_ripple():
    time = uneven_time(30 * PERIOD, 20)
    current = 6e-3 + 1e-3 * np.sin(2 * math.pi * CARRIER * time)
    assert window_mean(time, current, time[-1], 1) == pytest.approx(6e-3, rel=1e-4)
