import numpy as np
import pytest

from bsm.demod import phasor
from bsm.waveform import MeasurementError

FREQUENCY = 868e6


def uneven_grid(t_stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 30e-12, size=int(t_stop / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= t_stop]


def test_known_amplitude_and_phase():
    time = uneven_grid(40 / FREQUENCY)
    signal = 0.2 * np.cos(2 * np.pi * FREQUENCY * time + np.radians(30))
    value = phasor(time, signal, FREQUENCY, time[-1], 20)
    assert abs(value) == pytest.approx(0.2, rel=2e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(30, abs=0.3)


def test_sign_of_phase():
    time = uneven_grid(40 / FREQUENCY)
    lead = phasor(time, np.cos(2 * np.pi * FREQUENCY * time + 0.5), FREQUENCY, time[-1], 20)
    lag = phasor(time, np.cos(2 * np.pi * FREQUENCY * time - 0.5), FREQUENCY, time[-1], 20)
    assert np.angle(lead) == pytest.approx(0.5, abs=5e-3)
    assert np.angle(lag) == pytest.approx(-0.5, abs=5e-3)


def test_window_outside_waveform_fails():
    time = uneven_grid(10 / FREQUENCY)
    with pytest.raises(MeasurementError, match="outside"):
        phasor(time, np.sin(time), FREQUENCY, time[-1], 20)


def test_too_few_points_fails():
    time = np.linspace(0, 40 / FREQUENCY, 50)
    with pytest.raises(MeasurementError, match="simulated points"):
        phasor(time, np.sin(time), FREQUENCY, time[-1], 20)


def test_least_points_per_cycle_is_asked_for():
    time = np.linspace(0, 40 / FREQUENCY, 40 * 30 + 1)
    signal = np.cos(2 * np.pi * FREQUENCY * time)
    assert abs(phasor(time, signal, FREQUENCY, time[-1], 20)) == pytest.approx(1, rel=5e-3)
    with pytest.raises(MeasurementError, match="under 60 a cycle"):
        phasor(time, signal, FREQUENCY, time[-1], 20, 60)
    assert abs(phasor(time, signal, FREQUENCY, time[-1], 20, 30)) == pytest.approx(1, rel=5e-3)
