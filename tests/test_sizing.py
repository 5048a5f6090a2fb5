import json
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from bsm import sizing, varactor
from bsm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases" / "sizing"
CORNERS = ["typical", "slow_cold", "fast_hot"]


def round_device(c_on=2.5e-12, c_off=0.5e-12, c_p=0.5e-12, c_in=1e-12, q_m1=1e-13, vq=0.5):
    return sizing.Device("typical", "rf", c_on, c_off, q_m1, c_p, c_in, vq)


def copy_cases(tmp_path):
    for corner in CORNERS:
        shutil.copytree(CASES / corner, tmp_path / corner)
    return tmp_path


def edit(path, change):
    model = json.loads(path.read_text())
    change(model)
    path.write_text(json.dumps(model))


# EQUATIONS
def test_depth_of_round_numbers():
    # 1 pF in series with 3 pF is 0.75 pF, with 1 pF 0.5 pF
    dev = round_device()
    assert sizing.depth(dev, 1e-12, sizing.PRESENT_AREA_UM2) == pytest.approx(0.25e-12)


def test_depth_scales_m1_with_area():
    # twice the area: 1 pF against 5.5 pF and 1.5 pF
    dev = round_device()
    expected = 5.5 / 6.5 * 1e-12 - 1.5 / 2.5 * 1e-12
    assert sizing.depth(dev, 1e-12, 2 * sizing.PRESENT_AREA_UM2) == pytest.approx(expected)


def test_least_c_in_inverts_the_depth():
    dev = round_device()
    assert sizing.least_c_in(dev, sizing.PRESENT_AREA_UM2, 0.25e-12) == pytest.approx(1e-12)
    areas = np.array([20.0, 48.0, 100.0])
    found = sizing.least_c_in(dev, areas, 0.3e-12)
    assert sizing.depth(dev, found, areas) == pytest.approx(np.full(3, 0.3e-12))


def test_least_c_in_is_nan_where_the_step_is_too_small():
    # C_on - C_off is 2 pF, so no C_IN reaches it
    dev = round_device()
    assert np.isnan(sizing.least_c_in(dev, sizing.PRESENT_AREA_UM2, 2e-12))


def test_edge_charge_and_power():
    dev = round_device()
    charge = sizing.edge_charge(dev, 1e-12, sizing.PRESENT_AREA_UM2)
    assert charge == pytest.approx((1e-12 + 0.5e-12) * 0.5 + 1e-13)
    assert sizing.edge_charge(dev, 1e-12, 2 * sizing.PRESENT_AREA_UM2) == pytest.approx(charge + 1e-13)
    # alternating bits at 40 kbps: 20 000 rising edges a second, from 1.2 V
    assert sizing.power(charge) == pytest.approx(0.85e-12 * 1.2 * 20e3)


def test_device_takes_c_on_at_vq_and_the_integral_of_c():
    model = sizing.load_model(CASES / "typical" / "model.json")
    dev = sizing.device(model, "rf")
    parameters = model["rf"]
    assert dev.c_on == pytest.approx(float(varactor.capacitance(parameters["vq"], parameters)))
    assert dev.c_off == pytest.approx(float(varactor.capacitance(0.0, parameters)))
    v = np.linspace(0, parameters["vq"], 20001)
    assert dev.q_m1 == pytest.approx(np.trapezoid(varactor.capacitance(v, parameters), v), rel=1e-6)
    assert dev.c_p == parameters["c_g"]
    assert dev.cap_scale == pytest.approx(794e-15 / (23 * 23 * 1.5e-15))


def test_device_with_no_step_fails():
    model = sizing.load_model(CASES / "typical" / "model.json")
    model["rf"]["c_inv"] = model["rf"]["c_dep"]
    model["rf"]["v_inv"] = 5.0
    with pytest.raises(MeasurementError, match="C_on"):
        sizing.device(model, "rf")


# WORST CORNER
@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_worst_is_fast_hot_plain_in_either_order(order):
    devices = [sizing.device(m, f) for m in sizing.load_corners(CASES, order) for f in sizing.FLAVOURS]
    worst = sizing.worst(devices)
    assert (worst.corner, worst.flavour) == ("fast_hot", "plain")


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_worst_follows_the_least_depth(tmp_path, order):
    runs = copy_cases(tmp_path)
    edit(runs / "slow_cold" / "model.json", lambda m: m["rf"].update(c_inv=400e-15))
    devices = [sizing.device(m, f) for m in sizing.load_corners(runs, order) for f in sizing.FLAVOURS]
    worst = sizing.worst(devices)
    assert (worst.corner, worst.flavour) == ("slow_cold", "rf")


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no corner"):
        sizing.worst([])


# SWEEP
def test_sweep_finds_the_least_power_on_the_depth_contour():
    dev = sizing.device(sizing.load_model(CASES / "fast_hot" / "model.json"), "plain")
    result = sizing.size(dev)
    target = sizing.TARGET_F * (1 + sizing.MARGIN)
    assert float(sizing.depth(dev, result.best_c_in * dev.cap_scale, result.best_area)) == pytest.approx(target)

    # brute force along the contour
    areas = np.linspace(10, 120, 4001)
    c_in = sizing.least_c_in(dev, areas)
    powers = sizing.power(sizing.edge_charge(dev, c_in, areas))
    assert result.best_power == pytest.approx(np.nanmin(powers), rel=1e-6)
    assert result.best_area == pytest.approx(areas[np.nanargmin(powers)], abs=0.05)
    assert 20 < result.best_area < 110


def test_present_point_figures():
    dev = round_device(c_in=sizing.present_c_in())
    result = sizing.size(dev)
    assert result.present_depth == pytest.approx(float(sizing.depth(dev, dev.c_in, 48.0)))
    assert result.present_power == pytest.approx(float(sizing.power(sizing.edge_charge(dev, dev.c_in, 48.0))))


def test_sweep_with_no_reachable_area_fails():
    dev = round_device(c_on=0.2e-12, c_off=0.1e-12)
    with pytest.raises(MeasurementError, match="no area"):
        sizing.size(dev)


def test_report_names_the_excess_of_the_present_point():
    dev = sizing.device(sizing.load_model(CASES / "typical" / "model.json"), "rf")
    result = sizing.size(dev)
    text = "\n".join(sizing.report(result, [dev]))
    assert "worst = typical rf" in text
    assert "margin_pct = 5" in text
    assert "not the least-power point" in text
    excess = (result.present_power - result.best_power) * 1e9
    assert f"present_excess_nw = {excess:.2f}" in text
    assert f"charge_ratio = {result.best_power / result.present_power:.3f}" in text


def test_report_says_when_the_present_point_is_short():
    dev = sizing.device(sizing.load_model(CASES / "fast_hot" / "model.json"), "plain")
    result = sizing.size(dev)
    text = "\n".join(sizing.report(result, [dev]))
    assert "under the 182.7 fF" in text
    assert f"draws {(result.best_power - result.present_power) * 1e9:.2f} nW" in text
    assert result.best_power > result.present_power


# INPUTS
def test_missing_model_fails(tmp_path):
    with pytest.raises(MeasurementError, match="model.json missing"):
        sizing.load_model(tmp_path / "typical" / "model.json")


def test_garbled_model_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "typical", "rf": {')
    with pytest.raises(MeasurementError, match="not JSON"):
        sizing.load_model(path)


@pytest.mark.parametrize("change, message", [
    (lambda m: m.pop("plain"), "no plain"),
    (lambda m: m["rf"].pop("c_g"), "rf has no c_g"),
    (lambda m: m["plain"].update(c_inv="large"), "plain.c_inv"),
    (lambda m: m["rf"].update(vq=float("nan")), "rf.vq"),
    (lambda m: m.update(vdd=None), "vdd"),
])
def test_incomplete_model_fails(tmp_path, change, message):
    runs = copy_cases(tmp_path)
    path = runs / "typical" / "model.json"
    edit(path, change)
    with pytest.raises(MeasurementError, match=message):
        sizing.load_model(path)


def test_corner_in_the_wrong_folder_fails(tmp_path):
    runs = copy_cases(tmp_path)
    edit(runs / "typical" / "model.json", lambda m: m.update(corner="fast_hot"))
    with pytest.raises(MeasurementError, match="folder named typical"):
        sizing.load_corners(runs, CORNERS)


# FIGURE AND COMMAND
def test_plot_is_small_and_stamped(tmp_path):
    dev = sizing.device(sizing.load_model(CASES / "fast_hot" / "model.json"), "plain")
    path = tmp_path / "sizing.png"
    sizing.plot(sizing.size(dev), path, "abc1234+changes", "tests/cases/sizing")
    assert path.stat().st_size < 100_000
    image = Image.open(path)
    assert image.size == (800, 500)
    assert image.text["Comment"] == "make sizing, commit abc1234+changes"


def test_command_prints_the_chosen_and_present_points(tmp_path, capsys):
    assert sizing.main(["--runs", str(CASES), "--plot", str(tmp_path / "sizing.png")]) == 0
    out = capsys.readouterr().out
    for name in ("worst = fast_hot plain", "chosen_area_um2 =", "chosen_c_in_ff =", "present_depth_ff = 173.9",
                 "present_power_nw =", "present_excess_nw ="):
        assert name in out
    assert (tmp_path / "sizing.png").is_file()


def test_command_without_fits_fails(tmp_path, capsys):
    assert sizing.main(["--runs", str(tmp_path), "--plot", str(tmp_path / "sizing.png")]) == 2
    assert "model.json missing" in capsys.readouterr().err
    assert not (tmp_path / "sizing.png").exists()
