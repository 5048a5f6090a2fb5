#!/usr/bin/env python3
"""Type out bsm_reference.sch beside this script, or into the folder given as its one argument: kit devices with a label on every terminal."""
import sys
from pathlib import Path

from sheet import Sheet

sheet = Sheet("bsm_reference_sch.py")


def text(x, y, words, size=0.2):
    sheet.text(x, y, words.replace("|", "\n"), size)


def mos(kind, x, y, name, d, g, s, b, w, l, note=None):
    sheet.mos(f"sg13g2_pr/sg13_lv_{kind}.sym", x, y,
              f"name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_{kind} spiceprefix=X", d, g, s, b)
    if note:
        text(x - 40, y + 40, note)


def two_pin(symbol, x, y, attributes, top, bottom, note=None):
    sheet.two_pin(f"sg13g2_pr/{symbol}.sym", x, y, attributes, top, bottom)
    if note:
        text(x - 40, y + 40, note)


# PORTS
for index, port in enumerate(["VDD", "VSS", "IB_REG", "IB_DRV"]):
    sheet.place("iopin.sym", -400, -300 + 40 * index, f"name=p{index + 1} lab={port}")

text(-400, -360, "PORTS", 0.3)

# CORE CELL
text(0, -400, "BETA MULTIPLIER K = 4", 0.3)
mos("pmos", 0, -300, "MP1", "pgate", "pgate", "VDD", "VDD", "2u", "20u", "pmos diode")
mos("pmos", 200, -300, "MP2", "ngate", "pgate", "VDD", "VDD", "2u", "20u", "mirror into ngate")
mos("nmos", 0, -100, "MN1", "ngate", "ngate", "VSS", "VSS", "1u", "40u",
    "long unit keeps ngate above 0.14 V|at fast_hot, so MN1 stays saturated")
for index in range(4):
    mos("nmos", 250 + 160 * index, -100, f"MN{index + 2}", "pgate", "ngate", "rtop", "VSS", "1u", "40u",
        "K = 4 as repeated units" if index == 0 else None)
two_pin("rppd", 250, 100, "name=R1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=49 m=1",
        "rtop", "VSS", "about 5.1 Mohm in 50 legs of 200 um|rppd, not rhigh, to keep the corner spread narrow")

# OUTPUT MIRRORS
text(1000, -400, "OUTPUT MIRRORS", 0.3)
mos("pmos", 1000, -300, "MP3", "IB_REG", "pgate", "VDD", "VDD", "2u", "20u", "same unit as MP1")
mos("pmos", 1200, -300, "MP4", "IB_DRV", "pgate", "VDD", "VDD", "2u", "20u")

# START-UP
text(0, 300, "START-UP", 0.3)
mos("pmos", 0, 400, "MS1", "ngate", "start", "VDD", "VDD", "0.3u", "2u",
    "injects while start is low")
mos("pmos", 200, 400, "MS2", "start", "pgate", "VDD", "VDD", "0.3u", "20u",
    "copy of the branch current")
mos("nmos", 400, 400, "MS3", "start", "VSS", "VSS", "VSS", "0.15u", "60u",
    "off device as a pull-down|L = 60u keeps its leakage near 0.3 nA at fast_hot")
two_pin("cap_cmim", 750, 400, "name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X", "start", "VSS",
        "Holds start low through a fast VDD ramp.|Without it start couples up to 0.9 V|and slow_cold then starts 0.6 ms late.")

# WIRE LOAD
text(1100, 300, "WIRE LOAD", 0.3)
two_pin("cap_cpara", 1100, 400, "name=C2 model=cparasitic C=10f spiceprefix=X", "pgate", "VSS")
two_pin("cap_cpara", 1250, 400, "name=C3 model=cparasitic C=5f spiceprefix=X", "ngate", "VSS")

out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
sheet.write(out / "bsm_reference.sch")
