#!/usr/bin/env python3
"""Type out bsm_core.sch and bsm_core.sym beside this script, or into the folder given as its one argument."""
import sys
from pathlib import Path

from sheet import Sheet

SIZES = {
    "m1_w": "3u", "m1_l": "1u", "m1_count": 16,
    "cin_w": "23u", "cin_l": "23u",
    "m2n_l": "4u", "m2p_l": "1u",
    "mirror_l": "8u", "unit_w": "0.5u", "starve_ng": 24, "starve_w": "12u",
    "pmos_unit_w": "0.5u", "pstarve_w": "10.5u", "pstarve_ng": 21,
    "switch_w": "0.5u", "switch_l": "0.13u",
}

PR = "sg13g2_pr"
sheet = Sheet("bsm_core_sch.py", -400, -640)


def text(x, y, words, size=0.3):
    sheet.text(x, y, words, size)


def mos(sym, x, y, name, d, g, s, b, w, l, ng=1, model="sg13_lv_nmos", extra=""):
    attrs = f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X{extra}"
    sheet.mos(f"{PR}/{sym}.sym", x, y, attrs, d, g, s, b)


def two_pin(sym, x, y, name, plus, minus, attrs):
    sheet.two_pin(f"{PR}/{sym}.sym", x, y, f"name={name} {attrs}", plus, minus)


# PORTS
for index, port in enumerate(["ANT", "DATA", "VQ", "IB_DRV", "VSS"]):
    pin = "ipin" if port in ("DATA", "IB_DRV") else "iopin"
    sheet.place(f"{pin}.sym", -400, -300 + 40 * index, f"name=p{index + 1} lab={port}")

# BIAS MIRROR
text(-300, -560, "starve bias")
mos("sg13_lv_nmos", -300, -400, "MN_DIODE", "IB_DRV", "IB_DRV", "VSS", "VSS",
    SIZES["unit_w"], SIZES["mirror_l"])
mos("sg13_lv_nmos", -150, -400, "MN_LEG", "BIAS_P", "IB_DRV", "VSS", "VSS",
    SIZES["unit_w"], SIZES["mirror_l"])
mos("sg13_lv_pmos", -150, -250, "MP_DIODE", "BIAS_P", "BIAS_P", "VQ", "VQ",
    SIZES["pmos_unit_w"], SIZES["mirror_l"], model="sg13_lv_pmos")
text(-330, -500, "10 nA from IB_DRV. Long channels keep the edge inside its window under mismatch.", 0.2)

# PRE-INVERTER
text(50, -560, "pre-inverter")
mos("sg13_lv_pmos", 50, -450, "MP_PRE", "DATA_INV", "DATA", "VQ", "VQ", "0.15u", "0.13u",
    model="sg13_lv_pmos")
mos("sg13_lv_nmos", 50, -350, "MN_PRE", "DATA_INV", "DATA", "VSS", "VSS", "0.15u", "0.13u")
text(20, -290, "DATA swings to VDD above VQ, which holds MP_PRE off.", 0.2)

# STARVED INVERTER
text(250, -560, "starved inverter")
mos("sg13_lv_pmos", 250, -480, "MP_STARVE", "STARVE_P", "BIAS_P", "VQ", "VQ",
    SIZES["pstarve_w"], SIZES["mirror_l"], ng=SIZES["pstarve_ng"], model="sg13_lv_pmos")
mos("sg13_lv_pmos", 250, -380, "MP_SWITCH", "DRV", "DATA_INV", "STARVE_P", "VQ",
    SIZES["switch_w"], SIZES["switch_l"], model="sg13_lv_pmos")
mos("sg13_lv_nmos", 250, -280, "MN_SWITCH", "DRV", "DATA_INV", "STARVE_N", "VSS",
    SIZES["switch_w"], SIZES["switch_l"])
mos("sg13_lv_nmos", 250, -180, "MN_STARVE", "STARVE_N", "IB_DRV", "VSS", "VSS",
    SIZES["starve_w"], SIZES["mirror_l"], ng=SIZES["starve_ng"])
text(330, -480, "21 units of MP_DIODE", 0.2)
text(330, -180, "24 units of MN_DIODE", 0.2)
text(330, -130, "The ratios are set by simulation to centre the typical edge near 2.7 us. The planned 1:32 gave 1.7 to 1.9 us.", 0.2)

# OUTPUT RESISTOR M2
text(500, -560, "M2")
mos("sg13_lv_nmos", 500, -450, "MN_M2", "DRV", "VQ", "G", "VSS", "0.15u", SIZES["m2n_l"])
mos("sg13_lv_pmos", 500, -330, "MP_M2", "G", "VSS", "DRV", "VQ", "0.15u", SIZES["m2p_l"],
    model="sg13_lv_pmos")
text(470, -270, "NMOS passes the low level and PMOS the high one, 100 to 200 kohm each way.", 0.2)

# COUPLING CAPACITOR
text(700, -560, "C_IN")
two_pin("cap_cmim", 700, -450, "C_IN", "G", "ANT",
        f"model=cap_cmim w={SIZES['cin_w']} l={SIZES['cin_l']} m=1 spiceprefix=X")
text(720, -400, "Bottom plate on ANT to keep its parasitic off G", 0.2)

# VARACTOR
text(-300, 0, "varactor M1")
for index in range(SIZES["m1_count"]):
    x = -300 + 150 * (index % 8)
    y = 100 + 150 * (index // 8)
    mos("sg13_lv_rf_nmos", x, y, f"M1_{index + 1}", "VSS", "G", "VSS", "VSS",
        SIZES["m1_w"], SIZES["m1_l"], extra=" rfmode=\\{m1_rfmode\\} lvs_model=rfnmos")
text(-300, 400, "One instance per drawn RF cell. Splitting keeps the gate and bulk resistance low enough for the shunt resistance at ANT.", 0.2)

# MODEL FLAVOUR
sheet.place("code.sym", -300, 500, 'name=flavour only_toplevel=false value=".param m1_rfmode=1"')

# WIRE LOADS
text(900, -560, "wire loads")
two_pin("cap_cpara", 900, -450, "CP_ANT", "ANT", "VSS", "model=cparasitic C=20f spiceprefix=X")
two_pin("cap_cpara", 1000, -450, "CP_G", "G", "VSS", "model=cparasitic C=30f spiceprefix=X")
two_pin("cap_cpara", 1100, -450, "CP_DRV", "DRV", "VSS", "model=cparasitic C=5f spiceprefix=X")

out = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent)
sheet.write(f"{out}/bsm_core.sch")

symbol = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
          'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
          "V {}", "S {}", "E {}",
          "B 4 -80 -80 80 80 {}",
          "T {@symname} -40 -100 0 0 0.3 0.3 {}",
          "T {@name} -40 85 0 0 0.2 0.2 {}"]
pins = [("ANT", "inout", 100, -40), ("DATA", "in", -100, -40), ("VQ", "inout", -100, 0),
        ("IB_DRV", "in", -100, 40), ("VSS", "inout", 100, 40)]
for name, direction, x, y in pins:
    symbol.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    edge = 80 if x > 0 else -80
    symbol.append(f"L 4 {edge} {y} {x} {y} {{}}")
    tx = edge - 10 if x > 0 else edge + 10
    symbol.append(f"T {{{name}}} {tx} {y - 6} 0 {1 if x > 0 else 0} 0.2 0.2 {{}}")
with open(f"{out}/bsm_core.sym", "w") as handle:
    handle.write("\n".join(symbol) + "\n")
