import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from bsm import plots
from bsm.pattern import FREQUENCY, reflection
from bsm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases" / "plots"
DECK = """* transition: 10-90 % edges
.include cells.spice
vdin din 0 pwl(0 0 1u 0 1.001u {vdd} 13u {vdd} 13.001u 0)
.save v(xdut.xcore.g) v(xdut.vq)
.control
set num_threads=1
foreach vs 1.1 1.2 1.32
  op
end
let phase = 180/pi*cph(gain)
tran 10n 25u 0 20n
.endc
.end
"""


def png_text(path):
    with Image.open(path) as image:
        return image.size, dict(image.text)


# STAMP AND SAVE
def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "bench@example.com")
    git(tmp_path, "config", "user.name", "bench")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "deck")
    return tmp_path


def test_clean_tree_stamps_its_commit(repository):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=repository, capture_output=True,
                          text=True).stdout.strip()
    assert plots.commit_stamp(repository) == head


def test_changed_tracked_file_marks_the_stamp(repository):
    (repository / "deck.sp").write_text("* deck, changed\n")
    assert plots.commit_stamp(repository).endswith("+changes")


def test_untracked_file_leaves_the_stamp_clean(repository):
    (repository / "new.png").write_bytes(b"")
    assert "+changes" not in plots.commit_stamp(repository)


def test_stamp_outside_a_repository_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no git commit"):
        plots.commit_stamp(tmp_path)


def simple_figure():
    figure, axes = plots.plt.subplots(figsize=plots.FIGURE_SIZE)
    axes.plot([0, 1], [0, 1])
    return figure


def test_saved_png_carries_target_and_commit(tmp_path):
    path = tmp_path / "doc" / "curve.png"
    size = plots.save_figure(simple_figure(), path, "plots", "abc1234+changes", "a curve")
    (width, height), text = png_text(path)
    assert (width, height) == (800, 500)
    assert size == path.stat().st_size < plots.MAX_PNG_BYTES
    assert text["Description"] == "Made by make plots (bsm/plots.py) on commit abc1234+changes"
    assert text["Software"] == "bsm/plots.py"
    assert text["Title"] == "a curve"


def test_png_over_the_size_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MAX_PNG_BYTES", 100)
    with pytest.raises(MeasurementError, match="more than 100"):
        plots.save_figure(simple_figure(), tmp_path / "big.png", "plots", "abc1234", "big")


def test_png_without_commit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no commit"):
        plots.save_figure(simple_figure(), tmp_path / "curve.png", "plots", "", "curve")


# TABLES
def test_table_columns_by_name():
    table = plots.read_table(CASES / "loop_table.txt", "frequency", ("phase", "gain_db"))
    assert list(table["frequency"]) == [1, 10, 100, 1000, 10000]
    assert table["gain_db"][2] == 20
    assert table["phase"][4] == -160


@pytest.mark.parametrize("name, message", [("loop_table_garbled.txt", "unreadable row"),
                                           ("loop_table_no_header.txt", "no header with frequency first"),
                                           ("absent.txt", "table missing")])
def test_bad_table_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        plots.read_table(CASES / name, "frequency", ("gain_db",))


def test_table_without_the_column_fails():
    with pytest.raises(MeasurementError, match="no column onoise_spectrum"):
        plots.read_table(CASES / "loop_table.txt", "frequency", ("onoise_spectrum",))


@pytest.mark.parametrize("rows", ["1 2\n1 3\n", "2 2\n1 3\n", "1 nan\n2 3\n"])
def test_table_with_bad_scale_or_value_fails(tmp_path, rows):
    path = tmp_path / "table.txt"
    path.write_text(" frequency  gain_db\n" + rows)
    with pytest.raises(MeasurementError, match="does not rise|not finite"):
        plots.read_table(path, "frequency", ("gain_db",))


# DECK REWRITING
def test_rewrite_replaces_the_one_line():
    text = plots.rewrite(DECK, r"^foreach vs .*$", "foreach vs 1.1 1.32", "sweep")
    assert "foreach vs 1.1 1.32\n" in text
    assert "1.1 1.2 1.32" not in text


@pytest.mark.parametrize("deck, count", [("* none\n", 0), (DECK + ".endc\n", 2)])
def test_rewrite_needs_exactly_one_line(deck, count):
    with pytest.raises(MeasurementError, match=f"deck has {count} .endc lines"):
        plots.before_endc(deck, ["echo"])


def test_lines_go_at_the_end_of_the_control_block():
    lines = plots.before_endc(DECK, ["wrdata out.txt v(a)"]).splitlines()
    assert lines[lines.index(".endc") - 1] == "wrdata out.txt v(a)"


def test_saves_are_appended():
    assert ".save v(xdut.xcore.g) v(xdut.vq) v(data)\n" in plots.add_saves(DECK, ["v(data)"])


def test_deck_without_save_fails():
    with pytest.raises(MeasurementError, match="0 .save lines"):
        plots.add_saves("* deck\n.end\n", ["v(data)"])


def test_wrdata_lines_name_every_vector():
    assert plots.wrdata("out.txt", ["v(a)", "v(b)"]) == [
        "set wr_singlescale", "set wr_vecnames", "wrdata out.txt v(a) v(b)"]


def test_deltac_deck_sweeps_the_given_supplies():
    text = plots.deltac_deck(DECK, (1.1, 1.15, 1.32))
    assert "foreach vs 1.1 1.15 1.32\n" in text


def test_deltac_deck_without_sweep_fails():
    with pytest.raises(MeasurementError, match="supply sweep"):
        plots.deltac_deck("* deck\n.end\n")


def test_edge_deck_saves_and_writes_data():
    text = plots.edge_deck(DECK)
    assert ".save v(xdut.xcore.g) v(xdut.vq) v(data)\n" in text
    assert "wrdata gate_edge.txt v(data) v(xdut.xcore.g) v(xdut.vq)\n.endc" in text


def test_loop_deck_writes_each_state():
    text = plots.loop_deck(DECK)
    assert "let phase = 180/pi*cph(gain)\nset wr_singlescale\nset wr_vecnames\n" \
           "wrdata loop_{$load}{$level}.txt gain_db phase\n" in text


def test_loop_states_follow_the_bench():
    # signoff writes the deck into its run folder with each line's indent removed
    source = (Path(__file__).parent.parent / "benches" / "loop.sp").read_text()
    deck = "\n".join(line.strip() for line in source.splitlines())
    loads = re.search(r"^foreach load ([\d ]+)$", deck, re.M).group(1).split()
    levels = re.search(r"^foreach level ([\d ]+)$", deck, re.M).group(1).split()
    assert list(plots.LOOP_STATES) == [load + level for load in loads for level in levels]
    assert "wrdata loop_{$load}{$level}.txt gain_db phase" in plots.loop_deck(deck)


def test_startup_deck_saves_both_supplies():
    text = plots.startup_deck(DECK)
    assert "v(vdd_slow) v(vdd_fast)\n" in text
    assert "wrdata startup.txt v(vdd_slow) v(xslow.vq) v(vdd_fast) v(xfast.vq)" in text


# RUN FOLDERS AND VARIANTS
def test_run_folder_follows_signoff():
    assert plots.run_folder("deltac", "slow_cold") == Path("build/signoff/bsm868.sim.deltac/spec/deltac/slow_cold")


def test_missing_run_names_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    with pytest.raises(MeasurementError, match="run signoff sim signoff/bsm868.toml deltac --corner fast_hot"):
        plots.source_run("deltac", "fast_hot")


def test_variant_runs_in_a_fresh_folder(tmp_path, monkeypatch):
    source = tmp_path / "source"
    source.mkdir()
    (source / "cells.spice").write_text("* cells\n")
    folder = tmp_path / "variant"
    folder.mkdir()
    (folder / "stale.txt").write_text("old")
    seen = {}

    def fake(where):
        seen["files"] = sorted(path.name for path in Path(where).iterdir())
        return "delta_c_ff = 1\n", 0.1

    monkeypatch.setattr(plots, "simulate", fake)
    assert plots.run_variant(source, folder, "* deck\n", "set num_threads=1\n") == "delta_c_ff = 1\n"
    assert seen["files"] == [".spiceinit", "cells.spice", "run.sp"]
    assert (folder / "run.sp").read_text() == "* deck\n"


def test_corners_keep_their_order():
    assert list(plots.each_corner(lambda corner: corner.upper(), ["b", "a", "c"]).items()) == [
        ("b", "B"), ("a", "A"), ("c", "C")]


# CROSSINGS
def test_crossing_interpolates_both_ways():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert plots.crossing(x, y, 1.5) == pytest.approx(1.5)
    assert plots.crossing(x, y, 1.5, rising=False) == pytest.approx(2.5)
    assert plots.crossing(x, y, 0.5, rising=False, start=2) == pytest.approx(3.5)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="no falling crossing"):
        plots.crossing([0, 1, 2], [0, 1, 2], 0.5, rising=False)


# DELTA-C OVER VDD
def deltac_log(depths):
    lines = []
    for depth in depths:
        lines += ["vq_v = 0.74", "shunt_r_ohm = 60000", "vq_v = 0.741", "shunt_r_ohm = 24000",
                  f"delta_c_ff = {depth}"]
    return "\n".join(lines) + "\nsupply_variation_pct = 0.1\n"


def test_depth_per_supply_in_order():
    depth, rails = plots.deltac_by_supply(deltac_log([220.1, 220.4, 220.3]), (1.1, 1.2, 1.32), "log")
    assert list(depth) == [220.1, 220.4, 220.3]
    assert list(rails) == [0.741] * 3


def test_depth_count_must_match_the_sweep():
    with pytest.raises(MeasurementError, match="2 depths and 4 rails for 3 supplies"):
        plots.deltac_by_supply(deltac_log([220.1, 220.4]), (1.1, 1.2, 1.32), "log")


@pytest.mark.parametrize("values", [[200.0, 210.0, 205.0], [210.0, 205.0, 200.0]])
def test_spread_is_range_over_least(values):
    assert plots.spread_pct(values) == pytest.approx(5.0)


def test_spread_of_one_value_fails():
    with pytest.raises(MeasurementError, match="two or more"):
        plots.spread_pct([200.0])


def test_deltac_plot(tmp_path):
    supplies = np.array(plots.SUPPLIES)
    curves = {"typical": (supplies, 220 + 0.1 * supplies), "fast_hot": (supplies, 205 - 0.1 * supplies)}
    plots.plot_deltac_vdd(curves, tmp_path / "deltac.png", "plots", "abc1234")
    assert png_text(tmp_path / "deltac.png")[0] == (800, 500)


# GATE EDGE
def edge_wave(rise_at=1e-6, fall_at=13e-6, rise=2e-6, fall=3e-6, rail=0.74, droop=0.02):
    time = np.linspace(0, 25e-6, 2501)
    data = np.where((time > rise_at) & (time < fall_at), 1.2, 0.0)
    gate = np.clip((time - rise_at) / rise, 0, 1) * rail
    gate = np.where(time > fall_at, rail * np.clip(1 - (time - fall_at) / fall, 0, 1), gate)
    rail_wave = rail - droop * ((time > rise_at + 1e-7) & (time < rise_at + rise))
    return {"time": time, "v(data)": data, "v(xdut.xcore.g)": gate, "v(xdut.vq)": rail_wave}


def test_data_edges_found_in_order():
    wave = edge_wave()
    rise, fall = plots.data_edges(wave["time"], wave["v(data)"])
    assert rise == pytest.approx(1e-6, abs=2e-8)
    assert fall == pytest.approx(13e-6, abs=2e-8)


def test_data_without_falling_edge_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        plots.data_edges(time, np.where(time > 0.5, 1.2, 0))


def test_edge_traces_start_at_each_data_edge():
    traces = plots.edge_traces(edge_wave())
    elapsed, gate, droop = traces["rising"]
    assert elapsed[0] == pytest.approx(0, abs=2e-8)
    assert gate[np.argmin(np.abs(elapsed - 1e-6))] == pytest.approx(0.37, abs=0.01)
    assert droop.min() == pytest.approx(-20, abs=0.1)
    elapsed, gate, droop = traces["falling"]
    assert gate[np.argmin(np.abs(elapsed - 1.5e-6))] == pytest.approx(0.37, abs=0.01)
    assert droop.min() == pytest.approx(0, abs=1e-9)


def test_gate_edge_plot(tmp_path):
    traces = plots.edge_traces(edge_wave())
    plots.plot_gate_edge({"typical": traces, "slow_cold": traces}, tmp_path / "edge.png", "plots", "abc1234")
    assert (tmp_path / "edge.png").stat().st_size > 0


# LOOP
SPREAD = 1000
KNOWN_MARGIN = 180 - np.degrees(np.arctan(SPREAD)) - 45


def synthetic_loop(unity=1e3, offset_deg=0.0):
    """Poles at unity/SPREAD and at unity, gain set to cross 0 dB at unity: KNOWN_MARGIN there."""
    frequency = np.logspace(0, 8, 321)
    s = 1j * frequency / unity
    gain = np.sqrt(2 * (1 + SPREAD ** 2)) / ((1 + s * SPREAD) * (1 + s))
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain)) + offset_deg


def test_margin_of_a_known_loop():
    unity, margin = plots.phase_margin(*synthetic_loop(unity=2e3))
    assert unity == pytest.approx(2e3, rel=0.01)
    assert margin == pytest.approx(KNOWN_MARGIN, abs=0.3)
    assert KNOWN_MARGIN == pytest.approx(45.06, abs=0.01)


def test_margin_follows_the_phase():
    unity, margin = plots.phase_margin(*synthetic_loop(offset_deg=-30))
    assert margin == pytest.approx(KNOWN_MARGIN - 30, abs=0.3)


def test_loop_without_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasurementError, match="never falls through 0 dB"):
        plots.phase_margin(frequency, np.full(31, 20.0), np.full(31, -10.0))


def test_positive_feedback_has_no_margin():
    frequency, gain_db, phase = synthetic_loop()
    with pytest.raises(MeasurementError, match="positive feedback"):
        plots.phase_margin(frequency, gain_db, phase - 180)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_has_least_margin(order):
    margins = dict(list({"00": (8e3, 89.6), "01": (9e3, 64.0), "10": (7e3, 70.2)}.items())[::order])
    assert plots.worst_state(margins) == "01"


def test_worst_of_no_state_fails():
    with pytest.raises(MeasurementError, match="no loop states"):
        plots.worst_state({})


def test_loop_plot(tmp_path):
    curves = {state: synthetic_loop(unity=1e3 * (index + 1)) for index, state in enumerate(plots.LOOP_STATES)}
    margins = {state: plots.phase_margin(*curve) for state, curve in curves.items()}
    plots.plot_loop(curves, margins, tmp_path / "loop.png", "plots", "abc1234")
    assert (tmp_path / "loop.png").stat().st_size > 0


# START-UP
def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-3, 10001)
    rail = 0.74 * (1 - np.exp(-time / 1e-3))
    assert plots.settle_time(time, rail) == pytest.approx(1e-3 * np.log(10), rel=1e-3)


def test_dead_rail_has_no_settle_time():
    with pytest.raises(MeasurementError, match="rail ends at"):
        plots.settle_time(np.linspace(0, 1, 5), np.zeros(5))


def test_startup_plot(tmp_path):
    time = np.linspace(0, 12.1e-3, 2000)
    wave = {"time": time, "v(vdd_slow)": np.minimum(time / 10e-3, 1) * 1.2, "v(xslow.vq)": 0.74 * (time > 5e-3),
            "v(vdd_fast)": np.minimum(time / 10e-6, 1) * 1.2, "v(xfast.vq)": 0.74 * (time > 50e-6)}
    plots.plot_startup({"typical": wave}, tmp_path / "startup.png", "plots", "abc1234")
    assert (tmp_path / "startup.png").stat().st_size > 0


# CONSTELLATION
OMEGA = 2 * np.pi * FREQUENCY
R_ANT, L_ANT = 17.5, 32e-9


def pattern_run(folder, bits, c_low=0.95e-12, c_high=1.15e-12, vdd=1.2):
    """A pattern run whose V(ANT) and I(ANT) follow a chip of known capacitance per bit."""
    folder.mkdir(parents=True, exist_ok=True)
    t_burst = 40 / FREQUENCY
    rows = []
    for index, bit in enumerate(bits):
        start = (index + 1) * 1e-6 - t_burst - 12e-9
        admittance = 1j * OMEGA * (c_high if bit else c_low) + 1 / 30e3
        voltage = 0.2 * np.exp(0.3j)
        time = np.arange(start - 5e-9, start + t_burst + 5e-9, 1 / FREQUENCY / 100)
        envelope = ((time >= start) & (time <= start + t_burst)).astype(float)
        phase = np.exp(1j * OMEGA * time)
        rows.append(np.column_stack((time, np.real(voltage * phase) * envelope,
                                     np.real(voltage * admittance * phase) * envelope,
                                     np.full(time.size, vdd if bit else 0.0), envelope)))
    np.savetxt(folder / "pattern.txt", np.vstack(rows), header="time v(ant) i(vsense) v(data) v(env)",
               comments=" ")
    (folder / "run.log").write_text(f"antenna_r_ohm = {R_ANT}\nantenna_l_h = {L_ANT}\nvdd_v = {vdd}\n")
    return folder


def expected_reflection(capacitance):
    return reflection(1 / (1j * OMEGA * capacitance + 1 / 30e3), R_ANT + 1j * OMEGA * L_ANT)


def test_reflection_of_every_burst(tmp_path):
    bits = [1, 0, 1, 1, 0]
    gammas, sent = plots.burst_reflections(pattern_run(tmp_path, bits))
    assert list(sent) == bits
    assert gammas[0] == pytest.approx(expected_reflection(1.15e-12), abs=2e-3)
    assert gammas[1] == pytest.approx(expected_reflection(0.95e-12), abs=2e-3)
    assert abs(np.angle(gammas[0]) - np.angle(gammas[1])) > 0.5


def test_run_without_bursts_fails(tmp_path):
    folder = pattern_run(tmp_path, [1, 0])
    table = np.loadtxt(folder / "pattern.txt", skiprows=1)
    table[:, 4] = 0
    np.savetxt(folder / "pattern.txt", table, header="time v(ant) i(vsense) v(data) v(env)", comments=" ")
    with pytest.raises(MeasurementError, match="no probe burst"):
        plots.burst_reflections(folder)


def test_run_without_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="waveform file missing"):
        plots.burst_reflections(tmp_path)


def test_constellation_plot(tmp_path):
    gammas, sent = plots.burst_reflections(pattern_run(tmp_path / "run", [1, 0, 1, 0]))
    plots.plot_constellation({"typical": (gammas, sent)}, tmp_path / "c.png", "plots", "abc1234")
    assert (tmp_path / "c.png").stat().st_size > 0


# POWER SPLIT
def power_figures(reference=49.5, regulator=58.9, core=38.1, total=146.5):
    return {"avg_power_nw": total, "reference_power_nw": reference, "regulator_power_nw": regulator,
            "core_power_nw": core}


def test_power_split_by_block():
    blocks, total = plots.power_split(power_figures())
    assert blocks == {"reference": 49.5, "regulator": 58.9, "core's driver": 38.1}
    assert total == 146.5


@pytest.mark.parametrize("figures, message", [
    (power_figures(total=170.0), "add up to 146.50 nW, the macro draws 170.00"),
    (power_figures(core=-1.0, total=107.4), "negative power"),
    (power_figures(total=0.0), "not positive"),
])
def test_power_split_that_does_not_add_up_fails(figures, message):
    with pytest.raises(MeasurementError, match=message):
        plots.power_split(figures)


def test_power_plot(tmp_path):
    split = plots.power_split(power_figures())
    plots.plot_power_split({"typical": split, "fast_hot": split}, tmp_path / "p.png", "plots", "abc1234")
    assert (tmp_path / "p.png").stat().st_size > 0


# C(V)
def test_cv_columns():
    columns = plots.read_cv(CASES / "cv.csv")
    assert list(columns["v_g"]) == [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert columns["c_rf_f"][2] == pytest.approx(1.6e-13)
    assert columns["c_plain_f"][4] == pytest.approx(7.0e-13)


@pytest.mark.parametrize("name, message", [
    ("cv_no_plain.csv", "no column c_plain_f"),
    ("cv_garbled.csv", "column c_rf_f holds a value that is no number"),
    ("cv_repeated_voltage.csv", "v_g does not rise"),
    ("absent.csv", "absent.csv missing: run signoff sim signoff/bsm868.toml model"),
])
def test_bad_cv_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        plots.read_cv(CASES / name)


def test_cv_plot(tmp_path):
    plots.plot_cv({"typical": plots.read_cv(CASES / "cv.csv")}, tmp_path / "cv.png", "plots", "abc1234")
    assert (tmp_path / "cv.png").stat().st_size > 0


# SUPPLY SENSITIVITY
def test_sensitivity_of_a_line():
    supply = np.array(plots.SUPPLIES)
    assert plots.sensitivity(supply, 380 + 16 * supply) == pytest.approx(16)
    assert plots.sensitivity(supply[::-1], (393 - 1.5 * supply)[::-1]) == pytest.approx(-1.5)


@pytest.mark.parametrize("supply, capacitance, message", [
    ([1.2], [393.0], "two or more"),
    ([1.2, 1.2], [393.0, 394.0], "two or more"),
    ([1.1, 1.2], [393.0], "2 supplies against 1"),
])
def test_sensitivity_needs_a_sweep(supply, capacitance, message):
    with pytest.raises(MeasurementError, match=message):
        plots.sensitivity(supply, capacitance)


def supply_log(points):
    return "".join(f"vdd_v = {vdd}\nvq_v = 0.74\ng_logic_v = {vdd}\nc_bsm_ff = {bsm}\nc_logic_ff = {logic}\n"
                   for vdd, bsm, logic in points)


def test_supply_curves_pair_up():
    supply, bsm, logic = plots.supply_curves(supply_log([(1.1, 393.4, 380.5), (1.32, 393.7, 384.0)]), "log")
    assert list(supply) == [1.1, 1.32]
    assert list(bsm) == [393.4, 393.7]
    assert list(logic) == [380.5, 384.0]


def test_supply_curves_with_a_missing_point_fail():
    log = supply_log([(1.1, 393.4, 380.5), (1.32, 393.7, 384.0)]).replace("c_logic_ff = 384.0\n", "")
    with pytest.raises(MeasurementError, match="unequal counts"):
        plots.supply_curves(log, "log")


def test_supply_plot(tmp_path):
    supply = np.array(plots.SUPPLIES)
    curves = {"typical": (supply, 393 + 1.5 * supply, 380 + 16 * supply)}
    plots.plot_supply(curves, tmp_path / "s.png", "supply-compare", "abc1234")
    assert png_text(tmp_path / "s.png")[1]["Description"].startswith("Made by make supply-compare")


# COMMAND
def test_command_without_runs_fails_clearly(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    monkeypatch.setattr(plots, "spiceinit", lambda root: "set num_threads=1\n")
    assert plots.main(["cv", "--commit", "abc1234"]) == 2
    assert "cv.csv missing" in capsys.readouterr().err


def test_command_refuses_an_unknown_plot():
    with pytest.raises(SystemExit):
        plots.main(["bode"])


# DEPTH AND BACKSCATTER AGAINST AMPLITUDE
def test_probe_sweep_by_corner_in_rising_order():
    curves = plots.read_probe_sweep(CASES / "probe_sweep.csv")
    assert list(curves) == ["typical", "fast_hot"]
    assert list(curves["typical"]["pav_dbm"]) == [-30, -25, -20]
    assert list(curves["typical"]["depth_ff"]) == [262.0, 261.0, 259.3]
    assert list(curves["typical"]["ant_peak_v"]) == [0.079, 0.140, 0.249]
    assert list(curves["fast_hot"]["backscatter_diff_uw"]) == [3.1, 9.8, 20.5]
    assert list(curves["fast_hot"]["bit_errors"]) == [0, 0, 2]


@pytest.mark.parametrize("name, message", [
    ("probe_sweep_no_backscatter.csv", "no column backscatter_diff_uw"),
    ("probe_sweep_garbled.csv", "no number at typical -25"),
    ("probe_sweep_repeated_level.csv", "typical has a level twice"),
    ("absent.csv", "absent.csv missing: run make probe-sweep first"),
])
def test_bad_probe_sweep_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        plots.read_probe_sweep(CASES / name)


def test_probe_sweep_without_levels_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text((CASES / "probe_sweep.csv").read_text().splitlines()[0] + "\n")
    with pytest.raises(MeasurementError, match="no levels"):
        plots.read_probe_sweep(path)


def test_probe_sweep_with_an_infinite_value_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text((CASES / "probe_sweep.csv").read_text().replace("259.3", "inf"))
    with pytest.raises(MeasurementError, match="not finite at typical -20"):
        plots.read_probe_sweep(path)


def test_cw_sweep_takes_the_low_state_peak_in_rising_order():
    curves = plots.read_cw_sweep(CASES / "cw_sweep.csv")
    assert list(curves) == ["typical", "fast_hot"]
    assert list(curves["typical"]["pav_dbm"]) == [-30, -25]
    assert list(curves["typical"]["ant_peak_v"]) == [0.101, 0.180]
    assert list(curves["typical"]["depth_ff"]) == [218.5, 218.0]
    assert list(curves["fast_hot"]["backscatter_diff_uw"]) == [3.3, 10.4]


@pytest.mark.parametrize("name, message", [
    ("cw_sweep_no_peak.csv", "no column low_ant_peak_v"),
    ("absent.csv", "absent.csv missing: run make cw-sweep first"),
])
def test_bad_cw_sweep_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        plots.read_cw_sweep(CASES / name)


def test_depth_backscatter_needs_every_corner(monkeypatch):
    monkeypatch.setattr(plots, "PROBE_SWEEP", CASES / "probe_sweep.csv")
    monkeypatch.setattr(plots, "CW_SWEEP", CASES / "cw_sweep.csv")
    with pytest.raises(MeasurementError, match="probe_sweep.csv: no levels at slow_cold"):
        plots.make_depth_backscatter(["typical", "slow_cold"], "", "abc1234", "unused.png")


def test_depth_backscatter_needs_the_carrier_sweep(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "PROBE_SWEEP", CASES / "probe_sweep.csv")
    monkeypatch.setattr(plots, "CW_SWEEP", tmp_path / "none.csv")
    with pytest.raises(MeasurementError, match="run make cw-sweep first"):
        plots.make_depth_backscatter(["typical"], "", "abc1234", "unused.png")


def test_depth_backscatter_plot_with_the_carrier(tmp_path):
    curves = plots.read_probe_sweep(CASES / "probe_sweep.csv")
    carrier = plots.read_cw_sweep(CASES / "cw_sweep.csv")
    plots.plot_depth_backscatter(curves, tmp_path / "d.png", "plot-depth-backscatter", "abc1234", carrier=carrier)
    size, text = png_text(tmp_path / "d.png")
    assert size == (800, 500)


def test_depth_backscatter_plot(tmp_path):
    curves = plots.read_probe_sweep(CASES / "probe_sweep.csv")
    plots.plot_depth_backscatter(curves, tmp_path / "d.png", "plot-depth-backscatter", "abc1234")
    size, text = png_text(tmp_path / "d.png")
    assert size == (800, 500)
    assert text["Description"] == "Made by make plot-depth-backscatter (bsm/plots.py) on commit abc1234"


# LOAD REGULATION
def load_log(rails_low, rails_high, loads=(0, 0.6, 1.2)):
    lines = []
    for level, rails in ((0, rails_low), (1, rails_high)):
        for load, rail in zip(loads, rails):
            lines += [f"data_level = {level}", f"load_ua = {load}", f"vq_v = {rail}"]
    return "\n".join(lines) + "\n"


def test_load_curves_split_by_state():
    curves = plots.load_curves(load_log((0.74, 0.739, 0.738), (0.75, 0.70, 0.60)))
    assert list(curves[0][0]) == [0, 0.6, 1.2]
    assert list(curves[1][1]) == [0.75, 0.70, 0.60]


def test_load_drop_is_a_share_of_the_unloaded_rail():
    curves = plots.load_curves(load_log((0.74, 0.74, 0.666), (0.8, 0.4, 0.2)))
    assert plots.load_drop_pct(*curves[0], 1.2) == pytest.approx(10.0)
    assert plots.load_drop_pct(*curves[1], 0.6) == pytest.approx(50.0)
    assert plots.load_drop_pct(*curves[0], 0.9) == pytest.approx(5.0)


def test_load_beyond_the_sweep_fails():
    curves = plots.load_curves(load_log((0.74, 0.74, 0.74), (0.74, 0.74, 0.74)))
    with pytest.raises(MeasurementError, match="outside the sweep"):
        plots.load_drop_pct(*curves[0], 1.5)


@pytest.mark.parametrize("text, message", [
    ("", "no figure"),
    (load_log((0.74, 0.74, 0.74), (0.74, 0.74, 0.74)).replace("data_level = 1\n", "", 1), "states"),
    (load_log((0.74, 0.74, 0.74), (0.74, 0.74, 0.74), loads=(0, 1.2, 0.6)), "do not rise"),
    (load_log((0.74, 0.74, 0.74), (0.74, 0.74, 0.74)).replace("data_level = 1", "data_level = 2"), "level 1"),
    (load_log((0.74, 0.74, 0.74), (0.74, 0.74, 0.74)).replace("vq_v = 0.74", "vq_v = low", 1), "no number"),
])
def test_garbled_load_log_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        plots.load_curves(text)
