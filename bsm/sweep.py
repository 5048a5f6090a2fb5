"""Probe-power sweep of the pattern bench: ANT amplitude, bit errors and the quiet rail per level."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bsm.ngspice import simulate, spiceinit
from bsm.waveform import MeasurementError, read_values

RAIL_WINDOW = (0.60, 0.90)
QUIET_TOLERANCE_V = 0.010
BITS = 8
LEVEL_LINE = re.compile(r"^\.param pav_dbm=\S+$", re.MULTILINE)
SUMMARY_HEADER = ["corner", "pav_dbm", "ant_peak_v", "bit_errors", "split_deg",
                  "vq_min_v", "vq_max_v", "vdd_v"]
BIT_HEADER = ["corner", "pav_dbm", "bit", "vq_v"]
DETAIL_HEADER = ["corner", "pav_dbm", "g_max_v", "g_min_v", "vq_peak_v", "cpu_s"]


def deck_at_level(deck, pav_dbm):
    """The pattern deck with its probe's available power set to pav_dbm."""
    if len(LEVEL_LINE.findall(deck)) != 1:
        raise MeasurementError("the pattern deck has no single '.param pav_dbm=' line")
    return LEVEL_LINE.sub(f".param pav_dbm={pav_dbm:g}", deck)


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
        "vq_min_v": min(rails),
        "vq_max_v": max(rails),
        "vdd_v": figures["vdd_min_v"],
    }
    return row, rails


def fails(row):
    """True where the level ends the sweep: a bit error or the rail outside its window."""
    return row["bit_errors"] > 0 or row["vq_min_v"] < RAIL_WINDOW[0] or row["vq_max_v"] > RAIL_WINDOW[1]


def accepted_peak(rows, rails):
    """Largest ANT amplitude of a corner with every bit read and every end-of-bit rail within
    QUIET_TOLERANCE_V of the lowest level's."""
    if not rows:
        raise MeasurementError("no levels to judge")
    ordered = sorted(rows, key=lambda row: row["pav_dbm"])
    quiet = rails[ordered[0]["pav_dbm"]]
    best = None
    for row in ordered:
        shift = max(abs(a - b) for a, b in zip(rails[row["pav_dbm"]], quiet))
        if row["bit_errors"] > 0 or shift > QUIET_TOLERANCE_V:
            break
        best = row
    return best


def run_level(source, folder, pav_dbm, init_text):
    """Simulate and decode one level in its own folder; returns the figures and the CPU time."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(deck_at_level((source / "run.sp").read_text(), pav_dbm))
    (folder / ".spiceinit").write_text(init_text)
    log, cpu = simulate(folder)

    decoded = subprocess.run([sys.executable, "-m", "bsm.pattern", str(folder)],
                             capture_output=True, text=True)
    (folder / "post.log").write_text(decoded.stdout + decoded.stderr)
    if decoded.returncode != 0:
        raise MeasurementError(f"{folder}: decoder failed: {decoded.stderr.strip()}")

    names = ("vdd_min_v", "vq_max_v", "g_max_v", "g_min_v", "vq_bit_v")
    values = read_values(log, names, folder / "run.log")
    figures = {name: values[name][-1] for name in names}
    figures["vq_bit_v"] = values["vq_bit_v"]
    decoder = read_values(decoded.stdout, ("bit_errors", "split_deg", "ant_peak_v"), folder / "post.log")
    return figures, {name: found[-1] for name, found in decoder.items()}, cpu


def sweep_corner(corner, source, out, levels, init_text, report):
    """Levels from the lowest up until one fails; a run that breaks ends the corner with its error."""
    rows, rails, details = [], {}, []
    for pav_dbm in levels:
        try:
            figures, decoded, cpu = run_level(source, out / corner / f"{pav_dbm:+g}dbm", pav_dbm,
                                              init_text)
        except MeasurementError as error:
            return rows, rails, details, f"{pav_dbm:+g} dBm: {error}"
        row, rail = summarize(corner, pav_dbm, figures, decoded)
        rows.append(row)
        rails[pav_dbm] = rail
        details.append({"corner": corner, "pav_dbm": pav_dbm, "g_max_v": figures["g_max_v"],
                        "g_min_v": figures["g_min_v"], "vq_peak_v": figures["vq_max_v"],
                        "cpu_s": round(cpu, 1)})
        report(f"{corner} {pav_dbm:+g} dBm: ANT {row['ant_peak_v']:.3f} V, {row['bit_errors']} errors, "
               f"split {row['split_deg']:.1f} deg, VQ {row['vq_min_v']:.4f} to {row['vq_max_v']:.4f} V, "
               f"G {figures['g_min_v']:.3f} to {figures['g_max_v']:.3f} V, {cpu:.0f} s")
        if fails(row):
            return rows, rails, details, None
    return rows, rails, details, None


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=header)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bsm.sweep", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["typical", "slow_cold"])
    parser.add_argument("--start", type=float, default=-30)
    parser.add_argument("--step", type=float, default=5)
    parser.add_argument("--last", type=float, default=20,
                        help="highest level tried when nothing fails before it")
    parser.add_argument("--runs", default="build/signoff/bsm868.sim.pattern/spec/pattern",
                        help="folder of the pattern runs that signoff sim leaves, one per corner")
    parser.add_argument("--out", default="build/probe")
    args = parser.parse_args(argv)

    try:
        init_text = spiceinit(os.environ.get("PDK_ROOT", ""))
        sources = {}
        for corner in args.corners:
            source = Path(args.runs) / corner
            for name in ("run.sp", "cells.spice"):
                if not (source / name).is_file():
                    raise MeasurementError(f"{source / name} missing: run signoff sim for {corner} first")
            sources[corner] = source
    except MeasurementError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    count = int(round((args.last - args.start) / args.step)) + 1
    levels = [args.start + index * args.step for index in range(count)]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # one corner a worker, so never more than two simulators at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(sweep_corner, corner, sources[corner], out, levels, init_text,
                                    lambda line: print(line, flush=True))
                for corner in args.corners}
        results = {corner: job.result() for corner, job in jobs.items()}

    rows, bits, details, summary, errors = [], [], [], [], []
    for corner in args.corners:
        corner_rows, rails, corner_details, error = results[corner]
        if error:
            errors.append(f"sweep: {corner}: {error}")
        if not corner_rows:
            continue
        rows += corner_rows
        details += corner_details
        for pav_dbm, rail in rails.items():
            bits += [{"corner": corner, "pav_dbm": pav_dbm, "bit": index + 1, "vq_v": value}
                     for index, value in enumerate(rail)]
        best = accepted_peak(corner_rows, rails)
        above = max(detail["vq_peak_v"] - row["vdd_v"] for detail, row in zip(corner_details, corner_rows))
        last = corner_rows[-1]
        state = "broke" if error else "ended" if fails(last) else "stopped at --last"
        summary.append(f"{corner}: sweep {state} at {last['pav_dbm']:+g} dBm; "
                       + (f"accepted up to {best['pav_dbm']:+g} dBm, ANT {best['ant_peak_v']:.3f} V peak"
                          if best else "no level accepted")
                       + f"; highest VQ minus lowest VDD {above:+.3f} V")
    write_csv(out / "sweep.csv", SUMMARY_HEADER, rows)
    write_csv(out / "vq_bits.csv", BIT_HEADER, bits)
    write_csv(out / "detail.csv", DETAIL_HEADER, details)
    (out / "summary.txt").write_text("\n".join(summary + errors) + "\n")
    print("\n".join(summary))
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
