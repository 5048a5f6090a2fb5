"""Command bench: the depth and the gate edges with M1 as the plain device (rfmode 0).

The extracted core keeps M1 as the RF device, which has more gate capacitance than the plain
one. The plain flavour gives the least depth and the fastest edge, so the same decks run again
on a copy of the netlist in which every rfmode=1 becomes rfmode=0.
"""

import os
import re
import sys
from pathlib import Path

from bsm.ngspice import simulate, spiceinit
from bsm.waveform import MeasurementError, read_values

DECKS = {
    "deltac": ("delta_c_ff", "vq_v"),
    "transition": ("t10_90_us", "rail_v"),
}
ROOT = Path(__file__).resolve().parents[1]
RF_DEVICE = re.compile(r"(?<=\s)rfmode=1(?=\s|$)", re.MULTILINE)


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


def run(folder, name, text):
    """Write and simulate one deck of the plain flavour; its log's text."""
    path = folder / f"plain_{name}.sp"
    path.write_text(text)
    return simulate(folder, ("ngspice", "-b", path.name), f"plain_{name}.log")[0]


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
        (folder / ".spiceinit").write_text(spiceinit(os.environ.get("PDK_ROOT", "")))
        print(f"plain_devices = {count}")
        for name, names in DECKS.items():
            body = (ROOT / "benches" / f"{name}.sp").read_text()
            values = read_values(run(folder, name, deck(header, plain_path, body)), names, name)
            for figure in names:
                for value in values[figure]:
                    print(f"{figure} = {value:.6g}")
    except MeasurementError as error:
        print(f"flavour: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
