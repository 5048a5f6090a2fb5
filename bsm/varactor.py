"""The model's capacitance equations in Python, with the parameter names of model/bsm868.va."""

import numpy as np

from bsm.waveform import MeasurementError

CV_PARAMETERS = ("c_dep", "c_knee", "v_inv", "s_inv", "c_inv", "v_tail", "s_tail",
                 "c_acc", "v_acc", "s_acc")
WIDTHS = ("s_inv", "s_tail", "s_acc")


def lncosh(x):
    """ln(cosh(x)) without overflow."""
    a = np.abs(np.asarray(x, dtype=float))
    return a + np.log1p(np.exp(-2 * a)) - np.log(2)


def _step(x):
    return 0.5 * (1 + np.tanh(x))


def _parameters(params):
    missing = [name for name in CV_PARAMETERS if name not in params]
    if missing:
        raise MeasurementError(f"C(V) parameters missing: {', '.join(missing)}")
    if any(params[name] <= 0 for name in WIDTHS):
        raise MeasurementError(f"{', '.join(WIDTHS)} must be positive")
    return [float(params[name]) for name in CV_PARAMETERS]


def capacitance(v, params):
    """M1's small-signal gate capacitance (F) at gate voltage v (V)."""
    c_dep, c_knee, v_inv, s_inv, c_inv, v_tail, s_tail, c_acc, v_acc, s_acc = _parameters(params)
    v = np.asarray(v, dtype=float)
    return (c_dep + (c_knee - c_dep) * _step((v - v_inv) / s_inv)
            + (c_inv - c_knee) * _step((v - v_tail) / s_tail)
            + (c_acc - c_dep) * _step((v_acc - v) / s_acc))


def charge(v, params):
    """M1's gate charge (C) at v (V), zero at 0 V up to a constant: the integral of capacitance()."""
    c_dep, c_knee, v_inv, s_inv, c_inv, v_tail, s_tail, c_acc, v_acc, s_acc = _parameters(params)
    v = np.asarray(v, dtype=float)
    return (c_dep * v
            + 0.5 * (c_knee - c_dep) * (v + s_inv * lncosh((v - v_inv) / s_inv))
            + 0.5 * (c_inv - c_knee) * (v + s_tail * lncosh((v - v_tail) / s_tail))
            + 0.5 * (c_acc - c_dep) * (v - s_acc * lncosh((v - v_acc) / s_acc)))


def inversion(v, params):
    """How far M1 is through its steep inversion step at v, 0 to 1; it blends r_dep into r_inv."""
    _, _, v_inv, s_inv, *_ = _parameters(params)
    return _step((np.asarray(v, dtype=float) - v_inv) / s_inv)


def series(c_a, c_b):
    """Two capacitances in series."""
    return c_a * c_b / (c_a + c_b)


def delta_c(c_in, c_on, c_off, c_p):
    """Capacitance step at ANT: C_IN in series with M1 plus the fixed capacitance on G."""
    return series(c_in, c_on + c_p) - series(c_in, c_off + c_p)
