import argparse
import csv
import datetime
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bsm.flavour import plain_netlist
from bsm.ngspice import simulate as run_deck
from bsm.ngspice import spiceinit
from bsm.waveform import MeasurementError, read_values

CONFIG = "signoff/bsm868.toml"
LIMITS = "signoff/bsm868.limits.toml"
DECKS = ("deltac", "transition", "loop", "startup")
# run name: the deck it comes from, M1 made the plain device, the figures it must print
BENCHES = {
    "deltac": ("deltac", False, ("delta_c_ff", "shunt_r_ohm", "supply_variation_pct", "vq_v")),
    "deltac_plain": ("deltac", True, ("delta_c_ff", "vq_v")),
    "transition": ("transition", False, ("rail_v", "t10_90_us")),
    "transition_plain": ("transition", True, ("rail_v", "t10_90_us")),
    "loop": ("loop", False, ("phase_margin_deg", "vq_v")),
    "startup": ("startup", False, ("rail_ratio",)),
}
DRAW_BENCHES = ("transition", "transition_plain")
DRAWS = 30
PROBE_SWEEP = Path("build/probe/sweep.csv")
PROBE_COLUMNS = ("corner", "pav_dbm", "ant_peak_v", "bit_errors", "split_deg", "depth_ff",
                 "backscatter_diff_uw", "vq_min_v", "vq_max_v")


@dataclass(frozen=True)
class Case:
    name: str
    lv: str
    hv: str
    res: str
    cap: str
    temp: float
    vdd: float
    seed: int = 1
    about: str = ""

    @property
    def hbt(self):
        return "hbt_" + self.res.split("_")[1]

    @property
    def dio(self):
        return {"mos_ss": "dio_ss", "mos_ff": "dio_ff"}.get(self.lv, "dio_tt")


# CASES
CASES = [
    Case("typical", "mos_tt", "mos_tt", "res_typ", "cap_typ", 27, 1.2,
         about="signoff's typical corner, run through the same decks as a baseline"),
    Case("slow_cold_1v32", "mos_ss", "mos_ss", "res_wcs", "cap_wcs", 0, 1.32,
         about="slow and cold at the high supply"),
    Case("fast_hot_1v1", "mos_ff", "mos_ff", "res_bcs", "cap_bcs", 70, 1.1,
         about="fast and hot at the low supply"),
    Case("ss_passives_bcs", "mos_ss", "mos_ss", "res_bcs", "cap_bcs", 0, 1.1,
         about="slow transistors, low resistance and capacitance"),
    Case("ff_passives_wcs", "mos_ff", "mos_ff", "res_wcs", "cap_wcs", 70, 1.32,
         about="fast transistors, high resistance and capacitance"),
    Case("sf_0c", "mos_sf", "mos_sf", "res_typ", "cap_typ", 0, 1.2, about="slow NMOS, fast PMOS"),
    Case("sf_70c", "mos_sf", "mos_sf", "res_typ", "cap_typ", 70, 1.2, about="slow NMOS, fast PMOS"),
    Case("fs_0c", "mos_fs", "mos_fs", "res_typ", "cap_typ", 0, 1.2, about="fast NMOS, slow PMOS"),
    Case("fs_70c", "mos_fs", "mos_fs", "res_typ", "cap_typ", 70, 1.2, about="fast NMOS, slow PMOS"),
    Case("lv_ss_hv_ff_slow_cold", "mos_ss", "mos_ff", "res_wcs", "cap_wcs", 0, 1.1,
         about="lv and hv apart, at slow_cold's supply, temperature and passives"),
    Case("lv_ff_hv_ss_slow_cold", "mos_ff", "mos_ss", "res_wcs", "cap_wcs", 0, 1.1,
         about="lv and hv apart, at slow_cold's supply, temperature and passives"),
    Case("lv_ss_hv_ff_fast_hot", "mos_ss", "mos_ff", "res_bcs", "cap_bcs", 70, 1.32,
         about="lv and hv apart, at fast_hot's supply, temperature and passives"),
    Case("lv_ff_hv_ss_fast_hot", "mos_ff", "mos_ss", "res_bcs", "cap_bcs", 70, 1.32,
         about="lv and hv apart, at fast_hot's supply, temperature and passives"),
]


def draw_cases(count=DRAWS):
    return [Case(f"draw_{seed}", "mos_tt_stat", "mos_tt_stat", "res_typ", "cap_typ", 27, 1.2, seed=seed)
            for seed in range(1, count + 1)]


# DECK REWRITING
def _replace(text, pattern, replacement, what, count=1):
    new, found = re.subn(pattern, replacement, text, flags=re.M)
    if found < count:
        raise MeasurementError(f"deck has no {what} line to rewrite")
    return new


def retarget(deck, case):
    """The deck that signoff sim left, moved to the process, passives, temperature, supply and seed of a case."""
    lines = deck.splitlines()
    if not lines:
        raise MeasurementError("deck is empty")
    lines[0] = f"* crossing {case.name}: lv {case.lv}, hv {case.hv}, {case.res}, {case.cap}, " \
               f"{case.temp:g} C, {case.vdd:g} V, seed {case.seed}"
    text = "\n".join(lines) + "\n"
    for library, section in (("cornerMOSlv", case.lv), ("cornerMOShv", case.hv), ("cornerRES", case.res),
                             ("cornerCAP", case.cap), ("cornerHBT", case.hbt), ("cornerDIO", case.dio)):
        text = _replace(text, rf"^(\.lib\s+\S*/{library}\.lib)\s+\S+\s*$", rf"\g<1> {section}", f"{library}.lib")
    text = _replace(text, r"^\.temp\s+\S+\s*$", f".temp {case.temp:g}", ".temp")
    text = _replace(text, r"^\.param vdd=\S+\s*$", f".param vdd={case.vdd:g}", ".param vdd")
    text = _replace(text, r"^(\.option\b.*\bseed=)\d+", rf"\g<1>{case.seed}", ".option seed")
    return text


# RUNS
@dataclass
class Run:
    case: Case
    bench: str
    figures: dict
    cpu_s: float
    error: str = ""


def simulate(folder, bench, simulator=("ngspice", "-b", "run.sp")):
    """Run one deck in its folder; return its figures and CPU seconds, or raise on a crash."""
    log, cpu = run_deck(folder, simulator)
    return read_values(log, BENCHES[bench][2], folder), cpu


def run_case(template, work, case, bench, init, simulator=("ngspice", "-b", "run.sp")):
    folder = work / case.name / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        cells = (template / "cells.spice").read_text()
        if BENCHES[bench][1]:
            cells = plain_netlist(cells)[0]
        (folder / "cells.spice").write_text(cells)
        (folder / "run.sp").write_text(retarget((template / "run.sp").read_text(), case))
        (folder / ".spiceinit").write_text(init)
        figures, cpu = simulate(folder, bench, simulator)
    except (MeasurementError, OSError) as error:
        return Run(case, bench, {}, 0.0, str(error))
    return Run(case, bench, figures, cpu)


def prepare(bench, templates):
    """Let signoff sim write the typical deck of a bench, and keep a copy of it."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "typical", "--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    source = Path(f"build/signoff/bsm868.sim.{bench}/spec/{bench}/typical")
    if result.returncode != 0 or not (source / "run.sp").is_file():
        raise MeasurementError(f"{' '.join(command)} failed (exit {result.returncode}): "
                               f"{result.stderr.strip()[-300:]}")
    target = templates / bench
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    return target


def extracted_cells(template):
    """Cells that signoff gave to the deck as extracted layout rather than schematic."""
    text = (Path(template) / "cells.spice").read_text()
    return re.findall(r"^\* (\S+), extracted\b", text, flags=re.M)


# LIMITS
def limits_by_figure(path=LIMITS):
    """The specification's binding bars for each bench figure, as (row, min, max)."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    bars = {}
    for row in rows:
        if row.get("stretch") or "." not in row.get("figure", ""):
            continue
        bar = (row["name"], row.get("min"), row.get("max"))
        bars.setdefault(row["figure"], [])
        if all((b[1], b[2]) != bar[1:] for b in bars[row["figure"]]):
            bars[row["figure"]].append(bar)
    return bars


def mark(values, bars):
    """'met' when every value is inside every bar, else the worst value and the row it misses."""
    misses = []
    for name, low, high in bars:
        for value in values:
            if low is not None and value < low:
                misses.append((low - value, f"MISSED {name} ({value:.4g} under {low:g})"))
            if high is not None and value > high:
                misses.append((value - high, f"MISSED {name} ({value:.4g} over {high:g})"))
    if not bars:
        return ""
    return max(misses)[1] if misses else "met"


# DRAWS
def draw_summary(runs):
    """Mean, sigma and the 3-sigma span of the rail over the draws, and the extreme edges."""
    good = [run for run in runs if not run.error]
    rails = [run.figures["rail_v"][0] for run in good if run.bench == "transition"]
    if len(rails) < 2:
        raise MeasurementError(f"only {len(rails)} process draws ran")
    if len(set(rails)) == 1:
        raise MeasurementError("every process draw gave the same rail, so the draws did not move the devices")
    edges = [edge for run in good for edge in run.figures["t10_90_us"]]
    mean = statistics.fmean(rails)
    sigma = statistics.stdev(rails)
    return {"count": len(rails), "mean": mean, "sigma": sigma, "low": mean - 3 * sigma,
            "high": mean + 3 * sigma, "edge_min": min(edges), "edge_max": max(edges),
            "rail_min": min(rails), "rail_max": max(rails)}


# PROBE SWEEP
def read_probe_sweep(path=PROBE_SWEEP):
    path = Path(path)
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in PROBE_COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise MeasurementError(f"{path}: header {reader.fieldnames} lacks {','.join(missing)}")
        rows = list(reader)
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


# DOCUMENT
def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"
    def line(cells):
        return "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    out = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        out += [line(row), rule]
    return out


def _span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


FIGURES = [
    ("deltac", "delta_c_ff", "delta-C (fF)"),
    ("deltac_plain", "delta_c_ff", "delta-C, plain M1 (fF)"),
    ("deltac", "shunt_r_ohm", "shunt R (ohm)"),
    ("deltac", "supply_variation_pct", "delta-C over VDD (%)"),
    ("transition", "rail_v", "VQ (V)"),
    ("transition", "t10_90_us", "gate edges (us)"),
    ("transition_plain", "t10_90_us", "gate edges, plain M1 (us)"),
    ("loop", "phase_margin_deg", "phase margin (deg)"),
    ("startup", "rail_ratio", "start-up ratio"),
]


def write_document(path, runs, draws, draw_runs, probe, bars, commit, date, extracted=()):
    failed = [run for run in runs + draw_runs if run.error]
    misses = []
    out = [".. Generated by bsm/crossings.py (make crossings). Edit the generator, not this file.", "",
           "Crossings", "=========", "",
           f"Every figure below was made by ``make crossings`` on commit {commit} on {date}, "
           + (f"with {', '.join(extracted)} as extracted layout and the other cells as schematics."
              if extracted else "on the schematics."),
           "We run the deltac, transition, loop and startup benches once at each crossing of process, passives,",
           "temperature and supply that the specification's ranges allow, and at the four cases that set the lv",
           "and hv devices apart. Each deck is the one that ``signoff sim`` leaves at typical, with its model",
           "sections, temperature, supply and seed rewritten. The deltac and transition decks run a second time",
           "with M1 as the plain device (rfmode 0), which gives the least depth and the fastest edge. Every",
           "figure is marked against the specification's bar for its row, and the rail against the window of",
           "the rail_mismatch row.", "",
           "Cases", "-----", ""]
    out += _table(["Case", "lv", "hv", "res", "cap", "Temp (C)", "VDD (V)", "What it covers"],
                  [[c.name, c.lv, c.hv, c.res, c.cap, f"{c.temp:g}", f"{c.vdd:g}", c.about] for c in CASES])
    out += ["", "The deltac bench sweeps VDD over 1.1, 1.2 and 1.32 V itself, so its figures span the whole",
            "supply range at each case.", "", "Results", "-------", ""]
    rows = []
    by_case = {}
    for run in runs:
        by_case.setdefault(run.case.name, {})[run.bench] = run
    for case in CASES:
        for bench, figure, label in FIGURES:
            run = by_case.get(case.name, {}).get(bench)
            if run is None or run.error:
                rows.append([case.name, label, "no figure", "FAILED TO RUN"])
                continue
            values = run.figures[figure]
            verdict = mark(values, bars.get(f"{BENCHES[bench][0]}.{figure}", []))
            if verdict.startswith("MISSED"):
                misses.append(f"{case.name}: {label} {verdict}")
            rows.append([case.name, label, _span(values), verdict])
    out += _table(["Case", "Figure", "Value", "Against the specification"], rows)

    out += ["", "Process draws", "-------------", "",
            f"We draw the kit's process statistics (section mos_tt_stat of both MOS libraries) {DRAWS} times",
            "at typical with seeds 1 upwards, which moves the lv and hv devices apart, and run the transition",
            "bench on each draw with M1 as the RF and as the plain device.", ""]
    if draws is None:
        out += ["The draws did not give a summary, because too few of them ran.", ""]
    else:
        rail_bars = bars.get("transition.rail_v", [])
        edge_bars = bars.get("transition.t10_90_us", [])
        spread = mark([draws["low"], draws["high"]], rail_bars)
        edges = mark([draws["edge_min"], draws["edge_max"]], edge_bars)
        for label, verdict in (("VQ mean plus and minus 3 sigma", spread), ("gate edges", edges)):
            if verdict.startswith("MISSED"):
                misses.append(f"process draws: {label} {verdict}")
        out += _table(["Figure", "Value", "Against the specification"], [
            ["draws that ran", f"{draws['count']} of {DRAWS}", ""],
            ["VQ mean (V)", f"{draws['mean']:.4f}", ""],
            ["VQ sigma (mV)", f"{draws['sigma'] * 1e3:.2f}", ""],
            ["VQ lowest and highest draw (V)", f"{draws['rail_min']:.4f} to {draws['rail_max']:.4f}", ""],
            ["VQ mean minus and plus 3 sigma (V)", f"{draws['low']:.4f} to {draws['high']:.4f}", spread],
            ["gate edges, every draw and flavour (us)", f"{draws['edge_min']:.3f} to {draws['edge_max']:.3f}", edges],
        ])
        out.append("")

    out += ["Probe-power sweep", "-----------------", ""]
    if probe is None:
        out += ["The probe-power sweep (``make probe-sweep``) was not run for this record, so this section",
                "holds no figures.", ""]
    else:
        out += [f"The rows below are {PROBE_SWEEP} as ``make probe-sweep`` left it.", ""]
        out += _table(list(PROBE_COLUMNS), [[row[c] for c in PROBE_COLUMNS] for row in probe])
        out.append("")

    out += ["CPU time", "--------", "",
            "CPU seconds of ngspice for each case, all of its benches together, one thread each and at most",
            "two runs at a time.", ""]
    cpu = {}
    for run in runs + draw_runs:
        key = "process draws" if run.case.name.startswith("draw_") else run.case.name
        cpu[key] = cpu.get(key, 0.0) + run.cpu_s
    out += _table(["Case", "CPU time (s)"], [[name, f"{seconds:.1f}"] for name, seconds in cpu.items()])

    out += ["", "Misses and failures", "-------------------", ""]
    if not misses and not failed:
        out += ["Every figure met the specification's bar for its row, and every run gave its figures.", ""]
    for line in misses:
        out.append(f"- {line}")
    for run in failed:
        out.append(f"- {run.case.name}, {run.bench}: failed to run ({run.error})")
    Path(path).write_text("\n".join(out).rstrip() + "\n")
    return misses, failed


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasurementError("git rev-parse failed: " + head.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bsm.crossings")
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        print("crossings: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        init = spiceinit(os.environ["PDK_ROOT"])
        commit = commit_name()
        date = datetime.date.today().isoformat()
        work = Path(args.work)
        templates = {deck: prepare(deck, work / "templates") for deck in DECKS}
        extracted = extracted_cells(templates["transition"])
        bars = limits_by_figure()
        probe = read_probe_sweep()
    except MeasurementError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    jobs = [(case, bench) for case in CASES for bench in BENCHES]
    jobs += [(case, bench) for case in draw_cases(args.draws) for bench in DRAW_BENCHES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_case(templates[BENCHES[job[1]][0]], work, job[0], job[1], init), jobs))
    runs = [run for run in results if not run.case.name.startswith("draw_")]
    draw_runs = [run for run in results if run.case.name.startswith("draw_")]
    try:
        draws = draw_summary(draw_runs)
    except MeasurementError as error:
        print(f"crossings: {error}", file=sys.stderr)
        draws = None

    misses, failed = write_document(args.output, runs, draws, draw_runs, probe, bars, commit, date, extracted)
    for line in misses:
        print(f"crossings: {line}")
    for run in failed:
        print(f"crossings: {run.case.name} {run.bench} failed to run: {run.error}", file=sys.stderr)
    print(f"crossings: wrote {args.output}, {len(misses)} misses, {len(failed)} runs that failed")
    return 1 if failed or draws is None else 0


if __name__ == "__main__":
    sys.exit(main())
