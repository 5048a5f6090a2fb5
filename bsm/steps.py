"""The pattern bench's depth against the same bench with its bursts paced to steps of about 1 ps,
level by level at each corner."""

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
from bsm.plots import commit_stamp
from bsm.waveform import MeasurementError, read_values

CORNERS = ("typical", "slow_cold", "fast_hot")
LEVELS = (-20.0, -5.0)
# The pacer at 40 times the probe frequency gives steps of about 1 ps in the bursts.
REFERENCE_PACE = 40
TOLERANCE_PCT = 0.5
LEVEL_LINE = re.compile(r"^\.param pav_dbm=\S+$", re.MULTILINE)
PACE_LINE = re.compile(r"^\.param npace=.*$", re.MULTILINE)
DECODED = ("depth_ff", "bit_errors")
HEADER = ["corner", "pav_dbm", "depth_ff", "reference_depth_ff", "error_pct", "bit_errors",
          "reference_bit_errors", "cpu_s", "reference_cpu_s"]


# DECKS
def deck_at(deck, pav_dbm, pace=None):
    """The pattern deck at pav_dbm, with its step pacer at pace times the probe frequency if given."""
    if len(LEVEL_LINE.findall(deck)) != 1:
        raise MeasurementError("the pattern deck has no single '.param pav_dbm=' line")
    if len(PACE_LINE.findall(deck)) != 1:
        raise MeasurementError("the pattern deck has no single '.param npace=' line")
    deck = LEVEL_LINE.sub(f".param pav_dbm={pav_dbm:g}", deck)
    if pace is not None:
        deck = PACE_LINE.sub(f".param npace={pace:g}", deck)
    return deck


def decoded_figures(text, where):
    """Depth and bit errors as the pattern decoder printed them."""
    values = read_values(text, DECODED, where)
    return {"depth_ff": values["depth_ff"][-1], "bit_errors": int(values["bit_errors"][-1])}


def run_deck(source, folder, deck, init_text):
    """Simulate one deck beside the corner's cells and decode it; its figures and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(init_text)
    _, cpu = simulate(folder)
    decoded = subprocess.run([sys.executable, "-m", "bsm.pattern", str(folder)], capture_output=True, text=True)
    (folder / "post.log").write_text(decoded.stdout + decoded.stderr)
    if decoded.returncode != 0:
        raise MeasurementError(f"{folder}: decoder failed: {decoded.stderr.strip()}")
    figures = decoded_figures(decoded.stdout, folder / "post.log")
    figures["cpu_s"] = cpu
    return figures


# COMPARISON
def error_pct(depth, reference):
    """Depth against the reference depth, in percent of the reference."""
    if reference <= 0:
        raise MeasurementError(f"reference depth {reference:g} fF is not positive")
    return (depth - reference) / reference * 100


def compare(corner, pav_dbm, bench, reference):
    """One row of steps.csv."""
    return {"corner": corner, "pav_dbm": pav_dbm, "depth_ff": bench["depth_ff"],
            "reference_depth_ff": reference["depth_ff"],
            "error_pct": error_pct(bench["depth_ff"], reference["depth_ff"]),
            "bit_errors": bench["bit_errors"], "reference_bit_errors": reference["bit_errors"],
            "cpu_s": round(bench["cpu_s"], 1), "reference_cpu_s": round(reference["cpu_s"], 1)}


def worst(rows):
    """The row whose depth lies furthest from its reference, either way."""
    if not rows:
        raise MeasurementError("no level was compared")
    return max(rows, key=lambda row: abs(row["error_pct"]))


def summary_lines(rows, commit):
    out = [f"Pattern bench against its bursts paced at {REFERENCE_PACE} times the probe frequency, "
           f"commit {commit}.", ""]
    for row in rows:
        out.append(f"{row['corner']} {row['pav_dbm']:+g} dBm: depth {row['depth_ff']:.3f} fF, reference "
                   f"{row['reference_depth_ff']:.3f} fF, error {row['error_pct']:+.2f} %, bit errors "
                   f"{row['bit_errors']} and {row['reference_bit_errors']}, CPU {row['cpu_s']:.0f} s and "
                   f"{row['reference_cpu_s']:.0f} s")
    largest = worst(rows)
    verdict = "within" if abs(largest["error_pct"]) <= TOLERANCE_PCT else "outside"
    out += ["", f"Largest error {largest['error_pct']:+.2f} % ({largest['corner']} {largest['pav_dbm']:+g} dBm), "
            f"{verdict} {TOLERANCE_PCT:g} %."]
    return out


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="build/venv/bin/python -m bsm.steps", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--levels", nargs="+", type=float, default=list(LEVELS), help="available power (dBm)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--runs", default="build/signoff/bsm868.sim.pattern/spec/pattern",
                        help="folder of the pattern runs that signoff sim leaves, one per corner")
    parser.add_argument("--out", default="build/steps")
    parser.add_argument("--commit", help="stamp for the summary; by default the tree's own")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise MeasurementError(f"--jobs {args.jobs}: at least one simulation must run")
        commit = args.commit or commit_stamp()
        init_text = spiceinit(os.environ.get("PDK_ROOT", ""))
        decks = {}
        for corner in args.corners:
            source = Path(args.runs) / corner
            for name in ("run.sp", "cells.spice"):
                if not (source / name).is_file():
                    raise MeasurementError(f"{source / name} missing: run signoff sim for {corner} first")
            deck = (source / "run.sp").read_text()
            for pav_dbm in args.levels:
                for pace in (None, REFERENCE_PACE):
                    decks[(corner, pav_dbm, pace)] = (source, deck_at(deck, pav_dbm, pace))
    except MeasurementError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)

    def run(key):
        corner, pav_dbm, pace = key
        source, deck = decks[key]
        name = f"{pav_dbm:+g}dbm" + ("_reference" if pace else "")
        return run_deck(source, out / corner / name, deck, init_text)

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            # the slow references first, so that the bench runs fill the slots at the end
            order = sorted(decks, key=lambda key: key[2] is None)
            figures = dict(zip(order, pool.map(run, order)))
        rows = [compare(corner, pav_dbm, figures[(corner, pav_dbm, None)], figures[(corner, pav_dbm, REFERENCE_PACE)])
                for corner in args.corners for pav_dbm in args.levels]
        lines = summary_lines(rows, commit)
    except MeasurementError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 2

    with open(out / "steps.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=HEADER)
        writer.writeheader()
        writer.writerows(rows)
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if abs(worst(rows)["error_pct"]) <= TOLERANCE_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
