"""Probe-power sweep of the pattern bench: ANT amplitude, depth, backscatter, quiet rail and the
stress on every device on G, level by level at each corner, and the largest amplitude they allow."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from bsm.ngspice import spiceinit
from bsm.waveform import MeasurementError, read_values

CORNERS = ("typical", "slow_cold", "fast_hot")
BITS = 8
QUIET_TOLERANCE_V = 0.010

# SG13G2 Process Specification, sections 2.1, 2.2 (thin oxide) and 2.4 (thick oxide, L >= 0.6 um),
# and parameter A.k of the same sections (BVNPW, BVPNW)
THIN_OXIDE_V = 1.65
THICK_OXIDE_V = 3.3
JUNCTION_V = 12.0
PAIRS = ("dg", "ds", "db", "gs", "gb", "sb")
OXIDE_PAIRS = ("dg", "gs", "gb")
JUNCTION_PAIRS = ("db", "sb")
OXIDE_LIMITS = {"m1": THIN_OXIDE_V, "mn_m2": THICK_OXIDE_V, "mp_m2": THIN_OXIDE_V}
TWO_PIN_STRESS = ["stress_c_in_tb_v", "stress_r_feed_ab_v", "stress_c_feed_tb_v"]
STRESS = [f"stress_{device}_{pair}_v" for device in OXIDE_LIMITS for pair in PAIRS] + TWO_PIN_STRESS

SUMMARY_HEADER = ["corner", "pav_dbm", "ant_peak_v", "bit_errors", "split_deg", "depth_ff",
                  "backscatter_diff_uw", "vq_min_v", "vq_max_v", "vdd_v"] + STRESS
BIT_HEADER = ["corner", "pav_dbm", "bit", "vq_v"]
DETAIL_HEADER = ["corner", "pav_dbm", "g_max_v", "g_min_v", "vq_peak_v", "kit_lines_op", "kit_lines_tran",
                 "cpu_s"]
KIT_HEADER = ["corner", "pav_dbm", "instance", "quantity", "lines", "largest_v", "deck_figure", "deck_v"]

LEVEL_LINE = re.compile(r"^\.param pav_dbm=\S+$", re.MULTILINE)
DECODER_FIGURES = ("bit_errors", "split_deg", "ant_peak_v", "depth_ff", "backscatter_diff_uw")
LOG_FIGURES = ("vdd_min_v", "vq_max_v", "g_max_v", "g_min_v", "vq_bit_v") + tuple(STRESS)

# KIT'S OVER-VOLTAGE CHECK
# The kit's PSP models print a line for every evaluation past their VGS_MAX-style limits once
# SWSOA=1. The .param must follow the kit's .lib lines, because the libraries set SWSOA=0 and the
# last definition wins. Evaluations include the Newton trial points of the operating point
# (hundreds of volts), so only the transient's lines are compared with the deck's figures.
KIT_SWITCH = ".param SWSOA=1"
KIT_LINE = re.compile(r"OSDI\(debug\) n\.(\S+?)\.n\w+: \w+: (V[a-z]+)=(\S+) has exceeded \w+=(\S+)")
TRANSIENT_START = "Initial Transient Solution"
ANALYSIS_START = "Doing analysis at TEMP"
KIT_PAIRS = {"Vgs": "gs", "Vgd": "dg", "Vgb": "gb", "Vds": "ds", "Vdb": "db", "Vsb": "sb"}
KIT_DEVICES = {"xdut.xcore.xm1_*": "m1", "xdut.xcore.xmn_m2": "mn_m2", "xdut.xcore.xmp_m2": "mp_m2"}
FINGER = re.compile(r"^(xdut\.xcore\.xm1)_\d+$")


# PER-LEVEL DECK
def deck_at_level(deck, pav_dbm):
    """The pattern deck with its probe's available power set to pav_dbm and the kit's check on."""
    if len(LEVEL_LINE.findall(deck)) != 1:
        raise MeasurementError("the deck has no single '.param pav_dbm=' line")
    return LEVEL_LINE.sub(f".param pav_dbm={pav_dbm:g}\n{KIT_SWITCH}", deck)


def kit_records(lines):
    """Lines of the kit's check by phase with the first of each as printed, and per instance and
    quantity the transients' count, largest magnitude and the model's limit. The fingers of M1
    count as one instance. Every analysis starts with an operating point, so a deck that runs
    two transients has two spans of each phase."""
    counts = {"op": 0, "tran": 0, "first_op": "", "first_tran": ""}
    found = {}
    phase = "op"
    for line in lines:
        if ANALYSIS_START in line:
            phase = "op"
        if TRANSIENT_START in line:
            phase = "tran"
        match = KIT_LINE.search(line)
        if not match:
            continue
        counts[phase] += 1
        if not counts[f"first_{phase}"]:
            counts[f"first_{phase}"] = match.group(0)
        if phase != "tran":
            continue
        instance = FINGER.sub(r"\1_*", match.group(1))
        key = (instance, match.group(2))
        record = found.setdefault(key, {"lines": 0, "largest_v": 0.0, "limit_v": float(match.group(4))})
        record["lines"] += 1
        record["largest_v"] = max(record["largest_v"], abs(float(match.group(3))))
    return counts, found


def simulate(folder):
    """ngspice on run.sp in its folder. The kit's lines are counted and kept out of run.log,
    which they would swell to some 80 MB a level at 0 dBm. Returns the log's text, the kit's
    records and the CPU seconds."""
    kept = []
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(("ngspice", "-b", "run.sp"), cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")

        def lines():
            for line in process.stdout:
                match = KIT_LINE.search(line)
                rest = line[:match.start()] + line[match.end():] if match else line
                if rest.strip():
                    rest = rest if rest.endswith("\n") else rest + "\n"
                    log.write(rest)
                    kept.append(rest)
                yield line

        counts, found = kit_records(lines())
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise MeasurementError(f"{folder}: ngspice exited with {code}, see run.log")
    return "".join(kept), (counts, found), usage.ru_utime + usage.ru_stime


# ONE LEVEL
def summarize(corner, pav_dbm, figures, decoded):
    """One row of sweep.csv and the end-of-bit rail levels, from a run's log and decoder output."""
    rails = figures["vq_bit_v"]
    if len(rails) != BITS:
        raise MeasurementError(f"{corner} {pav_dbm:g} dBm: {len(rails)} end-of-bit rail levels, "
                               f"expected {BITS}")
    row = {
        "corner": corner,
        "pav_dbm": pav_dbm,
        "ant_peak_v": decoded["ant_peak_v"],
        "bit_errors": int(decoded["bit_errors"]),
        "split_deg": decoded["split_deg"],
        "depth_ff": decoded["depth_ff"],
        "backscatter_diff_uw": decoded["backscatter_diff_uw"],
        "vq_min_v": min(rails),
        "vq_max_v": max(rails),
        "vdd_v": figures["vdd_min_v"],
    }
    for name in STRESS:
        row[name] = figures[name]
    return row, rails


def kit_rows(corner, pav_dbm, found, row):
    """Rows of kit_soa.csv: the kit's transient records beside the deck's own figure for the pair."""
    rows = []
    for (instance, quantity), record in sorted(found.items()):
        device = KIT_DEVICES.get(instance)
        figure = f"stress_{device}_{KIT_PAIRS[quantity]}_v" if device and quantity in KIT_PAIRS else ""
        rows.append({"corner": corner, "pav_dbm": pav_dbm, "instance": instance, "quantity": quantity,
                     "lines": record["lines"], "largest_v": round(record["largest_v"], 5),
                     "deck_figure": figure, "deck_v": row[figure] if figure else ""})
    return rows


def simulate_level(source, folder, pav_dbm, init_text):
    """A corner's run from signoff sim, copied to its own folder at one level and simulated there."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(deck_at_level((source / "run.sp").read_text(), pav_dbm))
    (folder / ".spiceinit").write_text(init_text)
    return simulate(folder)


def run_level(source, folder, corner, pav_dbm, init_text):
    """Simulate and decode one level in its own folder."""
    log, (counts, found), cpu = simulate_level(source, folder, pav_dbm, init_text)

    decoded = subprocess.run([sys.executable, "-m", "bsm.pattern", str(folder)],
                             capture_output=True, text=True)
    (folder / "post.log").write_text(decoded.stdout + decoded.stderr)
    if decoded.returncode != 0:
        raise MeasurementError(f"{folder}: decoder failed: {decoded.stderr.strip()}")

    values = read_values(log, LOG_FIGURES, folder / "run.log")
    figures = {name: values[name][-1] for name in LOG_FIGURES}
    figures["vq_bit_v"] = values["vq_bit_v"]
    printed = read_values(decoded.stdout, DECODER_FIGURES, folder / "post.log")
    row, rails = summarize(corner, pav_dbm, figures, {name: found_[-1] for name, found_ in printed.items()})
    detail = {"corner": corner, "pav_dbm": pav_dbm, "g_max_v": figures["g_max_v"], "g_min_v": figures["g_min_v"],
              "vq_peak_v": figures["vq_max_v"], "kit_lines_op": counts["op"], "kit_lines_tran": counts["tran"],
              "cpu_s": round(cpu, 1)}
    return {"row": row, "rails": rails, "detail": detail, "kit": kit_rows(corner, pav_dbm, found, row),
            "kit_first": {phase: counts[f"first_{phase}"] for phase in ("op", "tran")}}


# SCHEDULE
def ends_corner(result):
    """A level that reads a bit wrong or cannot run is the last one of its corner."""
    return "error" in result or result["row"]["bit_errors"] > 0


def corner_ends(results):
    """Last level index of each corner that has one: its lowest that ends_corner marks."""
    return {corner: min(index for index, result in done.items() if ends_corner(result))
            for corner, done in results.items() if any(ends_corner(result) for result in done.values())}


def sweep(corners, levels, run, jobs, report=print, ends=corner_ends):
    """run(corner, index) for each corner's levels from the lowest up, at most jobs at once, until a
    level ends the corner. A free slot goes to the corner with the fewest runs going, so a corner
    runs levels ahead while slots are free, and any above its last level are dropped. After every
    run, ends(results) gives from all results so far ({corner: {index: result}}) the last index
    that each corner it names still needs."""
    if jobs < 1:
        raise MeasurementError(f"--jobs {jobs}: at least one simulation must run")
    results = {corner: {} for corner in corners}
    last = {corner: len(levels) - 1 for corner in corners}
    queued = {corner: 0 for corner in corners}
    going = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while True:
            while len(going) < jobs:
                waiting = [corner for corner in corners if queued[corner] <= last[corner]]
                if not waiting:
                    break
                corner = min(waiting, key=lambda name: sum(1 for c, _ in going.values() if c == name))
                index = queued[corner]
                queued[corner] += 1
                going[pool.submit(run, corner, index)] = (corner, index)
            if not going:
                break
            done, _ = wait(going, return_when=FIRST_COMPLETED)
            for future in done:
                corner, index = going.pop(future)
                try:
                    result = future.result()
                except MeasurementError as error:
                    result = {"error": str(error)}
                results[corner][index] = result
                report(corner, levels[index], result)
                for name, end in ends(results).items():
                    last[name] = min(last[name], end)
    return {corner: [(levels[index], results[corner][index]) for index in sorted(results[corner])
                     if index <= last[corner]]
            for corner in corners}


# JUDGEMENT
def judge_levels(rows, errors, criteria):
    """What fails at each level of one corner: {pav_dbm: [(criterion, where, detail)]}. rows are
    keyed by level and errors holds the levels that could not run. Each level is judged on its
    stress, on criteria(pav_dbm, lowest level) and on its backscatter against the level below."""
    failures = defaultdict(list)
    for pav_dbm, error in errors.items():
        failures[pav_dbm].append(("run failed", "-", error))
    ordered = sorted(rows)
    below = None
    for pav_dbm in ordered:
        row = rows[pav_dbm]
        failures[pav_dbm] += stress_failures(row)
        failures[pav_dbm] += criteria(pav_dbm, ordered[0])
        failures[pav_dbm] += backscatter_failures(row, rows.get(below), below)
        below = pav_dbm
    return failures


def level_failures(rows, rails, errors):
    """judge_levels with bit errors and each bit's rail against the same bit at the lowest level.
    rows and rails are keyed by level."""
    def criteria(pav_dbm, lowest):
        found = []
        errors = rows[pav_dbm]["bit_errors"]
        if errors > 0:
            found.append(("bit errors", "-", f"{errors} of {BITS}"))
        shifts = [abs(a - b) for a, b in zip(rails[pav_dbm], rails[lowest])]
        worst = max(range(len(shifts)), key=shifts.__getitem__)
        if shifts[worst] > QUIET_TOLERANCE_V:
            found.append((f"VQ more than {QUIET_TOLERANCE_V * 1e3:g} mV from {lowest:+g} dBm",
                          "VQ", f"bit {worst + 1} moved {shifts[worst] * 1e3:.1f} mV"))
        return found

    return judge_levels(rows, errors, criteria)


def stress_failures(row):
    """Gate oxides past their rating and junctions past their breakdown, from a row's stress figures."""
    found = []
    for device, limit in OXIDE_LIMITS.items():
        oxide = "thin" if limit == THIN_OXIDE_V else "thick"
        for pair in OXIDE_PAIRS:
            value = row[f"stress_{device}_{pair}_v"]
            if value > limit:
                found.append((f"{oxide} oxide over {limit:g} V", f"{device} {pair}", f"{value:.3f} V"))
        for pair in JUNCTION_PAIRS:
            value = row[f"stress_{device}_{pair}_v"]
            if value > JUNCTION_V:
                found.append((f"junction over {JUNCTION_V:g} V", f"{device} {pair}", f"{value:.3f} V"))
    return found


def backscatter_failures(row, below_row, below):
    """The backscattered difference not above that of the level below, if there is one."""
    if below_row is None or row["backscatter_diff_uw"] > below_row["backscatter_diff_uw"]:
        return []
    return [("backscatter not rising", "-", f"{row['backscatter_diff_uw']:.4g} uW against "
             f"{below_row['backscatter_diff_uw']:.4g} uW at {below:+g} dBm")]


def stated_level(levels, rows, failures):
    """The highest level below the lowest failing one at any corner, every corner having run it,
    and that lowest failing level; either is None where there is none. rows and failures are
    keyed by corner and then by level."""
    failing = [pav for corner in failures for pav, found in failures[corner].items() if found]
    first_failing = min(failing) if failing else None
    common = [pav for pav in levels if all(pav in rows[corner] for corner in rows)]
    passing = [pav for pav in common if first_failing is None or pav < first_failing]
    return (max(passing) if passing else None), first_failing


def stated_maximum(levels, rows, failures):
    """stated_level and the ANT peaks at the stated level by corner."""
    stated, first_failing = stated_level(levels, rows, failures)
    if stated is None:
        return None, first_failing, {}
    return stated, first_failing, {corner: rows[corner][stated]["ant_peak_v"] for corner in rows}


def outcome_lines(levels, rows, failures, stated, failing, stated_text, heading):
    """Summary lines on the stated level: stated_text and the depth there, or why there is none,
    then heading and what fails at the lowest failing level, or that none failed."""
    if stated is None:
        out = ["Stated maximum: none, the lowest level already fails"
               if failing is not None else "Stated maximum: none, no level ran at every corner"]
    else:
        out = [stated_text, "Depth there: " + ", ".join(f"{rows[corner][stated]['depth_ff']:.1f} fF at {corner}"
                                                        for corner in rows) + "."]
    if failing is None:
        return out + [f"No criterion failed up to {levels[-1]:+g} dBm, so the stated maximum is a lower bound."]
    out.append(heading)
    for corner in failures:
        for criterion, where, detail in failures[corner].get(failing, []):
            out.append(f"  {criterion}, {where}, {corner} ({detail})")
    return out


def summary_lines(levels, rows, failures, ends, core, kit):
    """The text of summary.txt."""
    stated, first_failing, peaks = stated_maximum(levels, rows, failures)
    out = [f"Core: {core}. Levels {levels[0]:+g} to {levels[-1]:+g} dBm in {levels[1] - levels[0]:g} dB steps."
           if len(levels) > 1 else f"Core: {core}. One level, {levels[0]:+g} dBm."]
    for corner, end in ends.items():
        out.append(f"{corner}: {end}")
    stated_text = ""
    if stated is not None:
        least = min(peaks, key=peaks.get)
        stated_text = (f"Stated maximum: {stated:+g} dBm available power, ANT peak "
                       + ", ".join(f"{peaks[corner]:.3f} V at {corner}" for corner in peaks)
                       + f". The stated ANT maximum is {peaks[least]:.3f} V peak ({least}).")
    out += outcome_lines(levels, rows, failures, stated, first_failing, stated_text, f"At {first_failing:+g} dBm:"
                         if first_failing is not None else "")
    return out + kit


def kit_summary(kit, details, first):
    """What ngspice printed for the kit's check, for summary.txt. first holds the first line of
    each phase as printed at the lowest level that printed one."""
    op = sum(detail["kit_lines_op"] for detail in details)
    tran = sum(detail["kit_lines_tran"] for detail in details)
    out = [f"Kit's over-voltage check ({KIT_SWITCH} in every level's deck):"]
    if op + tran == 0:
        return out + ["  ngspice printed nothing at any level."]
    out.append(f"  ngspice printed {op} lines before the transient (the operating point with its Newton trial "
               f"points) and {tran} in the transient, summed over the levels (detail.csv has them level by level).")
    for phase, where in (("op", "operating point"), ("tran", "transient")):
        if first.get(phase):
            pav_dbm, line = first[phase]
            out.append(f"  First line of the {where}, at {pav_dbm:+g} dBm: {line}")
    out.append("  The transient's largest value for each pair is in kit_soa.csv beside the deck's own figure.")
    gaps = [(abs(row["largest_v"] - row["deck_v"]), row) for row in kit if row["deck_figure"]]
    if gaps:
        gap, row = max(gaps, key=lambda item: item[0])
        lines = f"{row['lines']} line" + ("" if row["lines"] == 1 else "s")
        out.append(f"  Where both name the same pair, the kit's largest transient value and the deck's figure "
                   f"differ by at most {gap * 1e3:.1f} mV ({row['deck_figure']} at {row['corner']} "
                   f"{row['pav_dbm']:+g} dBm, {lines}). The transient's lines include its Newton trial points too.")
    return out


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=header)
        writer.writeheader()
        writer.writerows(rows)


def finish(out, tables, summary, errors):
    """Write each table ({file: (header, rows)}) and summary.txt into out, print the summary and
    the errors, and give the exit status: 1 where a level could not run."""
    for name, (header, rows) in tables.items():
        write_csv(out / name, header, rows)
    (out / "summary.txt").write_text("\n".join(summary + errors) + "\n")
    print("\n".join(summary))
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


def core_of(cells):
    """Whether a run's cells hold the drawn core or the schematic's."""
    return "drawn (extracted by Magic)" if "bsm_core, extracted by Magic" in cells else "schematic"


def level_list(start, step, last):
    """Levels from start up to last in steps of step (dBm)."""
    if step <= 0 or last < start:
        raise MeasurementError(f"no levels from {start:g} to {last:g} dBm in steps of {step:g}")
    count = int(round((last - start) / step)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def load_sources(runs, corners):
    """Each corner's folder under runs as signoff sim left it, and the core that they all hold."""
    sources, cores = {}, set()
    for corner in corners:
        source = Path(runs) / corner
        for name in ("run.sp", "cells.spice"):
            if not (source / name).is_file():
                raise MeasurementError(f"{source / name} missing: run signoff sim for {corner} first")
        sources[corner] = source
        cores.add(core_of((source / "cells.spice").read_text()))
    if len(cores) != 1:
        raise MeasurementError(f"the corners' runs hold different cores: {', '.join(sorted(cores))}")
    return sources, cores.pop()


def keep_first(first, pav_dbm, result):
    """first[phase] becomes the kit's first line of the phase at the lowest level that printed one."""
    for phase, line in result["kit_first"].items():
        if line and (phase not in first or pav_dbm < first[phase][0]):
            first[phase] = (pav_dbm, line)


# COMMAND
def level_parser(module, description, bench, out, jobs, last_help):
    """Options of a sweep over a bench's runs from signoff sim."""
    parser = argparse.ArgumentParser(prog=f"build/venv/bin/python -m {module}", description=description)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--start", type=float, default=-30)
    parser.add_argument("--step", type=float, default=2.5)
    parser.add_argument("--last", type=float, default=20, help=last_help)
    parser.add_argument("--jobs", type=int, default=jobs, help="simulations at once")
    parser.add_argument("--runs", default=f"build/signoff/bsm868.sim.{bench}/spec/{bench}",
                        help=f"folder of the {bench} runs that signoff sim leaves, one per corner")
    parser.add_argument("--out", default=out)
    return parser


def prepare(args):
    """The levels, the .spiceinit text, each corner's source folder and the core they hold."""
    levels = level_list(args.start, args.step, args.last)
    init_text = spiceinit(os.environ.get("PDK_ROOT", ""))
    sources, core = load_sources(args.runs, args.corners)
    return levels, init_text, sources, core


def main(argv=None):
    parser = level_parser("bsm.sweep", __doc__, "pattern", "build/probe", 3,
                          "highest level tried when every bit still reads")
    args = parser.parse_args(argv)

    try:
        levels, init_text, sources, core = prepare(args)
    except MeasurementError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    def run(corner, index):
        pav_dbm = levels[index]
        return run_level(sources[corner], out / corner / f"{pav_dbm:+g}dbm", corner, pav_dbm, init_text)

    def report(corner, pav_dbm, result):
        if "error" in result:
            print(f"{corner} {pav_dbm:+g} dBm: {result['error']}", flush=True)
            return
        row, detail = result["row"], result["detail"]
        print(f"{corner} {pav_dbm:+g} dBm: ANT {row['ant_peak_v']:.3f} V, {row['bit_errors']} errors, "
              f"depth {row['depth_ff']:.1f} fF, backscatter {row['backscatter_diff_uw']:.4g} uW, "
              f"VQ {row['vq_min_v']:.4f} to {row['vq_max_v']:.4f} V, {detail['cpu_s']:.0f} s", flush=True)

    try:
        results = sweep(args.corners, levels, run, args.jobs, report)
    except MeasurementError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    rows, bits, details, kit, errors, ends, first = [], [], [], [], [], {}, {}
    by_corner, failures = {}, {}
    for corner in args.corners:
        corner_rows, rails, corner_errors = {}, {}, {}
        for pav_dbm, result in results[corner]:
            if "error" in result:
                corner_errors[pav_dbm] = result["error"]
                errors.append(f"sweep: {corner} {pav_dbm:+g} dBm: {result['error']}")
                continue
            corner_rows[pav_dbm] = result["row"]
            rails[pav_dbm] = result["rails"]
            rows.append(result["row"])
            details.append(result["detail"])
            kit += result["kit"]
            keep_first(first, pav_dbm, result)
            bits += [{"corner": corner, "pav_dbm": pav_dbm, "bit": index + 1, "vq_v": value}
                     for index, value in enumerate(result["rails"])]
        by_corner[corner] = corner_rows
        failures[corner] = level_failures(corner_rows, rails, corner_errors)
        top, result = results[corner][-1]
        if "error" in result:
            ends[corner] = f"the run at {top:+g} dBm broke, so the corner ends there"
        elif result["row"]["bit_errors"] > 0:
            ends[corner] = f"bits fail at {top:+g} dBm ({result['row']['bit_errors']} of {BITS}), so the corner ends there"
        else:
            ends[corner] = f"every bit read up to {top:+g} dBm, the last level asked for"

    summary = summary_lines(levels, by_corner, failures, ends, core, kit_summary(kit, details, first))
    return finish(out, {"sweep.csv": (SUMMARY_HEADER, rows), "vq_bits.csv": (BIT_HEADER, bits),
                        "detail.csv": (DETAIL_HEADER, details), "kit_soa.csv": (KIT_HEADER, kit)}, summary, errors)


if __name__ == "__main__":
    sys.exit(main())
