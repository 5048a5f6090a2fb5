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
from bsm.model import model_card, stimulus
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
AMPLITUDE_CORNERS = ("typical", "slow_cold", "fast_hot")
FIRST_DBM = -30.0
STEP_DB = 2.5
LAST_DBM = 5.0
TOP_PEAK_V = 1.5                  # the sweep ends at the first level whose burst reaches this at ANT
SETTLED_F = 0.5e-15               # largest change of C between the halves of a bit's window
STALL_FRACTION = 0.05             # low state after a falling edge against the one from rest, of the depth
STALL_FLOOR_F = 2e-15
DEPTH_TOLERANCE_PCT = 10.0        # model's burst depth against the transistors'
SWEEP = "build/probe/sweep.csv"
SWEEP_COLUMNS = ("corner", "pav_dbm", "ant_peak_v", "depth_ff")
PATTERN_DECK = ROOT / "benches" / "pattern.sp"

# PROBE BURSTS AS THE PATTERN BENCH SENDS THEM
# The pattern bench's probe burst is read with the error control's own steps there. On the model
# those steps are longer than on the transistors and read the chip several fF high, so the model's
# bursts run at a fixed short step. The model's depth also moves with the Newton tolerance, by 7 %
# from reltol 1e-4 to 1e-6 at 1.5 V peak, and by 0.1 % from 1e-6 to 1e-7.
BURST_LEAD = 10e-9
BURST_STEP = 2e-12
BURST_TAIL = 2e-9
BURST_RELTOL = 1e-6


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


def burst_deck(body, pav_dbm, high):
    """The pattern bench's antenna, probe and DATA cell with one probe burst after BURST_LEAD and
    DATA held low or high, on the model, every node starting from its operating point."""
    lines = stimulus(body)
    found = {"venv": 0, "vdin": 0, ".param pav_dbm": 0}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == "venv":
            match = re.search(r"(?i)pulse\((.*)\)", line)
            arguments = match.group(1).split() if match else []
            if len(arguments) != 7:
                raise MeasurementError(f"the pattern bench's probe envelope is no 7-argument pulse: {line}")
            arguments[2], arguments[6] = f"{BURST_LEAD:.6g}", "1"
            lines[index] = f"{words[0]} {words[1]} {words[2]} pulse({' '.join(arguments)})"
            found["venv"] += 1
        elif words[0].lower() == "vdin":
            lines[index] = f"{words[0]} {words[1]} {words[2]} dc {{vdd}}" if high else f"{words[0]} {words[1]} {words[2]} dc 0"
            found["vdin"] += 1
        elif line.lower().startswith(".param pav_dbm="):
            lines[index] = f".param pav_dbm={pav_dbm:g}"
            found[".param pav_dbm"] += 1
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise MeasurementError(f"the pattern bench has no single {', '.join(missing)} line")
    tburst = re.search(r"(?im)^\.param\s+tburst\s*=\s*\{\s*(\d+)\s*/\s*fprobe\s*\}", "\n".join(lines))
    if not tburst:
        raise MeasurementError("the pattern bench has no tburst parameter of whole cycles")
    stop = BURST_LEAD + int(tburst.group(1)) / FREQUENCY + BURST_TAIL
    return "\n".join([
        f"* model burst: one probe burst of the pattern bench with DATA {'high' if high else 'low'}, on the model",
        ".include header.spice", ".include model.spice", *lines,
        "n1 ant data vdd 0 bsmmodel",
        ".csparam vsupply={vdd}",
        f".option reltol={BURST_RELTOL:g} method=gear",
        ".control", "set num_threads=1",
        f"tran 1p {stop:.6g} 0 {BURST_STEP:.3g}",
        "let ra_ohm = @rant[resistance]", "let la_h = @lant[inductance]",
        'echo "antenna_r_ohm = $&ra_ohm"', 'echo "antenna_l_h = $&la_h"', 'echo "vdd_v = $&vsupply"',
        "set wr_singlescale", "set wr_vecnames",
        "wrdata burst.txt v(ant) i(vsense) v(data) v(env)",
        ".endc", ".end"]) + "\n"


def read_burst(folder, high):
    """Chip capacitance, reflected phase and ANT peak of a burst run, read as the pattern decoder
    reads each of its bursts."""
    folder = Path(folder)
    wave = read_wrdata(folder / "burst.txt", ("v(ant)", "i(vsense)", "v(data)", "v(env)"))
    figures = read_figures(folder / "run.log", ("antenna_r_ohm", "antenna_l_h", "vdd_v"))
    time = wave["time"]
    ends = pattern.burst_ends(time, wave["v(env)"])
    if ends.size != 1:
        raise MeasurementError(f"{folder}: {ends.size} probe bursts, not one")
    t_end = float(ends[0])
    window = (time >= t_end - pattern.CYCLES / FREQUENCY) & (time <= t_end)
    voltage = phasor(time, wave["v(ant)"], FREQUENCY, t_end, pattern.CYCLES)
    current = phasor(time, wave["i(vsense)"], FREQUENCY, t_end, pattern.CYCLES)
    if abs(voltage) == 0 or abs(current) == 0:
        raise MeasurementError(f"{folder}: no RF at ANT in the burst")
    level = np.interp(t_end - pattern.CYCLES / FREQUENCY / 2, time, wave["v(data)"])
    if (level > figures["vdd_v"] / 2) != high:
        raise MeasurementError(f"{folder}: DATA at {level:.3g} V during a burst meant to be {'high' if high else 'low'}")
    z_antenna = figures["antenna_r_ohm"] + 1j * OMEGA * figures["antenna_l_h"]
    capacitance, phase = chip(voltage, current, z_antenna)
    return {"c_f": capacitance, "phase_deg": phase, "ant_peak_v": float(np.max(np.abs(wave["v(ant)"][window])))}


def run_bursts(model, folder, pav_dbm, pdk_root, names, body):
    """Depth and split of the pattern bench's probe bursts on the model at one level, one burst
    in each DATA state from rest."""
    states, cpu = {}, 0.0
    for high in (False, True):
        run = Path(folder) / ("high" if high else "low")
        if run.exists():
            shutil.rmtree(run)
        run.mkdir(parents=True)
        (run / "run.sp").write_text(burst_deck(body, pav_dbm, high))
        (run / "header.spice").write_text(kit_header(model, pdk_root))
        (run / "model.spice").write_text(model_card(model[FLAVOUR], names))
        (run / ".spiceinit").write_text(init_text(pdk_root))
        cpu += simulate(run)[1]
        states[high] = read_burst(run, high)
    low, high = states[False], states[True]
    return {"burst_depth_ff": (high["c_f"] - low["c_f"]) * 1e15,
            "burst_split_deg": abs(float(pattern.wrap_deg(high["phase_deg"] - low["phase_deg"]))),
            "burst_ant_peak_v": max(low["ant_peak_v"], high["ant_peak_v"]),
            "burst_cpu_s": cpu}


def stalled(point):
    """Whether the low state that a falling edge reaches under the carrier is off the one from rest."""
    gap = abs(point["depth_ff"] - point["depth_rest_ff"]) * 1e-15
    return gap > STALL_FRACTION * abs(point["depth_rest_ff"]) * 1e-15 + STALL_FLOOR_F


def run_amplitude(model, work, pdk_root, names, top_peak=TOP_PEAK_V, cover_dbm=None, jobs=2):
    """Levels from small signal upwards, two at a time, each with its probe bursts and its three
    bits under a continuous carrier, until a level's bursts reach top_peak at ANT and every level
    up to cover_dbm has run. A level whose run fails keeps its error and the sweep goes on."""
    body = PATTERN_DECK.read_text()

    def one(level):
        folder = work / f"{level:+.1f}dbm"
        try:
            point = run_level(model, folder / "carrier", level, pdk_root, names)
            point.update(run_bursts(model, folder / "burst", level, pdk_root, names, body))
            point["stalled"] = stalled(point)
            return point, None
        except MeasurementError as error:
            return level, str(error)

    count = int(round((LAST_DBM - FIRST_DBM) / STEP_DB)) + 1
    levels = [float(level) for level in FIRST_DBM + STEP_DB * np.arange(count)]
    points, failures = [], []
    with ThreadPoolExecutor(jobs) as pool:
        for first in range(0, len(levels), jobs):
            batch = levels[first:first + jobs]
            for result, error in pool.map(one, batch):
                if error:
                    failures.append(f"{result:+.1f} dBm: {error}")
                else:
                    points.append(result)
            reached = any(point["burst_ant_peak_v"] >= top_peak for point in points)
            if reached and (cover_dbm is None or batch[-1] >= cover_dbm):
                break
    if not any(point["burst_ant_peak_v"] >= top_peak for point in points):
        failures.append(f"no level reached {top_peak:g} V peak at ANT")
    return points, failures


def read_sweep(path, corner):
    """Transistor points of one corner from the probe-power sweep, by column name."""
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
                found = {name: float(row[name]) for name in SWEEP_COLUMNS[1:]}
                if "split_deg" in row:
                    found["split_deg"] = float(row["split_deg"])
                if "bit_errors" in row:
                    found["bit_errors"] = int(row["bit_errors"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: unreadable row {row}") from None
            rows.append(found)
    if not rows:
        raise MeasurementError(f"{path}: no rows at {corner}")
    return sorted(rows, key=lambda row: row["pav_dbm"])


def compare(points, rows, top_peak):
    """The model's burst depth against each transistor point up to top_peak at ANT, at the same
    available power (linear in dBm between the model's levels): rows of both and the difference
    in per cent of the transistors'. A point outside the model's levels fails."""
    if not points:
        raise MeasurementError("no model level to compare")
    ordered = sorted(points, key=lambda point: point["pav_dbm"])
    levels = np.array([point["pav_dbm"] for point in ordered])
    compared = []
    for row in rows:
        if row["ant_peak_v"] > top_peak:
            continue
        if not levels[0] - 1e-9 <= row["pav_dbm"] <= levels[-1] + 1e-9:
            raise MeasurementError(f"the transistor point at {row['pav_dbm']:+g} dBm lies outside the model's "
                                   f"levels, {levels[0]:+g} to {levels[-1]:+g} dBm")
        depth = float(np.interp(row["pav_dbm"], levels, [point["burst_depth_ff"] for point in ordered]))
        peak = float(np.interp(row["pav_dbm"], levels, [point["burst_ant_peak_v"] for point in ordered]))
        if row["depth_ff"] == 0:
            raise MeasurementError(f"the transistors' depth at {row['pav_dbm']:+g} dBm is zero")
        compared.append({"pav_dbm": row["pav_dbm"], "ant_peak_v": row["ant_peak_v"], "depth_ff": row["depth_ff"],
                         "model_ant_peak_v": peak, "model_depth_ff": depth,
                         "difference_pct": (depth - row["depth_ff"]) / abs(row["depth_ff"]) * 100})
    if not compared:
        raise MeasurementError(f"no transistor point at or under {top_peak:g} V peak")
    return compared


def worst(comparisons):
    """The corner and row of the largest difference, either sign."""
    found = [(corner, row) for corner, rows in comparisons.items() for row in rows]
    if not found:
        raise MeasurementError("no comparison to judge")
    return max(found, key=lambda item: abs(item[1]["difference_pct"]))


def plot_amplitude(results, top_peak, path, commit, source):
    """Depth and split against ANT amplitude, a row of two panels for each corner. results holds
    for each corner its points, its transistor rows and its small-signal depths."""
    figure, axes = plt.subplots(len(results), 2, figsize=(9, 2.6 * len(results)), squeeze=False)
    for (corner, result), (top, bottom) in zip(results.items(), axes):
        points, sweep = result["points"], result["sweep"]
        bursts = [point["burst_ant_peak_v"] for point in points]
        carrier = [point["ant_peak_v"] for point in points]
        top.plot(bursts, [point["burst_depth_ff"] for point in points], "o-", ms=3, label="model, probe bursts")
        top.plot(carrier, [point["depth_ff"] for point in points], ".--", ms=3, lw=0.8,
                 label="model, carrier, low after a falling edge")
        top.plot(carrier, [point["depth_rest_ff"] for point in points], ":", lw=0.8, label="model, carrier, low from rest")
        if sweep:
            top.plot([row["ant_peak_v"] for row in sweep], [row["depth_ff"] for row in sweep], "s", color="black",
                     ms=4, label="transistors, probe-power sweep")
        for (label, value), marker in zip(result["small_signal"].items(), ("^", "D")):
            top.plot(min(bursts), value, marker, color="0.4", ms=4, label=label)
        top.axhline(174, color="red", lw=0.8, ls=":")
        top.set_ylabel(f"{corner}\ndelta-C (fF)")
        bottom.plot(bursts, [point["burst_split_deg"] for point in points], "o-", ms=3, label="model, probe bursts")
        bottom.plot(carrier, [point["split_deg"] for point in points], ".--", ms=3, lw=0.8, label="model, carrier")
        if sweep and all("split_deg" in row for row in sweep):
            bottom.plot([row["ant_peak_v"] for row in sweep], [row["split_deg"] for row in sweep], "s",
                        color="black", ms=4, label="transistors")
        bottom.set_ylabel("phase split (deg)")
        for axis in (top, bottom):
            axis.axvline(top_peak, color="0.5", lw=0.8, ls="--")
            axis.set_xscale("log")
            axis.grid(alpha=0.3, which="both")
            axis.legend(fontsize=5, loc="lower left")
    for axis in axes[-1]:
        axis.set_xlabel("ANT amplitude, fundamental peak (V)")
    axes[0][0].set_title(f"Depth against ANT amplitude, model and transistors; sweep top {top_peak:g} V", fontsize=8)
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


def amplitude_section(results, comparisons, failures, commit, date, sources, sweep_path, top_peak, notes=()):
    worst_text = ""
    if comparisons:
        corner, row = worst(comparisons)
        worst_text = (f" The largest difference is {row['difference_pct']:+.1f} % at {corner}, {row['pav_dbm']:+g} dBm "
                      f"({row['ant_peak_v']:.3f} V peak on the transistors), against the "
                      f"{DEPTH_TOLERANCE_PCT:g} % allowed.")
    text = (
        f"Made by ``make record-amplitude`` on commit {commit} on {date}, at {', '.join(results)}, with the model "
        f"fits of {', '.join(sources)}.{''.join(' ' + note for note in notes)} "
        f"Levels of available power run from {FIRST_DBM:g} dBm in {STEP_DB:g} dB steps until the model's probe "
        f"bursts reach {top_peak:g} V peak at ANT, the top given to the target.")
    bursts = (
        "The depth is compared with the transistors' on the footing of the probe-power sweep. The pattern bench "
        "reads each bit from a 40-cycle probe burst at its end, with the carrier off for the 25 us before it, "
        "so every burst starts with G at rest in its DATA state. The model therefore runs the pattern bench's "
        "own antenna, probe envelope and DATA cell (benches/pattern.sp) with one burst in each DATA state, "
        "started from the operating point, and reads each burst as the pattern decoder does: the V and I "
        f"phasors over the last {pattern.CYCLES} cycles, the chip's Im(1/Z)/omega and its reflection against "
        "the antenna model. The depth is the high burst's capacitance less the low burst's, at the same "
        "available power as the transistor point. The model's bursts run at a fixed step of "
        f"{BURST_STEP * 1e12:g} ps and a Newton tolerance of reltol {BURST_RELTOL:g}, because the chip's "
        "capacitance read from a burst on the model depends on both (Design failures, section Model under a "
        "large field). The transistor points carry the pattern bench's own steps and tolerance." + worst_text)
    carrier = (
        "Each level also runs three bits under a continuous carrier, after "
        f"{T_LEAD * 1e6:g} us with DATA low: low, high and low, with DATA from a 1 ns PWL through 1 kohm. "
        "Every node starts at 0 V, so the first bit is the low state from rest, and the third is the low "
        "state that a falling gate edge reaches under the carrier. Each bit is read from its filtered I/Q as "
        "in the pattern record. A level has stalled when the depth after the falling edge differs from the "
        f"depth from rest by more than {STALL_FRACTION * 100:g} % of the latter plus {STALL_FLOOR_F * 1e15:g} fF, "
        f"and a bit whose capacitance moves by more than {SETTLED_F * 1e15:g} fF between the halves of its "
        "window is marked as not settled. The amplitude of these runs is the largest fundamental of V(ANT) "
        "over the three bits.")
    lines = ["Depth and phase split against ANT amplitude", "-------------------------------------------", "",
             *wrap(text), "", *wrap(bursts), "", *wrap(carrier), "",
             ".. image:: depth_vs_amplitude.png", ""]
    rows = []
    for corner, rows_of_corner in comparisons.items():
        rows += [[corner, f"{row['pav_dbm']:+g}", f"{row['ant_peak_v']:.3f}", f"{row['depth_ff']:.1f}",
                  f"{row['model_ant_peak_v']:.3f}", f"{row['model_depth_ff']:.1f}", f"{row['difference_pct']:+.1f}"]
                 for row in rows_of_corner]
    if rows:
        lines += [f"Probe-burst depth, model against the transistor points ({sweep_path}) up to {top_peak:g} V peak:", ""]
        lines += table(["Corner", "Available power (dBm)", "Transistors, ANT peak (V)", "Transistors, delta-C (fF)",
                        "Model, ANT peak (V)", "Model, delta-C (fF)", "Difference (%)"], rows)
        lines.append("")
    for corner, result in results.items():
        title = f"Model at {corner}"
        lines += [title, "~" * len(title), ""]
        if result["small_signal"]:
            lines += table(["Small-signal depth", "delta-C (fF)"],
                           [[label, f"{value:.1f}"] for label, value in result["small_signal"].items()])
            lines.append("")
        body = [[f"{point['pav_dbm']:+.1f}", f"{point['burst_ant_peak_v']:.3f}", f"{point['burst_depth_ff']:.1f}",
                 f"{point['burst_split_deg']:.2f}", f"{point['ant_peak_v']:.3f}", f"{point['depth_ff']:.1f}",
                 f"{point['depth_rest_ff']:.1f}", "yes" if point["stalled"] else "no",
                 "yes" if point["settled"] else "NO", f"{point['burst_cpu_s'] + point['cpu_s']:.0f}"]
                for point in result["points"]]
        if body:
            lines += table(["Available power (dBm)", "Bursts, ANT peak (V)", "Bursts, delta-C (fF)",
                            "Bursts, split (deg)", "Carrier, ANT peak (V)", "Carrier, delta-C (fF)",
                            "Carrier, delta-C from rest (fF)", "Stalled", "Settled", "CPU (s)"], body)
            lines.append("")
    cpu = sum(point["burst_cpu_s"] + point["cpu_s"] for result in results.values() for point in result["points"])
    lines += [f"The model runs took {cpu:.0f} s of CPU time in all.", "", "Failures", "~~~~~~~~", ""]
    if not failures:
        lines.append("None: every level ran, none stalled, and every compared depth is within "
                     f"{DEPTH_TOLERANCE_PCT:g} % of the transistors'.")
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
    parser.add_argument("--top-peak", type=float, default=TOP_PEAK_V,
                        help="ANT amplitude (V peak) at which the amplitude sweep ends, and up to which it is compared")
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

    results, comparisons, failures = {}, {}, []
    for corner, model in models.items():
        sweep, cover = None, None
        try:
            sweep = read_sweep(args.sweep, corner)
            cover = max((row["pav_dbm"] for row in sweep if row["ant_peak_v"] <= args.top_peak), default=None)
        except MeasurementError as error:
            failures.append(f"{corner}: transistor points: {error}")
        points, errors = run_amplitude(model, work / corner, pdk_root, names, args.top_peak, cover, args.jobs)
        failures += [f"{corner}: {error}" for error in errors]
        if sweep is not None:
            try:
                comparisons[corner] = compare(points, sweep, args.top_peak)
            except MeasurementError as error:
                failures.append(f"{corner}: transistor points: {error}")
        equations = device(model, FLAVOUR)
        small_signal = {"model equations, C_IN in series with C(V)":
                        float(depth(equations, equations.c_in, PRESENT_AREA_UM2)) * 1e15}
        if "delta_c_ff" in model["transistor"]:
            small_signal["transistors, model bench"] = float(model["transistor"]["delta_c_ff"])
        results[corner] = {"points": points, "sweep": sweep or [], "small_signal": small_signal}
        for point in points:
            print(f"amplitude {corner} {point['pav_dbm']:+.1f} dBm: burst_ant_peak_v = {point['burst_ant_peak_v']:.3f}, "
                  f"burst_depth_ff = {point['burst_depth_ff']:.1f}, ant_peak_v = {point['ant_peak_v']:.3f}, "
                  f"depth_ff = {point['depth_ff']:.1f}, depth_rest_ff = {point['depth_rest_ff']:.1f}, "
                  f"stalled = {point['stalled']}, cpu_s = {point['burst_cpu_s'] + point['cpu_s']:.0f}")
            if point["stalled"]:
                failures.append(f"{corner}: {point['pav_dbm']:+.1f} dBm stalled after the falling edge, "
                                f"{point['depth_ff']:.1f} fF against {point['depth_rest_ff']:.1f} fF from rest")
        for row in comparisons.get(corner, []):
            print(f"compare {corner} {row['pav_dbm']:+g} dBm: depth_ff = {row['depth_ff']:.1f}, "
                  f"model_depth_ff = {row['model_depth_ff']:.1f}, difference_pct = {row['difference_pct']:+.2f}")
    if comparisons:
        corner, row = worst(comparisons)
        print(f"worst_depth_difference_pct = {row['difference_pct']:+.2f} ({corner}, {row['pav_dbm']:+g} dBm)")
        failures += [f"{corner}: {row['pav_dbm']:+g} dBm: the model's depth is {row['difference_pct']:+.1f} % off "
                     f"the transistors' (at most {DEPTH_TOLERANCE_PCT:g} %)"
                     for corner, rows in comparisons.items() for row in rows
                     if abs(row["difference_pct"]) > DEPTH_TOLERANCE_PCT]
    if any(result["points"] for result in results.values()):
        sources = [str(Path(model["path"]).parent.parent) for model in models.values()]
        source = ", ".join(sorted(set(sources))) + (" (a test input, not a fit)" if any(m.get("note") for m in models.values()) else "")
        plot_amplitude({corner: result for corner, result in results.items() if result["points"]},
                       args.top_peak, args.plot, commit, source)
    else:
        failures.append("no level ran, so there is no figure")
    write_section(args.document, "amplitude", amplitude_section(
        results, comparisons, failures, commit, date, [model["path"] for model in models.values()], args.sweep,
        args.top_peak, note_lines({corner: model.get("note", "") for corner, model in models.items()})))
    for line in failures:
        print(f"records: amplitude: {line}", file=sys.stderr)
    print(f"records: wrote the amplitude section of {args.document}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
