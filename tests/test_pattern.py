import numpy as np
import pytest

from bsm import pattern
from bsm.waveform import MeasurementError

FREQUENCY = pattern.FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
R_ANT = 17.5
L_ANT = 32e-9
Z_ANT = R_ANT + 1j * OMEGA * L_ANT


def chip_admittance(capacitance):
    return 1j * OMEGA * capacitance + 1 / 30e3


def synthetic_run(folder, bits, c_low=0.95e-12, c_high=1.15e-12, vdd=1.2, data_high_is_c_high=True,
                  amplitudes=None, available_w=None, points_per_cycle=100):
    """A pattern run whose V(ANT) and I(ANT) follow a chip of known capacitance per bit, at a fixed
    V(ANT) or, given available_w, fed from the antenna as a source of that available power."""
    folder.mkdir(parents=True, exist_ok=True)
    t_bit = 1e-6
    t_burst = 40 / FREQUENCY
    rows = []
    for index, bit in enumerate(bits):
        start = (index + 1) * t_bit - t_burst - 12e-9
        high = bool(bit) == data_high_is_c_high
        admittance = chip_admittance(c_high if high else c_low)
        voltage = (0.2 if amplitudes is None else amplitudes[index]) * np.exp(1j * 0.3)
        current = voltage * admittance
        if available_w is not None:
            source = np.sqrt(8 * R_ANT * available_w) * np.exp(1j * 0.3)
            current = source / (1 / admittance + Z_ANT)
            voltage = current / admittance
        time = np.arange(start - 5e-9, start + t_burst + 5e-9, 1 / FREQUENCY / points_per_cycle)
        envelope = ((time >= start) & (time <= start + t_burst)).astype(float)
        phase = np.exp(1j * OMEGA * time)
        data = np.full(time.size, vdd if bit else 0.0)
        rows.append(np.column_stack((time, np.real(voltage * phase) * envelope,
                                     np.real(current * phase) * envelope, data, envelope)))
    table = np.vstack(rows)
    header = "time v(ant) i(vsense) v(data) v(env)"
    np.savetxt(folder / "pattern.txt", table, header=header, comments=" ")
    (folder / "run.log").write_text(f"antenna_r_ohm = {R_ANT}\nantenna_l_h = {L_ANT}\nvdd_v = {vdd}\n")
    return folder


BITS = [1, 0, 1, 1, 0, 0, 1, 0]


def test_clean_pattern_decodes(tmp_path):
    result = pattern.measure(synthetic_run(tmp_path, BITS))
    assert result["sent"] == BITS
    assert result["read"] == BITS
    assert result["bit_errors"] == 0
    assert result["capacitance_ff"][0] == pytest.approx(1150, rel=1e-3)
    assert result["capacitance_ff"][1] == pytest.approx(950, rel=1e-3)


@pytest.mark.parametrize("amplitudes", [[0.2] * 7 + [0.5], [0.5] + [0.2] * 7])
def test_ant_peak_is_the_largest_burst(tmp_path, amplitudes):
    result = pattern.measure(synthetic_run(tmp_path, BITS, amplitudes=amplitudes))
    assert result["ant_peak_v"] == pytest.approx(0.5, rel=5e-3)


def test_ant_peak_of_equal_bursts(tmp_path):
    result = pattern.measure(synthetic_run(tmp_path, BITS))
    assert result["ant_peak_v"] == pytest.approx(0.2, rel=5e-3)


def test_inverted_polarity_reads_every_bit_wrong(tmp_path):
    result = pattern.measure(synthetic_run(tmp_path, BITS, data_high_is_c_high=False))
    assert result["bit_errors"] == len(BITS)


# STEPS IN THE READ WINDOW
def test_steps_just_fine_enough_decode(tmp_path):
    result = pattern.measure(synthetic_run(tmp_path, BITS, points_per_cycle=pattern.LEAST_POINTS_PER_CYCLE + 1))
    assert result["read"] == BITS
    assert result["depth_ff"] == pytest.approx(200, rel=1e-3)


@pytest.mark.parametrize("points_per_cycle", [30, 55])
def test_coarse_steps_are_refused(tmp_path, capsys, points_per_cycle):
    synthetic_run(tmp_path, BITS, points_per_cycle=points_per_cycle)
    with pytest.raises(MeasurementError, match="under 60 a cycle"):
        pattern.measure(tmp_path)
    assert pattern.main([str(tmp_path)]) == 2
    assert "depth_ff" not in capsys.readouterr().out


def test_small_split_counts_every_bit(tmp_path):
    result = pattern.measure(synthetic_run(tmp_path, BITS, c_low=1.000e-12, c_high=1.004e-12))
    assert result["split_deg"] < pattern.MIN_SPLIT_DEG
    assert result["bit_errors"] == len(BITS)


# DEPTH AND BACKSCATTER
def chip_reflection(capacitance):
    return pattern.reflection(1 / chip_admittance(capacitance), Z_ANT)


def test_depth_is_one_minus_zero(tmp_path):
    result = pattern.measure(synthetic_run(tmp_path, BITS))
    assert result["depth_ff"] == pytest.approx(200, rel=1e-3)


def test_depth_follows_the_bits_read_not_the_bits_sent(tmp_path):
    result = pattern.measure(synthetic_run(tmp_path, BITS, data_high_is_c_high=False))
    assert result["bit_errors"] == len(BITS)
    assert result["depth_ff"] == pytest.approx(200, rel=1e-3)


def test_backscatter_is_available_power_times_reflection_step(tmp_path):
    available = 10e-6
    result = pattern.measure(synthetic_run(tmp_path, BITS, available_w=available))
    step = chip_reflection(1.15e-12) - chip_reflection(0.95e-12)
    assert abs(step) > 0.5
    assert result["backscatter_diff_uw"] == pytest.approx(available * abs(step) ** 2 * 1e6, rel=5e-3)


def test_backscatter_grows_with_the_probe(tmp_path):
    low = pattern.measure(synthetic_run(tmp_path / "low", BITS, available_w=1e-6))
    high = pattern.measure(synthetic_run(tmp_path / "high", BITS, available_w=4e-6))
    assert high["backscatter_diff_uw"] == pytest.approx(4 * low["backscatter_diff_uw"], rel=5e-3)


def test_reflected_wave_of_known_loads():
    source = 0.3 * np.exp(0.4j)
    incident = source / (2 * np.sqrt(R_ANT))
    for z_chip in (np.conj(Z_ANT), 50 - 300j, 1e3 + 1e3j):
        current = source / (z_chip + Z_ANT)
        wave = pattern.reflected_wave(current * z_chip, current, Z_ANT)
        assert wave == pytest.approx(pattern.reflection(z_chip, Z_ANT) * incident, abs=1e-12)
    assert abs(pattern.reflected_wave(source, 0, Z_ANT)) ** 2 / 2 == pytest.approx(0.09 / (8 * R_ANT))


@pytest.mark.parametrize("labels", [[1, 1, 1, 1], [0, 0, 0, 0]])
def test_one_cluster_has_no_depth(labels):
    with pytest.raises(MeasurementError, match="no second cluster"):
        pattern.depth([1.0, 2.0, 3.0, 4.0], labels)


def test_labels_must_match_the_bursts():
    with pytest.raises(MeasurementError, match="3 bursts against 4 labels"):
        pattern.backscatter_difference([1j, 2j, 3j], [0, 1, 0, 1])


def test_decoder_prints_depth_and_backscatter(tmp_path, capsys):
    assert pattern.main([str(synthetic_run(tmp_path, BITS, available_w=10e-6))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    step = chip_reflection(1.15e-12) - chip_reflection(0.95e-12)
    assert float(printed["depth_ff"]) == pytest.approx(200, rel=1e-3)
    assert float(printed["backscatter_diff_uw"]) == pytest.approx(10 * abs(step) ** 2, rel=5e-3)


@pytest.mark.parametrize("log, message", [
    ("antenna_r_ohm = 17.5\nvdd_v = 1.2\n", "antenna_l_h"),
    ("antenna_r_ohm = 17.5\nantenna_l_h = 3.2e-8q\nvdd_v = 1.2\n", "is no number"),
    ("antenna_r_ohm = 0\nantenna_l_h = 3.2e-8\nvdd_v = 1.2\n", "not positive"),
])
def test_bad_antenna_figures_print_nothing(tmp_path, capsys, log, message):
    synthetic_run(tmp_path, BITS)
    (tmp_path / "run.log").write_text(log)
    assert pattern.main([str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert message in output.err
    assert "depth_ff" not in output.out and "backscatter_diff_uw" not in output.out


def test_reflection_of_conjugate_match_is_zero():
    z_antenna = R_ANT + 1j * OMEGA * L_ANT
    assert abs(pattern.reflection(np.conj(z_antenna), z_antenna)) < 1e-12
    assert pattern.reflection(1e9, z_antenna) == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("angles", [[10, 12, 11, 50, 52, 51], [50, 52, 51, 10, 12, 11]])
def test_clusters_either_order(angles):
    labels, centres, split = pattern.two_clusters(angles)
    assert split == pytest.approx(40, abs=1e-9)
    assert len(set(labels[:3])) == 1 and len(set(labels[3:])) == 1
    assert labels[0] != labels[3]


def test_clusters_across_the_wrap():
    labels, _, split = pattern.two_clusters([175, 178, -179, -120, -118, -121])
    assert split == pytest.approx(62.3333, abs=0.01)
    assert labels[0] == labels[2] != labels[3]


@pytest.mark.parametrize("caps", [[1.0, 1.0, 1.0, 2.0, 2.0, 2.0], [2.0, 2.0, 2.0, 1.0, 1.0, 1.0]])
def test_larger_capacitance_reads_as_one(caps):
    read, _ = pattern.decode([10, 11, 12, 50, 51, 52], caps)
    expected = [1 if c == 2.0 else 0 for c in caps]
    assert list(read) == expected


def test_repeated_time_points_still_decode(tmp_path):
    synthetic_run(tmp_path, BITS)
    lines = (tmp_path / "pattern.txt").read_text().splitlines()
    repeated = lines[:1] + [line for line in lines[1:] for _ in (0, 1)]
    (tmp_path / "pattern.txt").write_text("\n".join(repeated) + "\n")
    result = pattern.measure(tmp_path)
    assert result["read"] == BITS
    assert result["bit_errors"] == 0


def test_missing_waveform_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("antenna_r_ohm = 17\nantenna_l_h = 3e-8\nvdd_v = 1.2\n")
    assert pattern.main([str(tmp_path)]) != 0
    assert "waveform file missing" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path, capsys):
    synthetic_run(tmp_path, BITS)
    text = (tmp_path / "pattern.txt").read_text().splitlines()
    text[40] = "0.1 0.2 garbage"
    (tmp_path / "pattern.txt").write_text("\n".join(text))
    assert pattern.main([str(tmp_path)]) != 0
    assert "pattern:" in capsys.readouterr().err


def test_missing_antenna_figure_fails(tmp_path):
    synthetic_run(tmp_path, BITS)
    (tmp_path / "run.log").write_text("vdd_v = 1.2\n")
    with pytest.raises(MeasurementError, match="antenna_r_ohm"):
        pattern.measure(tmp_path)


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pattern.main([]) == 2
