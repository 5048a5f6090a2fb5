"""Decode the pattern bench: reflected phase of every probe burst, two clusters, bit errors."""

import os
import sys
from pathlib import Path

import numpy as np

from bsm.demod import phasor
from bsm.waveform import MeasurementError, read_figures, read_wrdata

FREQUENCY = 868e6
CYCLES = 20
# Gear steps of a 60th of a cycle already read a capacitance 0.37 % high, (omega*h)^2/3, so a
# burst read from coarser steps is refused rather than decoded.
LEAST_POINTS_PER_CYCLE = 60
MIN_SPLIT_DEG = 10.0
COLUMNS = ("v(ant)", "i(vsense)", "v(data)", "v(env)")


def burst_ends(time, envelope, level=0.99):
    """Times at which the probe envelope starts to fall, one per burst."""
    above = envelope >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    ends = []
    for index in falls:
        t0, t1 = time[index], time[index + 1]
        e0, e1 = envelope[index], envelope[index + 1]
        ends.append(t0 + (e0 - level) / (e0 - e1) * (t1 - t0))
    return np.array(ends)


def reflection(z_chip, z_antenna):
    """Power-wave reflection coefficient of the chip against the antenna."""
    return (z_chip - np.conj(z_antenna)) / (z_chip + z_antenna)


def reflected_wave(voltage, current, z_antenna):
    """Power wave leaving the chip towards the antenna, from peak phasors at ANT with the current
    into the chip; |b|^2 / 2 is the reflected power in W."""
    return (voltage - np.conj(z_antenna) * current) / (2 * np.sqrt(np.real(z_antenna)))


def cluster_means(values, labels):
    """Mean of the values read as 1 and of those read as 0."""
    values = np.asarray(values)
    labels = np.asarray(labels, dtype=int)
    if values.size != labels.size:
        raise MeasurementError(f"{values.size} bursts against {labels.size} labels")
    if not np.any(labels == 1) or not np.any(labels == 0):
        raise MeasurementError("every burst reads the same, so there is no second cluster")
    return values[labels == 1].mean(), values[labels == 0].mean()


def depth(capacitance, labels):
    """Chip capacitance read as 1 minus that read as 0."""
    high, low = cluster_means(capacitance, labels)
    return float(high - low)


def backscatter_difference(waves, labels):
    """Power of the difference of the two states' mean reflected waves, |b1 - b0|^2 / 2, in W."""
    high, low = cluster_means(waves, labels)
    return float(abs(high - low) ** 2 / 2)


def wrap_deg(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def two_clusters(angles_deg):
    """Best split of angles into two groups; labels, centres and the angle between them."""
    angles = np.asarray(angles_deg, dtype=float)
    if angles.size < 2:
        raise MeasurementError("fewer than two bursts to cluster")

    # angles on a circle: measure them from their circular mean
    reference = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles)))))
    relative = wrap_deg(angles - reference)

    order = np.argsort(relative)
    ranked = relative[order]
    best = None
    for cut in range(1, ranked.size):
        low, high = ranked[:cut], ranked[cut:]
        cost = np.sum((low - low.mean()) ** 2) + np.sum((high - high.mean()) ** 2)
        if best is None or cost < best[0]:
            best = (cost, cut)
    labels = np.zeros(angles.size, dtype=int)
    labels[order[best[1]:]] = 1
    centres = np.array([relative[labels == k].mean() for k in (0, 1)])
    return labels, reference + centres, abs(centres[1] - centres[0])


def decode(gamma_deg, capacitance):
    """Bits read from reflected phases; the cluster of larger chip capacitance reads as 1."""
    labels, _, split = two_clusters(gamma_deg)
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance[labels == 1].mean() < capacitance[labels == 0].mean():
        labels = 1 - labels
    return labels, split


def bit_errors(sent, read, split):
    """Bit errors, every bit counted wrong when the clusters are closer than the reader can split."""
    sent = np.asarray(sent, dtype=int)
    if split < MIN_SPLIT_DEG:
        return int(sent.size)
    return int(np.count_nonzero(sent != np.asarray(read, dtype=int)))


def measure(folder):
    folder = Path(folder)
    wave = read_wrdata(folder / "pattern.txt", COLUMNS)
    figures = read_figures(folder / "run.log", ("antenna_r_ohm", "antenna_l_h", "vdd_v"))
    if figures["antenna_r_ohm"] <= 0:
        raise MeasurementError(f"antenna resistance {figures['antenna_r_ohm']:g} ohm is not positive")
    omega = 2 * np.pi * FREQUENCY
    z_antenna = figures["antenna_r_ohm"] + 1j * omega * figures["antenna_l_h"]

    time = wave["time"]
    ends = burst_ends(time, wave["v(env)"])
    if ends.size == 0:
        raise MeasurementError("no probe burst found")

    gammas, gamma_deg, capacitance, waves, sent, peaks = [], [], [], [], [], []
    for t_end in ends:
        window = (time >= t_end - CYCLES / FREQUENCY) & (time <= t_end)
        peaks.append(float(np.max(np.abs(wave["v(ant)"][window]))))
        voltage = phasor(time, wave["v(ant)"], FREQUENCY, t_end, CYCLES, LEAST_POINTS_PER_CYCLE)
        current = phasor(time, wave["i(vsense)"], FREQUENCY, t_end, CYCLES, LEAST_POINTS_PER_CYCLE)
        if abs(current) == 0 or abs(voltage) == 0:
            raise MeasurementError(f"no RF at ANT in the burst ending at {t_end:.4g} s")
        z_chip = voltage / current
        gammas.append(reflection(z_chip, z_antenna))
        waves.append(reflected_wave(voltage, current, z_antenna))
        gamma_deg.append(np.degrees(np.angle(gammas[-1])))
        capacitance.append(np.imag(1 / z_chip) / omega)
        level = np.interp(t_end - CYCLES / FREQUENCY / 2, time, wave["v(data)"])
        sent.append(int(level > figures["vdd_v"] / 2))

    read, split = decode(gamma_deg, capacitance)
    return {
        "sent": sent,
        "read": [int(bit) for bit in read],
        "gamma": gammas,
        "gamma_deg": gamma_deg,
        "capacitance_ff": [c * 1e15 for c in capacitance],
        "split_deg": split,
        "depth_ff": depth(capacitance, read) * 1e15,
        "backscatter_diff_uw": backscatter_difference(waves, read) * 1e6,
        "ant_peak_v": max(peaks),
        "bit_errors": bit_errors(sent, read, split),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("pattern: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = measure(folder)
    except MeasurementError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 2
    for gamma, cap in zip(result["gamma_deg"], result["capacitance_ff"]):
        print(f"bit_phase_deg = {gamma:.3f}")
        print(f"bit_chip_c_ff = {cap:.2f}")
    print("bits_sent = " + "".join(str(bit) for bit in result["sent"]))
    print("bits_read = " + "".join(str(bit) for bit in result["read"]))
    print(f"split_deg = {result['split_deg']:.3f}")
    print(f"depth_ff = {result['depth_ff']:.3f}")
    print(f"backscatter_diff_uw = {result['backscatter_diff_uw']:.6g}")
    print(f"ant_peak_v = {result['ant_peak_v']:.4f}")
    print(f"bit_errors = {result['bit_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
