"""Carrier sweep of the cw bench: depth, backscatter, G's mean, VQ and the stress on every device on G
under a continuous carrier, level by level at each corner, and the largest ANT amplitude they allow."""

import sys
from pathlib import Path

from bsm import sweep as shared
from bsm.waveform import MeasurementError, read_values

STATES = ("low", "high")
HELD_TOLERANCE_V = 0.020
SETTLE_LIMIT_MV = 1.0
STATE_FIGURES = ("chip_c_ff", "shunt_r_ohm", "g_mean_v", "vq_v", "drv_vq_min_v", "drv_vq_max_v", "ant_peak_v")
PRINTED = tuple(f"{state}_{name}" for state in STATES for name in STATE_FIGURES + tuple(shared.STRESS))
PAIR_FIGURES = ("depth_ff", "backscatter_diff_uw")

HEADER = (["corner", "pav_dbm"] + list(PAIR_FIGURES)
          + [f"{state}_{name}" for state in STATES for name in STATE_FIGURES + ("g_settle_mv",)]
          + shared.STRESS)
DETAIL_HEADER = ["corner", "pav_dbm", "kit_lines_op", "kit_lines_tran", "cpu_s"]


# ONE LEVEL
def level_row(corner, pav_dbm, text, where):
    """One row of sweep.csv from a run's log. Every figure must be printed once, g_settle_mv once
    for each state. A pair's stress is the larger of the two states'."""
    values = read_values(text, PRINTED + PAIR_FIGURES + ("g_settle_mv",), where)
    for name, found in values.items():
        expected = len(STATES) if name == "g_settle_mv" else 1
        if len(found) != expected:
            raise MeasurementError(f"{where}: {name} printed {len(found)} times, expected {expected}")
    row = {"corner": corner, "pav_dbm": pav_dbm}
    row.update({name: values[name][0] for name in PAIR_FIGURES})
    for index, state in enumerate(STATES):
        row.update({f"{state}_{name}": values[f"{state}_{name}"][0] for name in STATE_FIGURES})
        row[f"{state}_g_settle_mv"] = values["g_settle_mv"][index]
    for name in shared.STRESS:
        row[name] = max(values[f"{state}_{name}"][0] for state in STATES)
    return row


def run_level(source, folder, corner, pav_dbm, init_text):
    """Simulate one level in its own folder and read its row."""
    log, (counts, found), cpu = shared.simulate_level(source, folder, pav_dbm, init_text)
    row = level_row(corner, pav_dbm, log, folder / "run.log")
    detail = {"corner": corner, "pav_dbm": pav_dbm, "kit_lines_op": counts["op"],
              "kit_lines_tran": counts["tran"], "cpu_s": round(cpu, 1)}
    return {"row": row, "detail": detail, "kit": shared.kit_rows(corner, pav_dbm, found, row),
            "kit_first": {phase: counts[f"first_{phase}"] for phase in ("op", "tran")}}


# JUDGEMENT
def level_failures(rows, errors):
    """shared.judge_levels with, in each DATA state, VQ against the lowest level, G's mean against
    its held level (VSS low, the same run's VQ high) and G's settling. rows are keyed by level."""
    def criteria(pav_dbm, lowest):
        found = []
        row = rows[pav_dbm]
        for state in STATES:
            shift = row[f"{state}_vq_v"] - rows[lowest][f"{state}_vq_v"]
            if abs(shift) > shared.QUIET_TOLERANCE_V:
                found.append((f"VQ more than {shared.QUIET_TOLERANCE_V * 1e3:g} mV from {lowest:+g} dBm",
                              f"DATA {state}", f"moved {shift * 1e3:+.1f} mV"))
            level, rail = (0.0, "VSS") if state == "low" else (row["high_vq_v"], "VQ")
            offset = row[f"{state}_g_mean_v"] - level
            if abs(offset) > HELD_TOLERANCE_V:
                found.append((f"G's mean more than {HELD_TOLERANCE_V * 1e3:g} mV from its level",
                              f"DATA {state}", f"{offset * 1e3:+.1f} mV from {rail}"))
            settle = row[f"{state}_g_settle_mv"]
            if settle >= SETTLE_LIMIT_MV:
                found.append((f"G's mean not settled within {SETTLE_LIMIT_MV:g} mV", f"DATA {state}",
                              f"{settle:.3f} mV between the last two 20-cycle windows"))
        return found

    return shared.judge_levels(rows, errors, criteria)


def first_failing(results, levels, earlier):
    """Index in levels of the lowest level that fails at any corner, or None. results is
    {corner: {index: result}} as they come in, earlier holds each corner's rows and errors from
    before; a level is judged once its corner has run every level below it."""
    worst = None
    for corner, done in results.items():
        rows, errors = (dict(found) for found in earlier.get(corner, ({}, {})))
        for index, pav_dbm in enumerate(levels):
            if index not in done or (worst is not None and index >= worst):
                break
            if "error" in done[index]:
                errors[pav_dbm] = done[index]["error"]
            else:
                rows[pav_dbm] = done[index]["row"]
            if level_failures(rows, errors).get(pav_dbm):
                worst = index
                break
    return worst


def stated_maximum(levels, rows, failures):
    """The stated level and the lowest failing one (shared.stated_level), and at the stated level the
    least ANT peak over both DATA states and every corner with its corner and state."""
    stated, failing = shared.stated_level(levels, rows, failures)
    if stated is None:
        return None, failing, None
    peaks = [(rows[corner][stated][f"{state}_ant_peak_v"], corner, state) for corner in rows for state in STATES]
    return stated, failing, min(peaks)


def fine_levels(stated, failing, step):
    """Levels strictly between the stated and the failing level, step apart from the stated one."""
    count = int(round((failing - stated) / step))
    return [round(stated + index * step, 6) for index in range(1, count) if stated + index * step < failing - 1e-9]


def summary_lines(levels, rows, failures, steps, core, kit):
    """The text of summary.txt."""
    stated, failing, least = stated_maximum(levels, rows, failures)
    stated_text = ""
    if stated is not None:
        peak, corner, state = least
        stated_text = (f"Stated maximum: {peak:.3f} V peak at ANT, at {stated:+g} dBm available power, "
                       f"set by {corner} with DATA {state}.")
    heading = f"Limiting at {failing:+g} dBm, the lowest failing level:" if failing is not None else ""
    return ([f"Core: {core}. Levels {levels[0]:+g} to {levels[-1]:+g} dBm, {steps}."]
            + shared.outcome_lines(levels, rows, failures, stated, failing, stated_text, heading) + kit)


# COMMAND
def main(argv=None):
    parser = shared.level_parser("bsm.cw_sweep", __doc__, "cw", "build/cw", 2, "highest level tried when none fails")
    parser.add_argument("--fine", type=float, default=0.5,
                        help="step between the last passing and the first failing level")
    args = parser.parse_args(argv)

    try:
        if not 0 < args.fine <= args.step:
            raise MeasurementError(f"--fine {args.fine:g} must lie between 0 and the step of {args.step:g} dB")
        levels, init_text, sources, core = shared.prepare(args)
    except MeasurementError as error:
        print(f"cw_sweep: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    def report(corner, pav_dbm, result):
        if "error" in result:
            print(f"{corner} {pav_dbm:+g} dBm: {result['error']}", flush=True)
            return
        row = result["row"]
        print(f"{corner} {pav_dbm:+g} dBm: ANT {row['low_ant_peak_v']:.3f} and {row['high_ant_peak_v']:.3f} V, "
              f"depth {row['depth_ff']:.1f} fF, backscatter {row['backscatter_diff_uw']:.4g} uW, "
              f"G {row['low_g_mean_v'] * 1e3:+.1f} mV and {(row['high_g_mean_v'] - row['high_vq_v']) * 1e3:+.1f} mV "
              f"from VSS and VQ, {result['detail']['cpu_s']:.0f} s", flush=True)

    def phase(phase_levels, earlier):
        def run(corner, index):
            pav_dbm = phase_levels[index]
            return run_level(sources[corner], out / corner / f"{pav_dbm:+g}dbm", corner, pav_dbm, init_text)

        def ends(results):
            worst = first_failing(results, phase_levels, earlier)
            return {} if worst is None else {corner: worst for corner in args.corners}

        return shared.sweep(args.corners, phase_levels, run, args.jobs, report, ends)

    def gathered(*phases):
        """Rows, failures and results by level of each corner, over the phases run."""
        rows, failures, results = {}, {}, {}
        for corner in args.corners:
            results[corner] = {pav: result for done in phases for pav, result in done[corner]}
            rows[corner] = {pav: results[corner][pav]["row"] for pav in sorted(results[corner])
                            if "error" not in results[corner][pav]}
            errors = {pav: result["error"] for pav, result in results[corner].items() if "error" in result}
            failures[corner] = level_failures(rows[corner], errors)
        return rows, failures, results

    try:
        phases = [phase(levels, {})]
        rows, failures, results = gathered(*phases)
        stated, failing = shared.stated_level(levels, rows, failures)
        fine = [] if stated is None or failing is None else fine_levels(stated, failing, args.fine)
        steps = f"{args.step:g} dB steps"
        if fine:
            steps += f", {args.fine:g} dB steps from {fine[0]:+g} to {fine[-1]:+g} dBm"
            earlier = {corner: (rows[corner], {pav: result["error"] for pav, result in results[corner].items()
                                               if "error" in result}) for corner in args.corners}
            phases.append(phase(fine, earlier))
            rows, failures, results = gathered(*phases)
    except MeasurementError as error:
        print(f"cw_sweep: {error}", file=sys.stderr)
        return 2

    details, kit, errors, first = [], [], [], {}
    for corner in args.corners:
        for pav_dbm, result in sorted(results[corner].items()):
            if "error" in result:
                errors.append(f"cw_sweep: {corner} {pav_dbm:+g} dBm: {result['error']}")
                continue
            details.append(result["detail"])
            kit += result["kit"]
            shared.keep_first(first, pav_dbm, result)
    ran = sorted({pav for corner in results for pav in results[corner]})
    summary = summary_lines(ran, rows, failures, steps, core, shared.kit_summary(kit, details, first))
    table = [row for corner in rows for row in rows[corner].values()]
    return shared.finish(out, {"sweep.csv": (HEADER, table), "detail.csv": (DETAIL_HEADER, details),
                               "kit_soa.csv": (shared.KIT_HEADER, kit)}, summary, errors)


if __name__ == "__main__":
    sys.exit(main())
