# bsm868

bsm868 is a PSK backscatter modulator macro for a passive 868 MHz UHF RFID tag on IHP SG13G2.
An lv NMOS varactor M1, with drain, source and bulk at VSS, hangs off the antenna node ANT through
a MIM capacitor C_IN. DATA moves the gate of M1 between VSS (depletion, low capacitance) and a
regulated quiet rail VQ near 0.75 V (strong inversion, high capacitance), so the antenna sees a
capacitance step of more than 200 fF. The gate is driven from VQ and never from the logic supply,
so noise on VDD stays off the reflected phase. The topology follows G. De Vita, F. Bellatalla and
G. Iannaccone, "Ultra-low power PSK backscatter modulator for UHF and microwave RFID
transponders", Microelectronics Journal, 2005, Section 2.

```
VDD ──┬───────────────────┬──────────────────────────────────────────────┐
      │                   │                                              │
 bsm_reference ─IB_REG─► bsm_regulator ──VQ──► bsm_core                  │
 beta multiplier,         OTA with diode        DATA ► pre-inverter ► starved inverter ─DRV─ M2 ─G─┬─ C_IN ─ ANT
 start-up ─────IB_DRV──────────────────────────► starve mirrors                                     M1
      │                   │ PMOS pass, C_Q                                                         VSS
VSS ──┴───────────────────┴──────────────────────────────────────────────┘
```

## Results

All figures below come from the schematic (transistors, no layout extracted yet) in run A, the
`signoff run signoff/bsm868.toml` inside `bash .ci/run` on a clean clone of commit 20b01dc on
2026-12-24. It ended SIGNOFF OPEN with every row met and only the model row open. Corners are
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.1 V, 0 C, res and cap wcs) and fast_hot (ff, 1.32 V,
70 C, bcs). Mismatch is 30 fixed-seed samples at typical.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| delta_c, rfmode 1 / rfmode 0 (fF) | at least 174 | 240.3 / 216.3 | 248.4 / 222.2 | 226.5 / 204.8 | schematic, run A |
| shunt_r, worse state (kohm) | at least 10 (stretch 20) | 25.0 | 23.8 | 24.9 | schematic, run A |
| delta_c_supply (%) | at most 5 | 0.09 | 0.10 | 0.08 | schematic, run A |
| ripple (mV p-p) | at most 10 (stretch 5) | 0.13 | 0.14 | 0.18 | schematic, run A |
| regulator_pm, worse DATA state (deg) | at least 45 | 65.6 | 65.7 | 81.9 | schematic, run A |
| transition, rise and fall, rfmode 1 (us) | 1.5 to 5 | 2.67, 2.72 | 3.66, 3.73 | 1.85, 1.85 | schematic, run A |
| transition, rise and fall, rfmode 0 (us) | 1.5 to 5 | 2.53, 2.58 | 3.51, 3.58 | 1.73, 1.74 | schematic, run A |
| transition_mismatch, every edge of both flavours (us) | 1.5 to 5 | 2.26 to 3.10 | | | schematic, run A |
| rail_mismatch, mean +/- 3 sigma (V) | 0.60 to 0.90 | 0.733 to 0.785 | | | schematic, run A |
| startup, rail ratio | 0.97 to 1.03 | 1.00 | 1.00 | 1.00 | schematic, run A |
| power (nW) | at most 250 | 112.5 | | | schematic, run A |
| pattern, bit errors | 0 | 0 | 0 | 0 | schematic, run A |
| model_delta_c (%) | at most 5 | open | open | open | the model is not built yet |

Two planted faults were caught in the same run. bypass_pre_inverter drives the starved inverter
from DATA itself and fails pattern_typical. startup_wrong_line wires the start-up injector to the
PMOS gate line and fails startup.

One weakness is known and open. VQ rests on the difference between hv and lv NMOS gate-source
voltages, which cancels over the three corners because they move both device types together. A
review deck outside the repository skewed them apart (lv ss, hv ff) at slow_cold and 1.1 V, and
found VQ at 0.562 V and a rising gate edge of 6.05 us, over the 5 us limit. The case is listed in
signoff/pending as vref_process_skew, and the design review keeps the details.

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells into build/netlist and runs the pattern bench at typical, printing the bits sent and read |
| `make check` | Runs the Python tests and the whole of `signoff run signoff/bsm868.toml`, then prints signoff/pending |

Both install their Python packages into build/venv. `bash .ci/run` installs the system packages and
calls `make check`.

## Tools

The build needs ngspice 45, xschem 3.4, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv,
GNU make and patch, and `signoff`, the sign-off command of this machine. `signoff run` judges every
row of the specification at every corner. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF
OPEN means that everything that fails is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells bsm_reference, bsm_regulator and bsm_core with their symbols. Each .sch is typed out by the script beside it (`python3 xschem/CELL_sch.py`), which holds the sizes and their reasons |
| spice/ | bsm_top, hand-written |
| benches/ | ngspice decks deltac, transition, ripple, loop, startup, power and pattern |
| bsm/ | Python measurements (the pattern decoder), tests in tests/ |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design review and failure notes |

## Bench CPU time

One ngspice thread at typical, with no mismatch samples, measured with `/usr/bin/time` around
`signoff sim signoff/bsm868.toml BENCH --corner typical --samples 0` on 2026-12-24 (transition after it gained the rfmode 0 pass).

| Bench | CPU time (s) |
|---|---|
| deltac | 3.1 |
| transition | 9.6 |
| ripple | 15.2 |
| loop | 2.4 |
| startup | 8.7 |
| power | 15.8 |
| pattern | 62.2 |

Run A, the whole of `bash .ci/run` on a clean clone with an empty HOME, took 3 min 54 s of wall
time on 8 cores. That covers the system and Python packages, the netlists, the 17 Python tests
and the whole sign-off run with both planted faults.
Run B, the same command on a clean clone of commit 2f17a75 (the schematic scripts reworked, with
byte-identical schematics), took 92 s of wall time on the same machine and ended SIGNOFF OPEN in
the same way, with the stretch figures of the table (23.8 kohm, 0.18 mV) printed again. Its log
times only the whole run, so where the difference from run A lies was not measured.
Run C, the same command on a clean clone of commit 7d8da89 (terminal labelling moved into the
shared sheet writer, schematics again byte-identical), took 105 s and ended the same way.
