import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bsm import cw_sweep, sweep
from bsm.pattern import reflected_wave
from bsm.waveform import MeasurementError, read_values

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "cw.sp"
LOG = Path(__file__).parent / "cases" / "cw" / "run.log"


# THE DECK ON A KNOWN LOAD
# The macro and the kit's buffer are replaced by a chip of known C and R in each state, G ramping
# at 20 kV/s on top of 0.7 V times the state, FEED at 0.3 V, and DRV at 0.5 V under a VQ of 0.75 V.
STAND_IN = """.param vdd=1.2
.subckt sg13g2_buf_1 X A VDD VSS
bbuf X VSS v = v(A)
.ends
.subckt bsm_top ANT DATA VDD VSS
vrail VQ VSS 0.75
xcore ANT DATA VQ VDD VSS core
.ends
.subckt core ANT DATA VQ VDD VSS
cchip ANT VSS {200f + 150f*data_state}
rchip ANT VSS {20k + 10k*data_state}
bg G VSS v = {0.7*data_state} + 2e4*time
vdrv DRV VSS 0.5
vfeed FEED VSS 0.3
.ends
"""
CYCLES = 1085
FREQUENCY = 868e6
OMEGA = 2 * np.pi * FREQUENCY


def stand_in_deck(text):
    lines = [line for line in text.splitlines() if not line.startswith((".include", ".nodeset"))]
    deck = "\n".join([lines[0], STAND_IN] + lines[1:]) + "\n"
    return re.sub(r"^\.param carrier_cycles=\S+$", f".param carrier_cycles={CYCLES}", deck, flags=re.MULTILINE)


def run_deck(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def expected_load():
    la = 1 / (OMEGA ** 2 * 1.05e-12)
    ra = OMEGA * la / 10
    z_antenna = ra + 1j * OMEGA * la
    source = np.sqrt(8 * ra * 1e-3 * 10 ** (-20 / 10))
    found = {}
    for state, (capacitance, resistance) in {"low": (200e-15, 20e3), "high": (350e-15, 30e3)}.items():
        z_load = 1 / (1j * OMEGA * (0.8e-12 + capacitance) + 1 / resistance)
        current = source / (z_antenna + z_load)
        found[state] = (current * z_load, current)
    waves = {state: reflected_wave(voltage, current, z_antenna) for state, (voltage, current) in found.items()}
    return found, abs(waves["high"] - waves["low"]) ** 2 / 2 * 1e6


@pytest.fixture(scope="module")
def deck_log(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("cw"), stand_in_deck(DECK.read_text()))


def test_deck_reads_chip_c_and_r_of_each_state(deck_log):
    values = read_values(deck_log, ("low_chip_c_ff", "high_chip_c_ff", "low_shunt_r_ohm", "high_shunt_r_ohm",
                                    "depth_ff"), "deck")
    assert values["low_chip_c_ff"] == [pytest.approx(200, rel=0.01)]
    assert values["high_chip_c_ff"] == [pytest.approx(350, rel=0.01)]
    assert values["low_shunt_r_ohm"] == [pytest.approx(20e3, rel=0.02)]
    assert values["high_shunt_r_ohm"] == [pytest.approx(30e3, rel=0.02)]
    assert values["depth_ff"] == [pytest.approx(150, rel=0.01)]


def test_deck_backscatter_and_peaks_follow_the_antenna_model(deck_log):
    phasors, difference = expected_load()
    values = read_values(deck_log, ("backscatter_diff_uw", "low_ant_peak_v", "high_ant_peak_v"), "deck")
    assert values["backscatter_diff_uw"] == [pytest.approx(difference, rel=0.02)]
    assert values["low_ant_peak_v"] == [pytest.approx(abs(phasors["low"][0]), rel=0.01)]
    assert values["high_ant_peak_v"] == [pytest.approx(abs(phasors["high"][0]), rel=0.01)]


def test_deck_bias_figures_and_settling(deck_log):
    period = 1 / FREQUENCY
    values = read_values(deck_log, ("low_g_mean_v", "high_g_mean_v", "g_settle_mv", "high_vq_v",
                                    "low_drv_vq_min_v", "high_drv_vq_max_v"), "deck")
    assert values["low_g_mean_v"] == [pytest.approx(2e4 * (CYCLES - 10) * period, rel=0.001)]
    assert values["high_g_mean_v"] == [pytest.approx(0.7 + 2e4 * (CYCLES - 10) * period, rel=0.001)]
    assert values["g_settle_mv"] == [pytest.approx(2e4 * 20 * period * 1e3, rel=0.001)] * 2
    assert values["high_vq_v"] == [pytest.approx(0.75)]
    assert values["low_drv_vq_min_v"] == [pytest.approx(-0.25)]
    assert values["high_drv_vq_max_v"] == [pytest.approx(-0.25)]


def test_deck_stress_takes_each_pin_from_the_table(deck_log):
    period = 1 / FREQUENCY
    g_first = 2e4 * (CYCLES - 41) * period
    values = read_values(deck_log, ("low_stress_mn_m2_gs_v", "high_stress_mn_m2_gs_v", "low_stress_mp_m2_sb_v",
                                    "high_stress_m1_gb_v", "low_stress_m1_ds_v", "high_stress_mp_m2_dg_v",
                                    "low_stress_r_feed_ab_v", "high_stress_r_feed_ab_v", "high_stress_c_feed_tb_v",
                                    "low_stress_c_in_tb_v"), "deck")
    assert values["low_stress_mn_m2_gs_v"] == [pytest.approx(0.9)]
    assert values["high_stress_mn_m2_gs_v"] == [pytest.approx(0.9)]
    assert values["low_stress_mp_m2_sb_v"] == [pytest.approx(0.7)]
    assert values["high_stress_m1_gb_v"] == [pytest.approx(0.7 + 2e4 * CYCLES * period, rel=1e-3)]
    assert values["low_stress_m1_ds_v"] == [0.0]
    assert values["high_stress_mp_m2_dg_v"] == [pytest.approx(0.3)]
    assert values["low_stress_r_feed_ab_v"] == [pytest.approx(0.3 - g_first, rel=1e-3)]
    assert values["high_stress_r_feed_ab_v"] == [pytest.approx(0.4 + 2e4 * CYCLES * period, rel=1e-3)]
    assert values["high_stress_c_feed_tb_v"] == [pytest.approx(0.3)]
    assert values["low_stress_c_in_tb_v"][0] > values["low_stress_r_feed_ab_v"][0]


def test_deck_prints_every_figure_the_sweep_reads(deck_log):
    assert list(cw_sweep.level_row("typical", -20, deck_log, "deck")) == cw_sweep.HEADER


@pytest.mark.parametrize("old, new, message", [
    ("if reached > t_asked - t_grid", "if reached > t_asked + t_grid", "transient stopped at"),
    ("if points < 2*window", "if points < 3*window", "grid points, fewer than two windows"),
])
def test_deck_that_stops_short_prints_no_figures(tmp_path, old, new, message):
    text = stand_in_deck(DECK.read_text())
    assert text.count(old) == 1
    log = run_deck(tmp_path, text.replace(old, new))
    assert log.count(message) == 2
    assert not re.search(r"^\S*(chip_c_ff|depth_ff|backscatter_diff_uw|g_settle_mv|stress_\S+) =", log, re.MULTILINE)


def test_deck_has_one_level_line():
    assert ".param pav_dbm=-7.5\n.param SWSOA=1" in sweep.deck_at_level(DECK.read_text(), -7.5)


def test_deck_table_names_the_sweeps_devices():
    text = DECK.read_text()
    mos = re.search(r"^\s*set mos_pins = \( (.*) \)$", text, re.MULTILINE).group(1).split()
    two = re.search(r"^\s*set two_pins = \( (.*) \)$", text, re.MULTILINE).group(1).split()
    assert mos[::5] == list(sweep.OXIDE_LIMITS)
    names = [f"stress_{device}_{pair}_v" for device in mos[::5] for pair in sweep.PAIRS]
    names += [f"stress_{two[index]}_{two[index + 1]}_v" for index in range(0, len(two), 4)]
    assert names == sweep.STRESS


# ONE LEVEL
def test_row_from_a_log():
    row = cw_sweep.level_row("slow_cold", -22.5, LOG.read_text(), LOG)
    assert list(row) == cw_sweep.HEADER
    assert (row["corner"], row["pav_dbm"]) == ("slow_cold", -22.5)
    assert (row["depth_ff"], row["backscatter_diff_uw"]) == (186.25, 34.0625)
    assert (row["low_chip_c_ff"], row["high_chip_c_ff"]) == (212.5, 398.75)
    assert (row["low_g_mean_v"], row["high_g_mean_v"]) == (0.0125, 0.7325)
    assert (row["low_g_settle_mv"], row["high_g_settle_mv"]) == (0.25, 0.5)
    assert (row["low_drv_vq_min_v"], row["high_drv_vq_max_v"]) == (-0.7701, 0.024)
    assert (row["low_ant_peak_v"], row["high_ant_peak_v"]) == (0.3125, 0.1875)


def test_stress_is_the_larger_state_in_either_order():
    row = cw_sweep.level_row("typical", -20, LOG.read_text(), LOG)
    assert row["stress_m1_gs_v"] == 1.03          # low larger
    assert row["stress_m1_dg_v"] == 1.0           # high larger
    assert row["stress_mp_m2_db_v"] == 1.14
    assert row["stress_c_in_tb_v"] == 1.18


def broken(old, new, count=1):
    text = LOG.read_text()
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("text, message", [
    (broken("depth_ff = 186.25\n", ""), "no figure depth_ff"),
    (broken("high_stress_mp_m2_gs_v = 0.65\n", ""), "no figure high_stress_mp_m2_gs_v"),
    (broken("g_settle_mv = 0.5\n", ""), "g_settle_mv printed 1 times, expected 2"),
    (broken("depth_ff = 186.25\n", "depth_ff = 186.25\ndepth_ff = 150\n"), "depth_ff printed 2 times"),
    (broken("low_vq_v = 0.7396", "low_vq_v = 0.7396.1"), "is no number"),
    (broken("low_vq_v = 0.7396", "low_vq_v = nan"), "not finite"),
    (broken("Reset re-loads", "Error: no such vector\nReset re-loads"), "ngspice error"),
    ("", "no figure"),
])
def test_missing_or_garbled_log_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        cw_sweep.level_row("typical", -20, text, "run.log")


# JUDGEMENT
def row(pav_dbm, backscatter=None, corner="typical", peaks=(0.3, 0.2), **values):
    found = {name: 0.5 for name in sweep.STRESS}
    found.update({"corner": corner, "pav_dbm": pav_dbm, "depth_ff": 200.0,
                  "backscatter_diff_uw": 10 ** (pav_dbm / 10) * 1e3 if backscatter is None else backscatter,
                  "low_chip_c_ff": 200.0, "high_chip_c_ff": 400.0, "low_shunt_r_ohm": 3e4, "high_shunt_r_ohm": 2e4,
                  "low_g_mean_v": 0.005, "high_g_mean_v": 0.745, "low_vq_v": 0.750, "high_vq_v": 0.750,
                  "low_drv_vq_min_v": -0.76, "low_drv_vq_max_v": -0.74, "high_drv_vq_min_v": -0.01,
                  "high_drv_vq_max_v": 0.01, "low_ant_peak_v": peaks[0], "high_ant_peak_v": peaks[1],
                  "low_g_settle_mv": 0.1, "high_g_settle_mv": 0.1})
    found.update({(f"stress_{name}_v" if f"stress_{name}_v" in sweep.STRESS else name): value
                  for name, value in values.items()})
    return found


def judged(*rows, errors=None):
    return cw_sweep.level_failures({item["pav_dbm"]: item for item in rows}, errors or {})


def criteria(failures, pav_dbm):
    return [(criterion, where) for criterion, where, _ in failures.get(pav_dbm, [])]


@pytest.mark.parametrize("values, fails", [
    ({}, []),
    ({"m1_gs": 1.66}, [("thin oxide over 1.65 V", "m1 gs")]),
    ({"m1_gs": 1.65}, []),
    ({"mp_m2_dg": 1.7}, [("thin oxide over 1.65 V", "mp_m2 dg")]),
    ({"mn_m2_gb": 3.2}, []),
    ({"mn_m2_gs": 3.31}, [("thick oxide over 3.3 V", "mn_m2 gs")]),
    ({"mn_m2_ds": 5.0}, []),
    ({"mp_m2_db": 12.1}, [("junction over 12 V", "mp_m2 db")]),
    ({"mn_m2_sb": 12.1}, [("junction over 12 V", "mn_m2 sb")]),
    ({"mp_m2_db": 11.9}, []),
    ({"c_in_tb": 4.0}, []),
    ({"low_vq_v": 0.7605}, [("VQ more than 10 mV from -30 dBm", "DATA low")]),
    ({"low_vq_v": 0.7395}, [("VQ more than 10 mV from -30 dBm", "DATA low")]),
    ({"high_vq_v": 0.759, "high_g_mean_v": 0.754}, []),
    ({"high_vq_v": 0.7405, "high_g_mean_v": 0.7405}, []),
    ({"high_vq_v": 0.7395, "high_g_mean_v": 0.7395}, [("VQ more than 10 mV from -30 dBm", "DATA high")]),
    ({"low_g_mean_v": 0.021}, [("G's mean more than 20 mV from its level", "DATA low")]),
    ({"low_g_mean_v": -0.021}, [("G's mean more than 20 mV from its level", "DATA low")]),
    ({"low_g_mean_v": 0.019}, []),
    ({"high_g_mean_v": 0.729}, [("G's mean more than 20 mV from its level", "DATA high")]),
    ({"high_g_mean_v": 0.771}, [("G's mean more than 20 mV from its level", "DATA high")]),
    ({"high_g_mean_v": 0.731}, []),
    ({"high_vq_v": 0.745, "high_g_mean_v": 0.726}, []),
    ({"high_g_settle_mv": 1.0}, [("G's mean not settled within 1 mV", "DATA high")]),
    ({"low_g_settle_mv": 0.99}, []),
])
def test_each_criterion_alone(values, fails):
    failures = judged(row(-30), row(-27.5, **values))
    assert criteria(failures, -27.5) == fails
    assert criteria(failures, -30) == []


def test_held_level_of_the_high_state_is_its_own_vq():
    failures = judged(row(-30), row(-27.5, high_vq_v=0.742, high_g_mean_v=0.7205))
    assert failures[-27.5] == [("G's mean more than 20 mV from its level", "DATA high", "-21.5 mV from VQ")]


def test_rail_is_compared_with_the_lowest_level_of_the_same_state():
    rows = [row(-30, low_vq_v=0.74, high_vq_v=0.76, high_g_mean_v=0.76),
            row(-27.5, low_vq_v=0.76, high_vq_v=0.74, high_g_mean_v=0.74)]
    failures = judged(*rows[::-1])
    assert [detail for _, _, detail in failures[-27.5]] == ["moved +20.0 mV", "moved -20.0 mV"]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("values, failing", [((10.0, 12.0, 11.0), [-25]), ((10.0, 12.0, 12.0), [-25]),
                                             ((10.0, 12.0, 14.0), []), ((12.0, 10.0, 14.0), [-27.5])])
def test_backscatter_must_rise_from_the_level_below(order, values, failing):
    rows = [row(pav, backscatter=value) for pav, value in zip((-30, -27.5, -25), values)][::order]
    failures = judged(*rows)
    assert sorted(pav for pav, found in failures.items() if found) == failing
    for pav in failing:
        assert failures[pav] == [("backscatter not rising", "-", failures[pav][0][2])]


def test_a_level_that_did_not_run_fails():
    failures = judged(row(-30), errors={-27.5: "ngspice exited with 1"})
    assert failures[-27.5] == [("run failed", "-", "ngspice exited with 1")]


# SCHEDULE
LEVELS = [-30, -27.5, -25, -22.5, -20]


def results_of(rows):
    return {index: ({"error": item} if isinstance(item, str) else {"row": item}) for index, item in rows.items()}


def test_first_failing_level_over_the_corners():
    results = {"typical": results_of({0: row(-30), 1: row(-27.5), 2: row(-25), 3: row(-22.5, m1_gs=1.7)}),
               "fast_hot": results_of({0: row(-30), 1: row(-27.5), 2: row(-25, low_g_mean_v=0.03)})}
    assert cw_sweep.first_failing(results, LEVELS, {}) == 2
    assert cw_sweep.first_failing(dict(reversed(list(results.items()))), LEVELS, {}) == 2


def test_a_level_is_judged_only_after_those_below_it():
    results = {"typical": results_of({0: row(-30), 2: row(-25, backscatter=0.0)})}
    assert cw_sweep.first_failing(results, LEVELS, {}) is None
    results["typical"].update(results_of({1: row(-27.5)}))
    assert cw_sweep.first_failing(results, LEVELS, {}) == 2


def test_a_broken_run_is_a_failing_level():
    results = {"typical": results_of({0: row(-30), 1: "ngspice exited with 1"})}
    assert cw_sweep.first_failing(results, LEVELS, {}) == 1


def test_fine_levels_are_judged_with_the_earlier_ones():
    earlier = {"typical": ({-30: row(-30, low_vq_v=0.74), -25: row(-25, backscatter=20.0)}, {})}
    fine = [-24.5, -24.0]
    results = {"typical": results_of({0: row(-24.5, backscatter=25.0, low_vq_v=0.74), 1: row(-24.0, backscatter=22.0)})}
    assert cw_sweep.first_failing(results, fine, earlier) == 1
    results = {"typical": results_of({0: row(-24.5, backscatter=19.0)})}
    assert cw_sweep.first_failing(results, fine, earlier) == 0


@pytest.mark.parametrize("stated, failing, step, expected", [
    (-25, -22.5, 0.5, [-24.5, -24.0, -23.5, -23.0]), (-25, -22.5, 2.5, []), (-10, -9.5, 0.5, []),
    (-30, -27.5, 1.25, [-28.75]),
])
def test_fine_levels(stated, failing, step, expected):
    assert cw_sweep.fine_levels(stated, failing, step) == expected


# STATED MAXIMUM
def corner_rows(corner, top, peaks=(0.3, 0.2)):
    return {pav: row(pav, corner=corner, peaks=peaks) for pav in LEVELS if pav <= top}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("typical, fast_hot, least", [((0.3, 0.25), (0.28, 0.29), (0.25, "typical", "high")),
                                                      ((0.22, 0.25), (0.28, 0.21), (0.21, "fast_hot", "high")),
                                                      ((0.3, 0.31), (0.2, 0.29), (0.2, "fast_hot", "low"))])
def test_stated_maximum_is_the_least_peak_over_states_and_corners(order, typical, fast_hot, least):
    rows = {"typical": corner_rows("typical", -20, typical), "fast_hot": corner_rows("fast_hot", -22.5, fast_hot)}
    failures = {"typical": {-20: [("thin oxide over 1.65 V", "m1 gs", "1.700 V")]},
                "fast_hot": {-22.5: [("backscatter not rising", "-", "")]}}
    rows = dict(list(rows.items())[::order])
    failures = dict(list(failures.items())[::order])
    assert cw_sweep.stated_maximum(LEVELS, rows, failures) == (-25, -22.5, least)


def test_no_stated_maximum_when_the_lowest_level_fails():
    rows = {"typical": corner_rows("typical", -27.5)}
    failures = {"typical": {-30: [("G's mean more than 20 mV from its level", "DATA low", "+25.0 mV from VSS")]}}
    assert cw_sweep.stated_maximum(LEVELS, rows, failures) == (None, -30, None)
    text = "\n".join(cw_sweep.summary_lines(LEVELS, rows, failures, "2.5 dB steps", "schematic", []))
    assert "Stated maximum: none, the lowest level already fails" in text


def test_summary_names_the_maximum_its_setter_and_the_limit():
    rows = {"typical": corner_rows("typical", -20, (0.3, 0.25)), "fast_hot": corner_rows("fast_hot", -20, (0.28, 0.26))}
    failures = {"typical": {-22.5: [("thin oxide over 1.65 V", "m1 gs", "1.700 V")]},
                "fast_hot": {-22.5: [("G's mean more than 20 mV from its level", "DATA low", "+21.0 mV from VSS")]}}
    text = "\n".join(cw_sweep.summary_lines(LEVELS, rows, failures, "2.5 dB steps", "drawn", ["kit"]))
    assert "Stated maximum: 0.250 V peak at ANT, at -25 dBm available power, set by typical with DATA high." in text
    assert "Depth there: 200.0 fF at typical, 200.0 fF at fast_hot." in text
    assert "Limiting at -22.5 dBm, the lowest failing level:" in text
    assert "  thin oxide over 1.65 V, m1 gs, typical (1.700 V)" in text
    assert "  G's mean more than 20 mV from its level, DATA low, fast_hot (+21.0 mV from VSS)" in text
    assert text.endswith("kit")


# COMMAND
# A stand-in for ngspice that prints a level's figures from the deck's pav_dbm line: the
# backscattered difference peaks at -21.8 dBm, fast_hot's low-state peak is 0.9 times typical's,
# and every other figure holds.
FAKE = """#!{python}
import os, re
pav = float(re.search(r"^\\.param pav_dbm=(\\S+)$", open("run.sp").read(), re.MULTILINE).group(1))
scale = 0.9 if "fast_hot" in os.getcwd() else 1.0
text = open({log!r}).read()
text = text.replace("backscatter_diff_uw = 34.0625", f"backscatter_diff_uw = {{100 - abs(pav + 21.8):g}}")
text = text.replace("low_ant_peak_v = 0.3125", f"low_ant_peak_v = {{scale * 10 ** (pav / 20):g}}")
print(text, end="")
"""


def fake_runs(tmp_path, monkeypatch, corners=("typical", "fast_hot")):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE.format(python=sys.executable, log=str(LOG)))
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    models = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice/osdi"
    models.mkdir(parents=True)
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        (models / f"{name}.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    for corner in corners:
        (tmp_path / "runs" / corner).mkdir(parents=True)
        (tmp_path / "runs" / corner / "run.sp").write_text(DECK.read_text())
        (tmp_path / "runs" / corner / "cells.spice").write_text("* bsm_core, extracted by Magic\n")
    return ["--corners", *corners, "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")]


def test_sweep_steps_finely_below_the_first_failing_level(tmp_path, monkeypatch, capsys):
    arguments = fake_runs(tmp_path, monkeypatch)
    assert cw_sweep.main(arguments + ["--last", "-15", "--jobs", "2"]) == 0
    out = tmp_path / "out"
    lines = (out / "sweep.csv").read_text().splitlines()
    assert lines[0].split(",") == cw_sweep.HEADER
    levels = [(line.split(",")[0], float(line.split(",")[1])) for line in lines[1:]]
    expected = [-30, -27.5, -25, -22.5, -22, -21.5, -20]
    assert levels == [(corner, pav) for corner in ("typical", "fast_hot") for pav in expected]
    summary = (out / "summary.txt").read_text()
    assert "Levels -30 to -20 dBm, 2.5 dB steps, 0.5 dB steps from -22 to -20.5 dBm." in summary
    assert "Stated maximum: 0.071 V peak at ANT, at -22 dBm available power, set by fast_hot with DATA low." in summary
    assert "Limiting at -21.5 dBm, the lowest failing level:" in summary
    assert "  backscatter not rising, -, typical (99.7 uW against 99.8 uW at -22 dBm)" in summary
    assert "Kit's over-voltage check" in summary
    assert len((out / "detail.csv").read_text().splitlines()) == 1 + 2 * len(expected)
    assert capsys.readouterr().out.count("Stated maximum") == 1


def test_sweep_without_runs_fails(tmp_path, monkeypatch, capsys):
    arguments = fake_runs(tmp_path, monkeypatch, corners=("typical",))
    (tmp_path / "runs" / "typical" / "cells.spice").unlink()
    assert cw_sweep.main(arguments) == 2
    assert "run signoff sim for typical first" in capsys.readouterr().err


@pytest.mark.parametrize("options, message", [(["--fine", "0"], "--fine 0"), (["--fine", "5"], "--fine 5"),
                                              (["--last", "-40"], "no levels")])
def test_bad_levels_fail(tmp_path, monkeypatch, capsys, options, message):
    arguments = fake_runs(tmp_path, monkeypatch)
    assert cw_sweep.main(arguments + options) == 2
    assert message in capsys.readouterr().err


def test_a_broken_level_fails_the_sweep(tmp_path, monkeypatch, capsys):
    arguments = fake_runs(tmp_path, monkeypatch, corners=("typical",))
    (tmp_path / "tools" / "ngspice").write_text("#!/bin/sh\necho 'low_chip_c_ff = 1'\nexit 1\n")
    assert cw_sweep.main(arguments + ["--last", "-25"]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert "the lowest level already fails" in (tmp_path / "out" / "summary.txt").read_text()
