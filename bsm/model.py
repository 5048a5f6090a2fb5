"""Command bench: fits model/bsm868.va to the blocks at one corner and compares the compiled model
with the transistors on delta-C, once with M1 as the RF device and once as the plain device, and on
the average power at 40 kbps."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from bsm import varactor
from bsm.flavour import deck, plain_netlist
from bsm.ngspice import simulate, spiceinit
from bsm.waveform import MeasurementError, read_table, read_values, read_wrdata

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
LOSS_TOLERANCE = 2.0  # M1's fitted conductance against the sweep's: within a factor 1 + this, either way
CROSS_CHECK = 0.02  # own edge measurement against the transition bench's
C_IN_WINDOW = (0.85, 1.2)  # measured C_IN over its drawn area at the typical density
ZERO_CAPACITANCE = 0.01e-15  # a fixed capacitance this close to zero is taken as none
M2_TOLERANCE = 0.15  # M2's channel current, relative to |I| + M2_FLOOR
M2_FLOOR = 0.2e-6
M2_REST_TOLERANCE = 0.1  # M2's resistance at rest against the small-signal one
JUNCTION_TOLERANCE = 0.3  # forward junction current, relative, above JUNCTION_FLOOR
JUNCTION_FLOOR = 1e-9
DRIVER_TOLERANCE = 0.1  # driver current at DRV, relative to |I| + DRIVER_FLOOR
DRIVER_FLOOR = 20e-9
DRAIN_SHIFT_LIMIT = 0.2  # starve device's pinch-off shift per volt on its drain, either sign
DRV_IDEALITY = 1.0  # of the junctions on DRV, which the sweep reaches only at its ends
LEAK_IDEALITY = (1.0, 2.0)  # of the other half's off switch, in its subthreshold
DRIVER_AC_TOLERANCE = 0.05  # driver admittance at DRV against its R-C fit, relative
TRIM_WINDOW = (0.8, 1.25)  # edge-trimmed starved current over the one fitted to the DC sweep

# the DATA edges of benches/transition.sp and the times at which it reads the levels of G
RISE_AT, FALL_AT, END_AT, SETTLED = 1e-6, 13e-6, 25e-6, 50e-9

# M2's gate and both sweeps of it
G_SWEEP = (-1.2, 1.0, 0.025)  # from -1.2 V to VDD + 1.0 V in 25 mV steps
M2_FIT_RANGE = (-1.0, 0.6)  # from -1.0 V to VDD + 0.6 V
DRIVER_SWEEP = (-0.8, 1.6, 0.02)
DRIVER_FIT_RANGE = (-0.8, 0.9)  # from its rail, towards DRV
DRIVER_FREQUENCIES = (5, 1e6, 4e9)  # points a decade, first and last
KICK_STEP = 1e-6  # DATA step of the driver's kick run, with DRV held at VQ/2
KICK_TIMES = (2e-9, 10e-6, 10e-9)  # its transient: step, stop and largest step
KICK_SKIP = 30e-9  # the switch's own settling after the step, left out of the kick fit
KICK_TOLERANCE = 0.05  # driver current after the step against its kick fit, relative

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the .va parameters that the bench does not fit, left at their defaults
FIXED = ("v_data", "slope_m2_nmos", "slope_m2_pmos")

RESISTORS = ("rhigh", "rppd", "rsil")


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


def feed_resistor(core):
    """R_FEED and the node on its M2 side: the one kit poly resistor with an end on g."""
    found = []
    for line in core[1:-1]:
        words = line.split()
        if len(words) >= 5 and words[0][0] in "xX" and words[4].lower() in RESISTORS:
            ends = [word.lower() for word in words[1:3]]
            if "g" in ends:
                found.append((ends[1 - ends.index("g")], line))
    if len(found) != 1:
        raise MeasurementError(f"bsm_core has {len(found)} poly resistors on g, not one R_FEED")
    feed, line = found[0]
    if feed in {"g", "drv", "ant", "vq", "vdd", "vss"}:
        raise MeasurementError(f"R_FEED runs from g to {feed}, not to a node of its own: {line}")
    return feed, line


def m2_devices(core):
    """M2: the MOS devices between DRV and FEED, whose other terminals are rails."""
    feed = feed_resistor(core)[0]
    found = []
    for line in core[1:-1]:
        device = mos(line)
        if device and sorted([device[0][0], device[0][2]]) == sorted(["drv", feed]):
            if not set(device[0]) <= {"drv", feed, "vq", "vdd", "vss"}:
                raise MeasurementError(f"M2 device on a net other than DRV, FEED and a rail: {line}")
            found.append(line)
    if not found:
        raise MeasurementError(f"bsm_core has no M2 device between drv and {feed}")
    return found


def feed_devices(core):
    """What holds FEED apart from M2: R_FEED, and every capacitor from FEED to VSS."""
    feed, resistor = feed_resistor(core)
    found = [resistor]
    for line in core[1:-1]:
        words = line.split()
        nodes = sorted(word.lower() for word in words[1:3]) if len(words) >= 3 else []
        if nodes == sorted([feed, "vss"]) and (words[0][0] in "cC" or words[3].lower() == "cap_cmim"):
            found.append(line)
    return feed, found


def mos_kind(line):
    """'nmos' or 'pmos', from the model name of a kit MOS instance."""
    device = mos(line)
    if device is None:
        raise MeasurementError(f"no kit MOS instance: {line}")
    for kind in ("nmos", "pmos"):
        if device[1].endswith(kind):
            return kind
    raise MeasurementError(f"{device[1]} is neither an NMOS nor a PMOS")


def m2_halves(core):
    """M2's devices by kind, each NMOS with its bulk on VSS and each PMOS with its well on VDD."""
    halves = {"nmos": [], "pmos": []}
    for line in m2_devices(core):
        kind = mos_kind(line)
        bulk, expected = mos(line)[0][3], {"nmos": "vss", "pmos": "vdd"}[kind]
        if bulk != expected:
            raise MeasurementError(f"M2 {kind} with its bulk on {bulk}, not on {expected.upper()}: {line}")
        halves[kind].append(line)
    for kind, lines in halves.items():
        if not lines:
            raise MeasurementError(f"M2 has no {kind} half")
    return halves


def with_bulk(line, node):
    """A kit MOS instance with its bulk terminal moved to node."""
    words = line.split()
    words[4] = node
    return " ".join(words)


def driver_core(core):
    """bsm_core as bsm_core_driver: M2 left out, and DRV and FEED brought out as last ports."""
    m2 = set(m2_devices(core))
    ports = core[0].split()[2:]
    return "\n".join([" ".join([".subckt bsm_core_driver", *ports, "drv", feed_resistor(core)[0]])]
                     + [line for line in core[1:-1] if line not in m2]
                     + [".ends bsm_core_driver"]) + "\n"


def driver_top(text, core):
    """spice/bsm_top.spice as bsm_top_driver, on bsm_core_driver with DRV, G and the core's own
    rail VQ_CORE as ports. The regulator runs on, unloaded, so that a source can hold VQ_CORE."""
    top = subckt(text, "bsm_top")
    cores = [index for index, line in enumerate(top) if line.split()[-1].lower() == "bsm_core"]
    if len(cores) != 1:
        raise MeasurementError(f"bsm_top has {len(cores)} instances of bsm_core, not one")
    ports = [port.lower() for port in core[0].split()[2:]]
    words = top[cores[0]].split()
    terminals = words[1:-1]
    if "vq" not in ports or len(terminals) != len(ports):
        raise MeasurementError("the instance of bsm_core does not match its ports, or the core has no VQ")
    terminals[ports.index("vq")] = "VQ_CORE"
    lines = list(top)
    lines[0] = re.sub(r"(?i)^\.subckt\s+bsm_top\b", ".subckt bsm_top_driver", lines[0]) + " DRV G VQ_CORE"
    lines[cores[0]] = " ".join([words[0], *terminals, "DRV", "G", "bsm_core_driver"])
    lines[-1] = ".ends bsm_top_driver"
    return "\n".join(lines) + "\n"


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
    """A bench's parameters, sources, antenna and DATA driver: its lines up to the macro's
    instance, of bsm_top or, named xdut, of the bench's own copy of it."""
    lines = body.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and (words[-1].lower() == "bsm_top" or words[0].lower() == "xdut"):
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


def m2_deck(header, halves, vq, vdd, tables, feed="feed"):
    """M2's halves alone, each with its own drain source and its bulk on a source of its own, at
    rest with DRV and FEED at VSS and at VQ (resistance, and capacitance on the DRV side at 868 MHz),
    then with FEED swept and DRV held at each level. tables names the two sweeps' wrdata files, and
    feed the node that the halves' lines give FEED."""
    top = vdd + G_SWEEP[1]
    lines = ["* model: M2's halves and their junctions on FEED", f".include {header}"]
    for kind, devices in halves.items():
        lines += [f".subckt m2_{kind} drv {feed} vq vdd vss bulk",
                  *[with_bulk(device, "bulk") for device in devices], f".ends m2_{kind}"]
    lines += [f"vq vq 0 dc {vq:.6g}", "vdd vdd 0 dc {vdd}", "vg g 0 dc 0",
              "vdn drv_nmos 0 dc 0 ac 1", "vbn bulk_nmos 0 dc 0",
              "vdp drv_pmos 0 dc 0 ac 1", "vwp bulk_pmos 0 dc {vdd}",
              "xn drv_nmos g vq vdd 0 bulk_nmos m2_nmos",
              "xp drv_pmos g vq vdd 0 bulk_pmos m2_pmos",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "let w = 2*pi*868e6"]
    for level, table in zip((0.0, vq), tables):
        lines += [f"alter vdn dc = {level:.6g}", f"alter vdp dc = {level:.6g}", f"alter vg dc = {level:.6g}",
                  "ac lin 1 1 1",
                  "let r = 1/real(i(vg))",
                  'echo "m2_r_ohm = $&r"',
                  "ac lin 1 868e6 868e6",
                  "let cdrv = imag(-i(vdn) - i(vdp))/w",
                  'echo "m2_c_drv_f = $&cdrv"',
                  f"dc vg {G_SWEEP[0]:g} {top:.6g} {G_SWEEP[2]:g}",
                  f"wrdata {table} i(vdn) i(vdp) i(vbn) i(vwp)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def feed_deck(header, feed, devices):
    """R_FEED and the capacitance on FEED alone, G held: R_FEED from the current into G at 1 Hz,
    the capacitance from FEED's admittance at 868 MHz."""
    return "\n".join([
        "* model: R_FEED and the capacitance from FEED to VSS",
        f".include {header}",
        f".subckt feed_network {feed} g vss", *devices, ".ends feed_network",
        "vf feed 0 dc 0 ac 1",
        "vg g 0 dc 0",
        "xfeed feed g 0 feed_network",
        ".control",
        "set num_threads=1",
        "ac lin 1 1 1",
        "let r = 1/real(i(vg))",
        'echo "feed_r_ohm = $&r"',
        "ac lin 1 868e6 868e6",
        "let c = imag(-i(vf))/(2*pi*868e6)",
        'echo "feed_c_f = $&c"',
        ".endc",
        ".end"]) + "\n"


def driver_deck(header, netlist, driver, body, vq, vdd, tables):
    """The starved driver alone at DRV, M2 left out and the core's rail held at VQ, with DATA low
    and high: its admittance at rest over frequency, its current with DRV swept, and its current
    with DRV held halfway when DATA steps into the state at KICK_STEP. tables holds the (ac, dc,
    kick) wrdata files of each state."""
    lines = ["* model: the starved driver at DRV, M2 left out and VQ held",
             f".include {header}", f".include {netlist}", f".include {driver}",
             "vsup vdd 0 dc {vdd}",
             f"vq vq_core 0 dc {vq:.6g}",
             "vdin din 0 dc 0 pwl(0 0 1 0)",
             "rdin din din_r 1k",
             "xdrv data din_r vdd 0 sg13g2_buf_1",
             "vant ant 0 dc 0",
             "vg g 0 dc 0",
             "vdrv drv 0 dc 0 ac 1",
             "xdut ant data vdd 0 drv g vq_core bsm_top_driver",
             *nodesets(body),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for (state, data, rest), (ac_table, dc_table, kick_table) in zip((("low", 0.0, 0.0), ("high", vdd, vq)), tables):
        before = vdd - data
        lines += [f"alter vdin dc = {data:g}", f"alter vdrv dc = {rest:.6g}", "op",
                  f"ac dec {DRIVER_FREQUENCIES[0]:g} {DRIVER_FREQUENCIES[1]:g} {DRIVER_FREQUENCIES[2]:g}",
                  f"let y_re_{state} = real(-i(vdrv))",
                  f"let y_im_{state} = imag(-i(vdrv))",
                  f"wrdata {ac_table} y_re_{state} y_im_{state}",
                  f"dc vdrv {DRIVER_SWEEP[0]:g} {DRIVER_SWEEP[1]:g} {DRIVER_SWEEP[2]:g}",
                  f"let i_{state} = -i(vdrv)",
                  f"wrdata {dc_table} i_{state}",
                  f"alter vdin dc = {before:g}",
                  f"alter @vdin[pwl] = [ 0 {before:g} {KICK_STEP:g} {before:g} {KICK_STEP + 1e-9:g} {data:g} ]",
                  f"alter vdrv dc = {vq / 2:.6g}",
                  f"tran {KICK_TIMES[0]:g} {KICK_TIMES[1]:g} 0 {KICK_TIMES[2]:g}",
                  f"let kick_{state} = -i(vdrv)",
                  f"wrdata {kick_table} kick_{state}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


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


def model_deck(header, netlist, body, card, control, supply="vdd"):
    """The compiled model on a bench's own antenna and DATA driver, fed from the node supply."""
    return "\n".join(["* model: the compiled model of bsm868",
                      f".include {header}", f".include {netlist}",
                      *stimulus(body),
                      f"n1 ant data {supply} 0 bsmmodel", card,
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


POWER_LINES = ("tran ", "let p =", "meas tran p_avg ", "let p_nw =", 'echo "avg_power_nw =')


def power_control(body):
    """The power bench's own transient, average and print, for the model's run of it."""
    lines = body.splitlines()
    try:
        first = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        last = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise MeasurementError("the power bench has no .control block") from None
    found = []
    for start in POWER_LINES:
        matches = [line.strip() for line in lines[first + 1:last] if line.strip().startswith(start)]
        if len(matches) != 1:
            raise MeasurementError(f"the power bench has {len(matches)} lines starting {start.strip()!r}, not one")
        found.append(matches[0])
    return found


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


def series_resistance(v, params):
    """M1's series resistance in the .va: r_dep blended into r_inv by the inversion step, and
    r_peak where the channel forms."""
    v = np.asarray(v, dtype=float)
    blend = varactor.inversion(v, params)
    return (params["r_dep"] + (params["r_inv"] - params["r_dep"]) * blend
            + params["r_peak"] / np.cosh(np.clip((v - params["v_peak"]) / params["s_peak"], -300, 300)) ** 2)


def fit_loss(v, g, params, levels=()):
    """r_dep, r_inv, r_peak, v_peak and s_peak from M1's parallel conductance at 868 MHz over the
    sweep, by least squares on the log of the ratio, weighted as fit_cv weighs it, and the largest
    ratio less one, either way. The loss peaks where the channel forms and the swing under a
    carrier crosses it, so the fit is on the conductance, whose loss the swing averages."""
    if least_squares is None:
        raise MeasurementError("scipy is missing: run through make, which puts build/venv on PATH")
    v, g = np.asarray(v, dtype=float), np.asarray(g, dtype=float)
    if np.any(g <= 0) or not np.all(np.isfinite(g)):
        raise MeasurementError("M1's conductance is not positive everywhere on the sweep")
    scale = np.sqrt(weights(v, levels))
    names = ("r_dep", "r_inv", "r_peak", "v_peak", "s_peak")

    def log_ratio(p):
        return np.log(model_y(dict(params, **dict(zip(names, p))), v)[1] / g)

    start = [50.0, 10.0, 30.0, float(params["v_inv"]), 0.15]
    result = least_squares(lambda p: scale * log_ratio(p), start,
                           bounds=([1e-6, 1e-6, 0.0, v.min(), 0.02], [1e4, 1e4, 1e4, v.max(), 1.0]))
    found = dict(zip(names, (float(value) for value in result.x)))
    error = float(np.expm1(np.max(np.abs(log_ratio(result.x)))))
    if error > LOSS_TOLERANCE:
        raise MeasurementError(f"loss fit is poor: a factor of {1 + error:.3g} off somewhere on the sweep "
                               f"(at most {1 + LOSS_TOLERANCE:g})")
    return found, error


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


# DRIVE EQUATIONS, AS IN THE .VA
def thermal_voltage(temp):
    """kT/q (V) at temp degrees C."""
    return BOLTZMANN * (temp + 273.15) / CHARGE


def softplus(x):
    return np.logaddexp(0.0, x)


def channel(v_p, v_s, v_d, i_spec, theta, u_t):
    """Channel current from drain to source, EKV interpolation, terminal voltages from the bulk."""
    q_s = softplus((v_p - np.asarray(v_s, dtype=float)) / (2 * u_t))
    q_d = softplus((v_p - np.asarray(v_d, dtype=float)) / (2 * u_t))
    return i_spec * (q_s ** 2 - q_d ** 2) / (1 + theta * u_t * (q_s + q_d))


def pinch_off(i_sat, i_spec, u_t):
    """Pinch-off voltage of a channel with its source on the rail that saturates at i_sat."""
    return 2 * u_t * np.log(np.expm1(np.sqrt(i_sat / i_spec)))


def junction(v, i_s, n, r, u_t):
    """Forward current of a junction, exponential at low current and limited by r at high current."""
    x = np.asarray(v, dtype=float) / (n * u_t)
    i_lin = n * u_t / r
    a = i_s / i_lin
    high = i_lin * (x + np.log(a + (1 - a) * np.exp(-np.abs(x))))
    low = i_lin * np.log1p(a * np.expm1(np.minimum(x, 30.0)))
    return np.where(x > 30.0, high, low)


def switch_spec(g_rest, v_p, u_t):
    """Specific current of a switch whose conductance at rest, both ends on the rail, is g_rest."""
    q = softplus(v_p / (2 * u_t))
    return g_rest * u_t / (q * -np.expm1(-q))


def half_driver(x, i_spec, i_sat, v_p_switch, i_spec_switch, u_t, shift=0.0, node=False, drain_shift=0.0):
    """Current from the rail to DRV of one half of the driver, its switch in series with its
    starve device, with DRV at x from the rail. The starve device's pinch-off voltage is moved by
    shift and by drain_shift times its own drain voltage. The node between them is found by
    bisection, and given as well with node set."""
    x = np.asarray(x, dtype=float)
    v_p = pinch_off(i_sat, i_spec, u_t) + np.asarray(shift, dtype=float)
    low, high = np.minimum(x, 0.0) + 0 * v_p, np.maximum(x, 0.0) + 0 * v_p
    for _ in range(60):
        middle = 0.5 * (low + high)
        excess = (channel(v_p_switch, middle, x, i_spec_switch, 0, u_t)
                  - channel(v_p + drain_shift * middle, 0, middle, i_spec, 0, u_t))
        low, high = np.where(excess > 0, middle, low), np.where(excess > 0, high, middle)
    middle = 0.5 * (low + high)
    current = channel(v_p + drain_shift * middle, 0, middle, i_spec, 0, u_t)
    return (current, middle) if node else current


def leak(v, i_leak, n, u_t):
    """Subthreshold current of the other half's off switch, whose gate sits at the far rail, with
    DRV beyond that rail by v."""
    return i_leak * np.exp(np.minimum(np.asarray(v, dtype=float) / (n * u_t), 40.0))


def driver_dc(x, half, u_t, shift=0.0):
    """Current from the rail to DRV of one half of the driver, of its junction on DRV, which
    conducts back to the rail once DRV is beyond it, and of the other half's off switch, which
    conducts once DRV is beyond the far rail at v_far. half holds the DC fit."""
    x = np.asarray(x, dtype=float)
    current = half_driver(x, half["i_spec"], half["i_sat"], half["v_p_switch"], half["i_spec_switch"], u_t,
                          shift=shift, drain_shift=half["drain_shift"])
    current = current - junction(-x, half["i_s_drv"], DRV_IDEALITY, half["r_drv"], u_t)
    return current + leak(x - half["v_far"], half["i_leak"], half["n_leak"], u_t)


def m2_current(kind, params, v_g, v_drv, vdd, u_t):
    """Current from DRV to G of one half of M2."""
    v_p = (vdd - params["v_t0"]) / params["slope"]
    if kind == "nmos":
        return channel(v_p, v_g, v_drv, params["i_spec"], params["theta"], u_t)
    return channel(v_p, vdd - np.asarray(v_drv), vdd - np.asarray(v_g), params["i_spec"], params["theta"], u_t)


# DRIVE FITS
def fit_m2_half(kind, v_g, v_drv, current, vdd, slope, u_t):
    """i_spec, v_t0 and theta of one half of M2 from its current over G swept at DRV's levels."""
    if least_squares is None:
        raise MeasurementError("scipy is missing: run through make, which puts build/venv on PATH")
    v_g, v_drv, current = (np.asarray(a, dtype=float) for a in (v_g, v_drv, current))
    scale = np.abs(current) + M2_FLOOR

    def relative(p):
        params = {"i_spec": np.exp(p[0]), "v_t0": vdd - slope * p[1], "slope": slope, "theta": p[2]}
        return (m2_current(kind, params, v_g, v_drv, vdd, u_t) - current) / scale

    best = None
    for start in (-0.2, 0.1, 0.4, 0.7):
        result = least_squares(relative, [np.log(1e-7), start, 0.1],
                               bounds=([np.log(1e-10), -1.0, 0.0], [np.log(1e-3), 2.0, 10.0]),
                               x_scale=[1.0, 0.1, 0.1])
        if best is None or result.cost < best.cost:
            best = result
    error = float(np.max(np.abs(relative(best.x))))
    if error > M2_TOLERANCE:
        raise MeasurementError(f"M2 {kind} fit is poor: {error:.1%} off somewhere on the sweep "
                               f"(at most {M2_TOLERANCE:.0%} of |I| + {M2_FLOOR * 1e6:g} uA)")
    return {"i_spec": float(np.exp(best.x[0])), "v_t0": float(vdd - slope * best.x[1]), "slope": slope,
            "theta": float(best.x[2])}, error


def m2_rest_resistance(halves, level, vdd, u_t, step=1e-4):
    """Small-signal resistance of both halves of M2 together with DRV and G at level."""
    conductance = sum((m2_current(kind, params, level - step, level, vdd, u_t)
                       - m2_current(kind, params, level + step, level, vdd, u_t)) / (2 * step)
                      for kind, params in halves.items())
    if conductance <= 0:
        raise MeasurementError(f"the fitted M2 does not conduct at {level:.3g} V")
    return float(1 / conductance)


def fit_junction(v, current, u_t):
    """i_s, n and r of a junction from its forward current (v across it, anode positive)."""
    if least_squares is None:
        raise MeasurementError("scipy is missing: run through make, which puts build/venv on PATH")
    v, current = np.asarray(v, dtype=float), np.asarray(current, dtype=float)
    forward = (v > 0) & (current > JUNCTION_FLOOR)
    if np.count_nonzero(forward) < 5:
        raise MeasurementError(f"only {np.count_nonzero(forward)} points of forward junction current "
                               f"above {JUNCTION_FLOOR:g} A")
    v, current = v[forward], current[forward]

    def log_error(p):
        return np.log(junction(v, np.exp(p[0]), p[1], np.exp(p[2]), u_t) / current)

    result = least_squares(log_error, [np.log(1e-19), 1.1, np.log(1e4)],
                           bounds=([np.log(1e-30), 0.8, np.log(1.0)], [np.log(1e-9), 2.5, np.log(1e9)]))
    error = float(np.max(np.abs(np.expm1(log_error(result.x)))))
    if error > JUNCTION_TOLERANCE:
        raise MeasurementError(f"junction fit is poor: {error:.1%} off somewhere (at most {JUNCTION_TOLERANCE:.0%})")
    return {"i_s": float(np.exp(result.x[0])), "n": float(result.x[1]), "r": float(np.exp(result.x[2]))}, error


def fit_driver_ac(frequency, admittance):
    """DRV's own capacitance, the switch's resistance and the starve device's capacitance and
    conductance at rest, from the admittance Y = jwC_drv + 1/(R + 1/(G + jwC_starve))."""
    if least_squares is None:
        raise MeasurementError("scipy is missing: run through make, which puts build/venv on PATH")
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)

    def model(p):
        c_drv, r, c_starve, g = p[0] * 1e-15, p[1] * 1e3, p[2] * 1e-15, p[3] * 1e-6
        return 1j * omega * c_drv + 1 / (r + 1 / (g + 1j * omega * c_starve))

    def relative(p):
        error = (model(p) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    low = admittance[0]
    start = [1.0, 5.0, low.imag / omega[0] * 1e15, max(low.real, 1e-9) * 1e6]
    result = least_squares(relative, start, bounds=([0, 0, 0, 0], [1e3, 1e4, 1e4, 1e4]))
    error = float(np.max(np.abs((model(result.x) - admittance) / np.abs(admittance))))
    if error > DRIVER_AC_TOLERANCE:
        raise MeasurementError(f"the driver's admittance at DRV does not follow its R-C fit: {error:.1%} off")
    c_drv, r, c_starve, g = result.x * [1e-15, 1e3, 1e-15, 1e-6]
    return {"c_drv": float(c_drv), "r_switch": float(r), "c_starve": float(c_starve), "g_rest": float(g)}, error


def fit_driver_dc(x, current, r_switch, u_t, v_far):
    """Specific and saturated current of a starve device, the shift of its pinch-off per volt on
    its drain, the pinch-off voltage of its switch, the junction on DRV and the other half's off
    switch beyond the far rail at v_far, from the half's current from the rail with DRV at x from
    the rail. The switch's specific current follows from its resistance at rest."""
    if least_squares is None:
        raise MeasurementError("scipy is missing: run through make, which puts build/venv on PATH")
    x, current = np.asarray(x, dtype=float), np.asarray(current, dtype=float)
    if x.size < 10 or x.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasurementError(f"the driver sweep has {x.size} points of DRV and {current.size} currents")
    scale = np.abs(current) + DRIVER_FLOOR

    def unpack(p):
        v_p_switch = p[2]
        return {"i_spec": np.exp(p[0]), "i_sat": np.exp(p[1]), "v_p_switch": v_p_switch,
                "i_spec_switch": switch_spec(1 / r_switch, v_p_switch, u_t), "drain_shift": p[3],
                "i_s_drv": np.exp(p[4]), "r_drv": np.exp(p[5]), "i_leak": np.exp(p[6]), "n_leak": p[7],
                "v_far": v_far}

    def relative(p):
        return (driver_dc(x, unpack(p), u_t) - current) / scale

    saturated = float(np.max(current))
    if saturated <= 0:
        raise MeasurementError("the driver sweep never conducts towards the rail")
    lower = [np.log(1e-10), np.log(1e-10), -0.5, -DRAIN_SHIFT_LIMIT, np.log(1e-24), np.log(1.0),
             np.log(1e-24), LEAK_IDEALITY[0]]
    upper = [np.log(1e-2), np.log(1e-4), 1.0, DRAIN_SHIFT_LIMIT, np.log(1e-9), np.log(1e7),
             np.log(1e-6), LEAK_IDEALITY[1]]
    best = None
    for start in (-0.1, 0.1, 0.3):
        result = least_squares(relative, [np.log(2 * saturated), np.log(saturated), start, 0.0,
                                          np.log(1e-18), np.log(1e4), np.log(1e-15), 1.3],
                               bounds=(lower, upper), x_scale=[1.0, 1.0, 0.1, 0.01, 1.0, 1.0, 1.0, 0.1])
        if best is None or result.cost < best.cost:
            best = result
    error = float(np.max(np.abs(relative(best.x))))
    if error > DRIVER_TOLERANCE:
        raise MeasurementError(f"driver fit is poor: {error:.1%} off somewhere on the sweep "
                               f"(at most {DRIVER_TOLERANCE:.0%} of |I| + {DRIVER_FLOOR * 1e9:g} nA)")
    return {name: float(value) for name, value in unpack(best.x).items()}, error


def error_pct(model, transistor):
    """Absolute error of the model against the transistors, in per cent of the latter."""
    if transistor == 0:
        raise MeasurementError("the transistors' figure is zero")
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

    def feed(self, core):
        """R_FEED and the capacitance from FEED to VSS, each positive."""
        feed, devices = feed_devices(core)
        values = self.run("feed", feed_deck(self.header, feed, devices), ("feed_r_ohm", "feed_c_f"))
        if len(values["feed_r_ohm"]) != 1 or len(values["feed_c_f"]) != 1:
            raise MeasurementError("the feed deck did not print one resistance and one capacitance")
        r_feed, c_feed = values["feed_r_ohm"][0], values["feed_c_f"][0]
        if r_feed <= 0 or c_feed <= 0:
            raise MeasurementError(f"R_FEED of {r_feed:.4g} ohm or C on FEED of {c_feed:.4g} F is not positive")
        return {"r_feed": r_feed, "c_feed": c_feed}

    def m2(self, halves, vq, feed):
        """M2's resistance and DRV-side capacitance at rest, and its sweeps with DRV at 0 and VQ:
        a table of FEED, DRV, each half's current from DRV to FEED and each junction's forward
        current."""
        tables = ("model_m2_low.txt", "model_m2_high.txt")
        values = self.run("m2", m2_deck(self.header, halves, vq, self.vdd, tables, feed),
                          ("m2_r_ohm", "m2_c_drv_f"))
        resistance, capacitance = values["m2_r_ohm"], values["m2_c_drv_f"]
        if len(resistance) != 2 or min(resistance) <= 0:
            raise MeasurementError(f"M2 resistance {resistance} is not two positive values")
        if len(capacitance) != 2 or min(capacitance) < 0:
            raise MeasurementError(f"M2's capacitance at DRV {capacitance} is not two values of zero or more")
        names = ("i(vdn)", "i(vdp)", "i(vbn)", "i(vwp)")
        sweep = {"v_g": [], "v_drv": [], "nmos": [], "pmos": [], "nplus": [], "pplus": []}
        for level, table in zip((0.0, vq), tables):
            columns = read_table(self.folder / table, "v-sweep", names)
            count = columns["v-sweep"].size
            expected = int(round((self.vdd + G_SWEEP[1] - G_SWEEP[0]) / G_SWEEP[2])) + 1
            if abs(count - expected) > 1:
                raise MeasurementError(f"{table}: {count} points of G, not {expected}")
            sweep["v_g"] += list(columns["v-sweep"])
            sweep["v_drv"] += [level] * count
            sweep["nmos"] += list(-columns["i(vdn)"])
            sweep["pmos"] += list(-columns["i(vdp)"])
            sweep["nplus"] += list(-columns["i(vbn)"])
            sweep["pplus"] += list(columns["i(vwp)"])
        sweep = {name: np.array(value) for name, value in sweep.items()}
        return {"r_rest": resistance, "c_drv": capacitance, "sweep": sweep}

    def driver(self, core, vq):
        """The driver's admittance at DRV over frequency and its current against DRV in each DATA
        state, M2 left out and the core's rail held at vq."""
        path = self.folder / "model_driver.spice"
        path.write_text(driver_core(core) + driver_top((ROOT / "spice" / "bsm_top.spice").read_text(), core))
        body = (ROOT / "benches" / "deltac.sp").read_text()
        tables = [(f"model_driver_ac_{state}.txt", f"model_driver_dc_{state}.txt", f"model_driver_kick_{state}.txt")
                  for state in ("low", "high")]
        text = driver_deck(self.header, self.netlist, path, body, vq, self.vdd, tables)
        deck_path = self.folder / "model_driver.sp"
        deck_path.write_text(text)
        simulate(self.folder, ("ngspice", "-b", deck_path.name), "model_driver.log")
        found = {}
        for state, (ac_table, dc_table, kick_table) in zip(("low", "high"), tables):
            ac = read_table(self.folder / ac_table, "frequency", (f"y_re_{state}", f"y_im_{state}"))
            dc = read_table(self.folder / dc_table, "v-sweep", (f"i_{state}",))
            kick = read_wrdata(self.folder / kick_table, (f"kick_{state}",))
            found[state] = {"frequency": ac["frequency"],
                            "admittance": ac[f"y_re_{state}"] + 1j * ac[f"y_im_{state}"],
                            "v_drv": dc["v-sweep"], "current": dc[f"i_{state}"],
                            "time": kick["time"], "kick": kick[f"kick_{state}"]}
        return found

    def transistor_power(self):
        body = (ROOT / "benches" / "power.sp").read_text()
        values = self.run("power", deck(self.header, self.netlist, body), ("avg_power_nw", "vq_v"))
        if len(values["avg_power_nw"]) != 1:
            raise MeasurementError("the power bench did not print one average power")
        return values["avg_power_nw"][0]

    def model_power(self, card):
        body = (ROOT / "benches" / "power.sp").read_text()
        text = model_deck(self.header, self.netlist, body, card, power_control(body), supply="vdd_macro")
        values = self.run("model_power", text, ("avg_power_nw",))
        if len(values["avg_power_nw"]) != 1:
            raise MeasurementError("the model's power deck did not print one average power")
        return values["avg_power_nw"][0]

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


def fit_kick(time, current, x, half, u_t, resting):
    """kick and t_kick of one half of the driver from its current from the rail after DATA steps
    into its state at KICK_STEP, with DRV held at x from the rail: the starve device's pinch-off
    voltage jumps by kick times the jump of its drain and recovers in t_kick. half holds the
    DC fit and resting the DC sweep's current at x."""
    if least_squares is None:
        raise MeasurementError("scipy is missing: run through make, which puts build/venv on PATH")
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    after = time >= KICK_STEP + KICK_SKIP
    if np.count_nonzero(after) < 20 or time[-1] < KICK_STEP + 5e-6:
        raise MeasurementError(f"the kick run ends at {time[-1]:.3g} s, too soon after the step at {KICK_STEP:g} s")
    if not resting > 0:
        raise MeasurementError(f"the driver's resting current of {resting:.3g} A at the kick's DRV is not positive")

    # The gate line of the wide starve devices recovers over several us, so the run's own end
    # has not settled. The kick is taken relative to the DC sweep instead.
    ratio = current[after] / resting
    elapsed = time[after] - KICK_STEP
    parts = (half["i_spec"], half["i_sat"], half["v_p_switch"], half["i_spec_switch"], u_t)
    drain_shift = half["drain_shift"]
    rest = half_driver(x, *parts, drain_shift=drain_shift)

    def relative(p):
        shift = p[0] * np.exp(-elapsed / (p[1] * 1e-6))
        return half_driver(x, *parts, shift=shift, drain_shift=drain_shift) / rest - ratio

    result = least_squares(relative, [0.01, 1.0], bounds=([0.0, 0.01], [0.5, 100.0]))
    error = float(np.max(np.abs(relative(result.x))))
    if error > KICK_TOLERANCE:
        raise MeasurementError(f"the driver's current after a DATA step does not follow its kick fit: {error:.1%} off")
    jump = float(half_driver(x, *parts, shift=result.x[0], node=True, drain_shift=drain_shift)[1])
    if jump <= 0:
        raise MeasurementError(f"the starve device's drain does not move at the step ({jump:.3g} V)")
    return {"kick": float(result.x[0]) / jump, "t_kick": float(result.x[1]) * 1e-6}, error


def fit_drive(m2, driver, vq, vdd, u_t, defaults):
    """The .va parameters of M2, its junctions on FEED and the driver, from the M2 and driver runs,
    with the fits' largest errors."""
    values, errors = {}, {}
    sweep = m2["sweep"]
    low, high = M2_FIT_RANGE
    inside = (sweep["v_g"] >= low) & (sweep["v_g"] <= vdd + high)
    halves = {}
    for kind in ("nmos", "pmos"):
        slope = defaults[f"slope_m2_{kind}"]
        halves[kind], errors[f"m2_{kind}"] = fit_m2_half(kind, sweep["v_g"][inside], sweep["v_drv"][inside],
                                                         sweep[kind][inside], vdd, slope, u_t)
        values.update({f"i_spec_m2_{kind}": halves[kind]["i_spec"], f"v_t0_m2_{kind}": halves[kind]["v_t0"],
                       f"theta_m2_{kind}": halves[kind]["theta"]})
    for level, measured in zip((0.0, vq), m2["r_rest"]):
        fitted = m2_rest_resistance(halves, level, vdd, u_t)
        if abs(fitted / measured - 1) > M2_REST_TOLERANCE:
            raise MeasurementError(f"the fitted M2 has {fitted:.4g} ohm at rest at {level:.3g} V against "
                                   f"{measured:.4g} ohm (at most {M2_REST_TOLERANCE:.0%} apart)")
    errors["m2_rest"] = [m2_rest_resistance(halves, level, vdd, u_t) for level in (0.0, vq)]

    # the n+ is forward with G below VSS, the p+ with G above VDD; take each from DRV at 0
    at_rest = sweep["v_drv"] == 0
    for name, across in (("nplus", -sweep["v_g"]), ("pplus", sweep["v_g"] - vdd)):
        found, errors[name] = fit_junction(across[at_rest], sweep[name][at_rest], u_t)
        values.update({f"i_s_{name}": found["i_s"], f"n_{name}": found["n"], f"r_{name}": found["r"]})

    own = []
    for state, edge, rail in (("low", "fall", 0.0), ("high", "rise", vq)):
        run = driver[state]
        ac, errors[f"driver_ac_{state}"] = fit_driver_ac(run["frequency"], run["admittance"])
        if state == "low":
            x, current = run["v_drv"], run["current"]
        else:
            x, current = vq - run["v_drv"], -run["current"]
        inside = (x >= DRIVER_FIT_RANGE[0]) & (x <= DRIVER_FIT_RANGE[1])
        dc, errors[f"driver_dc_{state}"] = fit_driver_dc(x[inside], current[inside], ac["r_switch"], u_t, vq)
        sign = 1 if state == "low" else -1
        held = vq / 2 if state == "low" else vq - vq / 2
        order = np.argsort(x)
        resting = float(np.interp(held, x[order], current[order]))
        kick, errors[f"driver_kick_{state}"] = fit_kick(run["time"], sign * run["kick"], held, dc, u_t, resting)
        values.update({f"i_{edge}": dc["i_sat"], f"i_spec_{edge}": dc["i_spec"],
                       f"c_starve_{edge}": ac["c_starve"], f"i_spec_switch_{edge}": dc["i_spec_switch"],
                       f"v_p_switch_{edge}": dc["v_p_switch"], f"drain_shift_{edge}": dc["drain_shift"],
                       f"i_s_drv_{edge}": dc["i_s_drv"], f"r_drv_{edge}": dc["r_drv"],
                       f"i_leak_{edge}": dc["i_leak"], f"n_leak_{edge}": dc["n_leak"],
                       f"kick_{edge}": kick["kick"], f"t_kick_{edge}": kick["t_kick"]})
        errors[f"g_rest_{state}"] = ac["g_rest"]
        own.append(ac["c_drv"])
    values["c_drv"] = float(np.mean(own) + np.mean(m2["c_drv"]))
    return values, errors


def fit_flavour(bench, flavour, devices, netlist, shared, defaults):
    """Every parameter of the .va for one flavour of M1, and the model against the transistors."""
    names = list(defaults)
    edge = bench.transistor_edge(flavour, netlist)
    delta_c, shunt_r = bench.transistor_deltac(flavour, netlist)
    c, g = bench.cv(flavour, devices)
    c_series, r_series = series_equivalent(c, g)
    levels = (edge["low"], edge["high"])
    params, cv_error = fit_cv(SWEEP, c_series, levels)
    loss, loss_error = fit_loss(SWEEP, g, params, levels)
    params.update(loss)

    values = {name: defaults[name] for name in FIXED}
    values.update(shared)
    values.update(params)
    values["vq"] = edge["vq"]
    values["i_supply"] = edge["i_supply"]

    # starved currents from the driver's DC sweep, trimmed on the model's edge
    swept = {key: values[f"i_{key}"] for key in ("rise", "fall")}
    for _ in range(4):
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
        trim = values[f"i_{key}"] / swept[key]
        if not TRIM_WINDOW[0] <= trim <= TRIM_WINDOW[1]:
            raise MeasurementError(f"{flavour}: the {key} needs {trim:.3g} times the starved current of the "
                                   f"DC sweep, outside {TRIM_WINDOW[0]:g} to {TRIM_WINDOW[1]:g}")

    model_delta_c, model_shunt_r = bench.model_deltac(flavour, model_card(values, names))
    for state, model_r, transistor_r in zip(("low", "high"), model_shunt_r, shunt_r):
        if not 1 / LOSS_FACTOR <= model_r / transistor_r <= LOSS_FACTOR:
            raise MeasurementError(f"{flavour}: the model's shunt resistance with DATA {state} is "
                                   f"{model_r:.3g} ohm against the transistors' {transistor_r:.3g}")
    return {"values": values, "fitted": [name for name in names if name not in FIXED],
            "cv": (c, g, r_series), "cv_error": cv_error, "loss_error": loss_error,
            "trim": {key: values[f"i_{key}"] / swept[key] for key in swept},
            "transistor": {"delta_c_ff": delta_c, "shunt_r_ohm": shunt_r, **edge},
            "model": {"delta_c_ff": model_delta_c, "shunt_r_ohm": model_shunt_r, **model}}


def model_y(params, v):
    """Im(Y)/omega and Re(Y) of the model's M1 branch, C(V) behind its series resistance, on the sweep."""
    c = varactor.capacitance(v, params)
    y = 1 / (series_resistance(v, params) + 1 / (1j * OMEGA * c))
    return y.imag / OMEGA, y.real


def fixed_capacitance(name, value):
    """A fixed capacitance from the deck with M1 left out; one within ZERO_CAPACITANCE of zero,
    as on a schematic without wiring, is none."""
    if abs(value) < ZERO_CAPACITANCE:
        return 0.0
    if value < 0:
        raise MeasurementError(f"{name} of {value * 1e15:.4g} fF is negative")
    return float(value)


def write_outputs(folder, corner, vdd, temp, results, power):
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
            "shunt_r_ohm": rf["transistor"]["shunt_r_ohm"],
            "power_nw": power["transistor"]},
        "model": {
            "delta_c_ff": rf["model"]["delta_c_ff"],
            "delta_c_plain_ff": plain["model"]["delta_c_ff"],
            "t_rise_us": rf["model"]["t_rise"] * 1e6,
            "t_fall_us": rf["model"]["t_fall"] * 1e6,
            "t_rise_plain_us": plain["model"]["t_rise"] * 1e6,
            "t_fall_plain_us": plain["model"]["t_fall"] * 1e6,
            "shunt_r_ohm": rf["model"]["shunt_r_ohm"],
            "power_nw": power["model"]}}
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


def report(results, power, drive):
    """The figures as 'name = number' lines, the RF device first, then the power and the fits of
    the drive."""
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
                  (f"cv_error{suffix}_pct", result["cv_error"] * 100),
                  (f"loss_error{suffix}_pct", result["loss_error"] * 100)]
        lines += [(f"shunt_r{suffix}_ohm", value) for value in transistor["shunt_r_ohm"]]
        lines += [(f"model_shunt_r{suffix}_ohm", value) for value in model["shunt_r_ohm"]]
        lines += [(f"edge_trim_{key}{suffix}", value) for key, value in result["trim"].items()]
        prefix = "fit_" if flavour == "rf" else "fit_plain_"
        lines += [(prefix + name, result["values"][name]) for name in result["fitted"]]
    lines += [("power_error_pct", error_pct(power["model"], power["transistor"])),
              ("power_nw", power["transistor"]), ("model_power_nw", power["model"])]
    for name, value in drive.items():
        if name == "m2_rest":
            lines += [(f"model_r_m2_{state}_ohm", r) for state, r in zip(("low", "high"), value)]
        elif name.startswith("g_rest"):
            lines.append((f"driver_{name}_us", value * 1e6))
        else:
            lines.append((f"{name}_error_pct", value * 100))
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
        m2 = bench.m2(m2_halves(core), vq, feed_resistor(core)[0])
        driver = bench.driver(core, vq)
        shared, drive = fit_drive(m2, driver, vq, vdd, thermal_voltage(temp), defaults)
        shared.update(bench.feed(core))
        shared.update({"c_in": c_in, "c_ant": fixed_capacitance("c_ant", np.mean(fixed["fixed_c_ant_f"])),
                       "c_g": fixed_capacitance("c_g", np.mean(fixed["fixed_c_g_f"]))})

        results = {"rf": fit_flavour(bench, "rf", devices, netlist, shared, defaults),
                   "plain": fit_flavour(bench, "plain", plain_devices.splitlines(), plain_path,
                                        shared, defaults)}
        power = {"transistor": bench.transistor_power(),
                 "model": bench.model_power(model_card(results["rf"]["values"], list(defaults)))}
        print(f"m1_devices = {len(devices)}")
        print(f"c_in_drawn_um2 = {area:.6g}")
        for state, value in zip(("low", "high"), fixed["fixed_c_g_f"]):
            print(f"c_g_{state}_ff = {value * 1e15:.6g}")
        for state, value in zip(("low", "high"), m2["r_rest"]):
            print(f"r_m2_{state}_ohm = {value:.6g}")
        print(f"r_feed_ohm = {shared['r_feed']:.6g}")
        print(f"c_feed_ff = {shared['c_feed'] * 1e15:.6g}")
        print(report(results, power, drive))
        write_outputs(folder, corner, vdd, temp, results, power)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
