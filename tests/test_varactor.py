import numpy as np
import pytest

from bsm import varactor
from bsm.waveform import MeasurementError

PARAMS = {"c_dep": 100e-15, "c_inv": 500e-15, "v_inv": 0.35, "s_inv": 0.08,
          "c_acc": 400e-15, "v_acc": -0.45, "s_acc": 0.1}


def test_plateaus():
    c = varactor.capacitance([-2.0, 0.0, 2.0], PARAMS)
    assert c[0] == pytest.approx(400e-15, rel=1e-6)
    assert c[2] == pytest.approx(500e-15, rel=1e-6)
    assert 100e-15 < c[1] < 110e-15


def test_charge_is_the_integral_of_capacitance():
    v = np.linspace(-1, 1.3, 4001)
    q = varactor.charge(v, PARAMS)
    c = varactor.capacitance(v, PARAMS)
    assert np.gradient(q, v)[1:-1] == pytest.approx(c[1:-1], rel=1e-4)


def test_lncosh_holds_for_large_arguments():
    assert varactor.lncosh(1000.0) == pytest.approx(1000 - np.log(2))
    assert varactor.lncosh(-1000.0) == pytest.approx(1000 - np.log(2))
    assert varactor.lncosh(0.5) == pytest.approx(np.log(np.cosh(0.5)))


def test_delta_c_of_known_values():
    # 1 pF in series with 1 pF is 0.5 pF, with 3 pF it is 0.75 pF
    assert varactor.delta_c(1e-12, 2.5e-12, 0.5e-12, 0.5e-12) == pytest.approx(0.25e-12)
    assert varactor.delta_c(1e-12, 0.5e-12, 2.5e-12, 0.5e-12) == pytest.approx(-0.25e-12)


def test_missing_parameter_fails():
    params = dict(PARAMS)
    del params["v_acc"]
    with pytest.raises(MeasurementError, match="v_acc"):
        varactor.capacitance(0.0, params)


def test_zero_width_fails():
    with pytest.raises(MeasurementError, match="positive"):
        varactor.charge(0.0, dict(PARAMS, s_inv=0))
