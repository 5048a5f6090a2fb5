"""Noise of the quiet rail from .noise, turned into jitter of the reflected phase and of the gate edges.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate from .noise on the circuit held in one DATA state.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from bsm.pattern import FREQUENCY, reflection, wrap_deg
from bsm.plots import (CORNER_COLOURS, CORNERS, FIGURE_SIZE, PLOT_CONFIG, commit_stamp, crossing, plt,
                       run_folder, save_figure)
from bsm.waveform import MeasurementError, read_table, read_values, read_wrdata

BAND = (10.0, 1e6)
RESISTORS = ("rppd", "rhigh", "plain")
RESISTOR_TOLERANCE = 0.05
NODES = {"vq": "VQ", "g": "G"}
STATES = {0: "DATA low", 1: "DATA high"}
BENCH_FIGURES = ("antenna_r_ohm", "antenna_l_h", "vq_v", "g_v", "chip_c_f", "chip_g_s", "slope_vq_v",
                 "slope_c_f")
EDGE_VECTORS = ("v(xdut.xcore.g)", "v(xdut.vq)")


# KIT RESISTORS
def resistor_check(log, where, tolerance=RESISTOR_TOLERANCE):
    """Resistance and the lowest and highest ratio of .noise to 4kTR for each resistor of the check deck."""
    names = [f"{device}_{figure}" for device in RESISTORS for figure in ("ohm", "noise_ratio")]
    values = read_values(log, names, where)
    result = {}
    for device in RESISTORS:
        ratios = values[f"{device}_noise_ratio"]
        if len(ratios) != 2:
            raise MeasurementError(f"{where}: {len(ratios)} noise ratios for {device}, expected the lowest "
                                   "and the highest")
        low, high = min(ratios), max(ratios)
        if low < 1 - tolerance or high > 1 + tolerance:
            raise MeasurementError(f"{where}: {device} gives {low:.3f} to {high:.3f} times 4kTR in .noise")
        result[device] = (values[f"{device}_ohm"][-1], low, high)
    return result


# INTEGRATION
def band_power(frequency, density, low, high):
    """Integral of density squared (V^2) from low to high, each segment between points a power law."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.size != power.size:
        raise MeasurementError("a spectrum needs two or more points with a density each")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("spectrum frequencies must be positive and rise")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise MeasurementError("a noise density that is not positive and finite")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low:g} to {high:g} Hz lies outside the spectrum "
                               f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))
    ratio = grid[1:] / grid[:-1]
    slope = np.log(level[1:] / level[:-1]) / np.log(ratio)
    rising = slope + 1
    flat = np.abs(rising) < 1e-9
    safe = np.where(flat, 1.0, rising)
    pieces = np.where(flat, level[:-1] * grid[:-1] * np.log(ratio),
                      level[:-1] * grid[:-1] / safe * (ratio ** safe - 1))
    return float(np.sum(pieces))


def hertz(value):
    """A frequency as written in a report: 10 Hz, 100 kHz, 1 MHz."""
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def band_rms(frequency, density, band=BAND):
    return float(np.sqrt(band_power(frequency, density, *band)))


# SLOPES
def phase_slope(c_chip, g_chip, z_antenna, frequency=FREQUENCY, step=1e-17):
    """Change of the reflected phase with the chip's capacitance (deg/F), antenna as in the pattern bench."""
    if c_chip <= 0:
        raise MeasurementError(f"chip capacitance {c_chip:.4g} F is not positive")
    omega = 2 * np.pi * frequency

    def phase(capacitance):
        return np.degrees(np.angle(reflection(1 / (g_chip + 1j * omega * capacitance), z_antenna)))

    return float(wrap_deg(phase(c_chip + step) - phase(c_chip - step)) / (2 * step))


def capacitance_slope(rails, capacitances):
    """dC/dV (F/V) from two runs at two rail levels."""
    if len(rails) != 2 or len(capacitances) != 2:
        raise MeasurementError(f"{len(rails)} rails and {len(capacitances)} capacitances, expected two each")
    if rails[1] == rails[0]:
        raise MeasurementError("both slope runs sat at the same rail")
    return (capacitances[1] - capacitances[0]) / (rails[1] - rails[0])


def edge_slews(time, gate):
    """Slew (V/s) of G between 40 and 60 % of its swing, on the first rising and the falling edge after it."""
    gate = np.asarray(gate, dtype=float)
    low, high = gate[0], gate.max()
    swing = high - low
    if swing <= 0:
        raise MeasurementError("G never rises")
    rise40 = crossing(time, gate, low + 0.4 * swing)
    rise60 = crossing(time, gate, low + 0.6 * swing)
    after = int(np.searchsorted(time, rise60))
    fall60 = crossing(time, gate, low + 0.6 * swing, rising=False, start=after)
    fall40 = crossing(time, gate, low + 0.4 * swing, rising=False, start=after)
    return 0.2 * swing / (rise60 - rise40), 0.2 * swing / (fall40 - fall60)


def worst(values):
    """Key of the largest value."""
    if not values:
        raise MeasurementError("nothing to pick the worst of")
    return max(values, key=lambda key: values[key])


# ESTIMATE
def estimate(folder, band=BAND):
    """Every figure of the noise estimate for one run folder of the noise bench."""
    folder = Path(folder)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise MeasurementError(f"{log_path}: run log missing")
    values = read_values(log_path.read_text(errors="replace"), BENCH_FIGURES, log_path)
    for name in BENCH_FIGURES[2:]:
        if len(values[name]) != 2:
            raise MeasurementError(f"{log_path}: {len(values[name])} values of {name}, expected two")

    spectra = {}
    rms = {}
    for node in NODES:
        for state in STATES:
            table = read_table(folder / f"noise_{node}_{state}.txt", "frequency", ("onoise_spectrum",))
            spectra[node, state] = (table["frequency"], table["onoise_spectrum"])
            rms[node, state] = band_rms(*spectra[node, state], band)

    z_antenna = values["antenna_r_ohm"][-1] + 2j * np.pi * FREQUENCY * values["antenna_l_h"][-1]
    dphi_dc = phase_slope(values["chip_c_f"][1], values["chip_g_s"][1], z_antenna)
    dc_dv = capacitance_slope(values["slope_vq_v"], values["slope_c_f"])
    dphi_dv = abs(dphi_dc * dc_dv)

    edge = read_wrdata(folder / "noise_edge.txt", EDGE_VECTORS)
    rise, fall = edge_slews(edge["time"], edge["v(xdut.xcore.g)"])
    edge_jitter = {"rising": rms["vq", 1] / rise, "falling": rms["vq", 1] / fall}
    return {
        "band": band,
        "spectra": spectra,
        "rms": rms,
        "vq": values["vq_v"],
        "chip_c": values["chip_c_f"],
        "dc_dv": dc_dv,
        "dphi_dc": dphi_dc,
        "phase_jitter_vq": dphi_dv * rms["vq", 1],
        "phase_jitter_g": dphi_dv * rms["g", 1],
        "slew": {"rising": rise, "falling": fall},
        "edge_jitter": edge_jitter,
        "worst_edge": worst(edge_jitter),
    }


# REPORT
def report_lines(results, resistors):
    band = next(iter(results.values()))["band"]
    lines = [
        "Noise of bsm868, an estimate from .noise",
        "",
        "ngspice has no periodic noise analysis and its devices are silent in transient, so these figures",
        "come from .noise on the whole macro (extracted core) held in each DATA state, with the sparse",
        "solver because KLU refuses .noise. The supply is an ideal source behind 1 ohm and adds no noise.",
        f"Integrated noise is over {hertz(band[0])} to {hertz(band[1])}. Phase jitter is the DATA-high VQ noise",
        "times dC_ANT/dV_G (the core alone, VQ 10 mV either side of the held rail) times dphi/dC (the",
        "reflection against the pattern bench's antenna model, front capacitance included). Edge jitter",
        "is the same VQ noise over the slew of G between 40 and 60 % of its swing.",
        "",
        "Kit resistors in .noise (lone resistor fed by a current source, 1 kHz to 100 kHz, typical):",
    ]
    for device, (ohm, low, high) in resistors.items():
        lines.append(f"  {device}: {ohm / 1e3:.2f} kohm, noise {low:.4f} to {high:.4f} times 4kTR")
    lines.append("")
    header = ("corner", "VQ low uV", "VQ high uV", "G low uV", "G high uV", "dC/dVG fF/V", "dphi/dC deg/fF",
              "phase deg rms", "phase from G", "rise V/us", "fall V/us", "edge jitter ns")
    rows = [header]
    for corner, result in results.items():
        rms = result["rms"]
        rows.append((corner, f"{rms['vq', 0] * 1e6:.1f}", f"{rms['vq', 1] * 1e6:.1f}",
                     f"{rms['g', 0] * 1e6:.1f}", f"{rms['g', 1] * 1e6:.1f}", f"{result['dc_dv'] * 1e15:.2f}",
                     f"{result['dphi_dc'] * 1e-15:.3f}", f"{result['phase_jitter_vq']:.2e}",
                     f"{result['phase_jitter_g']:.2e}", f"{result['slew']['rising'] * 1e-6:.3f}",
                     f"{result['slew']['falling'] * 1e-6:.3f}",
                     f"{result['edge_jitter'][result['worst_edge']] * 1e9:.2f} ({result['worst_edge']})"))
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    worst_corner = worst({corner: result["phase_jitter_vq"] for corner, result in results.items()})
    lines += ["", f"Largest phase jitter: {results[worst_corner]['phase_jitter_vq']:.2e} deg rms at {worst_corner}."]
    return lines


def plot_noise(results, path, target, commit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    styles = {("vq", 1): "-", ("vq", 0): ":", ("g", 1): "--", ("g", 0): "-."}
    for corner, result in results.items():
        colour = CORNER_COLOURS.get(corner)
        for key, line in styles.items():
            if corner != "typical" and key != ("vq", 1):
                continue
            frequency, density = result["spectra"][key]
            label = f"{corner}, {NODES[key[0]]}, {STATES[key[1]]}"
            if key == ("vq", 1):
                label += f": {result['rms'][key] * 1e6:.0f} uV rms in the band"
            axes.loglog(frequency, density * 1e9, color=colour, linestyle=line, label=label)
    band = next(iter(results.values()))["band"]
    axes.axvspan(*band, color="0.92", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/sqrt(Hz))")
    axes.set_title(f"Quiet-rail and gate noise, an estimate from .noise (band {hertz(band[0])} to "
                   f"{hertz(band[1])} shaded)", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "VQ noise density", generator="bsm/noise.py")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bsm.noise", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--commit", help="stamp for the PNG; by default the tree's own")
    parser.add_argument("--out", default="build/noise/noise.txt")
    parser.add_argument("--png", default="doc/vq_noise.png")
    args = parser.parse_args(argv)
    try:
        commit = args.commit or commit_stamp()
        resistor_log = run_folder("noise_resistor", "typical") / "run.log"
        if not resistor_log.is_file():
            raise MeasurementError(f"{resistor_log} missing: run signoff sim {PLOT_CONFIG} noise_resistor "
                                   "--corner typical --samples 0 first")
        resistors = resistor_check(resistor_log.read_text(errors="replace"), resistor_log)
        results = {}
        for corner in args.corners:
            folder = run_folder("noise", corner)
            if not (folder / "run.log").is_file():
                raise MeasurementError(f"{folder / 'run.log'} missing: run signoff sim {PLOT_CONFIG} noise "
                                       f"--corner {corner} --samples 0 first")
            results[corner] = estimate(folder)
        lines = report_lines(results, resistors)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
        size = plot_noise(results, args.png, "noise", commit)
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"noise: wrote {args.out} and {args.png} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
