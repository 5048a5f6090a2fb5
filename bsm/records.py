import argparse
import csv
import datetime
import os
import re
import resource
import shutil
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bsm import pattern
from bsm.demod import phasor
from bsm.model import model_card
from bsm.model import va_parameters as va_defaults
from bsm.ngspice import simulate, spiceinit
from bsm.plots import commit_stamp
from bsm.sizing import PRESENT_AREA_UM2, depth, device, load_model, plt, save_figure
from bsm.waveform import MeasurementError, read_figures, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODEL_RUNS = "build/signoff/bsm868.sim.model/spec/model"
LIMITS = ROOT / "signoff" / "bsm868.limits.toml"
VERILOG_A = ROOT / "model" / "bsm868.va"
OSDI = ROOT / "build" / "model" / "bsm868.osdi"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
DOCUMENT = ROOT / "doc" / "records.rst"

FREQUENCY = pattern.FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
FLAVOUR = "rf"

# FRAME AND CARRIER
T_BIT = 25e-6
T_LEAD = 5e-6
PREAMBLE = (1, 0, 1, 0, 1, 0, 1, 1)
PAYLOAD_BITS = 128
SEED = 868
CRC_POLYNOMIAL = 0x1021
CRC_RESIDUE = 0x1D0F
PATTERN_DBM = -13.6               # 0.67 V peak at ANT, the carrier bench's level
STEPS_PER_CYCLE = 20
WINDOW = (0.5, 0.96)              # part of each bit averaged, after the gate edge has settled

# AMPLITUDE SWEEP
AMPLITUDE_BITS = (0, 1, 0)        # low from rest, high after a rising edge, low after a falling one
AMPLITUDE_STEPS_PER_CYCLE = 50
FIRST_DBM = -40.0
STEP_DB = 2.5
LAST_DBM = 5.0
TOP_PEAK_V = 1.7                  # the sweep ends at the first level that reaches this at ANT
SETTLED_F = 0.5e-15               # largest change of C between the halves of a bit's window
STATED_PEAK_V = 0.70
SWEEP = "build/probe/sweep.csv"
SWEEP_COLUMNS = ("corner", "pav_dbm", "ant_peak_v", "bit_errors", "split_deg")


# FRAME
def crc16(bits):
    """CRC-16 of ISO/IEC 13239 as EPC tags use it: x^16 + x^12 + x^5 + 1, preset 0xFFFF, MSB
    first, sent inverted. Run over a frame with its CRC it leaves the residue 0x1D0F."""
    register = 0xFFFF
    for bit in bits:
        if bit not in (0, 1):
            raise MeasurementError(f"bit {bit!r} is not 0 or 1")
        top = (register >> 15) & 1
        register = (register << 1) & 0xFFFF
        if top ^ bit:
            register ^= CRC_POLYNOMIAL
    return register


def crc_bits(bits):
    value = crc16(bits) ^ 0xFFFF
    return [(value >> (15 - index)) & 1 for index in range(16)]


def frame(seed=SEED, payload_bits=PAYLOAD_BITS):
    """Preamble, payload from a fixed-seed generator, and the payload's CRC."""
    payload = [int(bit) for bit in np.random.default_rng(seed).integers(0, 2, payload_bits)]
    return list(PREAMBLE) + payload + crc_bits(payload)


def check_frame(bits, payload_bits=PAYLOAD_BITS):
    """Whether the preamble reads right and the payload's CRC holds."""
    bits = [int(bit) for bit in bits]
    if len(bits) != len(PREAMBLE) + payload_bits + 16:
        raise MeasurementError(f"frame of {len(bits)} bits, expected {len(PREAMBLE) + payload_bits + 16}")
    body = bits[len(PREAMBLE):]
    return {"preamble_ok": tuple(bits[:len(PREAMBLE)]) == PREAMBLE,
            "crc_ok": crc16(body) == CRC_RESIDUE}


# DECK INPUTS
def va_parameters(path=VERILOG_A):
    """Parameter names of the Verilog-A model, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: Verilog-A model missing")
    return list(va_defaults(path.read_text()))


def corner_process(corner, limits=LIMITS):
    """The MOS section of a corner of the locked limits."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return f"mos_{entry['process']}"
    raise MeasurementError(f"{limits}: no corner {corner}")


def kit_header(model, pdk_root, limits=LIMITS):
    """Kit models of the DATA driver, temperature and supply of a model fit's corner."""
    root = Path(pdk_root)
    library, cells = root / MOS_LIBRARY, root / STDCELLS
    for path in (library, cells):
        if not path.is_file():
            raise MeasurementError(f"{path}: kit file missing")
    process = corner_process(model["corner"], limits)
    return "\n".join([
        f"* corner {model['corner']}: {process}, {model['vdd']:g} V, {model['temp']:g} C",
        f".lib {library} {process}",
        f".include {cells}",
        f".temp {model['temp']:g}",
        f".param vdd={model['vdd']:g}",
        ".csparam vsupply={vdd}",
    ]) + "\n"


def init_text(pdk_root, osdi=OSDI):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: compiled model missing (make model)")
    return spiceinit(pdk_root) + f"osdi '{osdi.resolve()}'\n"


def pwl(name, nodes, points):
    """A PWL source over (time, value) points, a pair to a line."""
    lines = [f"{name} {nodes} pwl("]
    lines += [f"+ {time:.9g} {value:.6g}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def data_points(bits, vdd, t_lead=T_LEAD, t_bit=T_BIT, edge=1e-9):
    """DATA levels of a bit sequence after a lead-in with DATA low, 1 ns edges."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = vdd if bit else 0.0
        if target != level:
            start = t_lead + index * t_bit
            points += [(start, level), (start + edge, target)]
            level = target
    points.append((t_lead + len(bits) * t_bit, level))
    return points


def simplify(time, value, tolerance):
    """The fewest points of a waveform that stay within tolerance of it, by recursive splitting."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2:
        raise MeasurementError("a waveform needs two points")
    keep = np.zeros(time.size, dtype=bool)
    keep[[0, -1]] = True
    stack = [(0, time.size - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inside = slice(first + 1, last)
        line = value[first] + (value[last] - value[first]) * (time[inside] - time[first]) / (time[last] - time[first])
        error = np.abs(value[inside] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            split = first + 1 + worst
            keep[split] = True
            stack += [(first, split), (split, last)]
    return time[keep], value[keep]


def prepare(folder, deck, model, stimulus, pdk_root, names):
    """A run folder with the deck as run.sp and its includes."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "benches" / deck, folder / "run.sp")
    (folder / "header.spice").write_text(kit_header(model, pdk_root))
    (folder / "model.spice").write_text(model_card(model[FLAVOUR], names))
    (folder / "stimulus.spice").write_text(stimulus)
    (folder / ".spiceinit").write_text(init_text(pdk_root))
    return folder


# PATTERN
def bit_phasors(columns, count, t_lead=T_LEAD, t_bit=T_BIT, window=WINDOW):
    """Mean V and I phasors, DATA level and drift of C over the window of every bit, from the
    filtered I/Q. The drift is the change of Im(I/V)/omega from the first half of the window to the
    second."""
    time = columns["time"]
    if time[0] > t_lead or time[-1] < t_lead + count * t_bit - t_bit * (1 - window[1]):
        raise MeasurementError(f"I/Q record from {time[0]:.4g} to {time[-1]:.4g} s does not cover {count} bits")

    def mean(name, inside):
        return float(np.mean(columns[name][inside]))

    def phasors(inside):
        voltage = mean("v(vre2)", inside) + 1j * mean("v(vim2)", inside)
        current = (mean("v(ire2)", inside) + 1j * mean("v(iim2)", inside)) * 1e-3
        return voltage, current

    voltage, current, data, drift = [], [], [], []
    for index in range(count):
        start = t_lead + index * t_bit
        low, high = start + window[0] * t_bit, start + window[1] * t_bit
        middle = (low + high) / 2
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 10:
            raise MeasurementError(f"bit {index}: only {np.count_nonzero(inside)} I/Q samples in its window")
        v, i = phasors(inside)
        if v == 0:
            raise MeasurementError(f"bit {index}: no RF at ANT")
        halves = [phasors(inside & (time < middle)), phasors(inside & (time >= middle))]
        capacitance = [np.imag(b / a) / OMEGA if a != 0 else np.nan for a, b in halves]
        voltage.append(v)
        current.append(i)
        data.append(mean("v(data)", inside))
        drift.append(abs(capacitance[1] - capacitance[0]))
    return np.array(voltage), np.array(current), np.array(data), np.array(drift)


def mean_ff(capacitance, chosen):
    return float(np.mean(capacitance[chosen]) * 1e15) if np.any(chosen) else float("nan")


def decode_frame(voltage, current, data, sent, z_antenna, vdd):
    """Every bit of the frame read from its reflected phase, counted against what was sent."""
    if np.any(np.abs(current) == 0) or np.any(np.abs(voltage) == 0):
        raise MeasurementError("a bit with no RF at ANT")
    driven = [int(level > vdd / 2) for level in data]
    sent = [int(bit) for bit in sent]
    if driven != sent:
        wrong = [index for index, (a, b) in enumerate(zip(driven, sent)) if a != b]
        raise MeasurementError(f"DATA did not follow the frame at bits {wrong[:8]}")
    z_chip = voltage / current
    gamma_deg = np.degrees(np.angle(pattern.reflection(z_chip, z_antenna)))
    capacitance = np.imag(1 / z_chip) / OMEGA
    read, split = pattern.decode(gamma_deg, capacitance)
    read = [int(bit) for bit in read]
    labels = np.array(read)
    centres = [np.degrees(np.angle(np.mean(np.exp(1j * np.radians(gamma_deg[labels == k]))))) for k in (0, 1)]
    spread = max(float(np.max(np.abs(pattern.wrap_deg(gamma_deg[labels == k] - centres[k]))))
                 for k in (0, 1) if np.any(labels == k))
    return {
        "sent": sent,
        "read": read,
        "bit_errors": pattern.bit_errors(sent, read, split),
        "split_deg": float(split),
        "spread_deg": spread,
        "c_low_ff": mean_ff(capacitance, np.array(sent) == 0),
        "c_high_ff": mean_ff(capacitance, np.array(sent) == 1),
        "ant_min_v": float(np.min(np.abs(voltage))),
        "ant_max_v": float(np.max(np.abs(voltage))),
    }


def run_pattern(model, work, pdk_root, names, bits=None, pav_dbm=PATTERN_DBM):
    """Both decks of the pattern record at one corner: DATA from the kit cell, then the carrier."""
    bits = frame() if bits is None else bits
    t_stop = T_LEAD + len(bits) * T_BIT
    vdd = float(model["vdd"])
    source = pwl("vdin", "din 0", data_points(bits, vdd))

    data_run = prepare(work / "data", "model_data.sp", model, source + f".csparam tstop={t_stop:.9g}\n",
                       pdk_root, names)
    _, data_cpu = simulate(data_run)
    driven = read_wrdata(data_run / "data.txt", ("v(data)",))
    time, level = simplify(driven["time"], driven["v(data)"], 2e-3)

    stimulus = "\n".join([f".param pav_dbm={pav_dbm:g}",
                          f".csparam tstop={t_stop:.9g}",
                          f".csparam tmax={1 / FREQUENCY / STEPS_PER_CYCLE:.6g}", ""])
    stimulus += pwl("vdata", "data_src 0", zip(time, level))
    rf_run = prepare(work / "rf", "model_pattern.sp", model, stimulus, pdk_root, names)
    _, rf_cpu = simulate(rf_run)

    figures = read_figures(rf_run / "run.log", ("antenna_r_ohm", "antenna_l_h", "vdd_v"))
    columns = read_wrdata(rf_run / "iq.txt", ("v(vre2)", "v(vim2)", "v(ire2)", "v(iim2)", "v(data)"))
    voltage, current, data, drift = bit_phasors(columns, len(bits))
    z_antenna = figures["antenna_r_ohm"] + 1j * OMEGA * figures["antenna_l_h"]
    result = decode_frame(voltage, current, data, bits, z_antenna, figures["vdd_v"])
    result.update(check_frame(result["read"], len(bits) - len(PREAMBLE) - 16))
    result.update({"pav_dbm": pav_dbm, "largest_drift_ff": float(np.max(drift)) * 1e15, "data_cpu_s": data_cpu,
                   "rf_cpu_s": rf_cpu, "rows": int(columns["time"].size), "replay_points": int(time.size)})
    return result


# AMPLITUDE
def chip(voltage, current, z_antenna):
    """Capacitance (F) and reflected phase (deg) of the chip from its V and I phasors at ANT."""
    z_chip = voltage / current
    return (float(np.imag(1 / z_chip) / OMEGA),
            float(np.degrees(np.angle(pattern.reflection(z_chip, z_antenna)))))


def amplitude_point(voltage, current, drift, z_antenna):
    """Depth and split of one level from its three bits: low from rest, high, low after the high."""
    (c_rest, phase_rest), (c_high, phase_high), (c_low, phase_low) = [
        chip(v, i, z_antenna) for v, i in zip(voltage, current)]
    return {"depth_ff": (c_high - c_low) * 1e15,
            "depth_rest_ff": (c_high - c_rest) * 1e15,
            "split_deg": abs(float(pattern.wrap_deg(phase_high - phase_low))),
            "split_rest_deg": abs(float(pattern.wrap_deg(phase_high - phase_rest))),
            "ant_peak_v": float(np.max(np.abs(voltage))),
            "settled": bool(np.all(np.asarray(drift) <= SETTLED_F))}


def run_level(model, folder, pav_dbm, pdk_root, names):
    vdd = float(model["vdd"])
    stimulus = "\n".join([f".param pav_dbm={pav_dbm:g}",
                          f".csparam tstop={T_LEAD + len(AMPLITUDE_BITS) * T_BIT:.9g}",
                          f".csparam tmax={1 / FREQUENCY / AMPLITUDE_STEPS_PER_CYCLE:.6g}", ""])
    stimulus += pwl("vdata", "data_src 0", data_points(AMPLITUDE_BITS, vdd))
    run = prepare(folder, "model_amplitude.sp", model, stimulus, pdk_root, names)
    _, cpu = simulate(run)
    figures = read_figures(run / "run.log", ("antenna_r_ohm", "antenna_l_h", "vdd_v"))
    columns = read_wrdata(run / "iq.txt", ("v(vre2)", "v(vim2)", "v(ire2)", "v(iim2)", "v(data)"))
    voltage, current, data, drift = bit_phasors(columns, len(AMPLITUDE_BITS))
    driven = [int(level > figures["vdd_v"] / 2) for level in data]
    if driven != list(AMPLITUDE_BITS):
        raise MeasurementError(f"{folder}: DATA read {driven}, not {list(AMPLITUDE_BITS)}")
    point = amplitude_point(voltage, current, drift, figures["antenna_r_ohm"] + 1j * OMEGA * figures["antenna_l_h"])
    point.update({"pav_dbm": float(pav_dbm), "cpu_s": cpu})
    return point


def run_amplitude(model, work, pdk_root, names, jobs=2):
    """Levels from small signal upwards, two at a time, until ANT reaches TOP_PEAK_V; a level
    whose run fails keeps its error and the sweep goes on."""
    def one(level):
        try:
            return run_level(model, work / f"{level:+.1f}dbm", level, pdk_root, names), None
        except MeasurementError as error:
            return level, str(error)

    count = int(round((LAST_DBM - FIRST_DBM) / STEP_DB)) + 1
    levels = [float(level) for level in FIRST_DBM + STEP_DB * np.arange(count)]
    points, failures = [], []
    with ThreadPoolExecutor(jobs) as pool:
        for first in range(0, len(levels), jobs):
            for result, error in pool.map(one, levels[first:first + jobs]):
                if error:
                    failures.append(f"{result:+.1f} dBm: {error}")
                else:
                    points.append(result)
            if any(point["ant_peak_v"] >= TOP_PEAK_V for point in points):
                break
    return points, failures


def read_sweep(path, corner):
    """Transistor points of one corner from the probe-power sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: probe-power sweep missing (make probe-sweep)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in SWEEP_COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise MeasurementError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for row in reader:
            if row["corner"] != corner:
                continue
            try:
                rows.append({"pav_dbm": float(row["pav_dbm"]), "ant_peak_v": float(row["ant_peak_v"]),
                             "bit_errors": int(row["bit_errors"]), "split_deg": float(row["split_deg"])})
            except ValueError:
                raise MeasurementError(f"{path}: unreadable row {row}") from None
    if not rows:
        raise MeasurementError(f"{path}: no rows at {corner}")
    return rows


def plot_amplitude(points, sweep, corner, small_signal, path, commit, source):
    """Depth and split against ANT amplitude; small_signal holds labelled depths drawn at the left."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    peaks = [point["ant_peak_v"] for point in points]
    top.plot(peaks, [point["depth_ff"] for point in points], "o-", ms=3, label="model, low after a falling edge")
    top.plot(peaks, [point["depth_rest_ff"] for point in points], ".--", ms=3, lw=0.8, label="model, low from rest")
    for (label, value), marker in zip(small_signal.items(), ("s", "D")):
        top.plot(min(peaks), value, marker, color="black", ms=4, label=label)
    top.axhline(174, color="red", lw=0.8, ls=":", label="174 fF")
    top.set_ylabel("delta-C (fF)")
    bottom.plot(peaks, [point["split_deg"] for point in points], "o-", ms=3, label="model, low after a falling edge")
    bottom.plot(peaks, [point["split_rest_deg"] for point in points], ".--", ms=3, lw=0.8, label="model, low from rest")
    if sweep:
        bottom.plot([row["ant_peak_v"] for row in sweep], [row["split_deg"] for row in sweep], "s",
                    color="black", ms=4, label="transistors, probe-power sweep")
    bottom.set_ylabel("phase split (deg)")
    bottom.set_xlabel("ANT amplitude, fundamental peak (V)")
    for axis in (top, bottom):
        axis.axvline(STATED_PEAK_V, color="0.5", lw=0.8, ls="--")
        axis.set_xscale("log")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=6, loc="lower left")
    top.text(STATED_PEAK_V, top.get_ylim()[1], " stated maximum, 0.70 V", fontsize=7, va="top", color="0.3")
    top.set_title(f"Depth and phase split against ANT amplitude, model at {corner}", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save_figure(figure, path, "record-amplitude", commit, f"model fits from {source}")
    plt.close(figure)


# DOCUMENT
def wrap(text):
    return textwrap.wrap(text, 100, break_on_hyphens=False)


INTRO = [
    ".. Generated by bsm/records.py (make record-pattern, make record-amplitude). Edit the generator, not this file.",
    "",
    "Records on the model",
    "====================",
    "",
    *wrap(
        "These records are too long for CI, so they run on the Verilog-A model of bsm868, compiled by "
        "OpenVAF, with the parameters that the model bench fits to the transistors at each corner "
        "(model.json of that corner, RF flavour of M1). The antenna is the lumped RLC of the deltac and "
        "pattern benches with a loaded Q of 10. Each section names the make target, commit, date and model "
        "fits of its own run, and lists every run that failed."),
    "",
    *wrap(
        "Note that on the model the low state that a falling gate edge reaches under a continuous carrier "
        "is sensitive to the integration. In four-bit runs on the Verilog-A model's default parameters at "
        "-20 dBm, G came to rest near 0.45 V or near -0.2 V depending on the method and the step, so a pass "
        "or a stalled low state in these records must be checked on transistors before it is believed."),
    "",
]


def section_text(name, lines):
    return [f".. record {name} begin", ""] + lines + ["", f".. record {name} end"]


def write_section(path, name, lines):
    """Replace one record's section of the document, keeping the other's, under the current intro."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    first = re.search(r"^\.\. record \w+ begin$", text, flags=re.M)
    text = "\n".join(INTRO) + "\n" + (text[first.start():] if first else "")
    block = "\n".join(section_text(name, lines))
    marker = re.compile(rf"^\.\. record {name} begin$.*?^\.\. record {name} end$", re.M | re.S)
    if marker.search(text):
        text = marker.sub(lambda _: block, text)
    else:
        text = text.rstrip() + "\n\n" + block
    path.write_text(text.rstrip() + "\n")


def table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"
    out = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        out += [line(row), rule]
    return out


def note_lines(notes):
    """Sentences for the notes that a model.json carries, such as a test input's."""
    return [f"The model.json of {corner} describes itself as {note}." for corner, note in notes.items() if note]


def pattern_section(results, failures, commit, date, sources, notes=(), pav_dbm=PATTERN_DBM):
    bits = frame()
    text = (
        f"Made by ``make record-pattern`` on commit {commit} on {date}, with the model fits of "
        f"{', '.join(sources)}.{''.join(' ' + note for note in notes)} "
        f"The frame is an {len(PREAMBLE)}-bit preamble ({''.join(map(str, PREAMBLE))}), {PAYLOAD_BITS} payload "
        f"bits from numpy's default generator with seed {SEED}, and the payload's CRC-16 (the EPC tag CRC, "
        f"sent inverted), {len(bits)} bits at 40 kbps after {T_LEAD * 1e6:g} us with DATA low. The carrier "
        f"stays on at {pav_dbm:g} dBm of available power for the whole frame. The bench mixes V(ANT) and "
        "I(ANT) down to I and Q in the deck and low-passes them, and each bit is read from the mean of its "
        f"I/Q over {WINDOW[0] * 100:g} to {WINDOW[1] * 100:g} % of the bit, after the gate edge. The reflected "
        "phase is split into two clusters, the cluster of larger capacitance reads as 1, and every bit is "
        f"counted. A split under {pattern.MIN_SPLIT_DEG:g} degrees counts every bit as an error.")
    replay = (
        "DATA is the output of sg13g2_buf_1 from its own run (benches/model_data.sp), replayed into the "
        "carrier deck (benches/model_pattern.sp), because the cell's four PSP devices made three quarters of "
        "the cost of each Newton iteration. The model's DATA pin draws no current.")
    lines = ["Framed pattern under a continuous carrier", "-----------------------------------------", "",
             *wrap(text), "", *wrap(replay), ""]
    rows = []
    for corner, result in results.items():
        rows += [
            [corner, "bits sent", len(result["sent"])],
            [corner, "bits read", len(result["read"])],
            [corner, "bit errors", result["bit_errors"]],
            [corner, "preamble", "read right" if result["preamble_ok"] else "MISREAD"],
            [corner, "CRC-16", "holds" if result["crc_ok"] else "FAILS"],
            [corner, "phase split (deg)", f"{result['split_deg']:.2f}"],
            [corner, "largest distance from a cluster centre (deg)", f"{result['spread_deg']:.2f}"],
            [corner, "chip capacitance, bits sent as 0 and as 1 (fF)",
             f"{result['c_low_ff']:.1f}, {result['c_high_ff']:.1f}"],
            [corner, "largest drift of C within a bit's window (fF)", f"{result['largest_drift_ff']:.2f}"],
            [corner, "ANT amplitude over the bits (V peak)", f"{result['ant_min_v']:.3f} to {result['ant_max_v']:.3f}"],
            [corner, "CPU time, DATA run and carrier run (s)", f"{result['data_cpu_s']:.1f}, {result['rf_cpu_s']:.1f}"],
            [corner, "I/Q rows kept", result["rows"]],
        ]
    if rows:
        lines += table(["Corner", "Figure", "Value"], rows)
        lines += ["", "The chip capacitance includes the antenna model's 0.8 pF at ANT.", ""]
    for corner, result in results.items():
        lines += [f"Bits at {corner}, sent and read::", "",
                  "    " + "".join(map(str, result["sent"])),
                  "    " + "".join(map(str, result["read"])), ""]
    lines += ["Failures", "~~~~~~~~", ""]
    verdicts = []
    for corner, result in results.items():
        faults = [f"{result['bit_errors']} bit errors"] if result["bit_errors"] else []
        faults += [] if result["preamble_ok"] else ["the preamble misread"]
        faults += [] if result["crc_ok"] else ["a CRC that fails"]
        if faults:
            verdicts.append(f"- {corner}: " + ", ".join(faults))
    if not failures and not verdicts:
        lines.append("None: every corner read its frame with no bit error and a CRC that holds.")
    lines += verdicts + [f"- {line}" for line in failures]
    return lines


def amplitude_section(corner, points, sweep, failures, commit, date, source, sweep_path, small_signal, notes=()):
    text = (
        f"Made by ``make record-amplitude`` on commit {commit} on {date}, at {corner}, with the model fits "
        f"of {source}.{''.join(' ' + note for note in notes)} "
        "Each level of available power runs three bits under a continuous carrier, after "
        f"{T_LEAD * 1e6:g} us with DATA low. The bits are low, high and low, with DATA from a 1 ns PWL "
        "through 1 kohm. Every node starts at 0 V, so the first bit is the low state from rest, and the "
        "third is the low state that a falling gate edge reaches under the carrier. Each bit is read from "
        "its filtered I/Q as in the pattern record. The depth is the high bit's Im(Y)/omega less the third "
        "bit's, and the split is the angle between their reflection coefficients against the antenna model. "
        "The same figures against the first bit are given as from rest. The amplitude is the largest "
        "fundamental of V(ANT) over the three bits. A bit whose capacitance moves by more than "
        f"{SETTLED_F * 1e15:g} fF between the halves of its window is marked as not settled.")
    reference = (
        f"The stated largest amplitude at ANT is {STATED_PEAK_V:.2f} V peak. The transistor points are the "
        f"rows of the probe-power sweep ({sweep_path}) at the same corner, read from 40-cycle probe bursts "
        "at the end of each bit, with the carrier off during the gate edges.")
    lines = ["Depth and phase split against ANT amplitude", "-------------------------------------------", "",
             *wrap(text), "", *wrap(reference), "",
             ".. image:: depth_vs_amplitude.png", ""]
    if small_signal:
        lines += ["Small-signal depth at the same corner for comparison:", ""]
        lines += table(["Source", "delta-C (fF)"], [[label, f"{value:.1f}"] for label, value in small_signal.items()])
        lines.append("")
    rows = [[f"{point['pav_dbm']:+.1f}", f"{point['ant_peak_v']:.3f}", f"{point['depth_ff']:.1f}",
             f"{point['split_deg']:.2f}", f"{point['depth_rest_ff']:.1f}", f"{point['split_rest_deg']:.2f}",
             "yes" if point["settled"] else "NO", f"{point['cpu_s']:.0f}"] for point in points]
    if rows:
        lines += table(["Available power (dBm)", "ANT peak (V)", "delta-C (fF)", "Split (deg)",
                        "delta-C from rest (fF)", "Split from rest (deg)", "Settled", "CPU (s)"], rows)
        lines.append("")
    if sweep:
        lines += ["Transistor points:", ""]
        lines += table(["Available power (dBm)", "ANT peak (V)", "Phase split (deg)", "Bit errors"],
                       [[f"{row['pav_dbm']:+g}", f"{row['ant_peak_v']:.3f}", f"{row['split_deg']:.2f}",
                         row["bit_errors"]] for row in sweep])
        lines.append("")
    lines += [f"The model runs took {sum(point['cpu_s'] for point in points):.0f} s of CPU time in all.", "",
              "Failures", "~~~~~~~~", ""]
    if not failures:
        lines.append("None: every level ran and the transistor points were read.")
    lines += [f"- {line}" for line in failures]
    return lines


def peak_memory_mb():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024


# COMMANDS
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bsm.records")
    parser.add_argument("record", choices=("pattern", "amplitude"))
    parser.add_argument("--runs", default=MODEL_RUNS, help="folder of the model bench's runs, one per corner")
    parser.add_argument("--corners", default="typical")
    parser.add_argument("--work", default="build/records")
    parser.add_argument("--document", default=str(DOCUMENT))
    parser.add_argument("--sweep", default=SWEEP)
    parser.add_argument("--plot", default="doc/depth_vs_amplitude.png")
    parser.add_argument("--pav-dbm", type=float, default=PATTERN_DBM, help="carrier level of the pattern record")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="amplitude levels run at once")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "")
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not pdk_root:
            raise MeasurementError("PDK_ROOT is not set")
        names = va_parameters()
        init_text(pdk_root)
        models = {corner: load_model(Path(args.runs) / corner / "model.json") for corner in corners}
        commit = commit_stamp()
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    date = datetime.date.today().isoformat()
    work = Path(args.work) / args.record

    if args.record == "pattern":
        results, failures = {}, []
        for corner, model in models.items():
            try:
                result = run_pattern(model, work / corner, pdk_root, names, pav_dbm=args.pav_dbm)
            except MeasurementError as error:
                failures.append(f"{corner}: {error}")
                print(f"records: pattern {corner}: {error}", file=sys.stderr)
                continue
            results[corner] = result
            print(f"pattern {corner}: bits_sent = {len(result['sent'])}, bits_read = {len(result['read'])}, "
                  f"bit_errors = {result['bit_errors']}, crc_ok = {result['crc_ok']}, "
                  f"split_deg = {result['split_deg']:.2f}, cpu_s = {result['data_cpu_s'] + result['rf_cpu_s']:.1f}, "
                  f"peak_memory_mb = {peak_memory_mb():.0f}")
        write_section(args.document, "pattern", pattern_section(
            results, failures, commit, date, [model["path"] for model in models.values()],
            note_lines({corner: model.get("note", "") for corner, model in models.items()}), args.pav_dbm))
        bad = failures or any(r["bit_errors"] or not r["crc_ok"] or not r["preamble_ok"] for r in results.values())
        print(f"records: wrote the pattern section of {args.document}")
        return 1 if bad else 0

    corner = corners[0]
    if len(corners) > 1:
        print("records: the amplitude record runs at one corner", file=sys.stderr)
        return 2
    model = models[corner]
    points, failures = run_amplitude(model, work / corner, pdk_root, names, args.jobs)
    sweep = []
    try:
        sweep = read_sweep(args.sweep, corner)
    except MeasurementError as error:
        failures.append(f"transistor points: {error}")
    equations = device(model, FLAVOUR)
    small_signal = {"model equations, C_IN in series with C(V)":
                    float(depth(equations, equations.c_in, PRESENT_AREA_UM2)) * 1e15}
    if "delta_c_ff" in model["transistor"]:
        small_signal["transistors, model bench"] = float(model["transistor"]["delta_c_ff"])
    for point in points:
        print(f"amplitude {corner} {point['pav_dbm']:+.1f} dBm: ant_peak_v = {point['ant_peak_v']:.3f}, "
              f"depth_ff = {point['depth_ff']:.1f}, split_deg = {point['split_deg']:.2f}, "
              f"depth_rest_ff = {point['depth_rest_ff']:.1f}, settled = {point['settled']}, "
              f"cpu_s = {point['cpu_s']:.0f}")
    if points:
        source = str(Path(model["path"]).parent.parent) + (" (a test input, not a fit)" if model.get("note") else "")
        plot_amplitude(points, sweep, corner, small_signal, args.plot, commit, source)
    else:
        failures.append("no level ran, so there is no figure")
    write_section(args.document, "amplitude", amplitude_section(
        corner, points, sweep, failures, commit, date, model["path"], args.sweep, small_signal,
        note_lines({corner: model.get("note", "")})))
    for line in failures:
        print(f"records: amplitude: {line}", file=sys.stderr)
    print(f"records: wrote the amplitude section of {args.document}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
