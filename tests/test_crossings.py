import sys

import pytest

from bsm import crossings
from bsm.crossings import Case, MeasurementError, Run

MODELS = "/kit/models"
DECK = f"""* run at tt, 1.2 V, 27 C
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.include cells.spice
vsup vsup 0 dc {{vdd}}
.param vdd=1.2
.end
"""

SKEW = Case("skew", "mos_ss", "mos_ff", "res_wcs", "cap_wcs", 0, 1.1)
DRAW = Case("draw_7", "mos_tt_stat", "mos_tt_stat", "res_typ", "cap_typ", 27, 1.2, seed=7)


# DECK REWRITING
def test_skew_rewrites_each_section():
    lines = crossings.retarget(DECK, SKEW).splitlines()
    assert lines[1] == f".lib {MODELS}/cornerMOSlv.lib mos_ss"
    assert lines[2] == f".lib {MODELS}/cornerMOShv.lib mos_ff"
    assert lines[3] == f".lib {MODELS}/cornerRES.lib res_wcs"
    assert lines[4] == f".lib {MODELS}/cornerCAP.lib cap_wcs"
    assert lines[5] == f".lib {MODELS}/cornerHBT.lib hbt_wcs"
    assert lines[6] == f".lib {MODELS}/cornerDIO.lib dio_ss"
    assert lines[9] == ".temp 0"
    assert lines.count(".param vdd=1.1") == 2
    assert ".param vdd=1.2" not in lines
    assert lines[12] == "vsup vsup 0 dc {vdd}"


def test_reverse_skew_swaps_lv_and_hv():
    case = Case("reverse", "mos_ff", "mos_ss", "res_bcs", "cap_bcs", 70, 1.32)
    lines = crossings.retarget(DECK, case).splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_ff")
    assert lines[2].endswith("cornerMOShv.lib mos_ss")
    assert lines[9] == ".temp 70"


def test_draw_sets_statistics_and_seed():
    text = crossings.retarget(DECK, DRAW)
    assert "cornerMOSlv.lib mos_tt_stat\n" in text and "cornerMOShv.lib mos_tt_stat\n" in text
    assert ".option seed=7 reltol=1e-4 method=gear\n" in text
    assert text.splitlines()[0].startswith("* crossing draw_7")


def test_deck_without_hv_library_fails():
    deck = "\n".join(line for line in DECK.splitlines() if "cornerMOShv" not in line)
    with pytest.raises(MeasurementError, match="cornerMOShv"):
        crossings.retarget(deck, SKEW)


def test_deck_without_temperature_fails():
    with pytest.raises(MeasurementError, match=r"\.temp"):
        crossings.retarget(DECK.replace(".temp 27\n", ""), SKEW)


# RUNS
def test_crashed_simulator_fails(tmp_path):
    template = tmp_path / "template"
    template.mkdir()
    (template / "run.sp").write_text(DECK)
    (template / "cells.spice").write_text("")
    crash = (sys.executable, "-c", "print('rail_v = 0.75'); import sys; sys.exit(3)")
    run = crossings.run_case(template, tmp_path / "work", SKEW, "transition", "", crash)
    assert "exited with 3" in run.error
    assert run.figures == {}


def test_simulator_output_is_read(tmp_path):
    template = tmp_path / "template"
    template.mkdir()
    (template / "run.sp").write_text(DECK)
    (template / "cells.spice").write_text("")
    fake = (sys.executable, "-c", "print('rail_v = 0.75'); print('t10_90_us = 2.5'); print('t10_90_us = 3.1')")
    run = crossings.run_case(template, tmp_path / "work", SKEW, "transition", "", fake)
    assert run.error == ""
    assert run.figures["t10_90_us"] == [2.5, 3.1]
    assert "mos_ff" in (tmp_path / "work/skew/transition/run.sp").read_text()


def test_missing_template_fails(tmp_path):
    run = crossings.run_case(tmp_path / "none", tmp_path / "work", SKEW, "transition", "")
    assert run.error


# MARKS
EDGE = [("transition", 1.5, 5.0)]


@pytest.mark.parametrize("values", [[6.2, 5.3, 1.4], [1.4, 5.3, 6.2]])
def test_worst_miss_is_named_in_either_order(values):
    assert crossings.mark(values, EDGE) == "MISSED transition (6.2 over 5)"


@pytest.mark.parametrize("values", [[1.2, 1.45], [1.45, 1.2]])
def test_low_miss_in_either_order(values):
    assert crossings.mark(values, EDGE) == "MISSED transition (1.2 under 1.5)"


def test_inside_window_is_met():
    assert crossings.mark([1.5, 2.5, 5.0], EDGE) == "met"


def test_limits_come_from_the_locked_rows():
    bars = crossings.limits_by_figure()
    assert bars["transition.t10_90_us"] == [("transition", 1.5, 5)]
    assert bars["deltac.shunt_r_ohm"] == [("shunt_r", 10000, None)]
    assert bars["transition.rail_v"] == [("rail_mismatch", 0.60, 0.90)]


# DRAWS
def _draw(seed, rail, edges, bench="transition"):
    case = Case(f"draw_{seed}", "mos_tt_stat", "mos_tt_stat", "res_typ", "cap_typ", 27, 1.2, seed=seed)
    return Run(case, bench, {"rail_v": [rail], "t10_90_us": edges}, 1.0)


def test_draw_statistics():
    runs = [_draw(1, 0.70, [2.0, 2.2]), _draw(2, 0.80, [3.9, 2.1]), _draw(3, 0.75, [1.9, 2.5]),
            _draw(3, 0.75, [1.8, 2.4], "transition_plain")]
    summary = crossings.draw_summary(runs)
    assert summary["mean"] == pytest.approx(0.75)
    assert summary["sigma"] == pytest.approx(0.05)
    assert summary["low"] == pytest.approx(0.60)
    assert summary["high"] == pytest.approx(0.90)
    assert (summary["edge_min"], summary["edge_max"]) == (1.8, 3.9)


def test_draws_that_do_not_move_fail():
    runs = [_draw(seed, 0.75, [2.0, 2.1]) for seed in range(1, 4)]
    with pytest.raises(MeasurementError, match="did not move"):
        crossings.draw_summary(runs)


# PROBE SWEEP
def test_missing_probe_sweep_is_not_run(tmp_path):
    assert crossings.read_probe_sweep(tmp_path / "sweep.csv") is None


def test_probe_sweep_with_wrong_header_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("corner,pav_dbm,bit_errors\ntypical,-20,0\n")
    with pytest.raises(MeasurementError, match="lacks ant_peak_v"):
        crossings.read_probe_sweep(path)


def test_probe_sweep_rows_are_read(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(",".join(crossings.PROBE_COLUMNS) + ",vdd_v,stress_m1_gb_v\n"
                    "typical,-20,0.2,0,170,230.5,31.9,0.74,0.75,1.2,0.81\n")
    rows = crossings.read_probe_sweep(path)
    assert rows[0]["ant_peak_v"] == "0.2"
    assert rows[0]["depth_ff"] == "230.5"


def test_document_lists_a_failed_run(tmp_path):
    case = crossings.CASES[0]
    runs = [Run(case, bench, {}, 0.0, "ngspice exited with 1") for bench in crossings.BENCHES]
    path = tmp_path / "crossings.rst"
    misses, failed = crossings.write_document(path, runs, None, [], None, {}, "abc1234", "2026-12-25")
    text = path.read_text()
    assert len(failed) == len(crossings.BENCHES)
    assert "FAILED TO RUN" in text
    assert "was not run for this record" in text
    assert "abc1234" in text


# PLAIN DEVICE
def _template(tmp_path, cells):
    template = tmp_path / "template"
    template.mkdir()
    (template / "run.sp").write_text(DECK)
    (template / "cells.spice").write_text(cells)
    return template


def test_plain_run_makes_m1_plain(tmp_path):
    template = _template(tmp_path, "XM1_1 VSS G VSS VSS sg13_lv_nmos w=3u l=1u rfmode=1\n")
    fake = (sys.executable, "-c", "print('delta_c_ff = 190'); print('vq_v = 0.74')")
    run = crossings.run_case(template, tmp_path / "work", SKEW, "deltac_plain", "", fake)
    assert run.error == ""
    cells = (tmp_path / "work/skew/deltac_plain/cells.spice").read_text()
    assert "rfmode=0" in cells and "rfmode=1" not in cells


def test_plain_run_without_rf_device_fails(tmp_path):
    template = _template(tmp_path, "XM1_1 VSS G VSS VSS sg13_lv_nmos w=3u l=1u\n")
    fake = (sys.executable, "-c", "print('delta_c_ff = 190'); print('vq_v = 0.74')")
    run = crossings.run_case(template, tmp_path / "work", SKEW, "deltac_plain", "", fake)
    assert "rfmode=1" in run.error


def test_extracted_cells_are_named(tmp_path):
    (tmp_path / "cells.spice").write_text("* bsm_core, extracted by Magic\n.subckt bsm_core A\n.ends\n"
                                          "* bsm_regulator\n.subckt bsm_regulator A\n.ends\n")
    assert crossings.extracted_cells(tmp_path) == ["bsm_core"]
    path = tmp_path / "crossings.rst"
    crossings.write_document(path, [], None, [], None, {}, "abc1234", "2026-12-25", ["bsm_core"])
    assert "with bsm_core as extracted layout and the other cells as schematics" in path.read_text()
