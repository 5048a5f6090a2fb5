import argparse
import io
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image, PngImagePlugin
from scipy.optimize import minimize_scalar

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bsm import varactor
from bsm.plots import commit_stamp
from bsm.waveform import MeasurementError

TARGET_F = 174e-15
# 5 % is the error that the specification allows the model against the transistors, so a point
# that holds 174 fF on the model with it still holds on the transistors.
MARGIN = 0.05
BIT_RATE = 40e3
POWER_VDD = 1.2                         # the specification's power row
CMIM_F_PER_UM2 = 1.5e-15
PRESENT_CIN_SIDE_UM = 23.0
PRESENT_AREA_UM2 = 16 * 3.0 * 1.0       # 16 fingers of W/L = 3/1 um
AREA_RANGE_UM2 = (10.0, 120.0)
CIN_RANGE_F = (200e-15, 2e-12)
FLAVOURS = ("rf", "plain")
DEVICE_KEYS = ("c_in", "c_g", "vq") + varactor.CV_PARAMETERS
MODEL_KEYS = ("corner", "vdd", "temp", "rf", "plain", "transistor")


def present_c_in():
    return PRESENT_CIN_SIDE_UM ** 2 * CMIM_F_PER_UM2


# MODEL FITS
def load_model(path):
    """One corner's model.json, checked for every key that sizing and the records use."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: model.json missing (run the model bench at this corner)")
    try:
        model = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(model, dict):
        raise MeasurementError(f"{path}: not a JSON object")
    missing = [key for key in MODEL_KEYS if key not in model]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    for flavour in FLAVOURS:
        section = model[flavour]
        if not isinstance(section, dict):
            raise MeasurementError(f"{path}: {flavour} is not a table of parameters")
        absent = [key for key in DEVICE_KEYS if key not in section]
        if absent:
            raise MeasurementError(f"{path}: {flavour} has no {', '.join(absent)}")
        for key, value in section.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"{path}: {flavour}.{key} = {value!r} is no finite number")
    for key in ("vdd", "temp"):
        if isinstance(model[key], bool) or not isinstance(model[key], (int, float)):
            raise MeasurementError(f"{path}: {key} = {model[key]!r} is no number")
    model["path"] = str(path)
    return model


def load_corners(runs, corners):
    """model.json of each corner under runs/CORNER/, in the order given."""
    if not corners:
        raise MeasurementError("no corners given")
    models = []
    for corner in corners:
        model = load_model(Path(runs) / corner / "model.json")
        if model["corner"] != corner:
            raise MeasurementError(f"{model['path']}: corner {model['corner']!r} in a folder named {corner}")
        models.append(model)
    return models


@dataclass(frozen=True)
class Device:
    """M1 and its surroundings at one corner and flavour, scaled to the drawn gate area."""
    corner: str
    flavour: str
    c_on: float           # M1 at G = VQ, present area
    c_off: float          # M1 at G = 0
    q_m1: float           # charge into M1 from G = 0 to VQ
    c_p: float            # fixed capacitance on G
    c_in: float           # fitted C_IN of the present design
    vq: float

    @property
    def cap_scale(self):
        """Fitted C_IN against its drawn value, the cap corner's factor on cmim."""
        return self.c_in / present_c_in()

    @property
    def charge_factor(self):
        """M1's switched charge over C_on VQ."""
        return self.q_m1 / (self.c_on * self.vq)


def device(model, flavour):
    parameters = model[flavour]
    vq = float(parameters["vq"])
    if vq <= 0:
        raise MeasurementError(f"{model.get('path', model['corner'])}: {flavour}.vq = {vq} is not positive")
    c_on, c_off = varactor.capacitance([vq, 0.0], parameters)
    q_m1 = float(varactor.charge(vq, parameters) - varactor.charge(0.0, parameters))
    c_in, c_p = float(parameters["c_in"]), float(parameters["c_g"])
    if c_in <= 0 or c_p < 0 or c_on <= c_off:
        raise MeasurementError(f"{model.get('path', model['corner'])}: {flavour} has C_IN {c_in:.3g}, "
                               f"C_P {c_p:.3g}, C_on {c_on:.3g} and C_off {c_off:.3g} F")
    return Device(model["corner"], flavour, float(c_on), float(c_off), q_m1, c_p, c_in, vq)


# EQUATIONS
def depth(dev, c_in, area_um2):
    """delta-C (F) with C_IN at the corner's value and M1 of the given gate area."""
    scale = np.asarray(area_um2, dtype=float) / PRESENT_AREA_UM2
    return varactor.delta_c(np.asarray(c_in, dtype=float), dev.c_on * scale, dev.c_off * scale, dev.c_p)


def edge_charge(dev, c_in, area_um2):
    """Charge drawn from VQ by one rising edge of G (C)."""
    scale = np.asarray(area_um2, dtype=float) / PRESENT_AREA_UM2
    return (np.asarray(c_in, dtype=float) + dev.c_p) * dev.vq + dev.q_m1 * scale


def power(charge, vdd=POWER_VDD, bit_rate=BIT_RATE):
    """Power from VDD for alternating bits: one rising edge every two bits, its charge taken from
    VQ and so passed from VDD by the regulator; falling edges return it to VSS."""
    return np.asarray(charge, dtype=float) * vdd * bit_rate / 2


def least_c_in(dev, area_um2, target=TARGET_F * (1 + MARGIN)):
    """Least C_IN (F, at the corner) giving the target depth; nan where even an infinite C_IN
    falls short. Root of (a - b - T) x^2 - T (a + b) x - T a b = 0 with a and b the two states."""
    scale = np.asarray(area_um2, dtype=float) / PRESENT_AREA_UM2
    a = dev.c_on * scale + dev.c_p
    b = dev.c_off * scale + dev.c_p
    spare = a - b - target
    with np.errstate(invalid="ignore", divide="ignore"):
        root = (target * (a + b) + np.sqrt((target * (a + b)) ** 2 + 4 * spare * target * a * b)) / (2 * spare)
    return np.where(spare > 0, root, np.nan)


def worst(devices):
    """The device with the least depth at the present design point."""
    if not devices:
        raise MeasurementError("no corner to pick the worst from")
    return min(devices, key=lambda dev: float(depth(dev, dev.c_in, PRESENT_AREA_UM2)))


# SWEEP
@dataclass
class Sizing:
    dev: Device
    areas: np.ndarray             # um2
    c_ins: np.ndarray             # F, drawn (cap_typ) value
    depth: np.ndarray             # F, [c_in, area]
    power: np.ndarray             # W, [c_in, area]
    least_c_in: np.ndarray        # F, drawn value, nan where out of range
    least_power: np.ndarray       # W along least_c_in
    best_area: float
    best_c_in: float
    best_power: float
    present_depth: float
    present_power: float
    note: str = ""


def size(dev, areas=None, c_ins=None, note=""):
    """Depth and power over (area, drawn C_IN), the least C_IN per area and its least-power point."""
    areas = np.linspace(*AREA_RANGE_UM2, 221) if areas is None else np.asarray(areas, dtype=float)
    c_ins = np.linspace(*CIN_RANGE_F, 361) if c_ins is None else np.asarray(c_ins, dtype=float)
    grid_area, grid_c_in = np.meshgrid(areas, c_ins)
    at_corner = grid_c_in * dev.cap_scale
    depth_grid = depth(dev, at_corner, grid_area)
    power_grid = power(edge_charge(dev, at_corner, grid_area))

    needed = least_c_in(dev, areas) / dev.cap_scale
    needed = np.where((needed >= c_ins[0]) & (needed <= c_ins[-1]), needed, np.nan)
    along = power(edge_charge(dev, needed * dev.cap_scale, areas))
    if np.all(np.isnan(along)):
        raise MeasurementError(f"{dev.corner} {dev.flavour}: no area from {areas[0]:g} to {areas[-1]:g} um2 "
                               f"reaches {TARGET_F * (1 + MARGIN) * 1e15:.1f} fF with C_IN up to "
                               f"{c_ins[-1] * 1e15:.0f} fF")
    index = int(np.nanargmin(along))
    best_area = float(areas[index])

    # refine between the neighbours of the best grid point
    if 0 < index < areas.size - 1 and not np.isnan(along[index - 1]) and not np.isnan(along[index + 1]):
        result = minimize_scalar(lambda a: float(power(edge_charge(dev, least_c_in(dev, a), a))),
                                 bounds=(areas[index - 1], areas[index + 1]), method="bounded",
                                 options={"xatol": 1e-4})
        best_area = float(result.x)
    best_c_in = float(least_c_in(dev, best_area)) / dev.cap_scale
    return Sizing(dev, areas, c_ins, depth_grid, power_grid, needed, along, best_area, best_c_in,
                  float(power(edge_charge(dev, best_c_in * dev.cap_scale, best_area))),
                  float(depth(dev, dev.c_in, PRESENT_AREA_UM2)),
                  float(power(edge_charge(dev, dev.c_in, PRESENT_AREA_UM2))), note)


# REPORT
def report(result, devices):
    dev = result.dev
    target = TARGET_F * (1 + MARGIN)
    lines = [f"note: {dev.corner}: {result.note}"] if result.note else []
    lines += ["sizing: depth at the present point, every corner and flavour given:"]
    for other in devices:
        present = float(depth(other, other.c_in, PRESENT_AREA_UM2))
        lines.append(f"  {other.corner:<10} {other.flavour:<5} delta-C {present * 1e15:7.1f} fF"
                     f"  (C_IN {other.c_in * 1e15:.1f} fF, C_on {other.c_on * 1e15:.1f} fF, "
                     f"C_off {other.c_off * 1e15:.1f} fF, C_P {other.c_p * 1e15:.1f} fF)")
    side = math.sqrt(result.best_c_in / CMIM_F_PER_UM2)
    excess = result.present_power - result.best_power
    lines += [
        f"worst = {dev.corner} {dev.flavour}",
        f"target_ff = {target * 1e15:.1f}",
        f"margin_pct = {MARGIN * 100:g}",
        f"cap_scale = {dev.cap_scale:.4f}",
        f"m1_charge_factor = {dev.charge_factor:.3f}",
        f"chosen_area_um2 = {result.best_area:.1f}",
        f"chosen_c_in_ff = {result.best_c_in * 1e15:.1f}",
        f"chosen_c_in_side_um = {side:.2f}",
        f"chosen_depth_ff = {float(depth(dev, result.best_c_in * dev.cap_scale, result.best_area)) * 1e15:.1f}",
        f"chosen_power_nw = {result.best_power * 1e9:.2f}",
        f"present_area_um2 = {PRESENT_AREA_UM2:.1f}",
        f"present_c_in_ff = {present_c_in() * 1e15:.1f}",
        f"present_depth_ff = {result.present_depth * 1e15:.1f}",
        f"present_power_nw = {result.present_power * 1e9:.2f}",
        f"present_excess_nw = {excess * 1e9:.2f}",
        f"present_excess_pct = {excess / result.best_power * 100:.1f}",
        f"charge_ratio = {result.best_power / result.present_power:.3f}",
    ]
    least_here = float(least_c_in(dev, PRESENT_AREA_UM2)) / dev.cap_scale
    if result.present_depth < target:
        lines.append(f"The present point gives {result.present_depth * 1e15:.1f} fF at {dev.corner} ({dev.flavour}), "
                     f"under the {target * 1e15:.1f} fF that the margin asks for. The least-power point that meets "
                     f"it draws {-excess * 1e9:.2f} nW ({-excess / result.present_power * 100:.1f} %) more than the "
                     f"present point. At {PRESENT_AREA_UM2:g} um2 the least C_IN with the margin is "
                     f"{least_here * 1e15:.0f} fF.")
    elif abs(result.best_area - PRESENT_AREA_UM2) > 1 or excess > 0.01 * result.best_power:
        lines.append(f"The present point is not the least-power point: it draws {excess * 1e9:.2f} nW "
                     f"({excess / result.best_power * 100:.1f} %) more, with M1 at {PRESENT_AREA_UM2:g} "
                     f"instead of {result.best_area:.1f} um2 and C_IN at {present_c_in() * 1e15:.0f} "
                     f"instead of {result.best_c_in * 1e15:.0f} fF. At {PRESENT_AREA_UM2:g} um2 the least "
                     f"C_IN with the margin is {least_here * 1e15:.0f} fF.")
    else:
        lines.append("The present point is at the least-power point within 1 um2 and 1 %.")
    lines.append("charge_ratio is the chosen point's charge per rising edge over the present one's. At a fixed "
                 "starved current the gate edge scales with it.")
    return lines


# FIGURE
def save_figure(figure, path, target, commit, note=""):
    """Write a PNG stamped with the make target and the commit, in its metadata and a footnote."""
    stamp = f"make {target}, commit {commit}"
    figure.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="0.4")
    if note:
        figure.text(0.005, 0.005, note, ha="left", va="bottom", fontsize=6, color="0.4")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)

    # a 64-colour palette keeps the picture under 100 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "bsm868")
    info.add_text("Comment", stamp)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    image.save(path, pnginfo=info, optimize=True)


def plot(result, path, commit, source):
    dev = result.dev
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5), gridspec_kw={"width_ratios": [1.6, 1]})
    c_in_ff = result.c_ins * 1e15
    depth_ff = result.depth * 1e15
    levels = [100, 140, 174, 200, 250, 300, 350, 400]
    lines = left.contour(result.areas, c_in_ff, depth_ff, levels=levels, colors="tab:blue", linewidths=0.7)
    left.clabel(lines, fmt="%g fF", fontsize=6)
    target = left.contour(result.areas, c_in_ff, depth_ff, levels=[TARGET_F * (1 + MARGIN) * 1e15],
                          colors="red", linewidths=1.2)
    left.clabel(target, fmt="%.1f fF", fontsize=6)
    power_lines = left.contour(result.areas, c_in_ff, result.power * 1e9, levels=8, colors="0.4",
                               linestyles="dashed", linewidths=0.6)
    left.clabel(power_lines, fmt="%.0f nW", fontsize=6)
    left.plot(result.best_area, result.best_c_in * 1e15, "o", color="red", label="least power")
    left.plot(PRESENT_AREA_UM2, present_c_in() * 1e15, "s", color="black", label="present design")
    left.set_xlabel("M1 gate area (um$^2$)")
    left.set_ylabel("C_IN, drawn (fF)")
    left.set_title(f"delta-C (blue) and power (dashed), {dev.corner} {dev.flavour}", fontsize=9)
    left.legend(fontsize=7, loc="upper right")

    right.plot(result.areas, result.least_power * 1e9, color="red")
    right.plot(result.best_area, result.best_power * 1e9, "o", color="red")
    right.plot(PRESENT_AREA_UM2, result.present_power * 1e9, "s", color="black")
    right.set_xlabel("M1 gate area (um$^2$)")
    right.set_ylabel("power at the least C_IN (nW)")
    right.set_title(f"least C_IN for {TARGET_F * (1 + MARGIN) * 1e15:.1f} fF", fontsize=9)
    right.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save_figure(figure, path, "sizing", commit,
                f"model fits from {source}" + (" (a test input, not a fit)" if result.note else ""))
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bsm.sizing")
    parser.add_argument("--runs", default="build/signoff/bsm868.sim.model/spec/model",
                        help="folder of the model bench's runs, one subfolder per corner")
    parser.add_argument("--corners", default="typical,slow_cold,fast_hot")
    parser.add_argument("--plot", default="doc/sizing.png")
    args = parser.parse_args(argv)
    try:
        models = load_corners(args.runs, [c for c in args.corners.split(",") if c])
        devices = [device(model, flavour) for model in models for flavour in FLAVOURS]
        chosen = worst(devices)
        notes = {model["corner"]: model.get("note", "") for model in models}
        result = size(chosen, note=str(notes[chosen.corner]))
        for line in report(result, devices):
            print(line)
        plot(result, args.plot, commit_stamp(), args.runs)
    except MeasurementError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(f"sizing: wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
