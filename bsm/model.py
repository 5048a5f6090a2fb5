"""Command bench: fits model/bsm868.va to the blocks at one corner and compares the compiled model
with the transistors on delta-C, once with M1 as the RF device and once as the plain device."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from bsm import varactor
from bsm.flavour import deck, plain_netlist
from bsm.ngspice import simulate, spiceinit
from bsm.waveform import MeasurementError, read_values, read_wrdata

try:
    from scipy.optimize import least_squares
except ImportError:
    least_squares = None

ROOT = Path(__file__).resolve().parents[1]
OSDI_MODEL = Path("build/model/bsm868.osdi")
OMEGA = 2 * np.pi * 868e6
SWEEP = np.round(np.linspace(-0.7, 1.3, 81), 6)
CMIM_DENSITY = 1.5e-15  # F/um2, typical

# FIT BOUNDS
CV_TOLERANCE = 0.05  # largest relative error of the fitted C(V) anywhere on the sweep
EDGE_TOLERANCE = 0.05  # model edge against the transistors' edge
LOSS_FACTOR = 2.0  # model shunt resistance at ANT against the transistors', either way
CROSS_CHECK = 0.02  # own edge measurement against the transition bench's
C_IN_WINDOW = (0.85, 1.2)  # measured C_IN over its drawn area at the typical density

# the DATA edges of benches/transition.sp and the times at which it reads the levels of G
RISE_AT, FALL_AT, END_AT, SETTLED = 1e-6, 13e-6, 25e-6, 50e-9

# the .va parameters that the bench does not fit, left at their defaults
FIXED = ("v_sat", "c_drv", "v_data")


# EXTRACTED NETLIST
def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt(text, name):
    """The lines of one subcircuit, from .subckt to .ends."""
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if start is None and words[:2] == [".subckt", name.lower()]:
            start = index
        elif start is not None and words[0] == ".ends":
            return lines[start:index + 1]
    if start is None:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    raise MeasurementError(f"subcircuit {name} has no .ends")


def si(text):
    """A SPICE number with its scale suffix, such as 23u or 1.02p."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is no number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def mos(line):
    """Nodes (drain, gate, source, bulk) and model of a kit MOS instance, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or not words[5].lower().startswith("sg13_"):
        return None
    return [word.lower() for word in words[1:5]], words[5].lower()


def m1_devices(core):
    """M1's devices: every lv NMOS with its gate on g and its other terminals on VSS."""
    found = []
    for line in core[1:-1]:
        device = mos(line)
        if device and device[1] == "sg13_lv_nmos":
            (drain, gate, source, bulk), _ = device
            if gate == "g" and drain == source == bulk == "vss":
                found.append(line)
    if not found:
        raise MeasurementError("bsm_core has no M1 device (sg13_lv_nmos, gate on g, rest on VSS)")
    return found


def c_in_area(core):
    """Drawn area (um2) of C_IN, every cap_cmim between g and ANT."""
    area = 0.0
    for line in core[1:-1]:
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "cap_cmim" and \
                sorted(word.lower() for word in words[1:3]) == ["ant", "g"]:
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            try:
                area += si(size["w"]) * si(size["l"]) * 1e12
            except KeyError:
                raise MeasurementError(f"C_IN without w or l: {line}") from None
    if area == 0:
        raise MeasurementError("bsm_core has no C_IN (cap_cmim between g and ANT)")
    return area


def m2_devices(core):
    """M2: the MOS devices between DRV and G, whose other terminals are rails."""
    found = []
    for line in core[1:-1]:
        device = mos(line)
        if device and sorted([device[0][0], device[0][2]]) == ["drv", "g"]:
            if not set(device[0]) <= {"drv", "g", "vq", "vdd", "vss"}:
                raise MeasurementError(f"M2 device on a net other than DRV, G and a rail: {line}")
            found.append(line)
    if not found:
        raise MeasurementError("bsm_core has no M2 device between drv and g")
    return found


def fixed_core(core):
    """bsm_core as bsm_core_fixed: M1 left out and g brought out as a last port."""
    m1 = set(m1_devices(core))
    ports = core[0].split()[2:]
    return "\n".join([" ".join([".subckt bsm_core_fixed", *ports, "g"])]
                     + [line for line in core[1:-1] if line not in m1]
                     + [".ends bsm_core_fixed"]) + "\n"


def fixed_top(text):
    """spice/bsm_top.spice as bsm_top_fixed, on bsm_core_fixed with G as a fifth port."""
    top = subckt(text, "bsm_top")
    cores = [index for index, line in enumerate(top) if line.split()[-1].lower() == "bsm_core"]
    if len(cores) != 1:
        raise MeasurementError(f"bsm_top has {len(cores)} instances of bsm_core, not one")
    lines = list(top)
    lines[0] = re.sub(r"(?i)^\.subckt\s+bsm_top\b", ".subckt bsm_top_fixed", lines[0]) + " G"
    lines[cores[0]] = lines[cores[0]].rsplit(None, 1)[0] + " G bsm_core_fixed"
    lines[-1] = ".ends bsm_top_fixed"
    return "\n".join(lines) + "\n"


# BENCH DECKS
def stimulus(body):
    """A bench's parameters, sources, antenna and DATA driver: its lines up to bsm_top's instance."""
    lines = body.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "bsm_top":
            return [line for line in lines[1:index] if not line.lower().startswith(".include")]
    raise MeasurementError("the bench has no instance of bsm_top")


def nodesets(body):
    """The .nodeset lines of a bench."""
    found = [line for line in body.splitlines() if line.lower().startswith(".nodeset")]
    if not found:
        raise MeasurementError("the bench has no .nodeset line")
    return found


def at_supply(body, vdd):
    """benches/deltac.sp with its supply loop cut down to one VDD."""
    text, count = re.subn(r"(?im)^(\s*foreach\s+vs)\s+.*$", rf"\g<1> {vdd:g}", body)
    if count != 1:
        raise MeasurementError("the deltac bench has no single 'foreach vs' loop over VDD")
    return text


def with_waveform(body, vectors, name):
    """benches/transition.sp writing the given vectors to a wrdata table after its transient."""
    lines = body.splitlines()
    saves = [index for index, line in enumerate(lines) if line.lower().startswith(".save")]
    trans = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(saves) != 1 or len(trans) != 1:
        raise MeasurementError("the transition bench needs one .save line and one tran line")
    lines[saves[0]] += " " + " ".join(vector for vector in vectors
                                      if vector not in lines[saves[0]].split())
    lines[trans[0] + 1:trans[0] + 1] = ["set wr_singlescale", "set wr_vecnames",
                                        f"wrdata {name} {' '.join(vectors)}"]
    return "\n".join(lines) + "\n"


def cv_deck(header, devices):
    """M1's devices alone, gate swept, with an AC probe at 868 MHz on every point."""
    levels = " ".join(f"{level:g}" for level in SWEEP)
    return "\n".join([
        "* model: C-V of M1 at 868 MHz",
        f".include {header}",
        ".subckt m1_array g vss", *devices, ".ends m1_array",
        "vg g 0 dc 0 ac 1",
        "xm1 g 0 m1_array",
        ".control",
        "set num_threads=1",
        "let w = 2*pi*868e6",
        f"foreach level {levels}",
        "  alter vg dc = $level",
        "  ac lin 1 868e6 868e6",
        "  let y = -i(vg)",
        "  let c = imag(y)/w",
        "  let loss = real(y)",
        '  echo "cv_v = $level"',
        '  echo "cv_c_f = $&c"',
        '  echo "cv_g_s = $&loss"',
        "end",
        ".endc",
        ".end"]) + "\n"


def fixed_deck(header, netlist, fixed, body, vdd):
    """Two-port Y at ANT and G with M1 left out, in both DATA states: C_IN and the fixed
    capacitance on either side. G is driven through a large capacitor, so that M2 and the
    driver still set its DC level."""
    return "\n".join([
        "* model: C_IN and the fixed capacitance on G and ANT, M1 left out",
        f".include {header}", f".include {netlist}", f".include {fixed}",
        "vsup vsup 0 dc {vdd}",
        "rsup vsup vdd 1",
        "vdin din 0 dc 0",
        "rdin din din_r 1k",
        "xdrv data din_r vdd 0 sg13g2_buf_1",
        "xdut ant data vdd 0 g bsm_top_fixed",
        "vant ant 0 dc 0 ac 1",
        "vgp gp 0 dc 0 ac 0",
        "cport gp g 1",
        *nodesets(body),
        ".control",
        "set num_threads=1",
        "let w = 2*pi*868e6",
        f"foreach level 0 {vdd:g}",
        "  alter vdin dc = $level",
        "  op",
        "  let vq = v(xdut.vq)",
        "  let vgate = v(g)",
        '  echo "fixed_vq_v = $&vq"',
        '  echo "fixed_g_v = $&vgate"',
        "  alter vant acmag = 1",
        "  alter vgp acmag = 0",
        "  ac lin 1 868e6 868e6",
        "  let c11 = imag(-i(vant))/w",
        '  set c11 = "$&c11"',
        "  alter vant acmag = 0",
        "  alter vgp acmag = 1",
        "  ac lin 1 868e6 868e6",
        "  let cin = imag(i(vant))/w",
        "  let cant = $c11 - cin",
        "  let cg = imag(-i(vgp))/w - cin",
        '  echo "fixed_c_in_f = $&cin"',
        '  echo "fixed_c_ant_f = $&cant"',
        '  echo "fixed_c_g_f = $&cg"',
        "end",
        ".endc",
        ".end"]) + "\n"


def m2_deck(header, devices, vq):
    """M2 alone with its gates as in the core, drain and source at 0 and at VQ."""
    return "\n".join([
        "* model: resistance of M2 at both gate levels",
        f".include {header}",
        ".subckt m2_pair drv g vq vdd vss", *devices, ".ends m2_pair",
        f"vq vq 0 dc {vq:.6g}",
        "vdd vdd 0 dc {vdd}",
        "vdrv drv 0 dc 0 ac 1",
        "vg g 0 dc 0",
        "xm2 drv g vq vdd 0 m2_pair",
        ".control",
        "set num_threads=1",
        f"foreach level 0 {vq:.6g}",
        "  alter vdrv dc = $level",
        "  alter vg dc = $level",
        "  ac lin 1 1 1",
        "  let r = 1/real(i(vg))",
        '  echo "m2_r_ohm = $&r"',
        "end",
        ".endc",
        ".end"]) + "\n"


def model_card(values, names):
    """The .model line of the compiled model with every parameter of the .va."""
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    faults = ([f"missing {', '.join(missing)}"] if missing else []) \
        + ([f"unknown {', '.join(unknown)}"] if unknown else [])
    if faults:
        raise MeasurementError("model parameters do not match the Verilog-A model, " + " and ".join(faults))
    return "\n".join([".model bsmmodel bsm868"]
                      + [f"+ {name}={float(values[name]):.9g}" for name in names]) + "\n"


def model_deck(header, netlist, body, card, control):
    """The compiled model on a bench's own antenna and DATA driver."""
    return "\n".join(["* model: the compiled model of bsm868",
                      f".include {header}", f".include {netlist}",
                      *stimulus(body),
                      "n1 ant data vdd 0 bsmmodel", card,
                      ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def model_deltac_control(vdd):
    return ["let w = 2*pi*868e6",
            f"foreach level 0 {vdd:g}",
            "  alter vdin dc = $level",
            "  op",
            "  ac lin 1 868e6 868e6",
            "  let y = i(vsense)/v(ant)",
            "  let c = imag(y)/w*1e15",
            "  let r = 1/real(y)",
            '  echo "model_c_ff = $&c"',
            '  echo "model_shunt_r_ohm = $&r"',
            "end"]


def model_edge_control(name):
    return ["tran 10n 25u 0 20n", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name} v(n1#g)"]


# MEASUREMENTS
def va_parameters(text):
    """Every parameter of the .va with its default, in the order declared."""
    found = {}
    for match in re.finditer(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[match.group(1)] = float(match.group(2))
    if not found:
        raise MeasurementError("the Verilog-A model declares no parameter")
    return found


def series_equivalent(c, g):
    """Series capacitance and resistance of the admittance G + j omega C at 868 MHz."""
    impedance = 1 / (np.asarray(g, dtype=float) + 1j * OMEGA * np.asarray(c, dtype=float))
    if np.any(impedance.imag >= 0):
        raise MeasurementError("an admittance that is not capacitive")
    return -1 / (OMEGA * impedance.imag), impedance.real


def weights(v, levels):
    """Least-squares weights on the sweep: ten near each gate level in use, one elsewhere."""
    v = np.asarray(v, dtype=float)
    return 1 + 9 * sum((np.exp(-((v - level) / 0.05) ** 2) for level in levels), np.zeros_like(v))


def fit_cv(v, c, levels=()):
    """The .va's C(V) parameters by least squares on relative error, weighted towards the gate
    levels in use; the fit and its largest relative error. A fit worse than CV_TOLERANCE fails."""
    if least_squares is None:
        raise MeasurementError("scipy is missing: run through make, which puts build/venv on PATH")
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v.shape != c.shape or v.size < 20:
        raise MeasurementError(f"C-V sweep of {v.size} points is too short to fit")
    if not np.all(np.isfinite(c)) or np.any(c <= 0):
        raise MeasurementError("C-V sweep with a capacitance that is not positive")

    # fF and V keep the parameters of one order
    femto = c * 1e15
    low, high = femto.min(), femto[v > v[np.argmin(femto)]].max(initial=femto.max())
    middle = v[np.argmax(femto > 0.5 * (low + high))] if np.any(femto > 0.5 * (low + high)) else 0.3
    names = varactor.CV_PARAMETERS
    bottom = [1e-3 * high, 1e-3 * high, v.min(), 0.01, 1e-3 * high, v.min(), 0.01,
              1e-3 * high, -5.0, 0.01]
    # accumulation is held to the oxide capacitance, which the inversion plateau nears
    top = [10 * high, 10 * high, v.max(), 1.0, 10 * high, v.max() + 1, 2.0,
           1.2 * high, v.max(), 3.0]
    scale = np.sqrt(weights(v, levels))

    def relative(p):
        return varactor.capacitance(v, dict(zip(names, p))) / femto - 1

    def residual(p):
        return scale * relative(p)

    best = None
    for v_acc in (-1.5, -1.0, -0.5):
        for s_inv in (0.05, 0.1):
            start = [0.9 * low, 0.75 * high, middle, s_inv, high, middle + 0.25, 0.2,
                     1.5 * high, v_acc, 0.6]
            start = np.clip(start, np.add(bottom, 1e-9), np.subtract(top, 1e-9))
            result = least_squares(residual, start, bounds=(bottom, top))
            if best is None or result.cost < best.cost:
                best = result
    error = float(np.max(np.abs(relative(best.x))))
    params = dict(zip(names, best.x))
    for name in ("c_dep", "c_knee", "c_inv", "c_acc"):
        params[name] *= 1e-15
    if error > CV_TOLERANCE:
        raise MeasurementError(f"C(V) fit is poor: {error:.1%} off somewhere on the sweep "
                               f"(at most {CV_TOLERANCE:.0%})")
    return params, error


def fit_loss(v, r, params, levels=()):
    """r_dep and r_inv from M1's series resistance over the sweep, by least squares on relative
    error weighted as fit_cv weighs it, blended as the .va blends them."""
    r = np.asarray(r, dtype=float)
    if np.any(r <= 0) or not np.all(np.isfinite(r)):
        raise MeasurementError("M1's series resistance is not positive everywhere on the sweep")
    blend = varactor.inversion(v, params)
    scale = np.sqrt(weights(v, levels))
    matrix = np.column_stack([(1 - blend) / r, blend / r]) * scale[:, None]
    (r_dep, r_inv), *_ = np.linalg.lstsq(matrix, scale, rcond=None)
    if r_dep <= 0 or r_inv <= 0:
        raise MeasurementError(f"loss fit gives r_dep {r_dep:.3g} and r_inv {r_inv:.3g} ohm")
    return float(r_dep), float(r_inv)


def crossing(time, value, level, rising, start, stop):
    """First time in [start, stop] at which value crosses level upwards (or downwards),
    interpolated between samples."""
    inside = (time >= start) & (time <= stop)
    t, y = time[inside], value[inside] - level
    if not rising:
        y = -y
    hits = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:.4g} between "
                               f"{start:.3g} and {stop:.3g} s")
    i = hits[0]
    return float(t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def edges(time, g):
    """10-90 % rise and fall of G as benches/transition.sp measures them, with the levels of G
    before the rise, before the fall and at the end."""
    time = np.asarray(time, dtype=float)
    g = np.asarray(g, dtype=float)
    if time[0] > RISE_AT - SETTLED or time[-1] < END_AT - SETTLED:
        raise MeasurementError(f"waveform from {time[0]:.3g} to {time[-1]:.3g} s does not cover "
                               f"the edges at {RISE_AT:.3g} and {FALL_AT:.3g} s")
    low, high, end = np.interp([RISE_AT - SETTLED, FALL_AT - SETTLED, END_AT - SETTLED], time, g)
    if high - low < 0.1 or high - end < 0.1:
        raise MeasurementError(f"G does not swing: {low:.3g}, {high:.3g}, {end:.3g} V")
    rise = (crossing(time, g, low + 0.9 * (high - low), True, RISE_AT, FALL_AT)
            - crossing(time, g, low + 0.1 * (high - low), True, RISE_AT, FALL_AT))
    fall = (crossing(time, g, end + 0.1 * (high - end), False, FALL_AT, END_AT)
            - crossing(time, g, end + 0.9 * (high - end), False, FALL_AT, END_AT))
    return {"t_rise": rise, "t_fall": fall, "low": float(low), "high": float(high),
            "end": float(end)}


def supply_current(time, current):
    """Standing current drawn from VDD (A), the mean while DATA rests low before the rise. The rail
    still refills its capacitor from the rising edge when DATA falls, so the high state is left out."""
    time = np.asarray(time, dtype=float)
    drawn = -np.asarray(current, dtype=float)
    start, stop = 0.1e-6, RISE_AT - SETTLED
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples of the supply current from {start:.3g} s to {stop:.3g} s")
    t, i = time[inside], drawn[inside]
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def edge_current(params, c_fixed, start, stop, seconds):
    """Current that moves the charge of G (M1 by its fitted C(V), plus c_fixed) from 10 to 90 %
    of the way from start to stop in the given time."""
    if seconds <= 0:
        raise MeasurementError(f"edge time {seconds:.3g} s is not positive")
    v10, v90 = start + 0.1 * (stop - start), start + 0.9 * (stop - start)
    moved = abs(float(varactor.charge(v90, params) - varactor.charge(v10, params)))
    return (moved + c_fixed * abs(v90 - v10)) / seconds


def error_pct(model, transistor):
    """Absolute error of the model against the transistors, in per cent of the latter."""
    if transistor == 0:
        raise MeasurementError("the transistors' delta-C is zero")
    return abs(model - transistor) / abs(transistor) * 100


# BENCH RUNS
class Bench:
    """One corner's runs in $SIGNOFF_DIR."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd

    def run(self, name, text, names):
        path = self.folder / f"model_{name}.sp"
        path.write_text(text)
        log = simulate(self.folder, ("ngspice", "-b", path.name), f"model_{name}.log")[0]
        return read_values(log, names, f"model_{name}")

    def transistor_deltac(self, flavour, netlist):
        body = at_supply((ROOT / "benches" / "deltac.sp").read_text(), self.vdd)
        values = self.run(f"deltac_{flavour}", deck(self.header, netlist, body),
                          ("delta_c_ff", "shunt_r_ohm", "vq_v"))
        if len(values["delta_c_ff"]) != 1 or len(values["shunt_r_ohm"]) != 2:
            raise MeasurementError("the deltac bench did not run once at one supply")
        return values["delta_c_ff"][0], values["shunt_r_ohm"]

    def transistor_edge(self, flavour, netlist):
        vectors = ("v(xdut.xcore.g)", "v(xdut.vq)", "i(vsup)")
        table = f"model_transition_{flavour}.txt"
        body = with_waveform((ROOT / "benches" / "transition.sp").read_text(), vectors, table)
        values = self.run(f"transition_{flavour}", deck(self.header, netlist, body),
                          ("t10_90_us", "rail_v"))
        wave = read_wrdata(self.folder / table, vectors)
        measured = edges(wave["time"], wave["v(xdut.xcore.g)"])
        printed = values["t10_90_us"]
        if len(printed) != 2:
            raise MeasurementError(f"transition bench printed {len(printed)} edges, not 2")
        for key, bench_us in zip(("t_rise", "t_fall"), printed):
            if abs(measured[key] * 1e6 / bench_us - 1) > CROSS_CHECK:
                raise MeasurementError(f"{key} of {measured[key] * 1e6:.4g} us from the waveform "
                                       f"against {bench_us:.4g} us from the bench")
        measured["vq"] = values["rail_v"][0]
        measured["i_supply"] = supply_current(wave["time"], wave["i(vsup)"])
        return measured

    def cv(self, flavour, devices):
        values = self.run(f"cv_{flavour}", cv_deck(self.header, devices),
                          ("cv_v", "cv_c_f", "cv_g_s"))
        if len(values["cv_v"]) != SWEEP.size or not np.allclose(values["cv_v"], SWEEP, atol=1e-6):
            raise MeasurementError(f"C-V sweep of {flavour} printed {len(values['cv_v'])} "
                                   f"gate levels, not the {SWEEP.size} asked for")
        if len(values["cv_c_f"]) != SWEEP.size or len(values["cv_g_s"]) != SWEEP.size:
            raise MeasurementError(f"C-V sweep of {flavour} is missing points")
        return np.array(values["cv_c_f"]), np.array(values["cv_g_s"])

    def fixed(self, core):
        path = self.folder / "model_fixed.spice"
        path.write_text(fixed_core(core) + fixed_top((ROOT / "spice" / "bsm_top.spice").read_text()))
        body = (ROOT / "benches" / "deltac.sp").read_text()
        values = self.run("fixed", fixed_deck(self.header, self.netlist, path, body, self.vdd),
                          ("fixed_vq_v", "fixed_g_v", "fixed_c_in_f", "fixed_c_ant_f",
                           "fixed_c_g_f"))
        if any(len(values[name]) != 2 for name in values):
            raise MeasurementError("the fixed-capacitance deck did not print both DATA states")
        low_g, high_g = values["fixed_g_v"]
        if abs(low_g) > 0.05 or abs(high_g - values["fixed_vq_v"][1]) > 0.05:
            raise MeasurementError(f"G with M1 left out sits at {low_g:.3g} and {high_g:.3g} V, "
                                   "not at VSS and VQ")
        return values

    def m2(self, devices, vq):
        values = self.run("m2", m2_deck(self.header, devices, vq), ("m2_r_ohm",))
        resistance = values["m2_r_ohm"]
        if len(resistance) != 2 or min(resistance) <= 0:
            raise MeasurementError(f"M2 resistance {resistance} is not two positive values")
        return resistance

    def model_deltac(self, flavour, card):
        body = (ROOT / "benches" / "deltac.sp").read_text()
        text = model_deck(self.header, self.netlist, body, card, model_deltac_control(self.vdd))
        values = self.run(f"model_deltac_{flavour}", text, ("model_c_ff", "model_shunt_r_ohm"))
        if len(values["model_c_ff"]) != 2:
            raise MeasurementError("the model's deltac deck did not print both DATA states")
        low, high = values["model_c_ff"]
        return high - low, values["model_shunt_r_ohm"]

    def model_edge(self, flavour, card):
        table = f"model_edge_{flavour}.txt"
        body = (ROOT / "benches" / "transition.sp").read_text()
        text = model_deck(self.header, self.netlist, body, card, model_edge_control(table))
        path = self.folder / f"model_edge_{flavour}.sp"
        path.write_text(text)
        simulate(self.folder, ("ngspice", "-b", path.name), f"model_edge_{flavour}.log")
        wave = read_wrdata(self.folder / table, ("v(n1#g)",))
        return edges(wave["time"], wave["v(n1#g)"])


def fit_flavour(bench, flavour, devices, netlist, shared, defaults):
    """Every parameter of the .va for one flavour of M1, and the model against the transistors."""
    names = list(defaults)
    edge = bench.transistor_edge(flavour, netlist)
    delta_c, shunt_r = bench.transistor_deltac(flavour, netlist)
    c, g = bench.cv(flavour, devices)
    c_series, r_series = series_equivalent(c, g)
    levels = (edge["low"], edge["high"])
    params, cv_error = fit_cv(SWEEP, c_series, levels)
    params["r_dep"], params["r_inv"] = fit_loss(SWEEP, r_series, params, levels)

    values = {name: defaults[name] for name in FIXED}
    values.update(shared)
    values.update(params)
    values["vq"] = edge["vq"]
    values["i_supply"] = edge["i_supply"]

    # starved currents from the charge that the fitted C(V) moves, then trimmed on the model's edge
    c_fixed = values["c_in"] + values["c_g"] + values["c_drv"]
    values["i_rise"] = edge_current(params, c_fixed, edge["low"], edge["high"], edge["t_rise"])
    values["i_fall"] = edge_current(params, c_fixed, edge["high"], edge["end"], edge["t_fall"])
    for _ in range(3):
        model = bench.model_edge(flavour, model_card(values, names))
        ratios = {key: model[f"t_{key}"] / edge[f"t_{key}"] for key in ("rise", "fall")}
        if all(abs(ratio - 1) < 0.01 for ratio in ratios.values()):
            break
        for key, ratio in ratios.items():
            values[f"i_{key}"] *= ratio
    else:
        model = bench.model_edge(flavour, model_card(values, names))
    for key in ("rise", "fall"):
        if abs(model[f"t_{key}"] / edge[f"t_{key}"] - 1) > EDGE_TOLERANCE:
            raise MeasurementError(f"{flavour}: the model's {key} of {model[f't_{key}'] * 1e6:.3g} us "
                                   f"is more than {EDGE_TOLERANCE:.0%} off the transistors' "
                                   f"{edge[f't_{key}'] * 1e6:.3g} us")

    model_delta_c, model_shunt_r = bench.model_deltac(flavour, model_card(values, names))
    for state, model_r, transistor_r in zip(("low", "high"), model_shunt_r, shunt_r):
        if not 1 / LOSS_FACTOR <= model_r / transistor_r <= LOSS_FACTOR:
            raise MeasurementError(f"{flavour}: the model's shunt resistance with DATA {state} is "
                                   f"{model_r:.3g} ohm against the transistors' {transistor_r:.3g}")
    return {"values": values, "fitted": [name for name in names if name not in FIXED],
            "cv": (c, g, r_series), "cv_error": cv_error,
            "transistor": {"delta_c_ff": delta_c, "shunt_r_ohm": shunt_r, **edge},
            "model": {"delta_c_ff": model_delta_c, "shunt_r_ohm": model_shunt_r, **model}}


def model_y(params, v):
    """Im(Y)/omega and Re(Y) of the model's M1 branch, C(V) behind r_m1, on the sweep."""
    c = varactor.capacitance(v, params)
    r = params["r_dep"] + (params["r_inv"] - params["r_dep"]) * varactor.inversion(v, params)
    y = 1 / (r + 1 / (1j * OMEGA * c))
    return y.imag / OMEGA, y.real


def write_outputs(folder, corner, vdd, temp, results):
    """model.json with every parameter of both flavours and the transistors' figures, and cv.csv
    with M1's sweep and the fitted curves."""
    rf, plain = results["rf"], results["plain"]
    summary = {
        "corner": corner, "vdd": vdd, "temp": temp,
        "rf": rf["values"], "plain": plain["values"],
        "transistor": {
            "delta_c_ff": rf["transistor"]["delta_c_ff"],
            "delta_c_plain_ff": plain["transistor"]["delta_c_ff"],
            "t_rise_us": rf["transistor"]["t_rise"] * 1e6,
            "t_fall_us": rf["transistor"]["t_fall"] * 1e6,
            "t_rise_plain_us": plain["transistor"]["t_rise"] * 1e6,
            "t_fall_plain_us": plain["transistor"]["t_fall"] * 1e6,
            "vq_v": rf["transistor"]["vq"],
            "i_supply_a": rf["transistor"]["i_supply"],
            "shunt_r_ohm": rf["transistor"]["shunt_r_ohm"]},
        "model": {
            "delta_c_ff": rf["model"]["delta_c_ff"],
            "delta_c_plain_ff": plain["model"]["delta_c_ff"],
            "t_rise_us": rf["model"]["t_rise"] * 1e6,
            "t_fall_us": rf["model"]["t_fall"] * 1e6,
            "t_rise_plain_us": plain["model"]["t_rise"] * 1e6,
            "t_fall_plain_us": plain["model"]["t_fall"] * 1e6,
            "shunt_r_ohm": rf["model"]["shunt_r_ohm"]}}
    (Path(folder) / "model.json").write_text(json.dumps(summary, indent=2) + "\n")

    columns = {"v_g": SWEEP}
    fits = {flavour: model_y(result["values"], SWEEP) for flavour, result in results.items()}
    for index, (name, unit) in enumerate((("c", "f"), ("g", "s"), ("r", "ohm"))):
        for flavour, result in results.items():
            columns[f"{name}_{flavour}_{unit}"] = result["cv"][index]
    for index, (name, unit) in enumerate((("c", "f"), ("g", "s"))):
        for flavour in results:
            columns[f"{name}_{flavour}_fit_{unit}"] = fits[flavour][index]
    table = np.column_stack(list(columns.values()))
    np.savetxt(Path(folder) / "cv.csv", table, delimiter=",", header=",".join(columns),
               comments="", fmt="%.9g")


def report(results):
    """The figures as 'name = number' lines, the RF device first."""
    lines = []
    for flavour in ("rf", "plain"):
        result = results[flavour]
        lines.append(("delta_c_error_pct", error_pct(result["model"]["delta_c_ff"],
                                                     result["transistor"]["delta_c_ff"])))
    for flavour, suffix in (("rf", ""), ("plain", "_plain")):
        result = results[flavour]
        model, transistor = result["model"], result["transistor"]
        lines += [(f"delta_c{suffix}_ff", model["delta_c_ff"]),
                  (f"transistor_delta_c{suffix}_ff", transistor["delta_c_ff"]),
                  (f"t_rise{suffix}_us", transistor["t_rise"] * 1e6),
                  (f"t_fall{suffix}_us", transistor["t_fall"] * 1e6),
                  (f"model_t_rise{suffix}_us", model["t_rise"] * 1e6),
                  (f"model_t_fall{suffix}_us", model["t_fall"] * 1e6),
                  (f"cv_error{suffix}_pct", result["cv_error"] * 100)]
        lines += [(f"shunt_r{suffix}_ohm", value) for value in transistor["shunt_r_ohm"]]
        lines += [(f"model_shunt_r{suffix}_ohm", value) for value in model["shunt_r_ohm"]]
        prefix = "fit_" if flavour == "rf" else "fit_plain_"
        lines += [(prefix + name, result["values"][name]) for name in result["fitted"]]
    return "\n".join(f"{name} = {value:.6g}" for name, value in lines)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        osdi = Path.cwd() / OSDI_MODEL
        if not osdi.is_file():
            raise MeasurementError(f"{osdi}: compiled model missing, run make model")
        if not netlist.is_file():
            raise MeasurementError(f"{netlist}: netlist missing")
        defaults = va_parameters((ROOT / "model" / "bsm868.va").read_text())
        (folder / ".spiceinit").write_text(spiceinit(os.environ.get("PDK_ROOT", ""))
                                           + f"osdi '{osdi}'\n")
        text = netlist.read_text()
        core = subckt(text, "bsm_core")
        devices = m1_devices(core)
        plain_text, _ = plain_netlist(text)
        plain_path = folder / "model_plain.spice"
        plain_path.write_text(plain_text)
        plain_devices, _ = plain_netlist("\n".join(devices))
        bench = Bench(folder, header, netlist, vdd)

        # blocks shared by both flavours
        fixed = bench.fixed(core)
        area = c_in_area(core)
        c_in = float(np.mean(fixed["fixed_c_in_f"]))
        if not C_IN_WINDOW[0] <= c_in / (area * CMIM_DENSITY) <= C_IN_WINDOW[1]:
            raise MeasurementError(f"C_IN of {c_in * 1e15:.4g} fF does not fit its drawn "
                                   f"{area:.4g} um2")
        vq = fixed["fixed_vq_v"][1]
        r_m2_low, r_m2_high = bench.m2(m2_devices(core), vq)
        shared = {"c_in": c_in, "c_ant": float(np.mean(fixed["fixed_c_ant_f"])),
                  "c_g": float(np.mean(fixed["fixed_c_g_f"])),
                  "r_m2_low": r_m2_low, "r_m2_high": r_m2_high}

        results = {"rf": fit_flavour(bench, "rf", devices, netlist, shared, defaults),
                   "plain": fit_flavour(bench, "plain", plain_devices.splitlines(), plain_path,
                                        shared, defaults)}
        print(f"m1_devices = {len(devices)}")
        print(f"c_in_drawn_um2 = {area:.6g}")
        for state, value in zip(("low", "high"), fixed["fixed_c_g_f"]):
            print(f"c_g_{state}_ff = {value * 1e15:.6g}")
        print(report(results))
        write_outputs(folder, corner, vdd, temp, results)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
