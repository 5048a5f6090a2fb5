import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from bsm import pattern, records, sizing
from bsm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
SWEEP = CASES / "records" / "sweep.csv"
OMEGA = records.OMEGA
R_ANT = 17.46
L_ANT = 32.0e-9
Z_ANT = R_ANT + 1j * OMEGA * L_ANT


def ascii_bits(text):
    return [(byte >> (7 - index)) & 1 for byte in text.encode() for index in range(8)]


def chip_current(voltage, capacitance, conductance=1 / 30e3):
    return voltage * (1j * OMEGA * capacitance + conductance)


def iq_columns(bits, voltages, capacitances, vdd=1.2, step=100e-9, t_lead=records.T_LEAD, drift=None):
    """Filtered I/Q as the pattern deck writes it, each bit holding its own V and chip C."""
    t_stop = t_lead + len(bits) * records.T_BIT
    time = np.arange(0, t_stop + step / 2, step)
    index = np.clip(((time - t_lead) // records.T_BIT).astype(int), 0, len(bits) - 1)
    voltage = np.asarray(voltages, dtype=complex)[index]
    capacitance = np.asarray(capacitances, dtype=float)[index]
    if drift is not None:
        position = (time - t_lead) / records.T_BIT - index
        capacitance = capacitance + np.asarray(drift)[index] * position
    current = chip_current(voltage, capacitance) * 1e3
    data = np.where(np.asarray(bits)[index] == 1, vdd, 0.0)
    data[time < t_lead] = 0.0
    return {"time": time, "v(vre2)": voltage.real, "v(vim2)": voltage.imag, "v(ire2)": current.real,
            "v(iim2)": current.imag, "v(data)": data}


def write_table(path, columns, names):
    header = "time " + " ".join(names)
    table = np.column_stack([columns["time"]] + [columns[name] for name in names])
    np.savetxt(path, table, header=header, comments=" ")


# FRAME
def test_crc_of_the_standard_check_string():
    bits = ascii_bits("123456789")
    assert records.crc16(bits) == 0x29B1            # preset 0xFFFF, no inversion
    assert records.crc16(bits) ^ 0xFFFF == 0xD64E   # as sent, inverted


def test_crc_bits_leave_the_residue():
    payload = ascii_bits("bsm868")
    assert records.crc16(payload + records.crc_bits(payload)) == records.CRC_RESIDUE


def test_frame_is_fixed_and_checks():
    bits = records.frame()
    assert len(bits) == 8 + 128 + 16
    assert bits[:8] == [1, 0, 1, 0, 1, 0, 1, 1]
    assert bits == records.frame()
    assert 40 < sum(bits[8:136]) < 88
    assert records.check_frame(bits) == {"preamble_ok": True, "crc_ok": True}


@pytest.mark.parametrize("index, failed", [(3, "preamble_ok"), (60, "crc_ok"), (140, "crc_ok")])
def test_one_flipped_bit_fails_the_frame(index, failed):
    bits = records.frame()
    bits[index] ^= 1
    checks = records.check_frame(bits)
    assert not checks[failed]
    assert all(checks[name] for name in checks if name != failed)


def test_frame_of_the_wrong_length_fails():
    with pytest.raises(MeasurementError, match="151 bits"):
        records.check_frame(records.frame()[:-1])


def test_bit_that_is_no_bit_fails():
    with pytest.raises(MeasurementError, match="not 0 or 1"):
        records.crc16([1, 0, 2])


# DECK INPUTS
def test_parameters_of_the_model():
    names = records.va_parameters()
    for name in ("c_in", "c_g", "vq", "c_dep", "c_inv", "i_rise"):
        assert name in names


def test_parameters_of_missing_or_empty_model_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        records.va_parameters(tmp_path / "none.va")
    empty = tmp_path / "empty.va"
    empty.write_text("module x(a);\nendmodule\n")
    with pytest.raises(MeasurementError, match="no parameter"):
        records.va_parameters(empty)


def test_corner_process():
    assert records.corner_process("typical") == "mos_tt"
    assert records.corner_process("slow_cold") == "mos_ss"
    assert records.corner_process("fast_hot") == "mos_ff"
    with pytest.raises(MeasurementError, match="no corner nominal"):
        records.corner_process("nominal")


def test_kit_header_of_a_corner(tmp_path):
    for part in (records.MOS_LIBRARY, records.STDCELLS):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / part).write_text("")
    model = sizing.load_model(CASES / "sizing" / "fast_hot" / "model.json")
    header = records.kit_header(model, tmp_path)
    assert f".lib {tmp_path / records.MOS_LIBRARY} mos_ff" in header
    assert ".temp 70" in header
    assert ".param vdd=1.32" in header


def test_kit_header_without_the_kit_fails(tmp_path):
    model = sizing.load_model(CASES / "sizing" / "typical" / "model.json")
    with pytest.raises(MeasurementError, match="kit file missing"):
        records.kit_header(model, tmp_path)


def test_init_without_the_compiled_model_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make model"):
        records.init_text(tmp_path, tmp_path / "bsm868.osdi")


def test_data_points_follow_the_bits():
    points = records.data_points([1, 0, 0, 1], 1.2, t_lead=5e-6, t_bit=25e-6)
    time, level = np.array(points).T
    assert np.all(np.diff(time) >= 0)
    middles = 5e-6 + (np.arange(4) + 0.5) * 25e-6
    assert np.interp(middles, time, level) == pytest.approx([1.2, 0, 0, 1.2])
    assert np.interp(2e-6, time, level) == 0
    assert np.interp(5e-6 + 0.5e-9, time, level) == pytest.approx(0.6)


def test_pwl_writes_a_pair_a_line():
    text = records.pwl("vdata", "data_src 0", [(0.0, 0.0), (1e-6, 1.2)])
    assert text == "vdata data_src 0 pwl(\n+ 0 0\n+ 1e-06 1.2\n+ )\n"


def test_simplify_keeps_the_corners_within_tolerance():
    time = np.linspace(0, 10e-9, 1001)
    value = np.interp(time, [0, 4e-9, 4.1e-9, 10e-9], [0, 0, 1.2, 1.2])
    kept_time, kept_value = records.simplify(time, value, 1e-3)
    assert len(kept_time) <= 6
    assert np.max(np.abs(np.interp(time, kept_time, kept_value) - value)) <= 1e-3
    line_time, _ = records.simplify(time, 3 * time, 1e-9)
    assert len(line_time) == 2


def test_simplify_of_one_point_fails():
    with pytest.raises(MeasurementError, match="two points"):
        records.simplify([0.0], [1.0], 1e-3)


# PATTERN
def test_bit_phasors_recover_each_bit():
    bits = [1, 0, 1]
    voltages = [0.3 * np.exp(0.4j), 0.5 * np.exp(-0.2j), 0.3 * np.exp(0.4j)]
    columns = iq_columns(bits, voltages, [1.2e-12, 1.0e-12, 1.2e-12])
    voltage, current, data, drift = records.bit_phasors(columns, 3)
    assert voltage == pytest.approx(np.array(voltages))
    assert np.imag(current / voltage) / OMEGA == pytest.approx([1.2e-12, 1.0e-12, 1.2e-12])
    assert data == pytest.approx([1.2, 0, 1.2])
    assert drift == pytest.approx([0, 0, 0], abs=1e-20)


def test_bit_phasors_measure_drift_within_a_bit():
    columns = iq_columns([0, 1], [0.3, 0.3], [1.0e-12, 1.2e-12], drift=[0.0, 4e-15])
    drift = records.bit_phasors(columns, 2)[3]
    # a ramp of 4 fF over the bit moves the half-window means by 4 fF x 0.23
    assert drift[1] == pytest.approx(4e-15 * (0.96 - 0.5) / 2, rel=0.05)
    assert drift[0] == pytest.approx(0, abs=1e-20)


def test_bit_phasors_of_a_short_record_fail():
    columns = iq_columns([1, 0], [0.3, 0.3], [1.2e-12, 1.0e-12])
    with pytest.raises(MeasurementError, match="does not cover 3 bits"):
        records.bit_phasors(columns, 3)


def frame_phasors(bits, flipped=()):
    capacitance = [1.2e-12 if bit else 1.0e-12 for bit in bits]
    for index in flipped:
        capacitance[index] = 1.0e-12 if bits[index] else 1.2e-12
    voltage = np.full(len(bits), 0.4 * np.exp(0.3j))
    return voltage, chip_current(voltage, np.array(capacitance)), np.array([1.2 * b for b in bits])


def test_clean_frame_decodes():
    bits = records.frame()
    result = records.decode_frame(*frame_phasors(bits), bits, Z_ANT, 1.2)
    assert result["read"] == bits
    assert result["bit_errors"] == 0
    assert records.check_frame(result["read"]) == {"preamble_ok": True, "crc_ok": True}
    assert result["c_low_ff"] == pytest.approx(1000, rel=1e-6)
    assert result["c_high_ff"] == pytest.approx(1200, rel=1e-6)
    assert result["split_deg"] > 20
    assert result["spread_deg"] == pytest.approx(0, abs=1e-6)


def test_one_wrong_state_is_one_error_and_a_failed_crc():
    bits = records.frame()
    result = records.decode_frame(*frame_phasors(bits, flipped=[77]), bits, Z_ANT, 1.2)
    assert result["bit_errors"] == 1
    assert result["read"][77] != bits[77]
    assert not records.check_frame(result["read"])["crc_ok"]


def test_modulator_that_does_not_move_counts_every_bit():
    bits = records.frame()
    voltage, _, data = frame_phasors(bits)
    current = chip_current(voltage, np.full(len(bits), 1.1e-12))
    result = records.decode_frame(voltage, current, data, bits, Z_ANT, 1.2)
    assert result["bit_errors"] == len(bits)


def test_data_that_does_not_follow_the_frame_fails():
    bits = records.frame()
    voltage, current, data = frame_phasors(bits)
    data[10] = 1.2 - data[10]
    with pytest.raises(MeasurementError, match="bits \\[10\\]"):
        records.decode_frame(voltage, current, data, bits, Z_ANT, 1.2)


def fake_simulate(capacitance_of_bit):
    """Stands in for ngspice: writes what the decks would, from the DATA of the run's stimulus."""
    def simulate(folder, command=("ngspice", "-b", "run.sp"), log="run.log"):
        folder = Path(folder)
        stimulus = (folder / "stimulus.spice").read_text()
        points = [tuple(map(float, line[2:].split())) for line in stimulus.splitlines()
                  if line.startswith("+ ") and line[2:3] != ")"]
        time, level = np.array(points).T
        if (folder / "run.sp").read_text().startswith("* model_data"):
            grid = np.linspace(0, time[-1], 20001)
            write_table(folder / "data.txt", {"time": grid, "v(data)": np.interp(grid, time, level)}, ["v(data)"])
        else:
            count = int(round((time[-1] - records.T_LEAD) / records.T_BIT))
            middles = records.T_LEAD + (np.arange(count) + 0.5) * records.T_BIT
            bits = (np.interp(middles, time, level) > 0.6).astype(int)
            columns = iq_columns(bits, [0.4] * count, [capacitance_of_bit(b) for b in bits])
            write_table(folder / "iq.txt", columns, ["v(vre2)", "v(vim2)", "v(ire2)", "v(iim2)", "v(data)"])
        (folder / log).write_text(f"antenna_r_ohm = {R_ANT}\nantenna_l_h = {L_ANT}\nvdd_v = 1.2\n")
        return (folder / log).read_text(), 1.5
    return simulate


@pytest.fixture
def kit(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    for part in (records.MOS_LIBRARY, records.STDCELLS):
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        (root / part).write_text("")
    monkeypatch.setattr(records, "init_text", lambda pdk_root, osdi=None: "set num_threads=1\n")
    return root


def test_pattern_run_reads_its_frame(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(records, "simulate", fake_simulate(lambda bit: 1.2e-12 if bit else 1.0e-12))
    model = sizing.load_model(CASES / "sizing" / "typical" / "model.json")
    result = records.run_pattern(model, tmp_path / "run", kit, records.va_parameters())
    assert result["bit_errors"] == 0 and result["crc_ok"] and result["preamble_ok"]
    assert len(result["sent"]) == len(result["read"]) == 152
    assert result["data_cpu_s"] == result["rf_cpu_s"] == 1.5
    card = (tmp_path / "run" / "rf" / "model.spice").read_text()
    assert "+ c_in=7.94e-13" in card
    assert "mos_tt" in (tmp_path / "run" / "data" / "header.spice").read_text()


def test_pattern_run_with_a_stuck_gate_fails_its_frame(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(records, "simulate", fake_simulate(lambda bit: 1.2e-12))
    model = sizing.load_model(CASES / "sizing" / "typical" / "model.json")
    result = records.run_pattern(model, tmp_path / "run", kit, records.va_parameters())
    assert result["bit_errors"] == 152
    assert not result["crc_ok"]


# AMPLITUDE
def test_amplitude_point_of_known_states():
    voltage = np.array([0.3, 0.2, 0.25], dtype=complex)
    capacitance = np.array([1.00e-12, 1.22e-12, 1.02e-12])
    current = chip_current(voltage, capacitance)
    point = records.amplitude_point(voltage, current, [0, 0, 1e-15], Z_ANT)
    assert point["depth_ff"] == pytest.approx(200, rel=1e-6)
    assert point["depth_rest_ff"] == pytest.approx(220, rel=1e-6)
    assert point["ant_peak_v"] == pytest.approx(0.3)
    assert not point["settled"]
    phases = [np.degrees(np.angle(pattern.reflection(1 / (i / v), Z_ANT))) for v, i in zip(voltage, current)]
    # the phases lie either side of 180 degrees, so the split is taken the short way round
    assert abs(phases[1] - phases[2]) > 180
    assert point["split_deg"] == pytest.approx(360 - abs(phases[1] - phases[2]), abs=1e-6)
    assert point["split_rest_deg"] > point["split_deg"]


def test_amplitude_run_reads_three_bits(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(records, "simulate", fake_simulate(lambda bit: 1.2e-12 if bit else 1.0e-12))
    model = sizing.load_model(CASES / "sizing" / "typical" / "model.json")
    point = records.run_level(model, tmp_path / "level", -20, kit, records.va_parameters())
    assert point["depth_ff"] == pytest.approx(200, rel=1e-6)
    assert point["settled"]
    assert ".param pav_dbm=-20" in (tmp_path / "level" / "stimulus.spice").read_text()


def burst_wave(folder, capacitance, high, vdd=1.2, amplitude=0.3, bursts=1):
    """burst.txt and run.log as the burst deck writes them: a chip of the given capacitance with
    30 kohm across it, probed by bursts of 40 cycles."""
    lead, length = records.BURST_LEAD, 40 / records.FREQUENCY
    stop = lead + bursts * (length + 20e-9) + records.BURST_TAIL
    time = np.arange(0, stop, 1 / records.FREQUENCY / 64)
    envelope = np.zeros_like(time)
    for index in range(bursts):
        start = lead + index * (length + 20e-9)
        envelope[(time >= start) & (time < start + length)] = 1.0
    voltage = amplitude * envelope * np.sin(OMEGA * time)
    current = envelope * amplitude * (OMEGA * capacitance * np.cos(OMEGA * time) + np.sin(OMEGA * time) / 30e3)
    data = np.full_like(time, vdd if high else 0.0)
    write_table(Path(folder) / "burst.txt", {"time": time, "v(ant)": voltage, "i(vsense)": current, "v(data)": data,
                                             "v(env)": envelope}, ["v(ant)", "i(vsense)", "v(data)", "v(env)"])
    (Path(folder) / "run.log").write_text(f"antenna_r_ohm = {R_ANT}\nantenna_l_h = {L_ANT}\nvdd_v = {vdd}\n")


def test_burst_deck_is_the_pattern_bench_with_one_burst():
    body = records.PATTERN_DECK.read_text()
    lines = records.burst_deck(body, -7.5, True).splitlines()
    assert lines[0].startswith("* model burst")
    assert "venv env 0 pulse(0 1 1e-08 1n 1n {tburst} 1)" in lines
    assert "vdin din 0 dc {vdd}" in lines
    assert ".param pav_dbm=-7.5" in lines and not any(line.startswith(".param pav_dbm=-20") for line in lines)
    assert "n1 ant data vdd 0 bsmmodel" in lines
    for line in ("rant src ant1 {ra}", "vsense ant2 ant dc 0", "cfront ant 0 0.8p", "xdrv data din_r vdd 0 sg13g2_buf_1"):
        assert line in lines
    stop = 10e-9 + 40 / records.FREQUENCY + 2e-9
    assert f"tran 1p {stop:.6g} 0 2e-12" in lines
    assert "xdut" not in "\n".join(lines)
    assert "vdin din 0 dc 0" in records.burst_deck(body, -20, False).splitlines()


@pytest.mark.parametrize("old, message", [("venv env 0", "no single venv"), (".param tburst={40/fprobe}", "tburst")])
def test_burst_deck_of_another_bench_fails(old, message):
    body = records.PATTERN_DECK.read_text().replace(old, "* " + old)
    with pytest.raises(MeasurementError, match=message):
        records.burst_deck(body, -20, False)


def test_read_burst_recovers_the_chip(tmp_path):
    burst_wave(tmp_path, 0.95e-12, False)
    found = records.read_burst(tmp_path, False)
    assert found["c_f"] == pytest.approx(0.95e-12, rel=1e-3)
    assert found["ant_peak_v"] == pytest.approx(0.3, rel=1e-3)
    z_chip = 1 / (1j * OMEGA * 0.95e-12 + 1 / 30e3)
    assert found["phase_deg"] == pytest.approx(np.degrees(np.angle(pattern.reflection(z_chip, Z_ANT))), abs=0.05)


def test_read_burst_in_the_wrong_state_or_with_two_bursts_fails(tmp_path):
    burst_wave(tmp_path, 0.95e-12, False)
    with pytest.raises(MeasurementError, match="meant to be high"):
        records.read_burst(tmp_path, True)
    burst_wave(tmp_path, 0.95e-12, False, bursts=2)
    with pytest.raises(MeasurementError, match="2 probe bursts"):
        records.read_burst(tmp_path, False)


def burst_simulate(low_f, high_f):
    def simulate(folder, command=("ngspice", "-b", "run.sp"), log="run.log"):
        high = "vdin din 0 dc {vdd}" in (Path(folder) / "run.sp").read_text()
        burst_wave(folder, high_f if high else low_f, high)
        return "", 2.0
    return simulate


def test_bursts_of_one_level(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(records, "simulate", burst_simulate(0.92e-12, 1.17e-12))
    model = sizing.load_model(CASES / "sizing" / "typical" / "model.json")
    point = records.run_bursts(model, tmp_path, -10, kit, records.va_parameters(), records.PATTERN_DECK.read_text())
    assert point["burst_depth_ff"] == pytest.approx(250, rel=1e-3)
    assert point["burst_cpu_s"] == 4.0
    assert 0 < point["burst_split_deg"] < 180
    assert ".param pav_dbm=-10" in (tmp_path / "high" / "run.sp").read_text()
    assert "+ c_in=7.94e-13" in (tmp_path / "low" / "model.spice").read_text()


@pytest.mark.parametrize("after, rest, expected", [(200.0, 200.0, False), (195.0, 200.0, False),
                                                   (180.0, 200.0, True), (220.0, 200.0, True), (3.6, 174.7, True)])
def test_stall_either_way(after, rest, expected):
    assert records.stalled({"depth_ff": after, "depth_rest_ff": rest}) is expected


def test_amplitude_sweep_stops_at_the_top_and_keeps_failures(tmp_path, monkeypatch):
    def level(model, folder, pav_dbm, pdk_root, names):
        if pav_dbm == -25:
            raise MeasurementError("timestep too small")
        return {"pav_dbm": pav_dbm, "ant_peak_v": 0.1, "depth_ff": 200.0, "depth_rest_ff": 200.0}

    def bursts(model, folder, pav_dbm, pdk_root, names, body):
        return {"burst_ant_peak_v": 0.1 * 10 ** ((pav_dbm + 30) / 20), "burst_depth_ff": 250.0}

    monkeypatch.setattr(records, "run_level", level)
    monkeypatch.setattr(records, "run_bursts", bursts)
    points, failures = records.run_amplitude({}, tmp_path, "", [], top_peak=1.5)
    assert failures == ["-25.0 dBm: timestep too small"]
    # 1.5 V is first passed at -5 dBm (1.78 V), the first level of its pair
    levels = [point["pav_dbm"] for point in points]
    assert levels[-1] == -2.5
    assert levels == [-30 + 2.5 * k for k in range(12) if k != 2]
    # a transistor point further up keeps the sweep going
    points, _ = records.run_amplitude({}, tmp_path, "", [], top_peak=1.5, cover_dbm=2.5)
    assert points[-1]["pav_dbm"] == 2.5


def test_amplitude_sweep_that_never_reaches_the_top_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "run_level", lambda *args: {"ant_peak_v": 0.1, "depth_ff": 1.0, "depth_rest_ff": 1.0,
                                                             "pav_dbm": args[2]})
    monkeypatch.setattr(records, "run_bursts", lambda *args: {"burst_ant_peak_v": 0.2, "burst_depth_ff": 1.0})
    points, failures = records.run_amplitude({}, tmp_path, "", [], top_peak=1.5)
    assert failures == ["no level reached 1.5 V peak at ANT"]
    assert points[-1]["pav_dbm"] == 5.0


def test_sweep_rows_of_one_corner():
    rows = records.read_sweep(SWEEP, "typical")
    assert [row["pav_dbm"] for row in rows] == [-20, -15, -10, -5]
    assert rows[1] == {"pav_dbm": -15.0, "ant_peak_v": 0.507, "depth_ff": 226.94, "split_deg": 173.542, "bit_errors": 0}
    assert len(records.read_sweep(SWEEP, "slow_cold")) == 2


def test_sweep_rows_in_another_column_order(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("depth_ff,corner,ant_peak_v,pav_dbm\n171.9,typical,1.075,-10\n226.9,typical,0.507,-15\n")
    rows = records.read_sweep(path, "typical")
    assert [row["depth_ff"] for row in rows] == [226.9, 171.9]


@pytest.mark.parametrize("text, message", [
    ("corner,pav_dbm,ant_peak_v,bit_errors,split_deg\ntypical,-30,0.1,0,170\n", "no column depth_ff"),
    ("corner,pav_dbm,ant_peak_v,depth_ff\ntypical,-30,0.1,two hundred\n", "unreadable row"),
    ("corner,pav_dbm,ant_peak_v,depth_ff\ntypical,-30,0.1\n", "unreadable row"),
    ("corner,pav_dbm,ant_peak_v,depth_ff\nfast_hot,-30,0.1,250\n", "no rows at typical"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        records.read_sweep(path, "typical")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make probe-sweep"):
        records.read_sweep(tmp_path / "sweep.csv", "typical")


def model_points(depths):
    return [{"pav_dbm": level, "burst_depth_ff": depth, "burst_ant_peak_v": 0.1 * 10 ** ((level + 30) / 20)}
            for level, depth in depths]


def test_comparison_at_the_same_power():
    rows = records.read_sweep(SWEEP, "typical")
    points = model_points([(-22.5, 265.0), (-20.0, 250.0), (-17.5, 240.0), (-15.0, 220.0), (-12.5, 190.0),
                           (-10.0, 160.0), (-7.5, 120.0)])
    compared = records.compare(points, rows, 1.5)
    assert [row["pav_dbm"] for row in compared] == [-20, -15, -10]
    assert compared[0]["difference_pct"] == pytest.approx((250 - 259.308) / 259.308 * 100)
    assert compared[2]["model_depth_ff"] == 160.0
    # between the model's levels the depth is linear in dBm
    between = records.compare(model_points([(-20.0, 250.0), (-10.0, 150.0)]),
                              [{"pav_dbm": -15.0, "ant_peak_v": 0.5, "depth_ff": 200.0}], 1.5)
    assert between[0]["model_depth_ff"] == pytest.approx(200.0)
    assert between[0]["difference_pct"] == pytest.approx(0.0)


def test_comparison_outside_the_model_levels_or_empty_fails():
    rows = records.read_sweep(SWEEP, "typical")
    with pytest.raises(MeasurementError, match="outside the model's levels"):
        records.compare(model_points([(-17.5, 240.0), (-10.0, 160.0)]), rows, 1.5)
    with pytest.raises(MeasurementError, match="no transistor point at or under 0.2 V"):
        records.compare(model_points([(-20.0, 250.0)]), rows, 0.2)


def test_worst_difference_either_sign():
    first = {"typical": [{"difference_pct": -4.0}, {"difference_pct": 6.5}], "fast_hot": [{"difference_pct": -6.0}]}
    second = {"typical": [{"difference_pct": 4.0}, {"difference_pct": -6.5}], "fast_hot": [{"difference_pct": 6.0}]}
    assert records.worst(first) == ("typical", {"difference_pct": 6.5})
    assert records.worst(second) == ("typical", {"difference_pct": -6.5})
    with pytest.raises(MeasurementError, match="no comparison"):
        records.worst({"typical": []})


def amplitude_results():
    points = [dict(point, ant_peak_v=point["burst_ant_peak_v"], depth_ff=point["burst_depth_ff"] - 2,
                   depth_rest_ff=point["burst_depth_ff"] - 1, split_deg=150.0, split_rest_deg=151.0,
                   burst_split_deg=152.0, stalled=False, settled=True, cpu_s=60.0, burst_cpu_s=4.0)
              for point in model_points([(-30 + 2.5 * k, 260.0 - 12 * k) for k in range(11)])]
    return {"typical": {"points": points, "sweep": records.read_sweep(SWEEP, "typical"),
                        "small_signal": {"model equations": 223.6}}}


def test_amplitude_plot_is_small_and_stamped(tmp_path):
    path = tmp_path / "amplitude.png"
    results = amplitude_results()
    results["slow_cold"] = dict(results["typical"], sweep=records.read_sweep(SWEEP, "slow_cold"))
    records.plot_amplitude(results, 1.5, path, "abc1234", "tests/cases/sizing")
    assert path.stat().st_size < 100_000
    assert Image.open(path).text["Comment"] == "make record-amplitude, commit abc1234"


# DOCUMENT
# DOCUMENT
def test_sections_replace_only_themselves(tmp_path):
    path = tmp_path / "records.rst"
    records.write_section(path, "pattern", ["first pattern"])
    records.write_section(path, "amplitude", ["first amplitude"])
    records.write_section(path, "pattern", ["second pattern"])
    text = path.read_text()
    assert text.startswith(".. Generated by bsm/records.py")
    assert "second pattern" in text and "first amplitude" in text
    assert "first pattern" not in text
    assert text.count(".. record pattern begin") == 1
    assert text.count("Records on the model") == 1


def test_sections_come_under_the_current_intro(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text("an old intro\n\n.. record amplitude begin\n\nkept\n\n.. record amplitude end\n")
    records.write_section(path, "pattern", ["new pattern"])
    text = path.read_text()
    assert "an old intro" not in text
    assert text.startswith("\n".join(records.INTRO))
    assert "kept" in text and "new pattern" in text


def test_pattern_section_lists_failures():
    bits = records.frame()
    result = {"sent": bits, "read": bits, "bit_errors": 3, "preamble_ok": True, "crc_ok": False,
              "split_deg": 40.0, "spread_deg": 2.0, "c_low_ff": 1000.0, "c_high_ff": 1200.0,
              "largest_drift_ff": 0.1, "ant_min_v": 0.4, "ant_max_v": 0.6, "data_cpu_s": 1.0,
              "rf_cpu_s": 900.0, "rows": 38000}
    text = "\n".join(records.pattern_section({"typical": result}, ["fast_hot: timestep too small"],
                                             "abc1234", "2026-12-25", ["runs/typical/model.json"]))
    assert "``make record-pattern`` on commit abc1234 on 2026-12-25" in text
    assert "- typical: 3 bit errors, a CRC that fails" in text
    assert "- fast_hot: timestep too small" in text
    assert "None:" not in text


def test_amplitude_section_without_failures_says_so():
    results = amplitude_results()
    comparisons = {"typical": records.compare(results["typical"]["points"], results["typical"]["sweep"], 1.5)}
    text = "\n".join(records.amplitude_section(results, comparisons, [], "abc1234", "2026-12-25",
                                               ["runs/typical/model.json"], "sweep.csv", 1.5))
    assert "``make record-amplitude`` on commit abc1234 on 2026-12-25, at typical" in text
    assert "None: every level ran, none stalled" in text
    assert "| typical | -15" in text
    corner, row = records.worst(comparisons)
    assert f"largest difference is {row['difference_pct']:+.1f} % at typical" in text
    assert "Model at typical" in text


def test_amplitude_section_lists_failures():
    results = amplitude_results()
    results["typical"]["points"][-1]["stalled"] = True
    text = "\n".join(records.amplitude_section(results, {}, ["typical: -5.0 dBm stalled after the falling edge"],
                                               "abc1234", "2026-12-25", ["runs/typical/model.json"], "sweep.csv", 1.5))
    assert "- typical: -5.0 dBm stalled after the falling edge" in text
    assert "None:" not in text
    assert "| yes     |" in text


# COMMAND
def test_command_without_fits_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(records, "init_text", lambda pdk_root, osdi=None: "")
    code = records.main(["pattern", "--runs", str(tmp_path), "--document", str(tmp_path / "records.rst")])
    assert code == 2
    assert "model.json missing" in capsys.readouterr().err
    assert not (tmp_path / "records.rst").exists()


def test_command_without_a_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert records.main(["amplitude", "--runs", str(CASES / "sizing")]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err


def test_pattern_command_records_its_run(tmp_path, kit, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(records, "simulate", fake_simulate(lambda bit: 1.2e-12 if bit else 1.0e-12))
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "sizing" / "typical", runs / "typical")
    document = tmp_path / "records.rst"
    assert records.main(["pattern", "--runs", str(runs), "--work", str(tmp_path / "work"),
                         "--document", str(document)]) == 0
    assert "bit_errors = 0" in capsys.readouterr().out
    assert "None: every corner read its frame" in document.read_text()


def run_amplitude_command(tmp_path, kit, monkeypatch, high_f):
    carrier = fake_simulate(lambda bit: 1.2e-12 if bit else 1.0e-12)
    bursts = burst_simulate(0.90e-12, high_f)

    def simulate(folder, command=("ngspice", "-b", "run.sp"), log="run.log"):
        if (Path(folder) / "run.sp").read_text().startswith("* model burst"):
            return bursts(folder, command, log)
        return carrier(folder, command, log)

    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(records, "simulate", simulate)
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "sizing" / "typical", runs / "typical")
    document = tmp_path / "records.rst"
    code = records.main(["amplitude", "--runs", str(runs), "--work", str(tmp_path / "work"), "--document", str(document),
                         "--sweep", str(SWEEP), "--plot", str(tmp_path / "amplitude.png"), "--top-peak", "0.25"])
    return code, document.read_text()


def test_amplitude_command_compares_with_the_transistors(tmp_path, kit, capsys, monkeypatch):
    code, text = run_amplitude_command(tmp_path, kit, monkeypatch, 1.16e-12)
    out = capsys.readouterr().out
    # 260 fF on the model against 259.3 fF on the transistors at -20 dBm, the one point under 0.25 V
    assert "worst_depth_difference_pct = +0.27 (typical, -20 dBm)" in out
    assert code == 0
    assert "| typical | -20" in text and "None: every level ran" in text
    assert (tmp_path / "amplitude.png").is_file()


def test_amplitude_command_with_a_model_far_off_fails(tmp_path, kit, capsys, monkeypatch):
    code, text = run_amplitude_command(tmp_path, kit, monkeypatch, 1.20e-12)
    assert code == 1
    assert "- typical: -20 dBm: the model's depth is +15.7 % off the transistors' (at most 10 %)" in text
    assert "+15.7 %" in capsys.readouterr().err
