from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from bsm import noise
from bsm.pattern import FREQUENCY
from bsm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases" / "noise"
OMEGA = 2 * np.pi * FREQUENCY


# KIT RESISTORS
def test_resistors_of_the_check_run():
    result = noise.resistor_check((CASES / "resistor_run.log").read_text(), "run.log")
    assert result["rppd"] == (25530.6, 1.0, 1.0)
    assert result["rhigh"][0] == 65081.9
    assert set(result) == {"rppd", "rhigh", "plain"}


def test_silent_resistor_fails():
    with pytest.raises(MeasurementError, match="rppd gives 0.000 to 0.000 times 4kTR"):
        noise.resistor_check((CASES / "resistor_no_noise.log").read_text(), "run.log")


@pytest.mark.parametrize("ratios", [(0.9, 1.0), (1.0, 1.1)])
def test_resistor_off_by_ten_percent_fails(ratios):
    log = (CASES / "resistor_run.log").read_text().replace(
        "rhigh_noise_ratio = 1\nrhigh_noise_ratio = 1\n",
        f"rhigh_noise_ratio = {ratios[0]}\nrhigh_noise_ratio = {ratios[1]}\n")
    with pytest.raises(MeasurementError, match="rhigh gives"):
        noise.resistor_check(log, "run.log")


def test_resistor_with_one_ratio_fails():
    log = (CASES / "resistor_run.log").read_text().replace("plain_noise_ratio = 1\n", "", 1)
    with pytest.raises(MeasurementError, match="1 noise ratios for plain"):
        noise.resistor_check(log, "run.log")


def test_resistor_never_printed_fails():
    log = (CASES / "resistor_run.log").read_text().replace("rppd_ohm", "rppd_resistance")
    with pytest.raises(MeasurementError, match="no figure rppd_ohm"):
        noise.resistor_check(log, "run.log")


# INTEGRATION
def flat_spectrum():
    table = np.loadtxt(CASES / "spectrum_flat.txt", skiprows=1)
    return table[:, 0], table[:, 1]


def test_flat_density_integrates_to_its_bandwidth():
    frequency, density = flat_spectrum()
    assert noise.band_power(frequency, density, 10, 1e5) == pytest.approx(4e-12 * (1e5 - 10), rel=1e-9)
    assert noise.band_rms(frequency, density, (10, 1e6)) == pytest.approx(2e-6 * np.sqrt(1e6 - 10), rel=1e-9)


def test_band_edges_between_points():
    frequency, density = flat_spectrum()
    assert noise.band_power(frequency, density, 15, 250) == pytest.approx(4e-12 * 235, rel=1e-9)


def test_flicker_density_integrates_to_a_log():
    frequency = np.logspace(0, 6, 61)
    density = np.sqrt(1e-10 / frequency)
    assert noise.band_power(frequency, density, 10, 1e6) == pytest.approx(1e-10 * np.log(1e5), rel=1e-9)


def test_single_pole_against_its_closed_form():
    frequency = np.logspace(0, 8, 161)
    corner = 2e4
    density = 5e-6 / np.sqrt(1 + (frequency / corner) ** 2)
    exact = 25e-12 * corner * (np.arctan(1e6 / corner) - np.arctan(10 / corner))
    assert noise.band_power(frequency, density, 10, 1e6) == pytest.approx(exact, rel=0.01)


@pytest.mark.parametrize("band", [(0.5, 1e3), (10, 2e6), (1e3, 10)])
def test_band_outside_the_spectrum_fails(band):
    frequency, density = flat_spectrum()
    with pytest.raises(MeasurementError, match="outside the spectrum"):
        noise.band_power(frequency, density, *band)


@pytest.mark.parametrize("frequency, density, message", [
    ([1, 10, 100], [1e-6, 0, 1e-6], "not positive"),
    ([1, 10, 100], [1e-6, np.nan, 1e-6], "not positive and finite"),
    ([1, 100, 10], [1e-6, 1e-6, 1e-6], "must be positive and rise"),
    ([1, 10], [1e-6], "two or more points"),
])
def test_bad_spectrum_fails(frequency, density, message):
    with pytest.raises(MeasurementError, match=message):
        noise.band_power(frequency, density, 1, 10)


@pytest.mark.parametrize("value, text", [(10, "10 Hz"), (1e6, "1 MHz"), (2.5e3, "2.5 kHz"), (868e6, "868 MHz")])
def test_frequencies_in_words(value, text):
    assert noise.hertz(value) == text


# SLOPES
def test_phase_slope_at_resonance():
    capacitance, resistance = 1.05e-12, 17.5
    inductance = 1 / (OMEGA ** 2 * capacitance)
    slope = noise.phase_slope(capacitance, 0.0, resistance + 1j * OMEGA * inductance)
    exact = -np.degrees(2 / (resistance * OMEGA * capacitance ** 2))
    assert slope == pytest.approx(exact, rel=1e-4)
    assert slope * 1e-15 == pytest.approx(-1.09, abs=0.01)


def test_phase_slope_of_no_capacitance_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        noise.phase_slope(0.0, 0.0, 17.5 + 175j)


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_slope_in_either_order(order):
    rails, capacitances = [0.729, 0.749][::order], [393.1e-15, 393.9e-15][::order]
    assert noise.capacitance_slope(rails, capacitances) == pytest.approx(40e-15)


@pytest.mark.parametrize("rails, capacitances, message", [
    ([0.74, 0.74], [1e-13, 2e-13], "same rail"),
    ([0.73], [1e-13], "1 rails and 1 capacitances"),
])
def test_bad_capacitance_slope_fails(rails, capacitances, message):
    with pytest.raises(MeasurementError, match=message):
        noise.capacitance_slope(rails, capacitances)


def trapezoid(rise=2e-6, fall=4e-6, swing=0.7):
    time = np.linspace(0, 25e-6, 25001)
    gate = swing * np.clip((time - 1e-6) / rise, 0, 1)
    return time, np.where(time > 13e-6, swing * np.clip(1 - (time - 13e-6) / fall, 0, 1), gate)


@pytest.mark.parametrize("rise, fall", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_slew_of_each_edge(rise, fall):
    time, gate = trapezoid(rise, fall)
    rising, falling = noise.edge_slews(time, gate)
    assert rising == pytest.approx(0.7 / rise, rel=1e-3)
    assert falling == pytest.approx(0.7 / fall, rel=1e-3)


def test_gate_that_never_rises_fails():
    with pytest.raises(MeasurementError, match="never rises"):
        noise.edge_slews(np.linspace(0, 1, 11), np.zeros(11))


def test_gate_that_never_falls_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        noise.edge_slews(time, np.clip(time * 4, 0, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest(order):
    values = dict(list({"typical": 8.3e-3, "slow_cold": 8.1e-3, "fast_hot": 7.2e-3}.items())[::order])
    assert noise.worst(values) == "typical"


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError, match="nothing"):
        noise.worst({})


# ESTIMATE
RUN_LOG = """antenna_r_ohm = 17.5
antenna_l_h = 3.2e-08
vq_v = 0.7396
g_v = 1.3e-05
chip_c_f = 9.7e-13
chip_g_s = 1.6e-05
vq_v = 0.7392
g_v = 0.7389
chip_c_f = 1.19e-12
chip_g_s = 4.1e-05
slope_vq_v = 0.729
slope_c_f = 3.931e-13
slope_vq_v = 0.749
slope_c_f = 3.939e-13
"""


def noise_run(folder, density=2e-6, log=RUN_LOG, skip=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    frequency = np.logspace(0, 8, 161)
    for node in noise.NODES:
        for state in noise.STATES:
            name = f"noise_{node}_{state}.txt"
            if name not in skip:
                level = density if (node, state) != ("g", 0) else density / 10
                np.savetxt(folder / name, np.column_stack((frequency, np.full(161, level))),
                           header="frequency onoise_spectrum", comments=" ")
    time, gate = trapezoid()
    np.savetxt(folder / "noise_edge.txt", np.column_stack((time, gate, np.full(time.size, 0.74))),
               header="time v(xdut.xcore.g) v(xdut.vq)", comments=" ")
    return folder


def test_estimate_of_a_known_run(tmp_path):
    result = noise.estimate(noise_run(tmp_path))
    rms = 2e-6 * np.sqrt(1e6 - 10)
    assert result["rms"]["vq", 1] == pytest.approx(rms, rel=1e-6)
    assert result["rms"]["g", 0] == pytest.approx(rms / 10, rel=1e-6)
    assert result["dc_dv"] == pytest.approx(0.8e-15 / 0.02)
    z_antenna = 17.5 + 1j * OMEGA * 3.2e-8
    slope = noise.phase_slope(1.19e-12, 4.1e-5, z_antenna)
    assert result["dphi_dc"] == pytest.approx(slope)
    assert result["phase_jitter_vq"] == pytest.approx(abs(slope) * 40e-15 * rms)
    assert result["slew"]["rising"] == pytest.approx(0.35e6, rel=1e-3)
    assert result["slew"]["falling"] == pytest.approx(0.175e6, rel=1e-3)
    assert result["edge_jitter"]["falling"] == pytest.approx(rms / 0.175e6, rel=1e-3)
    assert result["worst_edge"] == "falling"


def test_estimate_without_a_spectrum_fails(tmp_path):
    with pytest.raises(MeasurementError, match="noise_g_1.txt: table missing"):
        noise.estimate(noise_run(tmp_path, skip=("noise_g_1.txt",)))


def test_estimate_without_its_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="run log missing"):
        noise.estimate(tmp_path)


def test_estimate_with_one_slope_run_fails(tmp_path):
    log = RUN_LOG.replace("slope_vq_v = 0.749\nslope_c_f = 3.939e-13\n", "")
    with pytest.raises(MeasurementError, match="1 values of slope_vq_v, expected two"):
        noise.estimate(noise_run(tmp_path, log=log))


# REPORT AND PLOT
@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_band_and_the_worst_corner(tmp_path, order):
    loud = noise.estimate(noise_run(tmp_path / "loud", density=4e-6))
    quiet = noise.estimate(noise_run(tmp_path / "quiet"))
    results = dict(list({"slow_cold": quiet, "fast_hot": loud}.items())[::order])
    resistors = noise.resistor_check((CASES / "resistor_run.log").read_text(), "run.log")
    text = "\n".join(noise.report_lines(results, resistors))
    assert "an estimate from .noise" in text
    assert "over 10 Hz to 1 MHz" in text
    assert "rppd: 25.53 kohm, noise 1.0000 to 1.0000 times 4kTR" in text
    assert f"Largest phase jitter: {loud['phase_jitter_vq']:.2e} deg rms at fast_hot." in text


def test_noise_plot_names_its_generator(tmp_path):
    result = noise.estimate(noise_run(tmp_path / "run"))
    noise.plot_noise({"typical": result, "fast_hot": result}, tmp_path / "noise.png", "noise", "abc1234")
    with Image.open(tmp_path / "noise.png") as image:
        assert image.text["Description"] == "Made by make noise (bsm/noise.py) on commit abc1234"


def test_command_without_the_resistor_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(noise, "run_folder", lambda bench, corner: tmp_path / bench / corner)
    assert noise.main(["--commit", "abc1234", "--out", str(tmp_path / "noise.txt")]) == 2
    assert "noise_resistor" in capsys.readouterr().err
    assert not (tmp_path / "noise.txt").exists()
