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
 beta multiplier,         VSG on self-cascode   DATA ► pre-inverter ► starved inverter ─DRV─ M2 ─FEED─ R_FEED ─G─┬─ C_IN ─ ANT
 start-up ─────IB_DRV──────────────────────────► starve mirrors     (PMOS well on VDD)           │               M1
      │                   │ pass on a diode, C_Q                                                C_FEED           VSS
                                                                                                 VSS
VSS ──┴───────────────────┴─────────────────────────────────────────────────────────────┘
```

VQ rests on one lv PMOS source-gate voltage over the PTAT drop of a self-cascode of two lv NMOS,
which device and current ratios alone set, so the regulator holds no resistor. Its pass device is
a mirror of a diode on VDD, so a step of VDD leaves the pass current where it was, and the loop
holds VQ within 0.1 % under 1.2 uA of DC load (section "Regulator").
M2 is a thick-oxide NMOS (sg13_hv_nmos, 0.3/2 um) gated from VDD beside an lv PMOS gated from VSS,
and it feeds G through R_FEED (rhigh, about 180 kohm) with C_FEED (cmim, 54 fF) from its side to
VSS. A reader keeps its carrier on while the tag answers, and G swings about 0.8 of ANT in the
low state. The filter lets about 1/50 of that swing reach M2, so M2's channels and junctions no
longer rectify the carrier and G's mean stays at its held level. The PMOS half of M2 has its well
on VDD, which bsm_core takes as a sixth pin, so that its junctions cannot pump VQ.

| Pin | Direction | Level |
|---|---|---|
| ANT | inout | RF, up to 0.961 V peak in the high state and 1.527 V in the low state under a continuous carrier (section "Largest ANT amplitude") |
| DATA | input | 0 or VDD, from the tag's logic. High puts G at VQ (high capacitance) |
| VDD | supply | 1.1 to 1.32 V, rectified and noisy |
| VSS | ground | 0 V, substrate |

## Results

All figures below come from run Q, the `signoff run` of both configurations inside `bash .ci/run`
on a clean clone of commit 68c6df0 with an empty HOME, on 2026-12-26. It ended SIGNOFF PASS for
bsm868 and for bsm_core. In bsm868 every bench runs with bsm_core extracted from its layout (each
run's cells netlist says "bsm_core, extracted by Magic") and the reference and regulator as
schematics. signoff's own table labels these rows "met on the schematic", because two of the cells
are schematics. Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.1 V, 0 C, res and cap wcs)
and fast_hot (ff, 1.32 V, 70 C, bcs). Mismatch is 30 fixed-seed samples. Where a bench sweeps VDD
itself, the table gives the least figure of the sweep.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| delta_c (fF) | at least 174 | 223.6 | 234.0 | 208.3 | extracted core, run Q |
| delta_c_plain, M1 as the plain device (fF) | at least 174 | 198.5 | 206.8 | 185.5 | extracted core, run Q |
| cw_depth, the depth under a continuous carrier at -20 dBm (fF) | at least 174 | 217.3 | 232.7 | 188.0 | extracted core, run Q |
| cw_settle, G's mean between the last two 20-cycle windows (mV) | at most 1 | 0.011 | 0.014 | 0.010 | extracted core, run Q |
| shunt_r, worse state (kohm) | at least 10 (stretch 20) | 27.0 | 26.8 | 25.9 | extracted core, run Q |
| delta_c_supply (%) | at most 5 | 0.024 | 0.024 | 0.038 | extracted core, run Q |
| ripple, VQ's p-p from 40 to 60 us after the first edge (mV) | at most 10 (stretch 5) | 0.24 | 0.22 | 0.50 | extracted core, run Q |
| rail_shift, VQ's largest excursion over the first 60 us of the ripple bench's square wave (mV) | at most 10 | 0.53 | 0.49 | 0.97 | extracted core, run Q |
| regulator_pm, both DATA states, no load, edge load and DC load (deg) | at least 45 | 56.3 to 90.4 | 58.2 to 90.9 | 55.7 to 90.1 | extracted core, run Q |
| regulator_drop, VQ's drop at 1.2 uA of DC load (%) | at most 1 | 0.020 | 0.021 | 0.079 | extracted core, run Q |
| transition, rise and fall (us) | 1.5 to 5 | 2.78, 2.83 | 3.67, 3.91 | 1.96, 1.91 | extracted core, run Q |
| transition_plain, rise and fall (us) | 1.5 to 5 | 2.68, 2.73 | 3.57, 3.80 | 1.88, 1.83 | extracted core, run Q |
| transition_mismatch and _extremes, every edge (us) | 1.5 to 5 | 2.52 to 3.02 | 3.28 to 4.21 | 1.82 to 2.07 | extracted core, run Q |
| transition_plain_mismatch and _extremes, every edge (us) | 1.5 to 5 | 2.43 to 2.91 | 3.18 to 4.10 | 1.74 to 1.98 | extracted core, run Q |
| droop, VQ's fall over a rising edge (%) | at most 5 | 4.33 | 4.48 | 4.24 | extracted core, run Q |
| rail_mismatch, mean +/- 3 sigma (V) | 0.60 to 0.90 | 0.719 to 0.756 | | | extracted core, run Q |
| startup, rail ratio | 0.97 to 1.03 | 1.00 | 1.00 | 1.00 | extracted core, run Q |
| power (nW) | at most 250 | 125.9 | | | extracted core, run Q |
| pattern, bit errors | 0 | 0 | 0 | 0 | extracted core, run Q |
| pattern_depth, the depth that the decoder reads at -20 dBm (fF) | at least 174 | 216.7 | 231.8 | 188.7 | extracted core, run Q |
| model_delta_c, RF and plain device (%) | at most 5 | 0.66, 0.63 | 0.77, 0.74 | 0.46, 0.39 | model against extracted core, run Q |
| model_delta_c_depth, the model's own delta-C (fF) | at least 174 | 225.1 | 235.8 | 209.3 | model, run Q |
| model_power, the model's power at 40 kbps against the transistors' (%) | at most 5 | 4.33 | 2.56 | 3.28 | model against extracted core, run Q |
| bsm_core delta_c, the core alone with VQ from the corner (fF) | at least 174 | 224.1 (VQ 0.75 V) | 224.5 (VQ 0.60 V) | 204.0 (VQ 0.60 V) | extracted core, signoff/bsm_core.toml, run Q |

cw_depth, cw_settle, pattern_depth, model_power, rail_shift, regulator_drop, droop and the
mismatch rows at the extremes are the project's own rows. cw_depth holds the depth that a reader
sees, with DATA held and the carrier left on until G's mean has settled, read from the phasors of
V and I at ANT over the last 20 of 1085 cycles (section "Largest ANT amplitude"). cw_settle shows
that the carrier ran long enough. pattern_depth holds the depth of the pattern bench's probe
bursts. model_power compares the model's average supply power at 40 kbps with the power bench's
method on the transistors at the same corner (125.9, 98.0 and 178.0 nW on the transistors).
regulator_drop loads VQ in DC with twice the slew current of a rising edge at its corner, at
least 1.2 uA. The ripple bench runs for 60 us, and its supply's mean steps up by 50 mV at the
first edge, as it does when a reader modulates. ripple is VQ's p-p from 40 to 60 us after that
edge, and rail_shift is VQ's largest excursion from its operating point over the whole 60 us. VQ is
still rising at 60 us, because the square wave's edges lift VREF, so these rows do not give the
shift that VQ settles to while the square wave runs.

Two of the model's figures sit close to their bars, and are findings: model_power is 4.33 % at
typical against 5 %, because the new regulator's own branches follow its load and the model's
standing current does not, and the model bench's edge trim, the factor on the driver's DC
current that its edges need, reaches 1.236 (rising, typical) and 1.238 (falling, plain device,
fast_hot) against the bench's window of 0.8 to 1.25 (Design failures, "Driver fit lost again at
fast_hot").

The pattern bench paces its time step inside each burst, and its depth lay within 0.21 % of the
same bench at steps of about 1 ps at -20 and -5 dBm and the three corners on commit 1c1e351
(Design failures, "Burst capacitance depends on the time step"). The cw bench reads within
0.23 % of a 5 ps step at its 10 ps step at -20 dBm on the same commit.

VQ is 0.737, 0.759 and 0.711 V at typical, slow_cold and fast_hot (transition bench), and moves by
6.7 mV/V of VDD at typical (`make supply-compare`), so the high-state capacitance at ANT moves by
0.24 to 0.36 fF/V, against 15.3 to 17.3 fF/V with the gate driven from VDD. Each rising edge
draws 0.97, 1.02 and 0.95 pC from VQ. The core's VQ current jumps by 14.5, 9.6 and 21.0 uA for
under 0.1 us at each DATA edge, while the pre-inverter and the switch change state, and then the
starved slew draws 0.33, 0.26 and 0.45 uA above the core's idle 9.7, 7.7 and 14.6 nA. C_Q carries
the edge, and VQ falls by 4.33, 4.48 and 4.24 %. The loop is slow with no load (unity gain near
1.7 kHz), so VQ is still about 30 mV low when DATA falls 12 us later (`make plot-edge`). The
regulator holds VQ within 0.08 % up to 1.2 uA of DC load at every corner (`make plot-load`), and
its own branches draw about 31 nA. The core alone is clean in DRC, matches in LVS and has an area
of 5,701.5 um2.

Every edge over both M1 flavours, the three corners and 30 mismatch samples at each lies between
1.74 us (plain device, fast_hot) and 4.21 us (RF device, slow_cold), 5.5 % and 6.4 % inside 1.65
to 4.5 us, a spread of 2.42:1. Run M's edges spanned 1.73 to 5.03 us under the same mismatch.

The deltac bench also reads ANT at 2.45 GHz, with no row: the depth is 222.8, 233.2 and 208.3 fF
at typical, slow_cold and fast_hot (the reference paper gives 130 fF there), but with DATA high
the shunt resistance is only 3.4 to 3.5 kohm (9.3 to 10.9 kohm with DATA low), under the 10 kohm
that the 868 MHz row asks (R34). The datasheet's section "2.45 GHz" has the table.

Five planted faults were caught in the same run. bypass_pre_inverter drives the starved inverter
from DATA in the schematic and the layout alike and fails pattern_typical. startup_wrong_line
wires the start-up injector to the PMOS gate line and fails startup, and dead_bias_power is the
same slip under the power bench, which no longer prints a power while VQ lies outside 0.60 to
0.90 V. cin_plates_swapped wires C_IN's top plate to ANT and fails LVS of the core.
c_in_drawn_small draws C_IN as a 17 um square in the schematic and the layout alike, which takes
the model's own delta-C under 174 fF and fails model_delta_c_depth.

The specification's crossings, the four lv/hv skews and 30 draws of the kit's process statistics
were run on the new bias by bsm/crossings.py (the body of `make crossings`) on commit d0c6c01,
after the probe sweep of `make probe-sweep` run from -20 dBm rather than -30 dBm to save time
(`python3 -m bsm.sweep ... --start -20`), and are recorded in doc/crossings.rst. Every figure that
ran is met, and two are findings. The rail lies between 0.621 V (lv ff with hv ss, slow_cold) and
0.890 V (lv ss with hv ff, fast_hot), 3.5 % and 1.2 % inside the rail window of 0.60 to 0.90 V,
where the bias before gave 0.632 to 0.868 V. And at lv ff with hv ss, slow_cold, the regulator
does not hold the loop bench's 1.2 uA of DC load: VQ falls to -0.28 V, so that run measured no
margin and the record lists it as failed (signoff/pending, regulator_skew). An operating point
there puts MGM's drain at 11 mV with DRIVE at VDD: the hv steering pair, gated at VREF of 0.62 V,
barely conducts at hv ss and 0 C (Design failures, "Regulator at the lv/hv skews"). The edges lie between
1.84 and 3.88 us, the margins that ran between 55.6 and 90.8 degrees, and over the 30 draws VQ has
a sigma of 12.6 mV (mean plus and minus 3 sigma 0.696 to 0.772 V). The least depth is 181.8 fF, on
the plain device with lv ss and hv ff at fast_hot, 4 % over the specification's 174 fF and under
the aim of 191 fF: of the 85.1 fF on G, 74.2 fF is inside the kit's 16 RF cells (their Metal1
gate rings) and 3.1 fF on C_IN's top-plate edges, so the aim needs more gate area or a different
RF cell, not wiring (signoff/pending, crossing_depth_aim).

## Model and datasheet

model/bsm868.va models the modulator as the antenna and the tag's logic see it: C_IN, M1's C(V)
with its shunt loss, the fixed capacitance on G, R_FEED from G to FEED with the capacitance on
FEED, the driver's two halves as EKV channels held at VSS or VQ, the pull-up current drawn from
VDD, M2 as two EKV channels between DRV and FEED whose source is whichever end is lower, and the
junctions on FEED. `make model` compiles it with OpenVAF. The command bench `model` fits it at
every corner from simulations of the extracted core's blocks, R_FEED and the capacitance on FEED
from a deck of their own, and runs the compiled model beside the transistors, so model_delta_c,
model_delta_c_depth and model_power are judged in every `signoff run`. `make record-amplitude
AMPLITUDE_TOP_V=1.46` on commit 1c1e351 ran the model under a continuous carrier up to -7.5 dBm at
the three corners with no stall, and its burst depth lies within 4.29 % of the probe sweep's
transistor points at every level (the worst at slow_cold, -7.5 dBm), so the 10 % miss of the
earlier record has cleared now that the pattern bench paces its steps (doc/records.rst).

doc/datasheet.rst has the characteristics at run Q, the curves and the model's parameters.

bsm868 contains no logic, so no RTL bench, synthesis flow or timing slack applies to it.

## Largest ANT amplitude

On the new bias the carrier sweep (the sweep of `make cw-sweep` on commit 68c6df0, run from -20 dBm
rather than -30 dBm to save time) states 0.961 V peak at ANT, at -7 dBm, set by slow_cold with
DATA high, up from 0.891 V on the bias before and still short of the 1.0 V asked
(signoff/pending, ant_maximum). At -6.5 dBm, the lowest failing level, G's mean in the low state
leaves VSS by 21.1 mV at slow_cold and the backscattered difference stops rising there (275.2
against 279.2 uW). The depth at the stated level is 117.5, 123.6 and 104.9 fF at typical,
slow_cold and fast_hot. At fast_hot the depth is 188.0 fF at -20 dBm and 173.9 fF at -17.5 dBm
(0.443 V at ANT), so the aim of 174 fF up to 0.5 V is still missed there (cw_depth_aim). The table and the text below are the statement on the bias before run Q.

The largest amplitude that bsm868 accepts at ANT under a reader's continuous carrier is 0.891 V
peak, the high state's ANT peak at slow_cold at -7.5 dBm of available power. It comes from
`make cw-sweep` on commit 9e15a60 on 2026-12-25, which runs the cw bench at typical, slow_cold and
fast_hot from -30 dBm in 2.5 dB steps until a level fails, and then in 0.5 dB steps below it. The
1.0 V that the core was to reach is not met (signoff/pending, ant_maximum). Three attempts are
recorded in "Design failures" (section "Stated maximum: two more attempts, blocked by the
regulator"). With M1 as 32 cells and R_FEED halved, the carrier sweep of that schematic core
(scratch runs on commit 28e00b5, levels -6 to -4 dBm) states 1.343 V. That core's edge loads VQ
with more current than the regulator sources (design review, R25), so it waits for the bias
rework.

A level fails where an oxide passes its rating (1.65 V for the thin oxide, SG13G2 Process
Specification, sections 2.1 and 2.2, and 3.3 V for MN_M2's thick oxide, section 2.4), a junction
passes 12 V (BVNPW and BVPNW, parameter A.k of the same sections), VQ moves more than 10 mV from
its value at -30 dBm, G's mean leaves its held level (VSS, or VQ) by more than 20 mV, G's mean has
not settled within 1 mV, or the backscattered difference does not rise from the level below. The
stated maximum is the least ANT peak over both DATA states and the three corners at the last level
below the lowest failing level. The high state's ANT peak is the smaller, because its larger chip
capacitance detunes the antenna.

| Level (dBm) | ANT peak, low / high state (V), typical, slow_cold, fast_hot | Depth (fF) | Backscattered difference (uW) | G's mean in the low state (mV) |
|---|---|---|---|---|
| -20 | 0.311 / 0.206, 0.309 / 0.196, 0.320 / 0.219 | 217.4, 232.5, 188.9 | 35.7, 36.9, 31.8 | -0.1, -0.0, -0.0 |
| -17.5 | 0.429 / 0.275, 0.418 / 0.262, 0.443 / 0.292 | 205.2, 226.2, 174.8 | 60.0, 63.8, 51.5 | -0.3, -0.2, -0.2 |
| -15 | 0.603 / 0.367, 0.588 / 0.350, 0.611 / 0.389 | 186.2, 208.5, 159.0 | 96.2, 105.7, 80.2 | -0.9, -1.0, -0.5 |
| -10 | 1.123 / 0.659, 1.127 / 0.632, 1.111 / 0.697 | 146.1, 160.9, 128.0 | 204.2, 229.9, 171.6 | -3.8, -5.7, -1.7 |
| -7.5 | 1.455 / 0.901, 1.458 / 0.891, 1.446 / 0.941 | 123.8, 130.6, 111.3 | 257.2, 276.2, 225.4 | -10.1, -14.5, -5.7 |
| -7 | 1.525 / 0.969, 1.527 / 0.968, 1.518 / 1.002 | 117.8, 122.1, 107.4 | 261.9, 275.8, 233.9 | -12.1, -17.3, -7.5 |
| -6.5 | 1.598 / 1.048, 1.597 / 1.053, 1.594 / 1.071 | 110.8, 113.2, 102.9 | 262.6, 271.4, 240.4 | -15.1, -20.3, -9.7 |
| -5 | 1.826 / 1.340, 1.818 / 1.346, 1.833 / 1.346 | 86.9, 86.8, 84.4 | 239.5, 236.5, 233.6 | -22.6, -21.4, -14.9 |

The lowest failing level is -7 dBm, where the backscattered difference at slow_cold stops rising
(275.8 against 276.2 uW at -7.5 dBm, a flat top). At -6.5 dBm G's mean in the low state also
leaves VSS by 20.3 mV at slow_cold, and at -5 dBm by 22.6 mV at typical. So -7.5 dBm is the
stated level, and its least ANT peak is 0.891 V (slow_cold, high state), or 1.446 V in the low
state. In the high state G's mean stays within 3.4 mV of VQ up to -7 dBm.

The carrier filter holds G where no earlier core held it. Without R_FEED and C_FEED, G's mean sat
24 to 57 mV off VSS already at -20 dBm (design review, R30), so the same rules would have stated
under 0.32 V. The depth that a reader sees still falls with amplitude, because the low state's
positive half-cycles reach M1's inversion: under the carrier it is 188.9 fF at -20 dBm at
fast_hot, 174.8 fF at -17.5 dBm (0.443 V) and 159.0 fF at -15 dBm (0.611 V). The aim of 174 fF
up to 0.5 V peak is therefore met at typical and slow_cold but not at fast_hot (signoff/pending,
cw_depth_aim). The curves are in doc/depth_backscatter.png, beside the probe bursts' sweep.

At the stated level no oxide or junction comes near its rating. Over the last 41 cycles M1's thin
oxide sees at most 1.23 V (slow_cold, high state), MN_M2's thick oxide 1.35 V from its gate on VDD
to FEED (fast_hot), MP_M2's thin oxide 1.32 V from its gate on VSS to its well on VDD, C_IN
1.20 V and R_FEED 1.07 V end to end. MP_M2's drain now sits on FEED, so its drain-to-well junction
sees at most VDD plus FEED's small swing, 1.35 V in the sweep and 1.38 V in the carrier bit at
fast_hot, against the 12 V of BVPNW. VQ stays within 0.56 mV of its value at -30 dBm (fast_hot,
high state).

`make carrier` runs one bit (25 us, DATA rising at 3 us) under the continuous carrier at -7.5 dBm
at fast_hot and slow_cold (commit e2df999, 5852 s of CPU for both). Its figures are in the design
review, R31: G's mean sits 4.1 and 6.0 mV under VSS in the low state with 1.32 and 1.35 V peak
at ANT, FEED's 2.5 and 3.3 mV, and DRV stays on its rail within 4.9 mV in the high state. VQ dips
19.5 and 20.1 mV on the rising edge, the charge that the edge draws from C_Q (R32), and ends the
bit 8.1 mV (fast_hot) and 3.4 mV (slow_cold) under its start. At fast_hot the regulator has not
recovered within the bit (R25).

On the new bias, `make carrier` at slow_cold (commit d0c6c01, 5441 s of CPU with the failed
fast_hot run) gives 1.348 V peak at ANT in the low state and 0.790 V in the high state, G's mean
6.1 mV under VSS in the low state and FEED's 3.4 mV, and DRV within 1.1 mV of VQ in the high state.
VQ starts the bit at 0.7590 V, dips to 0.7260 V on the edge (the droop of C_Q, now about 28 pF)
and ends the bit at 0.7300 V, 29 mV under its start, because the loop with no load recovers over
some 100 us. At the stated level M1's thin oxide sees at most 1.17 V there, MN_M2's thick oxide
1.13 V and R_FEED 1.26 V end to end. At fast_hot the same run stopped at 2.79 us with a collapsed
time step (Design failures, "Time step collapsed under the carrier at fast_hot"), and the run
again with the shunt on every node had not finished when these records were written.

The pattern bench's own probe sweep (`make probe-sweep`, run inside `make crossings` on commit
1c1e351) reads the bursts, which end before G's mean can move. It finds the backscattered
difference falling from -7.5 to -5 dBm at every corner and bits read right up to 0 dBm (2.74 to
2.85 V peak), and is kept as a record in doc/crossings.rst. At -7.5 dBm at fast_hot the paced
bench reads within 0.16 % of its ~1 ps reference (`make step-reference STEP_LEVELS=-7.5
PROBE_CORNERS=fast_hot` on commit 1c1e351). doc/amplitude_bursts.rst keeps the burst-based
statement of the core before R_FEED.

## Regulator

The pass device MPASS is a mirror of a PMOS diode MDIODE (ten fingers to one), so its VSG is set by
a current and follows VDD at every frequency. MGM, a thick-oxide NMOS gated from DRIVE, sets that
current from VSS, and the pair MSA and MSB steers it into MDIODE with the error between VREF and
VQ. An OTA with an hv input pair integrates the same error on CD, a MIM capacitor from DRIVE to
VSS, so DRIVE holds VQ's DC level and the pair gives the loop its proportional path. The loop is
then an integrator at VQ with a zero below its unity-gain frequency at every load. Its gain
through the pair grows with MGM's current, so the unity-gain frequency rises with the load and the
margin with it. No capacitor ties a node that sets a current to VQ, so a step of VDD reaches
neither MDIODE nor MGM.

VREF is the VSG of one lv PMOS (MVREF, 10 nA) on VPTAT, the drop of a self-cascode of two lv NMOS
(MSCT at 2.5 nA over MSCB at 12.5 nA). VPTAT is near Vt ln(1 + 5 S_T/S_B), 0.175 V at typical, set
by device and current ratios alone, so it follows neither the copied current's mismatch nor the lv
and hv devices moving apart. MSCT's width is the knob for VQ (about 1.2 mV for 0.1 um).

A start-up path charges CD with 5 nA from MSTQ through MSTF while VQ is under about 0.2 V (MSTN
and MSTP sense it). In operation MSTF's gate is at VSS, under its source on DRIVE, so it leaks
nothing into the integrator.

| Device | Size | Use |
|---|---|---|
| MREF, MFB | hv NMOS, W/L = 1/16 um | OTA input pair on VREF and VFB |
| MLOADA, MLOADB | lv PMOS, W/L = 1/8 um | mirror, diode on the VREF side |
| MTAIL | hv NMOS, W/L = 0.5/80 um | OTA tail, about 0.5 nA |
| CD | MIM, 34 by 34 um (1.73 pF) | integrator on DRIVE |
| MGM | hv NMOS, W/L = 1/8 um | sets the current into the pair |
| MSA, MSB | hv NMOS, W/L = 4/2 um | steering pair on VREF and VFB |
| MDIODE, MPASS | lv PMOS, W/L = 1/0.5 um, one and ten fingers | gate diode and pass device |
| MBLEED | hv NMOS, W/L = 1.5/16 um, 3 fingers | 7.5 nA on VQ |
| CQ over MCQ | 14 MIM squares of 20 um over 28 hv NMOS of 10 by 20 um | C_Q |
| MVLEG | hv NMOS, W/L = 1/16 um, 2 fingers | 5 nA from IB_REG |
| MVDIODE, MVSRC, MVTOP | lv PMOS, units of W/L = 4/40 um, 1 to 2 and to 0.5 | 10 nA into VREF, 2.5 nA into SCG |
| MVREF | lv PMOS, W/L = 0.3/80 um | VSG of VREF |
| MSCT, MSCB | lv NMOS, W/L = 3/2 um and 0.3/40 um | self-cascode, VPTAT |
| MSTP, MSTN, MSTQ, MSTF | lv, W/L = 1/40, 0.3/2, 4/40, 0.3/2 um | start-up |

The figures below come from `signoff sim signoff/bsm868.toml BENCH --corner CORNER --samples 0`
on commit 3e025b6, with the extracted core. The ripple rows, and the loop rows at typical and
slow_cold, were run again on 1abdcb2, which changes only the ripple bench's rail shift reading. The loop bench loads VQ
with the slew current of a rising edge at its own corner and then with 1.2 uA in DC.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| VQ with no load (V) | 0.741 | 0.758 | 0.720 |
| edge load (uA) | 0.407 | 0.305 | 0.574 |
| vq_drop_pct at 1.2 uA, both DATA states (%) | 0.020 | 0.021 to 0.022 | 0.066 to 0.075 |
| phase margin with no load, DATA low and high (deg) | 58.1, 60.6 | 59.9, 59.8 | 57.6, 66.9 |
| phase margin at the edge load and at 1.2 uA (deg) | 88.9 to 90.4 | 89.0 to 90.9 | 88.8 to 90.0 |
| unity-gain frequency, no load to 1.2 uA (kHz) | 1.8 to 73 | 1.5 to 70 | 2.2 to 70 |
| ripple, 40 to 60 us (mV p-p) | 0.37 | 0.32 | 0.57 |
| rail_shift, first 60 us (mV) | 0.73 | 0.61 | 1.21 |
| startup, rail ratio | 1.000 | 1.000 | 1.000 |
| transition, both edges (us) | 2.76 to 2.80 | 3.90 to 4.03 | 1.83 to 1.85 |
| droop (%) | 4.32 | 4.47 | 4.22 |
| delta_c (fF) | 223.7 | 233.9 | 208.4 |

The ripple bench's windows and its 50 mV step of VDD's mean are given under Results. The same
bench with the regulator of commit 5c56a54 gives a rail_shift of 3.1 to 3.5 mV, and with that of
f559cca, whose Miller capacitor held the pass gate to VQ, 60.7 mV at typical (both from a copy of
the run deck with the regulator netlist swapped).

Under 30 mismatch samples at typical (`signoff sim signoff/bsm868.toml transition --corner typical
--samples 30 -j 2` on commit 3e025b6) VQ has a sigma of 7.8 mV, mean plus and minus 3 sigma 0.720
to 0.767 V, against 17.7 mV with RV. Every edge lies between 2.30 and 3.11 us.

Power at typical is 132.0 nW (power bench), of which the regulator draws 44.8 nW and the reference
49.5 nW (power_split bench, through build/plots/bsm868.toml, same commit). The regulator's own
branches are the 5 nA leg, 10 nA into VREF, 2.5 nA into SCG, the 0.5 nA tail, 1.25 nA in MSTP,
the 7.5 nA bleed and MGM's current, about 4 nA with no load, so about 31 nA in all.

The drawn area is estimated from the devices at about 10,000 um2, against 27,000 um2 with RV
and CC. C_Q is about 6,200 um2, and the devices fit a block of about 90 by 35 um, set by the 80 um
channels of MVREF and MTAIL. A floorplan in two parts:

- C_Q as two rows of seven MIM squares over their hv MOS, about 154 by 44 um.
- The devices in rows of long-channel devices with dummies, about 90 by 35 um, the lv PMOS units
  in one well. CD (34 by 34 um) and CV (10 by 10 um) sit side by side over this block, MIM over
  MOS and never over another MIM.

## Reference

bsm_reference is a subthreshold beta multiplier: MN1 (one unit of lv NMOS 1u/40u) carries a
quarter of the branch through R1, whose side holds 16 units, so the density ratio is 16 on a 4:1
PMOS mirror and R1 is 2.6 Mohm of rppd in 25 legs of 200 um, half of the bias before. An NMOS
cascode (MNC 4u/1u on the diode MN1C) holds the 16 units' drains, so IB_DRV and IB_REG move by
0.35 and 0.39 % over VDD 1.1 to 1.32 V, where they moved 3.3 % before. IB_REG is 10.0 nA and IB_DRV
8.8 nA at typical (7.2 to 11.6 nA over the corners), each set by its output PMOS's width (MP3
4.96 um, MP4 4.27 um, the latter centring the edges), and the reference draws 47.4 nW at typical
(`signoff sim build/plots/bsm868.toml reference` on the circuits of run Q). The options tried for R1 and the branch currents, with their area, power and
edge spread, are in doc/bias_resistors.rst.

Its drawn area is estimated at about 7,200 um2: R1 as one array of 27 legs (two dummies) at a
0.68 um pitch, 18.4 by 202 um, beside a row of 21 NMOS places (2 um pitch, dummies at both ends),
a row of 11 PMOS places in one N-well (3.3 um pitch) and the start-up, with 30 % added to the MOS
rows for wells, ties and wiring. With the regulator's 10,000 um2 the bias comes to about
17,200 um2, against 29,000 um2 estimated for the bias before and an aim of 10,000 um2
(signoff/pending, bias_area_aim).

## Layout

bsm_core is drawn by layout/bsm_core.tcl with Magic's own device generators and wires placed by
coordinate: C_IN as one 23 by 23 um cmim with its bottom plate (Metal5) on ANT and its top plate
bridged on TopMetal1 straight to G, M1 as 16 RF cells in a 4 by 4 array that share their guard
rings, with gates strapped on Metal2 at both ends of every cell, the driver on the far side of
the array, M2 above the pre-inverter with C_FEED over it and R_FEED running down to the gate
straps, and the starve mirrors as columns of W/L = 1/16 um units with the diode among its
outputs and a dummy at each end. MN_M2 is the kit's thick-oxide NMOS with its gate on the VDD
rail, inside a P+ ring on VSS and an N-well ring on VDD that MP_M2's well joins. Magic's own
rhigh leaves out nSD and EXTBlock, so R_FEED is the kit's KLayout PCell in five segments (b = 4),
written by layout/pcell.py and read into Magic with `gds readonly true`. The core is clean in
the kit's KLayout DRC deck, matches its schematic in LVS, and measures 100 by 57.02 um, 5,701.5
um2 (bsm_core.area_um2), of which 2,005.5 um2 came with the larger mirror units that cut the
edges' mismatch (Design failures, "Edges at the window's ends under mismatch"). Extraction keeps M1 as 16 sg13_lv_nmos devices of W/L = 3/1 um with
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
system) around `signoff sim signoff/bsm868.toml BENCH --corner typical --samples 0` on the tree of
commit 1c1e351 on 2026-12-25, on the extracted core, while the machine also ran the sweeps.
core_deltac is the bench of signoff/bsm_core.toml. The pattern figure is the same command on
commit 5b3a234, before R_FEED, and the cw figure is the three corners of commit 9e15a60 divided
by three.

| Bench | CPU time (s) |
|---|---|
| deltac | 2.8 |
| plain (deltac and transition with M1 as the plain device) | 4.4 |
| transition | 3.7 |
| ripple | 13.9 |
| loop (with the edge transient) | 3.7 |
| startup | 8.3 |
| power | 10.6 |
| pattern (paced bursts) | 107.7 |
| cw (both DATA states, 1085 cycles each at a 10 ps largest step) | 437 |
| core_deltac | 2.3 |
| model (fits, model runs and the transistor references) | 31.8 |

The cw bench is the longest of a `signoff run`. On the bias of run Q each run takes 8.7 to 9.7 CPU
minutes (the carrier sweep's runs on commit d0c6c01, where the machine was busy), about 30 % more
than the 437 s above, and its time limit is 20 minutes a run. Run M took 1111 s of wall time on 8 cores that were also busy
with the carrier sweep, the carrier bit and the crossings.

## CI runs

`bash .ci/run` installs the system packages, checks the tools and calls `make check`. Its last
run here, run T with an empty HOME on a fresh clone of commit a206915, passed in 949 s of wall
time (15.8 minutes) with 687 Python tests, SIGNOFF PASS for both configurations and all five
planted faults caught. Only this record changed after it. Run Q on commit 68c6df0, whose figures
the Results table gives, passed in 1108 s on a busier machine. The history of CI runs is in
doc/runs.rst.
