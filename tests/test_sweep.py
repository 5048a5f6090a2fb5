import threading
import time

import pytest

from bsm import sweep
from bsm.ngspice import OSDI
from bsm.waveform import MeasurementError

DECK = ("* pattern\n.lib /kit/cornerMOSlv.lib mos_tt\n.param qload=10\n.param pav_dbm=-20\n"
        ".param vpk={sqrt(pav_dbm)}\n.end\n")


def row(pav_dbm, errors=0, backscatter=None, corner="typical", peak=None, **stress):
    values = {name: 0.5 for name in sweep.STRESS}
    values.update({f"stress_{name}_v": value for name, value in stress.items()})
    return {"corner": corner, "pav_dbm": pav_dbm, "ant_peak_v": peak or 0.1 * (pav_dbm + 40),
            "bit_errors": errors, "split_deg": 170.0, "depth_ff": 220.0,
            "backscatter_diff_uw": 10 ** (pav_dbm / 10) * 1e3 if backscatter is None else backscatter,
            "vq_min_v": 0.75, "vq_max_v": 0.76, "vdd_v": 1.2, **values}


def quiet_rails(levels, base=0.75):
    return {pav: [base] * sweep.BITS for pav in levels}


# PER-LEVEL DECK
def test_level_replaces_only_the_parameter_line():
    deck = sweep.deck_at_level(DECK, -5)
    assert ".param pav_dbm=-5\n" in deck
    assert "{sqrt(pav_dbm)}" in deck
    assert "-20" not in deck


def test_kit_check_follows_the_kit_libraries():
    lines = sweep.deck_at_level(DECK, -5).splitlines()
    assert lines.count(".param SWSOA=1") == 1
    assert lines.index(".param SWSOA=1") > lines.index(".lib /kit/cornerMOSlv.lib mos_tt")


@pytest.mark.parametrize("deck", ["* pattern\n.param vpk=1\n.end\n",
                                  DECK + ".param pav_dbm=0\n"])
def test_deck_without_a_single_level_line_fails(deck):
    with pytest.raises(MeasurementError, match="pav_dbm"):
        sweep.deck_at_level(deck, 0)


# KIT'S CHECK
KIT_LOG = [
    "Circuit: * pattern\n",
    "OSDI(debug) n.xdut.xcore.xm1_1.nsg13_lv_nmos: PSPNQS103VA: Vgs=532.077 has exceeded Vgs_max=1.6\n",
    "OSDI(debug) n.xdut.xcore.xmn_m2.nsg13_hv_nmos: PSP103VA: Vsb=-40.5 has exceeded Vsb_max=1.6\n",
    "Initial Transient Solution\n",
    "OSDI(debug) n.xdut.xcore.xm1_1.nsg13_lv_nmos: PSPNQS103VA: Vgs=1.70 has exceeded Vgs_max=1.6\n",
    " Reference value :  2.49447e-05OSDI(debug) n.xdut.xcore.xm1_12.nsg13_lv_nmos: PSPNQS103VA: "
    "Vgs=1.90 has exceeded Vgs_max=1.6\n",
    "OSDI(debug) n.xdut.xcore.xmp_m2.nsg13_lv_pmos: PSP103VA: Vdb=-3.102 has exceeded Vdb_max=1.6\n",
    "OSDI(debug) n.xdut.xcore.xm1_1.nsg13_lv_nmos: a line of another form\n",
    "stress_m1_gs_v = 1.9\n",
]


def test_kit_lines_by_phase_with_fingers_merged():
    counts, found = sweep.kit_records(KIT_LOG)
    assert (counts["op"], counts["tran"]) == (2, 3)
    assert counts["first_op"].startswith("OSDI(debug) n.xdut.xcore.xm1_1.nsg13_lv_nmos: PSPNQS103VA: Vgs=532.077")
    assert counts["first_tran"].endswith("Vgs=1.70 has exceeded Vgs_max=1.6")
    assert found[("xdut.xcore.xm1_*", "Vgs")] == {"lines": 2, "largest_v": 1.90, "limit_v": 1.6}
    assert found[("xdut.xcore.xmp_m2", "Vdb")]["largest_v"] == pytest.approx(3.102)
    assert ("xdut.xcore.xmn_m2", "Vsb") not in found


def test_second_operating_point_is_no_transient_line():
    log = KIT_LOG + ["Reset re-loads circuit * pattern\n", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
                     KIT_LOG[1], "Initial Transient Solution\n", KIT_LOG[4]]
    counts, found = sweep.kit_records(log)
    assert (counts["op"], counts["tran"]) == (3, 4)
    assert found[("xdut.xcore.xm1_*", "Vgs")] == {"lines": 3, "largest_v": 1.90, "limit_v": 1.6}


def test_kit_rows_stand_beside_the_deck_figures():
    rows = sweep.kit_rows("typical", 0, sweep.kit_records(KIT_LOG)[1], row(0, m1_gs=1.9, mp_m2_db=3.1))
    by_pair = {(item["instance"], item["quantity"]): item for item in rows}
    assert by_pair[("xdut.xcore.xm1_*", "Vgs")]["deck_figure"] == "stress_m1_gs_v"
    assert by_pair[("xdut.xcore.xm1_*", "Vgs")]["deck_v"] == 1.9
    assert by_pair[("xdut.xcore.xmp_m2", "Vdb")]["deck_figure"] == "stress_mp_m2_db_v"


def test_kit_summary_quotes_what_was_printed():
    counts, found = sweep.kit_records(KIT_LOG)
    kit = sweep.kit_rows("typical", 0, found, row(0, m1_gs=1.9, mp_m2_db=3.1))
    details = [{"kit_lines_op": counts["op"], "kit_lines_tran": counts["tran"]}]
    text = "\n".join(sweep.kit_summary(kit, details, {"tran": (0, counts["first_tran"])}))
    assert "2 lines before the transient" in text and "3 in the transient" in text
    assert "at +0 dBm: OSDI(debug) n.xdut.xcore.xm1_1.nsg13_lv_nmos: PSPNQS103VA: Vgs=1.70" in text
    assert "at most 2.0 mV (stress_mp_m2_db_v at typical +0 dBm, 1 line)" in text


def test_kit_summary_of_nothing_printed():
    text = sweep.kit_summary([], [{"kit_lines_op": 0, "kit_lines_tran": 0}], {})
    assert text[-1] == "  ngspice printed nothing at any level."


def fake_ngspice(tmp_path, monkeypatch, lines, code=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    body = "".join(f"printf '%s'\n" % line.replace("%", "%%").replace("'", "'\\''") for line in lines)
    script.write_text(f"#!/bin/sh\n{body}exit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_kit_lines_stay_out_of_the_log(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, [line.replace("\n", "\\n") for line in KIT_LOG])
    text, (counts, found), cpu = sweep.simulate(folder)
    log = (folder / "run.log").read_text()
    assert "has exceeded" not in log and "has exceeded" not in text
    assert "a line of another form" in log
    assert "stress_m1_gs_v = 1.9" in log
    assert " Reference value :  2.49447e-05" in log
    assert counts["tran"] == 3
    assert cpu >= 0


def test_simulator_failure_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, ["Error: no such vector\\n"], code=1)
    with pytest.raises(MeasurementError, match="ngspice exited with 1"):
        sweep.simulate(folder)


# ONE LEVEL
def log_figures(rails, **extra):
    figures = {"vq_bit_v": rails, "vdd_min_v": 1.19, **{name: 0.4 for name in sweep.STRESS}}
    figures.update(extra)
    return figures


DECODED = {"ant_peak_v": 0.21, "bit_errors": 0.0, "split_deg": 173.9, "depth_ff": 231.5,
           "backscatter_diff_uw": 32.1}


def test_summary_takes_the_rail_extremes_and_decoder_figures():
    rails = [0.751, 0.757, 0.749, 0.760, 0.752, 0.755, 0.758, 0.750]
    summary, kept = sweep.summarize("typical", -20, log_figures(rails, stress_mn_m2_gs_v=1.43), DECODED)
    assert summary["vq_min_v"] == 0.749
    assert summary["vq_max_v"] == 0.760
    assert summary["vdd_v"] == 1.19
    assert summary["ant_peak_v"] == 0.21
    assert summary["bit_errors"] == 0
    assert summary["depth_ff"] == 231.5
    assert summary["backscatter_diff_uw"] == 32.1
    assert summary["stress_mn_m2_gs_v"] == 1.43
    assert list(summary) == sweep.SUMMARY_HEADER
    assert kept == rails


def test_header_has_every_stress_pair():
    assert sweep.SUMMARY_HEADER[:10] == ["corner", "pav_dbm", "ant_peak_v", "bit_errors", "split_deg", "depth_ff",
                                         "backscatter_diff_uw", "vq_min_v", "vq_max_v", "vdd_v"]
    assert len(sweep.STRESS) == 21
    assert sweep.STRESS[0] == "stress_m1_dg_v" and sweep.STRESS[-1] == "stress_c_feed_tb_v"
    assert "stress_c_in_tb_v" in sweep.STRESS and "stress_r_feed_ab_v" in sweep.STRESS
    assert "stress_mp_m2_sb_v" in sweep.STRESS


def test_summary_with_a_missing_bit_fails():
    with pytest.raises(MeasurementError, match="7 end-of-bit"):
        sweep.summarize("typical", 0, log_figures([0.75] * 7), DECODED)


def test_summary_without_a_stress_figure_fails():
    figures = log_figures([0.75] * 8)
    del figures["stress_c_in_tb_v"]
    with pytest.raises(KeyError):
        sweep.summarize("typical", 0, figures, DECODED)


# JUDGEMENT
def judged(rows, rails=None):
    rows = {item["pav_dbm"]: item for item in rows}
    return sweep.level_failures(rows, rails or quiet_rails(rows), {})


@pytest.mark.parametrize("stress, fails", [
    ({"m1_gs": 1.66}, "thin oxide over 1.65 V"), ({"m1_gs": 1.65}, None),
    ({"mp_m2_gb": 1.70}, "thin oxide over 1.65 V"), ({"mp_m2_dg": 1.70}, "thin oxide over 1.65 V"),
    ({"mn_m2_gs": 3.2}, None), ({"mn_m2_gs": 3.31}, "thick oxide over 3.3 V"),
    ({"mn_m2_dg": 3.31}, "thick oxide over 3.3 V"),
    ({"mp_m2_db": 3.1}, None), ({"mn_m2_sb": 2.1}, None), ({"c_in_tb": 2.5}, None),
])
def test_oxide_limits(stress, fails):
    failures = judged([row(-30), row(-27.5, **stress)])
    found = [criterion for criterion, _, _ in failures.get(-27.5, [])]
    assert found == ([fails] if fails else [])


def test_oxide_failure_names_device_and_pair():
    failures = judged([row(-30), row(-27.5, mn_m2_gs=3.4)])
    assert failures[-27.5] == [("thick oxide over 3.3 V", "mn_m2 gs", "3.400 V")]


def test_bit_errors_fail():
    failures = judged([row(-30), row(-27.5, errors=3)])
    assert failures[-27.5] == [("bit errors", "-", "3 of 8")]


@pytest.mark.parametrize("shift, fails", [(0.009, False), (-0.011, True), (0.0105, True)])
def test_rail_against_the_lowest_level_bit_by_bit(shift, fails):
    rails = quiet_rails([-30, -27.5])
    rails[-27.5] = [0.75] * 5 + [0.75 + shift] + [0.75] * 2
    failures = judged([row(-30), row(-27.5)], rails)
    assert bool(failures.get(-27.5)) is fails
    if fails:
        assert failures[-27.5][0][2].startswith("bit 6 moved")


def test_rail_compares_each_bit_with_its_own():
    rails = {-30: [0.75, 0.73] * 4, -27.5: [0.73, 0.75] * 4}
    assert judged([row(-30), row(-27.5)], rails)[-27.5][0][1] == "VQ"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("levels, failing", [((10.0, 12.0, 11.0), [-25]), ((10.0, 12.0, 12.0), [-25]),
                                             ((10.0, 12.0, 14.0), []), ((12.0, 10.0, 14.0), [-27.5])])
def test_backscatter_must_rise_from_the_level_below(order, levels, failing):
    rows = [row(pav, backscatter=value) for pav, value in zip((-30, -27.5, -25), levels)][::order]
    failures = judged(rows)
    assert sorted(pav for pav, found in failures.items() if found) == failing
    for pav in failing:
        assert failures[pav][0][0] == "backscatter not rising"


def test_broken_run_fails_its_level():
    failures = sweep.level_failures({-30: row(-30)}, quiet_rails([-30]), {-27.5: "ngspice exited with 1"})
    assert failures[-27.5] == [("run failed", "-", "ngspice exited with 1")]


LEVELS = [-30, -27.5, -25, -22.5, -20]


def corner_rows(corner, top, peak_scale=1.0):
    return {pav: row(pav, corner=corner, peak=peak_scale * (pav + 40)) for pav in LEVELS if pav <= top}


@pytest.mark.parametrize("order", [1, -1])
def test_stated_maximum_is_below_the_lowest_failing_level_anywhere(order):
    rows = {"typical": corner_rows("typical", -20), "fast_hot": corner_rows("fast_hot", -22.5, 0.9)}
    failures = {"typical": {-20: [("bit errors", "-", "8 of 8")]},
                "fast_hot": {-22.5: [("thin oxide over 1.65 V", "m1 gs", "1.700 V")]}}
    rows = dict(list(rows.items())[::order])
    failures = dict(list(failures.items())[::order])
    stated, first, peaks = sweep.stated_maximum(LEVELS, rows, failures)
    assert (stated, first) == (-25, -22.5)
    assert peaks == {"typical": pytest.approx(15.0), "fast_hot": pytest.approx(13.5)}


def test_stated_maximum_without_failures_is_the_top_level():
    rows = {"typical": corner_rows("typical", -20), "slow_cold": corner_rows("slow_cold", -20)}
    assert sweep.stated_maximum(LEVELS, rows, {"typical": {}, "slow_cold": {}})[:2] == (-20, None)


def test_no_stated_maximum_when_the_lowest_level_fails():
    rows = {"typical": corner_rows("typical", -30)}
    failures = {"typical": {-30: [("bit errors", "-", "8 of 8")]}}
    assert sweep.stated_maximum(LEVELS, rows, failures) == (None, -30, {})


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_level_peaks_and_the_next_failures(order):
    rows = {"typical": corner_rows("typical", -20), "fast_hot": corner_rows("fast_hot", -22.5, 0.9)}
    failures = {"typical": {-22.5: [("backscatter not rising", "-", "1 uW against 2 uW at -25 dBm")]},
                "fast_hot": {-22.5: [("thin oxide over 1.65 V", "m1 gs", "1.700 V")]}}
    rows = dict(list(rows.items())[::order])
    failures = dict(list(failures.items())[::order])
    text = "\n".join(sweep.summary_lines(LEVELS, rows, failures, {}, "schematic", []))
    assert "Stated maximum: -25 dBm available power" in text
    assert "15.000 V at typical" in text and "13.500 V at fast_hot" in text
    assert "The stated ANT maximum is 13.500 V peak (fast_hot)." in text
    assert "Depth there: 220.0 fF at" in text
    assert "At -22.5 dBm:" in text
    assert "  thin oxide over 1.65 V, m1 gs, fast_hot (1.700 V)" in text
    assert "  backscatter not rising, -, typical" in text


# SCHEDULE
class FakeLevels:
    """Runs that end a corner at a given index and record how many run at once."""

    def __init__(self, ends, broken=()):
        self.ends, self.broken = ends, broken
        self.lock = threading.Lock()
        self.now = self.most = 0
        self.calls = []

    def __call__(self, corner, index):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
            self.calls.append((corner, index))
        time.sleep(0.01)
        with self.lock:
            self.now -= 1
        if (corner, index) in self.broken:
            raise MeasurementError("ngspice exited with 1")
        errors = 8 if index >= self.ends.get(corner, 99) else 0
        return {"row": {"bit_errors": errors}}


@pytest.mark.parametrize("jobs", [1, 2, 3, 5])
def test_each_corner_stops_at_its_first_bit_error(jobs):
    levels = list(range(8))
    fake = FakeLevels({"typical": 5, "slow_cold": 2, "fast_hot": 3})
    results = sweep.sweep(["typical", "slow_cold", "fast_hot"], levels, fake, jobs, lambda *_: None)
    assert [pav for pav, _ in results["typical"]] == [0, 1, 2, 3, 4, 5]
    assert [pav for pav, _ in results["slow_cold"]] == [0, 1, 2]
    assert [pav for pav, _ in results["fast_hot"]] == [0, 1, 2, 3]
    assert fake.most <= jobs
    if jobs == 1:
        assert len(fake.calls) == 6 + 3 + 4


def test_a_corner_runs_to_the_last_level():
    results = sweep.sweep(["typical"], [0, 1, 2], FakeLevels({}), 3, lambda *_: None)
    assert [pav for pav, _ in results["typical"]] == [0, 1, 2]


def test_a_broken_run_ends_its_corner():
    fake = FakeLevels({}, broken={("typical", 1)})
    results = sweep.sweep(["typical"], [0, 1, 2, 3], fake, 1, lambda *_: None)
    assert [pav for pav, _ in results["typical"]] == [0, 1]
    assert results["typical"][1][1] == {"error": "ngspice exited with 1"}


def test_no_jobs_fails():
    with pytest.raises(MeasurementError, match="at least one"):
        sweep.sweep(["typical"], [0], FakeLevels({}), 0)


# COMMAND
def test_core_of_the_runs():
    assert sweep.core_of("* The cells of bench pattern\n* bsm_core, extracted by Magic\n").startswith("drawn")
    assert sweep.core_of("* The cells of bench pattern\n* bsm_core\n") == "schematic"


def kit_folder(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models.mkdir(parents=True)
    for name in OSDI:
        (models / f"{name}.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_missing_pattern_run_fails(tmp_path, monkeypatch, capsys):
    kit_folder(tmp_path, monkeypatch)
    assert sweep.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 2
    assert "run signoff sim for typical first" in capsys.readouterr().err


def test_corners_on_different_cores_fail(tmp_path, monkeypatch, capsys):
    kit_folder(tmp_path, monkeypatch)
    for corner, cells in (("typical", "* bsm_core, extracted by Magic\n"), ("slow_cold", "* bsm_core\n")):
        (tmp_path / "runs" / corner).mkdir(parents=True)
        (tmp_path / "runs" / corner / "run.sp").write_text(DECK)
        (tmp_path / "runs" / corner / "cells.spice").write_text(cells)
    arguments = ["--corners", "typical", "slow_cold", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "o")]
    assert sweep.main(arguments) == 2
    assert "different cores" in capsys.readouterr().err


def test_levels_that_go_down_fail(tmp_path, monkeypatch, capsys):
    kit_folder(tmp_path, monkeypatch)
    assert sweep.main(["--start", "0", "--last", "-10", "--runs", str(tmp_path)]) == 2
    assert "no levels" in capsys.readouterr().err
