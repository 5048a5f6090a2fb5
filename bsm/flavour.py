"""Command bench: the depth and the gate edges with M1 as the plain device (rfmode 0).

The extracted core keeps M1 as the RF device, which has more gate capacitance than the plain
one. The plain flavour gives the least depth and the fastest edge, so the same decks run again
on a copy of the netlist in which every rfmode=1 becomes rfmode=0.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from bsm.waveform import MeasurementError

DECKS = {
    "deltac": ("delta_c_ff", "vq_v"),
    "transition": ("t10_90_us", "rail_v"),
}
ROOT = Path(__file__).resolve().parents[1]
RF_DEVICE = re.compile(r"(?<=\s)rfmode=1(?=\s|$)", re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def plain_netlist(text):
    """The netlist with every RF device made plain, and how many were changed."""
    plain, count = RF_DEVICE.subn("rfmode=0", text)
    if count == 0:
        raise MeasurementError("no device with rfmode=1 in the netlist")
    return plain, count


def deck(header, netlist, body):
    """A bench deck on the given header and netlist, its own include of them dropped."""
    lines = body.splitlines()
    title, rest = lines[0], [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {ROOT / 'spice' / 'bsm_top.spice'}"] + rest) + "\n"


def figures(log, names):
    """Every value printed under each name, in order; a name that is missing fails."""
    found = {name: [] for name in names}
    for name, value in FIGURE.findall(log):
        if name in found:
            try:
                found[name].append(float(value))
            except ValueError:
                raise MeasurementError(f"{name} = {value} is no number") from None
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)} in the run")
    return found


def spiceinit(folder):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{models / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text):
    path = folder / f"plain_{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"plain_{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|Error|ERROR)", line)]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {path.name}: {(errors or ['exit status %d' % result.returncode])[0]}")
    return log


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"flavour: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        if not netlist.is_file():
            raise MeasurementError(f"{netlist}: netlist missing")
        plain, count = plain_netlist(netlist.read_text())
        plain_path = folder / "plain.spice"
        plain_path.write_text(plain)
        spiceinit(folder)
        print(f"plain_devices = {count}")
        for name, names in DECKS.items():
            body = (ROOT / "benches" / f"{name}.sp").read_text()
            values = figures(run(folder, name, deck(header, plain_path, body)), names)
            for figure in names:
                for value in values[figure]:
                    print(f"{figure} = {value:.6g}")
    except MeasurementError as error:
        print(f"flavour: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
