"""Datasheet curves of bsm868, drawn from the runs that signoff sim leaves and from variants of their decks."""

import argparse
import csv
import io
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from bsm.ngspice import simulate, spiceinit
from bsm.pattern import measure as measure_pattern
from bsm.pattern import two_clusters, wrap_deg
from bsm.waveform import MeasurementError, read_figures, read_table, read_values, read_wrdata

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_cold", "fast_hot")
CORNER_COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RUNS = Path("build/signoff")
WORK = Path("build/plots")
CONFIG = "signoff/bsm868.toml"
PLOT_CONFIG = "build/plots/bsm868.toml"
FIGURE_SIZE = (8, 5)
DPI = 100
MAX_PNG_BYTES = 100_000
LEAST_DEPTH_FF = 174.0
SUPPLIES = tuple(round(1.10 + 0.02 * step, 2) for step in range(12))


# STAMP AND SAVE
def commit_stamp(root=ROOT):
    """Short commit of the tree, with '+changes' when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise MeasurementError(f"{root}: no git commit to stamp the plot with") from None
    if not head:
        raise MeasurementError(f"{root}: git gave no commit")
    return head + ("+changes" if status.strip() else "")


def save_figure(figure, path, target, commit, title, generator="bsm/plots.py"):
    """Write a PNG with the make target and commit in its metadata and in a footnote."""
    if not commit:
        raise MeasurementError(f"{path}: no commit to stamp the plot with")
    made_by = f"Made by make {target} ({generator}) on commit {commit}"
    figure.text(0.995, 0.005, made_by, ha="right", va="bottom", fontsize=6, color="0.45")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a 64-colour palette keeps line plots well under the size limit
    info = PngInfo()
    for key, value in (("Title", title), ("Software", generator), ("Description", made_by)):
        info.add_text(key, value)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, format="PNG", optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise MeasurementError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    return size


# DECKS
def rewrite(text, pattern, replacement, what):
    """The deck with the one line matching pattern replaced; no match or several fail."""
    new, count = re.subn(pattern, lambda match: match.expand(replacement), text, flags=re.M)
    if count != 1:
        raise MeasurementError(f"deck has {count} {what} lines, expected one")
    return new


def before_endc(text, lines):
    """The deck with lines added at the end of its control block."""
    return rewrite(text, r"^\.endc[ \t]*$", "\n".join(lines + [".endc"]), ".endc")


def add_saves(text, nodes):
    """The deck with more vectors on its one .save line."""
    return rewrite(text, r"^(\.save\b.*?)[ \t]*$", r"\1 " + " ".join(nodes), ".save")


def wrdata(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {' '.join(vectors)}"]


def run_folder(bench, corner, config="bsm868"):
    return RUNS / f"{config}.sim.{bench}" / "spec" / bench / corner


def source_run(bench, corner, config=CONFIG, files=("run.sp", "cells.spice", "run.log")):
    """The folder of a signoff sim run, every file that a plot reads present."""
    folder = run_folder(bench, corner)
    for name in files:
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder / name} missing: run signoff sim {config} {bench} "
                                   f"--corner {corner} --samples 0 first")
    return folder


def run_variant(source, folder, deck, init):
    """Simulate a changed copy of a signoff run's deck in its own folder; the log's text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(source) / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(init)
    return simulate(folder)[0]


def each_corner(job, corners):
    """job(corner) for every corner, two simulators at a time; results in corner order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(job, corner) for corner in corners}
        return {corner: futures[corner].result() for corner in corners}


def crossing(x, y, level, rising=True, start=0):
    """x where y first crosses level upwards (or downwards) from index start, interpolated."""
    y = np.asarray(y, dtype=float)
    above = y[start:] >= level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level:.4g}")
    index = start + found[0]
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


def _axes(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, **options)
    return figure, axes


# DELTA-C OVER VDD
def deltac_deck(text, supplies=SUPPLIES):
    listing = " ".join(f"{value:g}" for value in supplies)
    return rewrite(text, r"^foreach vs .*$", f"foreach vs {listing}", "supply sweep (foreach vs)")


def deltac_by_supply(log, supplies, where):
    """delta-C (fF) and the DATA-high rail (V) at each supply, in the order of the sweep."""
    values = read_values(log, ("delta_c_ff", "vq_v"), where)
    depth, rails = values["delta_c_ff"], values["vq_v"]
    if len(depth) != len(supplies) or len(rails) != 2 * len(supplies):
        raise MeasurementError(f"{where}: {len(depth)} depths and {len(rails)} rails for "
                               f"{len(supplies)} supplies")
    return np.array(depth), np.array(rails[1::2])


def spread_pct(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or np.min(values) <= 0:
        raise MeasurementError("a spread needs two or more positive values")
    return (values.max() - values.min()) / values.min() * 100


def plot_deltac_vdd(curves, path, target, commit):
    figure, axes = _axes()
    for corner, (supplies, depth) in curves.items():
        axes.plot(supplies, depth, "o-", color=CORNER_COLOURS.get(corner), markersize=3,
                  label=f"{corner} ({spread_pct(depth):.2f} % over the range)")
    axes.axhline(LEAST_DEPTH_FF, color="0.3", linestyle="--", linewidth=1,
                 label=f"the specification's least depth, {LEAST_DEPTH_FF:g} fF")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("delta-C at ANT, 868 MHz (fF)")
    axes.set_title("Depth over the supply range, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    return save_figure(figure, path, target, commit, "delta-C over VDD")


def make_deltac_vdd(corners, init, commit, out):
    def job(corner):
        source = source_run("deltac", corner)
        log = run_variant(source, WORK / "deltac_vdd" / corner,
                          deltac_deck((source / "run.sp").read_text()), init)
        return deltac_by_supply(log, SUPPLIES, f"deltac_vdd {corner}")

    results = each_corner(job, corners)
    curves = {}
    for corner, (depth, rails) in results.items():
        curves[corner] = (np.array(SUPPLIES), depth)
        print(f"deltac_vdd {corner}: delta-C {depth.min():.2f} to {depth.max():.2f} fF over "
              f"{SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V, spread {spread_pct(depth):.3f} %, "
              f"VQ {rails.min():.4f} to {rails.max():.4f} V")
    return plot_deltac_vdd(curves, out, "plots", commit)


# GATE EDGE AND RAIL DROOP
EDGE_WINDOW = 8e-6


def edge_deck(text):
    return before_endc(add_saves(text, ["v(data)"]),
                       wrdata("gate_edge.txt", ["v(data)", "v(xdut.xcore.g)", "v(xdut.vq)"]))


def data_edges(time, data):
    """Times of the first rising and the first falling DATA edge after it, at half its swing."""
    data = np.asarray(data, dtype=float)
    half = 0.5 * (data.min() + data.max())
    rise = crossing(time, data, half, rising=True)
    after = int(np.searchsorted(time, rise))
    fall = crossing(time, data, half, rising=False, start=after)
    return rise, fall


def edge_traces(wave):
    """G and VQ less its level before the rising edge (mV) against time after each DATA edge."""
    time = wave["time"]
    rise, fall = data_edges(time, wave["v(data)"])
    before = np.searchsorted(time, rise, side="right") - 1
    if before < 0:
        raise MeasurementError("no point before the rising DATA edge")
    quiet = wave["v(xdut.vq)"][before]
    traces = {}
    for name, start in (("rising", rise), ("falling", fall)):
        window = (time >= start) & (time <= start + EDGE_WINDOW)
        if np.count_nonzero(window) < 10:
            raise MeasurementError(f"{name} edge: fewer than 10 points in its window")
        traces[name] = (time[window] - start, wave["v(xdut.xcore.g)"][window],
                        (wave["v(xdut.vq)"][window] - quiet) * 1e3)
    return traces


def plot_gate_edge(corner_traces, path, target, commit):
    figure, axes = _axes(2, 2, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for corner, traces in corner_traces.items():
        colour = CORNER_COLOURS.get(corner)
        for column, name in enumerate(("rising", "falling")):
            elapsed, gate, droop = traces[name]
            axes[0, column].plot(elapsed * 1e6, gate, color=colour, label=corner)
            axes[1, column].plot(elapsed * 1e6, droop, color=colour, label=corner)
    for column, name in enumerate(("rising", "falling")):
        axes[0, column].set_title(f"G, {name} DATA edge at 0")
        axes[1, column].set_xlabel("time after the DATA edge (us)")
        for row in (0, 1):
            axes[row, column].grid(alpha=0.3)
    axes[0, 0].set_ylabel("V(G) (V)")
    axes[1, 0].set_ylabel("VQ from its quiet level (mV)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle("Gate edges and quiet-rail droop, extracted core", fontsize=11)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "gate edge and VQ droop")


def make_gate_edge(corners, init, commit, out):
    def job(corner):
        source = source_run("transition", corner)
        folder = WORK / "gate_edge" / corner
        log = run_variant(source, folder, edge_deck((source / "run.sp").read_text()), init)
        figures = read_values(log, ("rail_v", "droop_pct", "t10_90_us"), f"gate_edge {corner}")
        wave = read_wrdata(folder / "gate_edge.txt", ("v(data)", "v(xdut.xcore.g)", "v(xdut.vq)"))
        return figures, edge_traces(wave)

    results = each_corner(job, corners)
    for corner, (figures, traces) in results.items():
        edges = figures["t10_90_us"]
        droop = -traces["rising"][2].min()
        left = -traces["falling"][2][0]
        print(f"gate_edge {corner}: VQ {figures['rail_v'][-1]:.4f} V, 10-90 % rise {edges[0]:.3f} us, "
              f"fall {edges[-1]:.3f} us, droop {figures['droop_pct'][-1]:.2f} % ({droop:.1f} mV), "
              f"still {left:.1f} mV low at the falling edge")
    return plot_gate_edge({corner: traces for corner, (_, traces) in results.items()}, out, "plots", commit)


# REGULATOR LOOP
LOOP_STATES = {"00": "DATA low", "01": "DATA high", "10": "DATA low, edge load",
               "11": "DATA high, edge load", "20": "DATA low, DC load", "21": "DATA high, DC load"}


def loop_deck(text):
    lines = ["let phase = 180/pi*cph(gain)"] + wrdata("loop_{$load}{$level}.txt", ["gain_db", "phase"])
    return rewrite(text, r"^let phase = 180/pi\*cph\(gain\)[ \t]*$", "\n".join(lines), "loop phase")


def phase_margin(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin (deg) at the first downward 0 dB crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if abs(phase_deg[0]) > 90:
        raise MeasurementError(f"loop phase is {phase_deg[0]:.1f} deg at {frequency[0]:g} Hz: "
                               "positive feedback, no margin")
    log_f = np.log10(frequency)
    try:
        unity = 10 ** crossing(log_f, gain_db, 0.0, rising=False)
    except MeasurementError:
        raise MeasurementError("loop gain never falls through 0 dB") from None
    phase = np.interp(np.log10(unity), log_f, phase_deg)
    return unity, 180.0 + phase


def worst_state(margins):
    """The state of least phase margin, from {state: (unity_hz, margin_deg)}."""
    if not margins:
        raise MeasurementError("no loop states to compare")
    return min(margins, key=lambda state: margins[state][1])


def plot_loop(curves, margins, path, target, commit):
    figure, (gain_axes, phase_axes) = _axes(2, 1, sharex=True)
    styles = {"00": ("tab:blue", "-"), "01": ("tab:red", "-"), "10": ("tab:blue", "--"),
              "11": ("tab:red", "--"), "20": ("tab:blue", ":"), "21": ("tab:red", ":")}
    for state, (frequency, gain_db, phase) in curves.items():
        colour, line = styles[state]
        unity, margin = margins[state]
        label = f"{LOOP_STATES[state]}: {margin:.1f} deg at {unity / 1e3:.1f} kHz"
        gain_axes.semilogx(frequency, gain_db, color=colour, linestyle=line, label=label)
        phase_axes.semilogx(frequency, phase, color=colour, linestyle=line)
    worst = worst_state(margins)
    unity, margin = margins[worst]
    phase_axes.axhline(-180, color="0.3", linewidth=1)
    phase_axes.vlines(unity, -180, margin - 180, color="k", linewidth=2)
    phase_axes.annotate(f"least margin {margin:.1f} deg", (unity, margin - 180 - margin / 2),
                        xytext=(8, 0), textcoords="offset points", fontsize=8, va="center")
    gain_axes.axhline(0, color="0.3", linewidth=1)
    gain_axes.plot([unity], [0], "ko", markersize=4)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylim(-270, 20)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    gain_axes.legend(fontsize=7, loc="lower left")
    gain_axes.set_title("Regulator loop, broken at VFB, typical, extracted core")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "regulator loop gain and phase")


def make_loop(corners, init, commit, out):
    corner = "typical"
    source = source_run("loop", corner)
    folder = WORK / "loop" / corner
    log = run_variant(source, folder, loop_deck((source / "run.sp").read_text()), init)
    printed = read_values(log, ("phase_margin_deg", "unity_hz", "edge_load_ua", "dc_load_ua", "vq_drop_pct"),
                          "loop")
    curves, margins = {}, {}
    for index, state in enumerate(LOOP_STATES):
        table = read_table(folder / f"loop_{state}.txt", "frequency", ("gain_db", "phase"))
        curves[state] = (table["frequency"], table["gain_db"], table["phase"])
        margins[state] = phase_margin(*curves[state])
        bench_margin = printed["phase_margin_deg"][index]
        if abs(bench_margin - margins[state][1]) > 1.0:
            raise MeasurementError(f"loop {LOOP_STATES[state]}: margin {margins[state][1]:.2f} deg from the "
                                   f"table, {bench_margin:.2f} deg printed by the bench")
        print(f"loop {corner} {LOOP_STATES[state]}: unity {margins[state][0] / 1e3:.2f} kHz, "
              f"margin {margins[state][1]:.1f} deg (bench {bench_margin:.1f} deg)")
    print(f"loop {corner}: edge load {printed['edge_load_ua'][-1]:.3f} uA, DC load "
          f"{printed['dc_load_ua'][-1]:.3f} uA, VQ drop there {max(printed['vq_drop_pct']):.3f} %, least margin "
          f"{margins[worst_state(margins)][1]:.1f} deg ({LOOP_STATES[worst_state(margins)]})")
    return plot_loop(curves, margins, out, "plots", commit)


# START-UP
STARTUP_VECTORS = ("v(vdd_slow)", "v(xslow.vq)", "v(vdd_fast)", "v(xfast.vq)")


def startup_deck(text):
    return before_endc(add_saves(text, ["v(vdd_slow)", "v(vdd_fast)"]), wrdata("startup.txt", STARTUP_VECTORS))


def settle_time(time, rail, fraction=0.9):
    """First time the rail reaches fraction of its final value."""
    final = rail[-1]
    if final <= 0:
        raise MeasurementError(f"rail ends at {final:.4g} V")
    return crossing(time, rail, fraction * final, rising=True)


def plot_startup(waves, path, target, commit):
    figure, (slow_axes, fast_axes) = _axes(1, 2)
    for corner, wave in waves.items():
        colour = CORNER_COLOURS.get(corner)
        time = wave["time"]
        slow_axes.plot(time * 1e3, wave["v(vdd_slow)"], color=colour, linestyle=":", linewidth=1)
        slow_axes.plot(time * 1e3, wave["v(xslow.vq)"], color=colour, label=f"{corner}, VQ")
        early = time <= 200e-6
        fast_axes.plot(time[early] * 1e6, wave["v(vdd_fast)"][early], color=colour, linestyle=":",
                       linewidth=1)
        fast_axes.plot(time[early] * 1e6, wave["v(xfast.vq)"][early], color=colour, label=f"{corner}, VQ")
    slow_axes.set_title("VDD over 10 ms (dotted)", fontsize=10)
    fast_axes.set_title("VDD over 10 us (dotted)", fontsize=10)
    slow_axes.set_xlabel("time (ms)")
    fast_axes.set_xlabel("time (us)")
    slow_axes.set_ylabel("V")
    for axes in (slow_axes, fast_axes):
        axes.grid(alpha=0.3)
    slow_axes.legend(fontsize=8, loc="upper left")
    figure.suptitle("Start-up from both supply ramps, extracted core", fontsize=11)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "start-up")


def make_startup(corners, init, commit, out):
    def job(corner):
        source = source_run("startup", corner)
        folder = WORK / "startup" / corner
        log = run_variant(source, folder, startup_deck((source / "run.sp").read_text()), init)
        figures = read_values(log, ("vq_v", "rail_ratio"), f"startup {corner}")
        return figures, read_wrdata(folder / "startup.txt", STARTUP_VECTORS)

    results = each_corner(job, corners)
    for corner, (figures, wave) in results.items():
        slow = settle_time(wave["time"], wave["v(xslow.vq)"])
        fast = settle_time(wave["time"], wave["v(xfast.vq)"])
        print(f"startup {corner}: VQ {figures['vq_v'][0]:.4f} V (slow ramp), {figures['vq_v'][1]:.4f} V "
              f"(fast ramp), ratio {figures['rail_ratio'][-1]:.3f}; 90 % of VQ at {slow * 1e3:.3f} ms "
              f"(slow) and {fast * 1e6:.1f} us (fast)")
    return plot_startup({corner: wave for corner, (_, wave) in results.items()}, out, "plots", commit)


# CONSTELLATION
def burst_reflections(folder):
    """Complex reflection of the chip against the antenna and the bit sent, per probe burst."""
    result = measure_pattern(folder)
    return np.array(result["gamma"]), np.array(result["sent"])


def plot_constellation(points, path, target, commit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 361))
    axes.plot(circle.real, circle.imag, color="0.6", linewidth=0.8)
    axes.axhline(0, color="0.8", linewidth=0.6)
    axes.axvline(0, color="0.8", linewidth=0.6)
    markers = {"typical": "o", "slow_cold": "s", "fast_hot": "^"}
    for corner, (gammas, sent) in points.items():
        colour = CORNER_COLOURS.get(corner)
        for bit, fill in ((1, colour), (0, "none")):
            chosen = gammas[sent == bit]
            axes.plot(chosen.real, chosen.imag, linestyle="none", marker=markers.get(corner, "o"),
                      markerfacecolor=fill, markeredgecolor=colour, markersize=7,
                      label=f"{corner}, DATA {bit}")
    axes.set_aspect("equal")
    axes.set_xlim(-1.15, 1.15)
    axes.set_ylim(-1.15, 1.15)
    axes.set_xlabel("Re(reflection)")
    axes.set_ylabel("Im(reflection)")
    axes.set_title("Reflection per bit at 868 MHz, pattern bench, extracted core", fontsize=10)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "reflected-phase constellation")


def make_constellation(corners, init, commit, out):
    points = {}
    for corner in corners:
        folder = source_run("pattern", corner, files=("pattern.txt", "run.log"))
        gammas, sent = burst_reflections(folder)
        _, centres, split = two_clusters(np.degrees(np.angle(gammas)))
        centres = wrap_deg(centres)
        points[corner] = (gammas, sent)
        print(f"constellation {corner}: {len(sent)} bursts, |reflection| {np.abs(gammas).min():.3f} to "
              f"{np.abs(gammas).max():.3f}, cluster phases {centres[0]:.1f} and {centres[1]:.1f} deg, "
              f"split {split:.1f} deg")
    return plot_constellation(points, out, "plots", commit)


# POWER SPLIT
POWER_BLOCKS = {"reference_power_nw": "reference", "regulator_power_nw": "regulator",
                "core_power_nw": "core's driver"}


def power_split(figures, tolerance=0.02):
    """Average power (nW) of each block; the blocks must add up to the macro's total."""
    total = figures["avg_power_nw"]
    blocks = {label: figures[name] for name, label in POWER_BLOCKS.items()}
    if total <= 0:
        raise MeasurementError(f"macro power {total:.4g} nW is not positive")
    if any(value < 0 for value in blocks.values()):
        raise MeasurementError(f"a block draws negative power: {blocks}")
    if abs(sum(blocks.values()) - total) > tolerance * total:
        raise MeasurementError(f"blocks add up to {sum(blocks.values()):.2f} nW, the macro draws {total:.2f} nW")
    return blocks, total


def plot_power_split(splits, path, target, commit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    colours = {"reference": "tab:purple", "regulator": "tab:orange", "core's driver": "tab:cyan"}
    names = list(splits)
    for row, corner in enumerate(names):
        blocks, total = splits[corner]
        left = 0.0
        for label, value in blocks.items():
            axes.barh(row, value, left=left, color=colours[label], edgecolor="white",
                      label=label if row == 0 else None)
            axes.text(left + value / 2, row, f"{value:.1f}", ha="center", va="center", fontsize=8)
            left += value
        axes.text(left + 3, row, f"{total:.1f} nW", va="center", fontsize=9)
    axes.set_yticks(range(len(names)), names)
    axes.invert_yaxis()
    axes.set_xlabel("average power from VDD (nW)")
    axes.set_xlim(0, max(total for _, total in splits.values()) * 1.45)
    axes.set_title("Power by block, alternating DATA at 40 kbps, extracted core", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3, axis="x")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "power split by block")


def make_power_split(corners, init, commit, out):
    splits = {}
    names = ("avg_power_nw", "vq_v") + tuple(POWER_BLOCKS)
    for corner in corners:
        folder = source_run("power_split", corner, config=PLOT_CONFIG, files=("run.log",))
        figures = read_figures(folder / "run.log", names)
        splits[corner] = power_split(figures)
        blocks, total = splits[corner]
        shares = ", ".join(f"{label} {value:.1f} nW" for label, value in blocks.items())
        print(f"power_split {corner}: {total:.1f} nW in all, {shares}; VQ {figures['vq_v']:.4f} V")
    return plot_power_split(splits, out, "plots", commit)


# LOAD REGULATION
LOAD_STATES = {0: ("DATA low", "-"), 1: ("DATA high", "--")}


def load_curves(log, where="load"):
    """VQ against the DC load on it for each DATA state, from the load bench's printed triples."""
    values = read_values(log, ("data_level", "load_ua", "vq_v"), where)
    levels, loads, rails = (np.array(values[name]) for name in ("data_level", "load_ua", "vq_v"))
    if not len(levels) == len(loads) == len(rails):
        raise MeasurementError(f"{where}: {len(levels)} states, {len(loads)} loads and {len(rails)} rails printed")
    curves = {}
    for level in LOAD_STATES:
        chosen = levels == level
        if not np.any(chosen):
            raise MeasurementError(f"{where}: no load printed with DATA at level {level}")
        load, rail = loads[chosen], rails[chosen]
        if load[0] != 0 or np.any(np.diff(load) <= 0):
            raise MeasurementError(f"{where}: the loads of level {level} do not rise from 0")
        curves[level] = (load, rail)
    if set(np.unique(levels)) - set(LOAD_STATES):
        raise MeasurementError(f"{where}: a DATA level other than 0 and 1")
    return curves


def load_drop_pct(load, rail, at_ua):
    """Fall of VQ from its unloaded value at a load, in % of the unloaded value."""
    if not load[0] <= at_ua <= load[-1]:
        raise MeasurementError(f"a load of {at_ua:g} uA lies outside the sweep")
    return float((rail[0] - np.interp(at_ua, load, rail)) / rail[0] * 100)


def plot_load(curves, path, target, commit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, states in curves.items():
        for level, (load, rail) in states.items():
            label, line = LOAD_STATES[level]
            axes.plot(load, rail, color=CORNER_COLOURS.get(corner), linestyle=line, marker=".",
                      label=f"{corner}, {label}")
    axes.set_xlabel("DC load on VQ (uA)")
    axes.set_ylabel("VQ (V)")
    axes.set_title("Quiet rail against DC load, each DATA state held", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "quiet rail against DC load")


def make_load(corners, init, commit, out):
    curves = {}
    for corner in corners:
        folder = source_run("load", corner, config=PLOT_CONFIG, files=("run.log",))
        curves[corner] = load_curves((folder / "run.log").read_text(errors="replace"), f"load {corner}")
        for level, (load, rail) in curves[corner].items():
            drops = ", ".join(f"{load_drop_pct(load, rail, at):.2f} % at {at:g} uA" for at in (0.6, 1.2)
                              if at <= load[-1])
            print(f"load {corner} {LOAD_STATES[level][0]}: VQ {rail[0]:.4f} V unloaded, {drops}")
    return plot_load(curves, out, "plots", commit)


# M1'S C(V)
CV_COLUMNS = ("v_g", "c_rf_f", "c_plain_f")


def read_cv(path):
    """M1's C(V) as the model bench writes it: gate voltage and both flavours' capacitance."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} missing: run signoff sim {CONFIG} model "
                               f"--corner {','.join(CORNERS)} --samples 0 first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in CV_COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise MeasurementError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, a curve needs two or more")
    columns = {}
    for name in CV_COLUMNS:
        try:
            columns[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: column {name} holds a value that is no number") from None
        if not np.all(np.isfinite(columns[name])):
            raise MeasurementError(f"{path}: column {name} holds a value that is not finite")
    if np.any(np.diff(columns["v_g"]) <= 0):
        raise MeasurementError(f"{path}: v_g does not rise row by row")
    if np.any(columns["c_rf_f"] <= 0) or np.any(columns["c_plain_f"] <= 0):
        raise MeasurementError(f"{path}: a capacitance that is not positive")
    return columns


def plot_cv(curves, path, target, commit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, columns in curves.items():
        colour = CORNER_COLOURS.get(corner)
        axes.plot(columns["v_g"], columns["c_rf_f"] * 1e15, color=colour, label=f"{corner}, RF device")
        axes.plot(columns["v_g"], columns["c_plain_f"] * 1e15, color=colour, linestyle="--",
                  label=f"{corner}, plain device")
    axes.set_xlabel("V(G) (V)")
    axes.set_ylabel("M1 gate capacitance (fF)")
    axes.set_title("M1, 16 x 3/1 um, drain, source and bulk at VSS", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "M1 C(V)")


def make_cv(corners, init, commit, out):
    curves = {}
    for corner in corners:
        columns = read_cv(run_folder("model", corner) / "cv.csv")
        curves[corner] = columns
        print(f"cv {corner}: RF device {columns['c_rf_f'].min() * 1e15:.1f} to {columns['c_rf_f'].max() * 1e15:.1f} fF, "
              f"plain device {columns['c_plain_f'].min() * 1e15:.1f} to {columns['c_plain_f'].max() * 1e15:.1f} fF "
              f"over {columns['v_g'][0]:g} to {columns['v_g'][-1]:g} V")
    return plot_cv(curves, out, "plots", commit)


# SUPPLY SENSITIVITY
def sensitivity(supply, capacitance):
    """Least-squares slope of capacitance against supply, in the units given (fF/V from fF and V)."""
    supply = np.asarray(supply, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if supply.size != capacitance.size:
        raise MeasurementError(f"{supply.size} supplies against {capacitance.size} capacitances")
    if supply.size < 2 or np.ptp(supply) == 0:
        raise MeasurementError("a slope needs two or more distinct supplies")
    return float(np.polyfit(supply, capacitance, 1)[0])


def supply_curves(log, where):
    """Supply (V) and DATA-high capacitance at ANT (fF) of bsm868 and of the gate driven from VDD."""
    values = read_values(log, ("vdd_v", "c_bsm_ff", "c_logic_ff"), where)
    counts = {name: len(found) for name, found in values.items()}
    if len(set(counts.values())) != 1:
        raise MeasurementError(f"{where}: unequal counts {counts}")
    return (np.array(values["vdd_v"]), np.array(values["c_bsm_ff"]), np.array(values["c_logic_ff"]))


def plot_supply(curves, path, target, commit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, (supply, bsm, logic) in curves.items():
        colour = CORNER_COLOURS.get(corner)
        middle = np.argmin(np.abs(supply - 1.2))
        axes.plot(supply, logic - logic[middle], color=colour, linestyle="--", marker="s", markersize=3,
                  label=f"{corner}, gate from VDD by a kit buffer: {sensitivity(supply, logic):.2f} fF/V")
        axes.plot(supply, bsm - bsm[middle], color=colour, marker="o", markersize=3,
                  label=f"{corner}, bsm868, gate from VQ: {sensitivity(supply, bsm):.2f} fF/V")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("change of C at ANT from 1.2 V, DATA high (fF)")
    axes.set_title("Supply sensitivity at 868 MHz: the same M1 and C_IN, extracted core for bsm868",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "supply sensitivity")


def make_supply(corners, init, commit, out):
    curves = {}
    for corner in corners:
        folder = source_run("supply_compare", corner, config=PLOT_CONFIG, files=("run.log",))
        curves[corner] = supply_curves((folder / "run.log").read_text(errors="replace"), folder / "run.log")
        supply, bsm, logic = curves[corner]
        slope_bsm, slope_logic = sensitivity(supply, bsm), sensitivity(supply, logic)
        print(f"supply_compare {corner}: dC/dVDD {slope_bsm:.3f} fF/V for bsm868 "
              f"({bsm[np.argmin(np.abs(supply - 1.2))]:.1f} fF at 1.2 V), {slope_logic:.3f} fF/V for the gate "
              f"driven from VDD ({logic[np.argmin(np.abs(supply - 1.2))]:.1f} fF), "
              f"ratio {slope_logic / slope_bsm:.1f}")
    return plot_supply(curves, out, "supply-compare", commit)


# DEPTH AND BACKSCATTER AGAINST AMPLITUDE
PROBE_SWEEP = Path("build/probe/sweep.csv")
PROBE_COLUMNS = ("pav_dbm", "ant_peak_v", "bit_errors", "depth_ff", "backscatter_diff_uw")
CW_SWEEP = Path("build/cw/sweep.csv")
CW_COLUMNS = ("pav_dbm", "low_ant_peak_v", "depth_ff", "backscatter_diff_uw")


def read_sweep(path, columns, target):
    """The levels of a sweep's table by corner, in rising order, a column to an array."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} missing: run make {target} first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in ("corner",) + columns if name not in (reader.fieldnames or ())]
        if missing:
            raise MeasurementError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    corners = {}
    for row in rows:
        try:
            values = [float(row[name]) for name in columns]
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: a value that is no number at {row['corner']} {row['pav_dbm']}") from None
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: a value that is not finite at {row['corner']} {row['pav_dbm']}")
        corners.setdefault(row["corner"], []).append(values)
    if not corners:
        raise MeasurementError(f"{path}: no levels")
    curves = {}
    for corner, values in corners.items():
        table = np.array(sorted(values))
        if np.any(np.diff(table[:, 0]) <= 0):
            raise MeasurementError(f"{path}: {corner} has a level twice")
        curves[corner] = {name: table[:, index] for index, name in enumerate(columns)}
    return curves


def read_probe_sweep(path=PROBE_SWEEP):
    """The probe-power sweep's levels by corner."""
    return read_sweep(path, PROBE_COLUMNS, "probe-sweep")


def read_cw_sweep(path=CW_SWEEP):
    """The carrier sweep's levels by corner, with the low state's ANT peak, the larger of the two,
    as the level's amplitude."""
    curves = read_sweep(path, CW_COLUMNS, "cw-sweep")
    for columns in curves.values():
        columns["ant_peak_v"] = columns.pop("low_ant_peak_v")
    return curves


def plot_depth_backscatter(curves, path, target, commit, carrier=None):
    """Depth and backscattered difference against ANT amplitude: the probe bursts dashed and, where
    given, the continuous carrier solid."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    bursts = "o--" if carrier else "o-"
    for corner, columns in curves.items():
        colour = CORNER_COLOURS.get(corner)
        peak = columns["ant_peak_v"]
        wrong = columns["bit_errors"] > 0
        label = f"{corner}, bursts" if carrier else corner
        top.plot(peak, columns["depth_ff"], bursts, color=colour, markersize=3, label=label, alpha=0.6 if carrier else 1)
        bottom.plot(peak, columns["backscatter_diff_uw"], bursts, color=colour, markersize=3,
                    alpha=0.6 if carrier else 1)
        for axes, name in ((top, "depth_ff"), (bottom, "backscatter_diff_uw")):
            axes.plot(peak[wrong], columns[name][wrong], "x", color=colour, markersize=8)
    for corner, columns in (carrier or {}).items():
        colour = CORNER_COLOURS.get(corner)
        top.plot(columns["ant_peak_v"], columns["depth_ff"], "s-", color=colour, markersize=3,
                 label=f"{corner}, continuous carrier")
        bottom.plot(columns["ant_peak_v"], columns["backscatter_diff_uw"], "s-", color=colour, markersize=3)
    top.axhline(LEAST_DEPTH_FF, color="0.3", linestyle="--", linewidth=1,
                label=f"the specification's least depth, {LEAST_DEPTH_FF:g} fF")
    top.plot([], [], "x", color="0.3", label="bits read wrong")
    top.set_ylabel("depth at 868 MHz (fF)")
    bench = "pattern bench and cw bench" if carrier else "pattern bench"
    top.set_title(f"Depth and backscattered difference against ANT amplitude, {bench}", fontsize=10)
    top.legend(fontsize=6, ncol=2 if carrier else 1)
    bottom.set_yscale("log")
    bottom.set_ylabel("backscattered difference (uW)")
    bottom.set_xlabel("ANT peak amplitude (V), the low state's under the carrier")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return save_figure(figure, path, target, commit, "depth and backscatter against ANT amplitude")


def make_depth_backscatter(corners, init, commit, out):
    curves = read_probe_sweep(PROBE_SWEEP)
    carrier = read_cw_sweep(CW_SWEEP)
    for name, found, where in (("bursts", curves, PROBE_SWEEP), ("carrier", carrier, CW_SWEEP)):
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise MeasurementError(f"{where}: no levels at {', '.join(missing)}")
        for corner in corners:
            columns = found[corner]
            print(f"depth_backscatter {name} {corner}: {columns['pav_dbm'].size} levels, ANT "
                  f"{columns['ant_peak_v'][0]:.3f} to {columns['ant_peak_v'][-1]:.3f} V, depth "
                  f"{columns['depth_ff'].min():.1f} to {columns['depth_ff'].max():.1f} fF")
    return plot_depth_backscatter({corner: curves[corner] for corner in corners}, out,
                                  "plot-depth-backscatter", commit,
                                  carrier={corner: carrier[corner] for corner in corners})


# COMMAND
PLOTS = {
    "deltac_vdd": (make_deltac_vdd, "doc/deltac_vdd.png"),
    "gate_edge": (make_gate_edge, "doc/gate_edge.png"),
    "loop": (make_loop, "doc/loop.png"),
    "startup": (make_startup, "doc/startup.png"),
    "constellation": (make_constellation, "doc/constellation.png"),
    "power_split": (make_power_split, "doc/power_split.png"),
    "load": (make_load, "doc/load.png"),
    "cv": (make_cv, "doc/cv.png"),
    "supply": (make_supply, "doc/supply_sensitivity.png"),
    "depth_backscatter": (make_depth_backscatter, "doc/depth_backscatter.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bsm.plots", description=__doc__)
    parser.add_argument("plots", nargs="+", choices=sorted(PLOTS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--commit", help="stamp for the PNGs; by default the tree's own")
    args = parser.parse_args(argv)
    try:
        commit = args.commit or commit_stamp()
        init = spiceinit(os.environ.get("PDK_ROOT", ""))
        for name in args.plots:
            make, out = PLOTS[name]
            size = make(args.corners, init, commit, out)
            print(f"{name}: wrote {out} ({size} bytes)")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
