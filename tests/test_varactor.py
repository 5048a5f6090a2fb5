import numpy as np
import pytest

from bsm import varactor
from bsm.waveform import MeasurementError

PARAMS = {"c_dep": 100e-15, "c_knee": 400e-15, "v_inv": 0.3, "s_inv": 0.08,
          "c_inv": 500e-15, "v_tail": 0.6, "s_tail": 0.2,
          "c_acc": 400e-15, "v_acc": -0.45, "s_acc": 0.1}


def test_plateaus():
    c = varactor.capacitance([-2.0, 0.0, 2.0], PARAMS)
    assert c[0] == pytest.approx(400e-15, rel=1e-6)
    assert c[2] == pytest.approx(500e-15, rel=1e-6)
    assert 100e-15 < c[1] < 110e-15


def test_knee_between_the_two_inversion_steps():
    # past the steep step and short of the tail, the curve sits near c_knee
    params = dict(PARAMS, v_tail=1.5, s_tail=0.05)
    assert varactor.capacitance(0.9, params) == pytest.approx(400e-15, rel=1e-3)
    assert varactor.capacitance(2.5, params) == pytest.approx(500e-15, rel=1e-3)


def test_knee_equal_to_inversion_gives_one_step():
    params = dict(PARAMS, c_knee=500e-15)
    v = np.linspace(-1, 1.3, 47)
    step = 0.5 * (1 + np.tanh((v - 0.3) / 0.08))
    acc = 0.5 * (1 + np.tanh((-0.45 - v) / 0.1))
    expected = 100e-15 + 400e-15 * step + 300e-15 * acc
    assert varactor.capacitance(v, params) == pytest.approx(expected, rel=1e-9)


def test_charge_is_the_integral_of_capacitance():
    v = np.linspace(-1, 1.3, 4001)
    q = varactor.charge(v, PARAMS)
    c = varactor.capacitance(v, PARAMS)
    assert np.gradient(q, v)[1:-1] == pytest.approx(c[1:-1], rel=1e-4)


def test_inversion_blend_runs_from_zero_to_one():
    assert varactor.inversion([-1.0, 0.3, 1.5], PARAMS) == pytest.approx([0, 0.5, 1], abs=1e-6)


def test_lncosh_holds_for_large_arguments():
    assert varactor.lncosh(1000.0) == pytest.approx(1000 - np.log(2))
    assert varactor.lncosh(-1000.0) == pytest.approx(1000 - np.log(2))
    assert varactor.lncosh(0.5) == pytest.approx(np.log(np.cosh(0.5)))


def test_delta_c_of_known_values():
    # 1 pF in series with 1 pF is 0.5 pF, with 3 pF it is 0.75 pF
    assert varactor.delta_c(1e-12, 2.5e-12, 0.5e-12, 0.5e-12) == pytest.approx(0.25e-12)
    assert varactor.delta_c(1e-12, 0.5e-12, 2.5e-12, 0.5e-12) == pytest.approx(-0.25e-12)


@pytest.mark.parametrize("name", ["v_acc", "c_knee", "s_tail"])
def test_missing_parameter_fails(name):
    params = dict(PARAMS)
    del params[name]
    with pytest.raises(MeasurementError, match=name):
        varactor.capacitance(0.0, params)


@pytest.mark.parametrize("name", ["s_inv", "s_tail", "s_acc"])
def test_zero_width_fails(name):
    with pytest.raises(MeasurementError, match="positive"):
        varactor.charge(0.0, dict(PARAMS, **{name: 0}))
    with pytest.raises(MeasurementError, match="positive"):
        varactor.inversion(0.0, dict(PARAMS, **{name: 0}))
