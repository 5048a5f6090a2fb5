# bsm868

bsm868 is a PSK backscatter modulator macro for a passive 868 MHz UHF RFID tag on IHP SG13G2.
An lv NMOS varactor M1, with drain, source and bulk at VSS, hangs off the antenna node ANT through
a MIM capacitor C_IN. DATA moves the gate G of M1 between VSS (depletion, low capacitance) and a
regulated quiet rail VQ near 0.75 V (strong inversion, high capacitance), so the antenna sees a
capacitance step of about 200 fF. The gate is driven from VQ and never from the logic supply, so
noise on VDD stays off the reflected phase. The topology follows G. De Vita, F. Bellatalla and
G. Iannaccone, "Ultra-low power PSK backscatter modulator for UHF and microwave RFID
transponders", Microelectronics Journal, 2005, Section 2.

```
VDD ──┬───────────────────┬─────────────────────────────────────────────────────────────┐
      │                   │                                                             │
 bsm_reference ─IB_REG─► bsm_regulator ──VQ──► bsm_core                                 │
 beta multiplier,         lv PMOS VSG + PTAT    DATA ► pre-inverter ► starved inverter ─DRV─ M2 ─FEED─ R_FEED ─G─┬─ C_IN ─ ANT
 start-up ─────IB_DRV──────────────────────────► starve mirrors     (PMOS well on VDD)           │               M1
      │                   │ OTA, PMOS pass, C_Q                                                 C_FEED           VSS
                                                                                                 VSS
VSS ──┴───────────────────┴─────────────────────────────────────────────────────────────┘
```

VQ rests on one lv PMOS source-gate voltage plus the reference's PTAT current in rppd, the
resistor type of the beta multiplier, so it holds when the kit draws its lv and hv devices apart.
M2 is a thick-oxide NMOS (sg13_hv_nmos, 0.3/2 um) gated from VDD beside an lv PMOS gated from VSS,
and it feeds G through R_FEED (rhigh, about 180 kohm) with C_FEED (cmim, 54 fF) from its side to
VSS. A reader keeps its carrier on while the tag answers, and G swings about 0.8 of ANT in the
low state. The filter lets about 1/50 of that swing reach M2, so M2's channels and junctions no
longer rectify the carrier and G's mean stays at its held level. The PMOS half of M2 has its well
on VDD, which bsm_core takes as a sixth pin, so that its junctions cannot pump VQ.

| Pin | Direction | Level |
|---|---|---|
| ANT | inout | RF, up to 1.405 V peak (section "Largest ANT amplitude") |
| DATA | input | 0 or VDD, from the tag's logic. High puts G at VQ (high capacitance) |
| VDD | supply | 1.1 to 1.32 V, rectified and noisy |
| VSS | ground | 0 V, substrate |

## Results

All figures below come from run K, the `signoff run` of both configurations inside `bash .ci/run`
on a clean clone of commit 6d08c34 with an empty HOME, on 2026-12-25. It ended SIGNOFF PASS for
bsm868 and for bsm_core. In bsm868 every bench runs with bsm_core extracted from its layout (each
run's cells netlist says "bsm_core, extracted by Magic") and the reference and regulator as
schematics. signoff's own table labels these rows "met on the schematic", because two of the cells
are schematics. Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.1 V, 0 C, res and cap wcs)
and fast_hot (ff, 1.32 V, 70 C, bcs). Mismatch is 30 fixed-seed samples at typical. Where a bench
sweeps VDD itself, the table gives the least figure of the sweep.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| delta_c (fF) | at least 174 | 221.4 | 231.6 | 206.9 | extracted core, run K |
| delta_c_plain, M1 as the plain device (fF) | at least 174 | 196.4 | 204.6 | 184.2 | extracted core, run K |
| shunt_r, worse state (kohm) | at least 10 (stretch 20) | 24.4 | 23.9 | 24.2 | extracted core, run K |
| delta_c_supply (%) | at most 5 | 0.12 | 0.13 | 0.13 | extracted core, run K |
| ripple (mV p-p) | at most 10 (stretch 5) | 0.60 | 0.57 | 0.28 | extracted core, run K |
| regulator_pm, both DATA states, unloaded and under the edge current (deg) | at least 45 | 63.9 to 89.6 | 64.9 to 89.2 | 80.7 to 91.1 | extracted core, run K |
| transition, rise and fall (us) | 1.5 to 5 | 2.62, 2.64 | 3.71, 3.79 | 1.79, 1.77 | extracted core, run K |
| transition_plain, rise and fall (us) | 1.5 to 5 | 2.51, 2.53 | 3.58, 3.66 | 1.69, 1.68 | extracted core, run K |
| transition_mismatch, every edge (us) | 1.5 to 5 | 2.18 to 3.12 | | | extracted core, run K |
| transition_plain_mismatch, every edge (us) | 1.5 to 5 | 2.09 to 2.99 | | | extracted core, run K |
| rail_mismatch, mean +/- 3 sigma (V) | 0.60 to 0.90 | 0.703 to 0.770 | | | extracted core, run K |
| startup, rail ratio | 0.97 to 1.03 | 1.00 | 1.00 | 1.00 | extracted core, run K |
| power (nW) | at most 250 | 146.5 | | | extracted core, run K |
| pattern, bit errors | 0 | 0 | 0 | 0 | extracted core, run K |
| pattern_depth, the depth that the decoder reads at -20 dBm (fF) | at least 174 | 224.1 | 240.3 | 195.7 | extracted core, run K |
| model_delta_c, RF and plain device (%) | at most 5 | 0.59, 0.56 | 0.63, 0.60 | 0.45, 0.39 | model against extracted core, run K |
| model_delta_c_depth, the model's own delta-C (fF) | at least 174 | 222.8 | 233.1 | 208.1 | model, run K |
| model_power, the model's power at 40 kbps against the transistors' (%) | at most 5 | 0.52 | 0.17 | 0.19 | model against extracted core, run K |
| bsm_core delta_c, the core alone with VQ from the corner (fF) | at least 174 | 221.9 (VQ 0.75 V) | 222.2 (VQ 0.60 V) | 201.9 (VQ 0.60 V) | extracted core, signoff/bsm_core.toml, run K |

pattern_depth and model_power are the project's own rows. The first holds the depth that a reader
sees in the pattern bench's bursts, which falls with amplitude (section "Largest ANT amplitude").
The second compares the model's average supply power at 40 kbps with the power bench's method on
the transistors at the same corner (146.5, 110.9 and 212.5 nW on the transistors).

VQ is 0.740, 0.753 and 0.744 V at typical, slow_cold and fast_hot (transition bench). The loop
bench loads VQ with the peak current of a rising edge at its own corner, 0.41, 0.30 and 0.58 uA,
under which VQ sits at 0.648, 0.675 and 0.617 V: the regulator does not hold VQ at that load, and
its loaded margin is taken there. The core alone is clean in DRC, matches in LVS and has an area
of 3696 um2.

The deltac bench also reads ANT at 2.45 GHz, with no row: the depth is 220.7, 230.8 and 207.2 fF
at typical, slow_cold and fast_hot (the reference paper gives 130 fF there), but with DATA high
the shunt resistance is only 3.4 to 3.5 kohm (9.0 to 10.5 kohm with DATA low), under the 10 kohm
that the 868 MHz row asks. The datasheet's section "2.45 GHz" has the table.

With the error control's own steps in its bursts, the pattern bench read its depth 4.5 to 4.7 %
high at -20 dBm and 20 to 21 % high at -5 dBm. The bursts now pace the steps, and the depth lies
within 0.21 % of the same bench at steps of about 1 ps at both levels and the three corners
(Design failures, "Burst capacitance depends on the time step"). Run K above was read before
that change. On commit 5b3a234 the bench reads 214.5, 230.2 and 186.8 fF at -20 dBm, so
pattern_depth keeps 7 % over its limit at fast_hot.

Four planted faults were caught in the same run. bypass_pre_inverter drives the starved inverter
from DATA in the schematic and the layout alike and fails pattern_typical. startup_wrong_line
wires the start-up injector to the PMOS gate line and fails startup. cin_plates_swapped wires
C_IN's top plate to ANT and fails LVS of the core. c_in_drawn_small draws C_IN as a 17 um
square in the schematic and the layout alike, which takes the model's own delta-C under 174 fF and
fails model_delta_c_depth. The model is refitted to the slipped circuit, so its agreement with the
transistors stays within 5 % and only the row on its own depth can catch the slip.

The specification's crossings, the four lv/hv skews, 30 draws of the kit's process statistics and
the three-corner probe sweep were run by `make crossings` on commit d741661 (the sweep on 3df83fe,
the same circuit) and are recorded in doc/crossings.rst. Every figure met its row there. The rail
lies between 0.632 V (lv ff with hv ss, slow_cold) and 0.868 V (lv ss with hv ff, fast_hot), the
edges between 1.69 and 3.76 us, and the margins between 59.8 and 91.1 degrees. The least depth is
179.2 fF, on the plain device with lv ss and hv ff at fast_hot, only 3 % over the specification's
174 fF. It is a finding: more gate area would lift it, but the larger M1 tried for the field
(section "Largest ANT amplitude") waits on a regulator that carries its edge current. Over the 30
draws VQ has a sigma of 12.8 mV (mean plus and minus 3 sigma 0.700 to 0.777 V).

## Model and datasheet

model/bsm868.va models the modulator as the antenna and the tag's logic see it: C_IN, M1's C(V)
with its shunt loss, the fixed capacitance on G, the driver's two halves as EKV channels held at
VSS or VQ, the pull-up current drawn from VDD, M2 as two EKV channels whose source is whichever end
is lower, and the junctions on G. `make model` compiles it with OpenVAF. The command bench `model`
fits it at every corner from simulations of the extracted core's blocks and runs the compiled
model beside the transistors, so model_delta_c, model_delta_c_depth and model_power are judged in
every `signoff run`. `make record-amplitude` on commit f2f12dc ran it under a continuous carrier up
to the stated level at the three corners with no stall. Its burst depth lies within 10 % of the
probe sweep's transistor points at every level but the stated one at slow_cold and fast_hot (10.04
and 10.02 %), a miss that signoff/pending lists (doc/records.rst has the record).

bsm868 contains no logic, so no RTL bench, synthesis flow or timing slack applies to it.

## Largest ANT amplitude

The largest amplitude that bsm868 accepts at ANT is 1.405 V peak. It is set by the backscattered
difference (the power of the difference between the two states' reflected waves at the antenna
port), which stops rising at that level, and not by any oxide. The figures of this section come
from `make probe-sweep` on the drawn core of commit 3df83fe on 2026-12-25 (the sweep below),
except where another run is named.

The sweep runs the pattern bench at typical, slow_cold and fast_hot from -30 dBm of available
probe power upwards in 2.5 dB steps, until bits fail. At each level it records the peak at ANT,
the bit errors, the phase split, the depth that the decoder reads, the backscattered difference,
VQ at the end of every bit, and the largest voltage across every terminal pair of M1, both halves
of M2 and C_IN. A level fails where a thin oxide (M1, MP_M2) passes 1.65 V (SG13G2 Process
Specification, sections 2.1 and 2.2), the thick oxide of MN_M2 passes 3.3 V (section 2.4, L of
0.6 um or more), a bit is read wrong, VQ at the end of a bit moves more than 10 mV from its value at
the lowest level, or the backscattered difference does not rise from the level below. The stated
maximum is the last level below the first that fails at any corner.

| Level (dBm) | ANT peak (V), typical / slow_cold / fast_hot | Backscattered difference (uW) | Depth (fF) | Thin oxide, M1 (V) | Thick oxide, MN_M2 (V) |
|---|---|---|---|---|---|
| -20 | 0.321 / 0.320 / 0.328 | 32.8 / 34.3 / 28.9 | 224.1 / 240.2 / 195.7 | 0.84 / 0.86 / 0.86 | 1.45 / 1.36 / 1.57 |
| -10 | 1.100 / 1.108 / 1.084 | 180.1 / 199.1 / 156.2 | 155.1 / 168.7 / 138.8 | 1.07 / 1.09 / 1.06 | 2.01 / 1.93 / 2.10 |
| -7.5 | 1.415 / 1.422 / 1.405 | 230.6 / 241.5 / 209.0 | 132.3 / 135.7 / 122.4 | 1.18 / 1.21 / 1.17 | 2.22 / 2.15 / 2.30 |
| -5 | 1.771 / 1.765 / 1.773 | 203.9 / 191.7 / 218.7 | 87.7 / 83.9 / 92.3 | 1.36 / 1.40 / 1.32 | 2.43 / 2.36 / 2.51 |

At -5 dBm the backscattered difference falls at typical and slow_cold, so -7.5 dBm is the stated
level, and its least ANT peak, 1.405 V at fast_hot, is the stated maximum. At that level M1's
thin oxide sees at most 1.21 V (slow_cold), MP_M2's gate oxide the same G-to-VSS swing or VDD from
its gate to its well, MN_M2's thick oxide 2.30 V from its gate on VDD to G (fast_hot), and C_IN
1.19 V. The thin oxide would first pass 1.65 V at -2.5 dBm (1.68 V at slow_cold, 2.16 V peak at
ANT) and the thick oxide at +2.5 dBm. Bits are read right at every corner up to 0 dBm (2.64 to
2.74 V peak) and fail at +2.5 dBm. VQ at the end of every bit stays within 1.1 mV of its value
at -30 dBm up to the stated level, and within 3.8 mV at every level of the sweep.
The depth that the reader sees falls with amplitude, because the low state's positive
half-cycles reach M1's inversion. The project's row pattern_depth holds it to 174 fF at the
pattern bench's own level (-20 dBm), where it is 195.7 fF at fast_hot. The curves are in
doc/depth_backscatter.png.

The aim was 1.5 V. With 16 RF cells the gate swings about 0.8 of ANT in the low state, and the
backscattered difference peaks near 1.4 V. Three resizes were tried (Design failures, section
"Field at ANT"). M1 as 32 cells with wider starve mirrors kept the difference rising to -5 dBm
(1.78 V) at every corner, and was drawn clean, but its larger edge current is more than the
regulator can source in DC, so the loop bench's loaded margin was lost. M1 stays at 16 cells
until the regulator carries its own edge current.

Two junctions see more than the oxides. MP_M2's drain on G faces its well on VDD, and at the
stated maximum that reverse bias reaches 2.30 V at fast_hot (2.22 V at typical). The kit's model
flags it past its own 1.6 V limit (below). No junction rating was read in the Process
Specification, so the figure is recorded and not judged.

The kit's own over-voltage switch (`.param SWSOA=1`) is set in every level's deck of the sweep,
below the kit's library lines, since the libraries set it to 0 themselves and the last
definition wins. ngspice does report through it: the PSP models print an OSDI debug line for
every evaluation past their limits (1.6 V on lv devices, 3.0 V on hv), 126,896 lines during the
operating points (Newton trial points, up to hundreds of volts) and 5,497,691 in the transients
over the whole sweep. The sweep keeps those lines out of the run logs, counts them by device and
quantity, and sets the transient's largest value beside its own figure in build/probe/kit_soa.csv.
Before the transient the lines say nothing about the circuit. In the transient they name MP_M2's
drain-to-well junction above and the bench's own DATA buffer, whose gate-drain voltage overshoots
1.6 V on each DATA edge.

At no level of the sweep, up to +2.5 dBm (3.43 V peak at ANT), does VQ come within 0.34 V of VDD,
because the PMOS half of M2 has its well on VDD.

`make carrier` runs one bit (25 us, DATA rising at 3 us) under a continuous 868 MHz carrier at
fast_hot, the corner with the least depth and the most junction current. Under a continuous
carrier G's mean moves in both states (M2's two halves conduct unequally on the two half-cycles),
so the chip detunes and a given available power puts less on ANT than the sweep's short bursts do.

| Carrier level (dBm) | -7.5 | -6.25 |
|---|---|---|
| ANT peak, low state, high state (V) | 1.248, 0.870 | 1.415, 1.128 |
| G, lowest and highest (V) | -0.977, 1.033 | -1.081, 1.114 |
| G's mean, low state (2 to 3 us), high state (22 to 25 us) (V) | 0.151, 0.605 | 0.165, 0.540 |
| VQ at the start, lowest, at the end of the bit (V) | 0.7443, 0.7329, 0.7390 | 0.7442, 0.7347, 0.7384 |
| M1's thin oxide, largest (V) | 1.03 | 1.11 |
| MN_M2's thick oxide, gate on VDD to G (V) | 2.30 | 2.40 |
| MP_M2, gate to well; drain on G to well (V) | 1.32; 2.30 | 1.32; 2.40 |
| C_IN (V) | 1.03 | 1.04 |
| CPU time (s) | 3826 | 4319 |

The run at -7.5 dBm is `make carrier` on commit 3df83fe and the run at -6.25 dBm is the
same bench on commit 0fbb551, both on 2026-12-25. At -6.25 dBm the continuous carrier puts
1.415 V peak on ANT in the low state, the stated maximum. VQ dips 10 to 11 mV while the gate edge
draws its charge and ends the bit within 6 mV of its start, inside its window. In the low state
G's mean sits 0.15 to 0.17 V above VSS, so part of each positive half-cycle reaches M1's
inversion, and in the high state it sits 0.14 to 0.20 V under VQ. Every oxide stays inside its
rating: 1.11 V on M1's thin oxide and 2.40 V on MN_M2's thick oxide. MP_M2's drain-to-well
junction sees 2.40 V.

## Layout

bsm_core is drawn by layout/bsm_core.tcl with Magic's own device generators and wires placed by
coordinate: C_IN as one 23 by 23 um cmim with its bottom plate (Metal5) on ANT and its top plate
bridged on TopMetal1 straight to G, M1 as 16 RF cells in a 4 by 4 array that share their guard
rings, with gates strapped on Metal2 at both ends of every cell, the driver on the far side of
the array, M2 above the pre-inverter with C_FEED over it and R_FEED running down to the gate
straps, and the starve mirrors as columns of W/L = 0.5/8 um units with the diode among its
outputs and a dummy at each end. MN_M2 is the kit's thick-oxide NMOS with its gate on the VDD
rail, inside a P+ ring on VSS and an N-well ring on VDD that MP_M2's well joins. Magic's own
rhigh leaves out nSD and EXTBlock, so R_FEED is the kit's KLayout PCell in five segments (b = 4),
written by layout/pcell.py and read into Magic with `gds readonly true`. The core is clean in
the kit's KLayout DRC deck, matches its schematic in LVS, and measures 3696 um2
(bsm_core.area_um2). Extraction keeps M1 as 16 sg13_lv_nmos devices of W/L = 3/1 um with
rfmode=1, which signoff simulates as the RF device finger by finger. The extraction puts 85.1 fF
between G and VSS (the schematic had estimated 30 fF), which is the main reason the plain device's
depth at fast_hot is 186.2 fF rather than 204.8 fF. Of that, 74.2 fF is inside the kit's RF cells,
mostly on the Metal1 gate ring that each cell draws beside its own guard ring and its drain and
source bars, and 3.1 fF is on the edges of C_IN's top plate. These two shares were measured by
extracting the 16 cells alone, placed as in the core, and C_IN without its bridge. Our own wiring
adds the remaining 7.7 fF. To keep it small, the straps stop at the last cell and the drain and
source pads reach VSS through one Metal3 bar along each row rather than rails across the straps.
The total and the depth come from `signoff run signoff/bsm_core.toml` and `signoff sim
signoff/bsm868.toml deltac plain --corner fast_hot --samples 0` on commit 4680768.

![bsm_core layout](doc/bsm_core_layout.png)

Our own rule script, layout/rules.py, measures LU.b and the wide-metal spacing rules on the GDS
and prints a count per rule. It runs in `make check`.

## Schematics

Each leaf cell's .sch is its source, drawn in xschem with the reason for each size beside its
device. The redraw was checked against the netlists of the typed-out sheets with
`make netlist-compare` (devices, sizes and nets, order aside): all three cells came out the same.

![bsm_reference](doc/bsm_reference_sch.png)
![bsm_regulator](doc/bsm_regulator_sch.png)
![bsm_core](doc/bsm_core_sch.png)

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells into build/netlist, draws the core into build/gds and runs the pattern bench at typical, printing the bits sent and read |
| `make check` | Runs the Python tests, the rule script on the core, `signoff run signoff/bsm868.toml` and `signoff run signoff/bsm_core.toml`, then prints signoff/pending |
| `make crossings` | Outside CI: each block's benches at the crossings of the specification's ranges, the lv/hv skews, 30 process draws and the probe-power sweep, written to doc/crossings.rst |
| `make probe-sweep` | Outside CI: the pattern bench from -30 dBm upwards in 2.5 dB steps at the three corners until bits fail, with the stress on every device on G and the stated maximum, into build/probe |
| `make step-reference` | Outside CI: the pattern bench's depth against the same bench with its bursts paced to steps of about 1 ps, at -20 and -5 dBm (STEP_LEVELS) and the three corners, into build/steps |
| `make carrier` | Outside CI: one bit under a continuous carrier at the stated ANT maximum, at fast_hot and slow_cold |
| `make cw-sweep` | Outside CI: the cw bench from -30 dBm upwards in 2.5 dB steps at the three corners until a level fails, then in 0.5 dB steps below it, with the stated maximum under a continuous carrier, into build/cw |
| `make plot-depth-backscatter` | Outside CI: the depth and the backscattered difference against ANT amplitude from build/probe/sweep.csv, into doc/ |
| `make model` | Compiles model/bsm868.va with OpenVAF into build/model |
| `make plots` | Outside CI: the datasheet's curves from the benches at the three corners, into doc/ |
| `make supply-compare` | Outside CI: the capacitance at ANT against VDD, bsm868 beside the same M1 and C_IN driven from VDD by a kit buffer |
| `make noise` | Outside CI: the .noise estimate of VQ and the phase and edge jitter it gives, into build/noise |
| `make sizing` | Outside CI: runs the model bench at the three corners and sweeps C_IN against M1's gate area on the fits, into doc/sizing.png |
| `make record-pattern` | Outside CI: a framed 152-bit pattern at 40 kbps under a continuous carrier on the model, recorded in doc/records.rst |
| `make record-amplitude` | Outside CI: depth and phase split against ANT amplitude on the model, beside the probe-power sweep's transistor points, into doc/records.rst and doc/depth_vs_amplitude.png |
| `make netlist-compare BEFORE=folder` | Compares the devices, sizes and nets of the netlists with earlier ones |
| `make schematic-pngs`, `make layout-png` | Redraw the pictures in doc/ |

`make` and `make check` install their Python packages into build/venv. `bash .ci/run` installs
the system packages and calls `make check`.

## Tools

The build needs ngspice 45, OpenVAF (openvaf, for the model), xschem 3.4, Magic 8.3 and Netgen (both through signoff), the IHP
SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE`, Python 3 with
venv, GNU make and patch, and `signoff`, the sign-off command of this machine. `signoff run`
judges every row of the specification at every corner, and checks DRC, LVS and the extracted
rows of the drawn core. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that
everything that fails is listed in signoff/pending, which CI prints. The schematic pictures also
need ImageMagick's `convert`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells bsm_reference, bsm_regulator and bsm_core with their symbols, drawn in xschem |
| spice/ | bsm_top, hand-written |
| model/ | bsm868.va, the Verilog-A model of the modulator |
| layout/ | bsm_core.tcl (the drawn core), pcell.py (a kit PCell for Magic to read), rules.py (LU.b and wide-metal spacing), render.py (the layout picture) |
| benches/ | ngspice decks deltac, transition, ripple, loop, startup, power, pattern, carrier, cw, core_deltac for the core alone, and the decks of the datasheet's curves, the noise estimate and the model's records |
| bsm/ | Python measurements: the pattern decoder, the plain-flavour bench, the model bench and its fits, the probe-power and carrier sweeps, the crossings, the sizing of C_IN, the model's records, the noise estimate and the datasheet's plots, with their shared reader and ngspice runner; tests in tests/ |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review, failure notes, the crossings and model records, and pictures |

## Bench CPU time

One ngspice thread at typical, with no mismatch samples, measured with `/usr/bin/time` (user plus
system) around `signoff sim signoff/bsm868.toml BENCH --corner typical --samples 0` on
2026-12-25, on the extracted core. core_deltac is the bench of signoff/bsm_core.toml. The carrier
run is in its own section above.

| Bench | CPU time (s) |
|---|---|
| deltac | 4.2 |
| plain (deltac and transition with M1 as the plain device) | 7.8 |
| transition | 7.2 |
| ripple | 21.2 |
| loop (with the edge transient) | 6.9 |
| startup | 10.3 |
| power | 19.1 |
| pattern | 77.6 |
| core_deltac | 3.4 |
| model (fits, model runs and the transistor references) | 19.4 |

These were measured before MN_M2 became thick oxide. Two benches have changed since. The model
bench took 41.3 s at typical on commit 6d08c34 (its fits now include the driver's end states, M2's
two halves, the junctions on G and the power run), measured the same way. The pattern bench
took 73.2 s at -20 dBm at typical inside the probe sweep on commit 3df83fe.
The cw bench took 460.8 s at typical, 451.9 s at slow_cold and 424.4 s at fast_hot on commit
b8ced8d, measured the same way at each corner.

## CI runs

The history of CI runs is in doc/runs.rst.
