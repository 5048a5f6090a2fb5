"""Phasors of an RF burst sampled on the simulator's uneven time grid."""

import numpy as np

from bsm.waveform import MeasurementError

POINTS_PER_CYCLE = 64


def phasor(time, signal, frequency, t_end, cycles, least_per_cycle=8):
    """Complex amplitude X of signal = Re(X exp(j w t)) over whole cycles ending at t_end, from at
    least least_per_cycle simulated points a cycle."""
    t_start = t_end - cycles / frequency
    if t_start < time[0] or t_end > time[-1]:
        raise MeasurementError(f"window {t_start:.4g} to {t_end:.4g} s lies outside the waveform")
    inside = np.count_nonzero((time >= t_start) & (time <= t_end))
    if inside < least_per_cycle * cycles:
        raise MeasurementError(f"only {inside} simulated points in {cycles} cycles "
                               f"ending at {t_end:.4g} s, under {least_per_cycle} a cycle")

    # uniform grid, endpoint dropped so the sum covers whole cycles
    count = int(cycles * POINTS_PER_CYCLE)
    grid = t_start + np.arange(count) / (count / (t_end - t_start))
    samples = np.interp(grid, time, signal)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
