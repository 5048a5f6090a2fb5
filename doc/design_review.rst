Design review
=============

The plan of bsm868 was reviewed against the specification before design work started. The
findings below were worked out from the plan and the kit's model cards without simulation, and
each is tied to a bench or run of this project. A run named ``signoff sim BENCH`` is
``signoff sim signoff/bsm868.toml BENCH`` on the schematic. Run A is the
``signoff run signoff/bsm868.toml`` inside ``bash .ci/run`` on a clean clone of commit 20b01dc
on 2026-12-24, at all three corners with 30 mismatch samples, on the first-cut schematics.
Findings that can only be shown on the drawn core or the model name the stage that will cover
them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the OTA output pole dominant (10 nA tail, gain near 70) both poles sit under 1 kHz and
       the loop crosses near 10 kHz with 2 to 10 degrees of margin.
     - breaks regulator_pm
     - C_Q is the dominant pole. The OTA has diode-connected PMOS loads (gain near 3) and nothing is
       added on the pass gate.
     - ``signoff sim loop``, both DATA states, every corner. In run A the margin is 65.6 to 82.9 degrees over both states and three corners, with unity gain at 7.3 to 11.7 kHz.
   * - R2
     - One 49-finger rfmode 1 varactor of 1 um fingers shows 6 to 7 kohm at ANT in both states.
     - breaks shunt_r
     - M1 is 16 repeated instances of 3 um fingers.
     - ``signoff sim deltac``, shunt_r and shunt_r_stretch. In run A the worse state gives 23.8 kohm at slow_cold and at least 24.9 kohm elsewhere.
   * - R3
     - Magic extracts the RF varactor as plain sg13_lv_nmos, so an extracted shunt_r would pass
       whatever M1 is.
     - a row judged on a model that cannot fail
     - The depth is printed on both flavours now (deltac runs rfmode 0 after rfmode 1). The
       extraction that keeps M1 as the RF device comes with the drawn core.
     - ``signoff sim deltac`` prints delta_c_ff for both flavours. The extracted run is pending
       with the layout.
   * - R4
     - A single starved inverter inverts, so DATA high gives the low capacitance and every bit
       reads inverted.
     - breaks delta_c and pattern
     - A minimum pre-inverter on VQ ahead of the starved stage. The decoder labels the cluster of
       larger chip capacitance as 1.
     - deltac sign and ``signoff sim pattern``. The planted fault bypass_pre_inverter undoes the fix
       and must fail pattern_typical. In run A delta-C is positive at every corner (204.8 to 248.7 fF), pattern reads 0 bit errors, and the fault fails pattern_typical.
   * - R5
     - A diode-stack Vref moves VQ from 0.61 V at fast_hot to about 0.9 V at slow_cold and pushes
       the edge out of its window at both ends.
     - breaks transition at both ends
     - Temperature-compensated Vref. The edge is centred near 2.8 us at typical.
     - ``signoff sim transition`` at every corner prints rail_v and both edges. In run A rail_v is 0.745, 0.760 and 0.766 V at slow_cold, typical and fast_hot, and the edges are 1.73 to 3.73 us over both flavours.
   * - R6
     - The edge charge droops VQ by 9 to 10 % on 15 pF, and the 90 % point then rides the sagging
       rail.
     - breaks transition at slow_cold
     - C_Q of at least 30 pF of thick-oxide MOS, counted at its own bias at ss and 0 C.
     - ``signoff sim transition`` prints droop_pct at every corner. C_Q is 42 hv NMOS units under 21 MIM units. In run A the droop is 2.6 % at every corner.
   * - R7
     - ``.tran 30p 200u`` takes 6.7 million points and times out in CI.
     - breaks pattern in CI
     - TMAX of 50 ns, with the probe bursts forcing the fine steps. The last 20 cycles of each burst
       are resampled onto a uniform grid before demodulation.
     - The pattern bench runs at three corners in CI. Its CPU time is in the README. The pattern bench takes 62 s of CPU time at typical.
   * - R8
     - At L = 0.5 um the overlap lifts C_off to a quarter of C_on and the depth falls to 174 fF
       at fast_hot.
     - costs the delta-C margin
     - L = 1 um, 48 um2 of gate and C_IN near 800 fF.
     - ``signoff sim deltac`` at every corner, both flavours. In run A the least depth is 204.8 fF, at fast_hot on the plain device.
   * - R9
     - With VQ at 0.9 V an NMOS-input OTA cannot pull the pass gate low enough at 1.1 V, and the
       pass device leaks 1 to 12 nA at fast_hot with no load.
     - costs regulation margin at 1.1 V
     - The pass device is a mirror output of the OTA load, and a bleed at VQ sinks more than the
       pass leakage at fast_hot.
     - ripple and deltac at slow_cold (VQ printed at 1.1 V), deltac at fast_hot with DATA held.
       In run A VQ is 0.745 V at slow_cold with VDD at 1.1 V and 0.759 to 0.766 V at fast_hot with DATA held either way.
   * - R10
     - An 18 nA load step moves VQ by about 0.3 V with the first loop, and gate leakage walks VQ
       17 mV a bit at fast_hot.
     - VQ not held while modulating
     - The faster loop of R1 holds the step near 10 mV.
     - ``signoff sim pattern`` prints vq_bit_v at the end of every bit. In run A vq_bit_v stays within 5.6 mV over the eight bits at every corner.
   * - S1
     - The start-up ratio is 1.00 when neither copy starts, because both rails settle at the same
       leakage level.
     - a dead modulator passes startup
     - The startup bench prints a ratio of 0 unless both rails lie between 0.60 and 0.90 V.
     - ``signoff sim startup``. In run A both rails lie at 0.745 to 0.766 V and the ratio is 1.00 at every corner. The planted fault startup_wrong_line wires the injector to the wrong gate line, leaves both copies between 0.01 and 0.2 V, and fails startup.
   * - S2
     - One transition figure cannot hold two edges to a two-sided window: printing only the slower
       or only the faster edge lets the other one out.
     - lets an edge out of its window
     - The transition bench prints t10_90_us once for the rising edge and once for the falling edge,
       and signoff judges every value printed under the name, in every mismatch sample as well.
     - ``signoff sim transition``, rows transition and transition_mismatch. In run A the rising and falling edges are 2.67 and 2.72 us at typical on the RF device, and the 120 edges of the mismatch run (both flavours) lie between 2.26 and 3.10 us.

Changes from the plan
---------------------

The first cut departs from the plan in four places. Each is covered by the benches named above.
The figures in this list come from the block benches run while the cells were designed, which are
not kept in the repository, except the edge times, which come from run A of the README.

- bsm_regulator has a fifth port, VFB, the feedback input of the OTA. bsm_top ties it to VQ, and
  the loop bench breaks the loop between the two.
- Vref is the difference between the gate-source voltages of an hv and an lv NMOS at the same
  current, and the OTA input pair is unequal in the same way. Each such difference stays within
  about 5 mV over corners, where a single gate-source voltage moves 70 to 90 mV and a PTAT term on
  rppd would need tens of Mohm. This reference did not hold when the kit draws lv and hv
  apart, and was replaced (finding R11 below).
- The starve mirrors are 1:21 (PMOS) and 1:24 (NMOS) rather than 1:32. The planned ratio gave
  edges of 1.7 to 1.9 us at typical, well short of the plan's 2.8 to 3.0 us, and the ratios were
  set by simulation to centre the typical edge near 2.7 us.
- The reference current spreads 1.68:1 over corners rather than 1.5:1. The edges still lie between
  1.73 and 3.73 us.

Review of the changes
---------------------

The first cut got the same review, independent of its design, against the specification, the
plan and the netlists. The review's decks are not in the repository and the figures below come
from them. The project's benches were then changed where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - VQ follows twice the difference between the hv and the lv NMOS gate-source voltages. The
       kit's process statistics draw lv and hv parameters apart. At lv ss with hv ff, slow_cold,
       1.1 V, VQ is 0.562 V and the rising gate edge takes 6.05 us. Over 30 process-statistics
       draws VQ spreads with a sigma of 85 mV and three draws leave 0.60 to 0.90 V.
     - breaks transition outside the three corners, which move lv and hv together
     - Vref now rests on one lv PMOS source-gate voltage with a PTAT term (finding R11 below).
     - Not in CI, since signoff corners set lv and hv together: ``make crossings`` runs the skews
       and process draws (R11).
   * - C2
     - The transition bench ran only the RF flavour of M1, but extraction gives the plain device,
       whose edges are faster: 1.77 us at fast_hot and 1.1 V, with 30 mismatch samples down to a
       mean minus three sigma of 1.51 us.
     - costs most of the fast margin of transition
     - The transition bench now prints both edges on both flavours. The sizes are unchanged for now.
     - ``signoff sim transition``: 1.73 us on the plain device at fast_hot.
   * - C3
     - The written reason for the starve ratios (a bias-line kick that doubles the edge current) is
       wrong: the mid-edge current is only about 7 % above the mirrored value.
     - a wrong note, no row
     - The schematic note and the failure notes now give the measured reason.
     - Read in the core schematic script.
   * - C4
     - If one DATA state of the loop bench had no unity crossing, its margin printed with no
       number.
     - a state could drop out unseen
     - The bench sets the crossing to 0 and the phase to -180 degrees before each measure, so a
       missing crossing prints a margin of 0.
     - ``signoff sim loop``.

Review of the first cut and of the drawn core
---------------------------------------------

The first cut and the plan for the drawn core were reviewed again (findings R11 to R21). Where a
row names ``make crossings`` or ``make probe-sweep``, the figures come from doc/crossings.rst,
written by ``make crossings`` on commit a06f596 on 2026-12-25. Run E is the whole of
``bash .ci/run`` on a clean clone of commit ae804eb on 2026-12-25, at all three corners with 30
mismatch samples, with bsm_core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - VQ was twice the difference between an hv and an lv NMOS gate-source voltage (finding C1).
       The kit's process statistics draw lv and hv apart: at lv ss with hv ff, slow_cold, 1.1 V,
       VQ was 0.562 V and the rising edge 6.05 us.
     - breaks transition under process; the rail leaves its window
     - VREF is one lv PMOS source-gate voltage (0.3/40 um) plus 20 nA of the reference's PTAT
       current in 6.9 Mohm of rppd, the beta multiplier's own resistor type, and the OTA's input
       pair is lv NMOS on both sides. The skews now move VQ only through the lv PMOS.
     - ``make crossings``: VQ is 0.754 and 0.632 V at slow_cold and 0.868 and 0.743 V at fast_hot
       (lv ss with hv ff, then lv ff with hv ss), and every edge of the four skews lies between
       1.71 and 3.82 us over both flavours. Over 30 draws of the process statistics VQ has a mean
       of 0.739 V and a sigma of 12.8 mV (mean plus and minus 3 sigma 0.700 to 0.777 V), with edges
       of 2.40 to 2.86 us. The locked rows hold in run E.
   * - R12
     - Under a strong probe the reader refused runs whose time column repeats, and the junctions
       of M2's PMOS, with its well on VQ, pumped the carrier into VQ: 0.99 V after eight bits at
       0 dBm.
     - breaks the read-out in a strong field; the rail is pumped above its window
     - The reader keeps the last row of a repeated time and refuses a time that goes back (two
       tests). MP_M2's well is on VDD (R18). The largest ANT amplitude is stated in the README.
     - ``make probe-sweep`` at typical and slow_cold: eight bits decode up to -5 dBm (1.71 V peak
       at ANT) with VQ within 3 mV of its quiet value, and VQ stays at least 0.33 V under VDD at
       every level up to 0 dBm, where the depth collapses (split 0.3 degrees). ``make carrier`` at
       -13.6 dBm on the drawn core (commit a4b7ed8): 0.674 V peak at ANT, G down to -0.555 V,
       VQ 0.724 to 0.740 V over the bit.
   * - R13
     - Each leaf .sch was typed out by a Python writer and rendered as unconnected devices.
     - a leaf cell that no designer can read or edit
     - The three sheets are drawn in xschem with wires and a reason beside each size. The writers
       are gone, the planted faults patch the .sch, and the netlist build fails on any unnamed net.
     - ``make netlist-compare`` against the netlists of commit 6e5c350: all three cells have the
       same devices, sizes and nets. deltac at typical gave the same figures before and after
       (216.268 fF, 25014 ohm, 0.086979 %), and both planted faults were still caught.
   * - R14
     - The loop bench held DATA, so the pass device carried no load current.
     - a margin not shown at the load that matters
     - The loop bench first measures the peak current that a rising edge draws from VQ at its own
       corner (0.30, 0.40 and 0.58 uA at slow_cold, typical and fast_hot), then prints the margin
       with that load in both DATA states. Every margin is judged by regulator_pm.
     - loop in run E: 64.0 to 89.6 degrees at typical, 64.9 to 89.2 at slow_cold and 80.7 to
       90.9 at fast_hot, the loaded margins being the higher ones (89 to 91 degrees).
   * - R15
     - The crossings that the specification names were run only in review decks.
     - crossings not run in the project
     - ``make crossings`` runs deltac, transition (both flavours), loop and startup at 13 cases,
       the 30 process draws and the probe-power sweep, and writes doc/crossings.rst.
     - ``make crossings``: 13 cases, 30 draws and the sweep ran with no miss and no failed run.
       The least depth is 178.1 fF (plain device, lv ss with hv ff, fast_hot), the edges lie
       between 1.71 and 3.82 us, the margins between 59.8 and 91.0 degrees, VQ between 0.632 and
       0.868 V and the shunt resistance above 19.5 kohm. An earlier run of the same record found
       the loaded loop void at the three slow cases, which led to the load of R14.
   * - R16
     - The sizing of C_IN against W from the equations for delta-C and modulation power is not
       derived in the project.
     - a requirement with nothing behind it
     - bsm/sizing.py sweeps C_IN against M1's gate area on the model's equations, with the
       C(V) that the model bench fits at the worst corner, and finds the least-power point that
       meets 174 fF with a 5 % margin.
     - ``make sizing`` on commit 334323b: the worst case is the plain device at fast_hot, the
       least-power point is 48.1 um2 of gate with C_IN 779.7 fF (a 22.8 um square), and the
       design's 48 um2 and 23 um square draw 0.9 % (0.20 nW) more. The datasheet's section
       "C_IN sizing" has the plot.
   * - R17
     - M1 carried ``rfmode={m1_rfmode}``. The extracted netlist has no such parameter, so the
       ``alterparam`` of the benches would void the run, and M1 would extract as the plain device.
     - voids every deck that touches M1 once drawn
     - M1 carries a literal rfmode=1. The plain flavour runs in the command bench plain, which
       rewrites rfmode=1 to rfmode=0 in its own copy of the netlist and runs deltac and transition
       on it. Rows delta_c_plain, transition_plain and transition_plain_mismatch hold it to the
       specification's limits. shunt_r is never taken from the plain device.
     - Run D: in the extracted netlist M1 is 16 sg13_lv_nmos devices of W/L = 3/1 um with
       rfmode=1, simulated as the RF device finger by finger. delta_c_plain is 183.0 to 203.8 fF and
       transition_plain 1.70 to 3.69 us, and 2.09 to 3.01 us over 30 mismatch samples.
   * - R18
     - A well on VDD needs VDD inside bsm_core, and a body-biased MP_M2 of 0.15/1 um is 576 kohm
       at slow_cold with VQ at 0.60 V, about 0.86 us with C_G.
     - the fix for the pump cannot be built
     - VDD is the sixth pin of bsm_core, carried by bsm_top, the loop and core benches and LVS.
       MP_M2 is 0.4/0.5 um (129 kohm, about 0.19 us).
     - transition in run E (1.80 to 3.81 us, slow_cold the slowest); LVS of the drawn core.
   * - R19
     - With gates strapped at both ends, one missing strap or one dropped tie row is caught by no
       check.
     - a planted layout fault that nothing catches
     - The planted layout fault cin_plates_swapped wires C_IN the wrong way round (top plate on
       ANT, bottom plate on G).
     - signoff/bsm_core.toml: the fault fails lvs in run E.
   * - R20
     - A circuit slip moves the model and the transistors together, so their agreement row cannot
       catch it.
     - a planted model fault that cannot fail its row
     - The model bench prints the model's own delta-C, held by the project's row
       model_delta_c_depth to 174 fF at every corner, and the planted fault c_in_drawn_small
       is aimed at that row.
     - c_in_drawn_small draws C_IN 17 by 17 um in the schematic and the layout alike. In a
       ``signoff run --only faults`` of the model's first cut (commit 24cea62) the model's
       delta-C fell to 136.1, 146.7 and 122.6 fF at typical, slow_cold and fast_hot and failed
       model_delta_c_depth, while delta_c_error_pct stayed at 0.80 to 1.12 %.
   * - R21
     - The core's lock first gave fast_hot the top of the rail's window.
     - the core's worst depth never run
     - The lock gives vq = 0.60 V at both extremes. The core bench feeds VQ from {vq} through
       20 kohm with 30 pF, and IB_DRV from 10 nA with 2 Gohm in parallel.
     - signoff/bsm_core.toml in run E: 220.7 fF at typical (VQ 0.75 V), 221.2 fF at slow_cold
       and 200.7 fF at fast_hot (VQ 0.60 V).

The oxide at G also sets a limit that no finding named. In the low state MN_M2 has its gate on VQ
and its drain on G, so its thin oxide sees VQ minus V(G), which reaches 1.32 V at 0.71 V peak on
ANT at typical and 0.72 V at slow_cold (``make probe-sweep`` on the schematic core, 2026-12-25).
The README states 0.70 V as the largest ANT amplitude.

Review of the finished specification
------------------------------------

The finished design (every row met, SIGNOFF PASS and a release run of both configurations) was
reviewed once more with its own decks run again and one setting changed at a time (findings R22
to R29). The probe sweep named below is ``make probe-sweep`` on the drawn core of commit 3df83fe,
on 2026-12-25, at typical, slow_cold and fast_hot in 2.5 dB steps from -30 dBm, and its figures
are in the README's section "Largest ANT amplitude". Run K is the whole of ``bash .ci/run`` on a
clean clone, named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - Delta-C is judged small-signal. At fast_hot with 0.71 V peak at ANT the pattern bench read
       160 fF of depth against 205.7 fF from AC, because the low state's positive half-cycles
       reach M1's inversion, and the probe sweep ran only at typical and slow_cold.
     - depth lost in the field that the macro states it accepts
     - The pattern decoder prints the depth that it reads (depth_ff) and the backscattered
       difference (backscatter_diff_uw, the power of the difference between the two states'
       reflected waves). The project's row pattern_depth holds the depth to the specification's
       174 fF at every corner at the pattern bench's level (-20 dBm). The sweep runs at all three
       corners and the stated maximum is the last level up to which the backscattered difference
       rises at every corner. Three resizes of M1 were tried (Design failures, section "Field at
       ANT"). The one that reached 1.78 V needs a regulator that
       carries its own edge current (R25), so M1 stays at 16 cells for now.
     - pattern_depth in run K. Probe sweep: the backscattered difference rises up to -7.5 dBm
       at every corner and falls at -5 dBm at typical and slow_cold, so the stated maximum is
       1.405 V peak (fast_hot). The depth there is 122.4 to 135.7 fF.
   * - R23
     - MN_M2's thin oxide sat between VQ and G and set the stated ANT maximum at 0.70 V peak.
     - gate-oxide over-stress in normal use of a tag
     - MN_M2 is a thick-oxide sg13_hv_nmos of 0.3/2 um gated from VDD. No thin-oxide device has
       terminals on both VQ and G. The pattern deck prints the largest voltage across every
       terminal pair of M1, both halves of M2 and C_IN, and the sweep holds the gate pairs to
       1.65 V (thin oxide) and 3.3 V (thick oxide, L of 0.6 um or more), from the SG13G2
       Process Specification, sections 2.1, 2.2 and 2.4.
     - Probe sweep: at the stated maximum M1's thin oxide sees at most 1.21 V, MP_M2's at most
       VDD (1.32 V at fast_hot, gate to well) and MN_M2's thick oxide 2.30 V (gate on VDD to G). ``make carrier`` at the
       stated maximum at fast_hot (README).
   * - R24
     - From about 0.46 V peak under a carrier the model's G stalled after a falling edge, and its
       supply current was a constant (122 nW against 146.6 nW).
     - the model view fails where the macro is used
     - Each half of the driver is its switch in series with its starve device, both EKV channels
       fitted to the driver's DC sweep and admittance, so DRV is held at its rail. The pull-up
       current is drawn from VDD through the rail. M2 is two EKV channels (the NMOS half gated
       from VDD, the PMOS half from VSS with its well on VDD) whose source is whichever end is
       lower, and the n+ and p+ of M2 on G are junctions. M1's loss has a peak where its channel
       forms. The model bench prints the model's power at 40 kbps against the power bench's
       method on the transistors, held by the project's row model_power to 5 %. The records run
       at a tighter Newton tolerance, since at 1e-4 the compiled charges drifted under a carrier.
     - model_power in run K: 0.52, 0.17 and 0.19 % at typical, slow_cold and fast_hot, with
       model_delta_c at 0.39 to 0.63 %. ``make record-amplitude`` on commit f2f12dc ran the model
       under a continuous carrier at the three corners up to the stated level with no stall, and
       its burst depth lay within 9.67 % (typical), 10.04 % (slow_cold) and 10.02 %
       (fast_hot) of the probe sweep's transistor points. The 10 % asked is missed by 0.04 and 0.02 % at
       slow_cold and fast_hot, at the stated level, where the transistors' bench itself reads about 10 % high
       through its time step.
   * - R25
     - The regulator's pass current stops at about 48 times the OTA's bias, so VQ falls 3 % at
       0.1 uA of DC load and collapses at 0.4 uA at slow_cold, while an edge draws 0.30 to 0.58 uA.
     - the regulator cannot carry its own load
     - The pass device is a mirror (1:10) of a PMOS diode on VDD, fed by a steering pair on a
       current that an integrator on CD sets, so its gate reaches its whole range and follows VDD.
       The loop bench loads VQ with twice the edge current, at least 1.2 uA, and prints the drop
       and the margin there. Rows regulator_drop (at most 1 %) and rail_shift (VQ's largest
       excursion in the ripple run, at most 10 mV).
     - Loop bench (``make plot-loop`` and ``signoff sim`` of loop on commit 3e025b6): drop 0.020,
       0.022 and 0.075 % at 1.2 uA, margins 56.3 to 90.9 degrees. Load bench (``make plot-load``
       on commit 0ad73ca): VQ within 0.08 % up to 1.2 uA at the three corners. rail_shift 0.61 to
       1.21 mV. The loop is slow with no load (unity gain near 1.7 kHz), so VQ is still 30 mV low
       12 us after a rising edge (``make plot-edge``). Open at one skew: with lv ff and hv ss at
       slow_cold VQ collapses under 1.2 uA (crossings on d0c6c01, signoff/pending,
       regulator_skew).
   * - R26
     - The power bench does not check VQ, so a reference that never starts passes the power row.
     - a row that a dead bias passes
     - The power bench prints its figure only while VQ stays within 0.60 to 0.90 V over the whole
       average. The planted fault dead_bias_power (the start-up injector on the wrong line)
       leaves VQ at 28 mV, where the bench drew 0.85 nW and passed the power row before.
     - dead_bias_power caught in run Q (README, section "Results").
   * - R27
     - Under 30-sample mismatch at the extreme corners the fastest edge is 1.548 us and the slowest
       4.508 us, 3 % and 10 % inside the window.
     - edges at the edge of the window under mismatch
     - The core's mirror units grew from 0.5/8 to 1/16 um at the same ratios (2,005 um2 more core
       area), the reference's IB_DRV was scaled to centre the edges, and the transition and plain
       benches run 30 samples at slow_cold and fast_hot too (rows transition_mismatch_extremes
       and transition_plain_mismatch_extremes).
     - ``signoff sim`` of transition at slow_cold and plain at fast_hot with 30 samples on commit
       d0c6c01: slowest edge 4.214 us, fastest 1.740 us, 6.4 and 5.5 % inside 1.65 to 4.5 us, a
       spread of 2.42:1 (Design failures, "Edges at the window's ends under mismatch").
   * - R28
     - The undrawn regulator and reference hold an estimated 29,000 um2 of rppd and C_Q, against
       the core's 3,696 um2.
     - area hidden in the bias
     - C_Q sized from the droop (about 28 pF of MIM over hv NMOS), RV replaced by a self-cascode,
       R1 halved; both blocks are still to be drawn.
     - Estimated areas about 10,000 um2 (regulator) and 7,200 um2 (reference), Bias resistors.
       Open for the drawn areas (signoff/pending, R28), and the aim of 10,000 um2 together is
       missed (bias_area_aim).
   * - R29
     - ``signoff run signoff/bsm868.toml`` outside make left both model rows unmeasured, because
       the command benches called python3 from PATH, which lacks scipy.
     - the sign-off fails when run as the README names it
     - The command benches and the pattern bench's decoder run build/venv/bin/python, which
       ``make`` builds.
     - On a clean clone of commit 6d08c34 after run K, from a shell whose PATH was only
       /usr/local/bin, /usr/bin and /bin, where python3 has no scipy,
       ``signoff sim signoff/bsm868.toml plain model pattern --corner typical --samples 0``
       measured every figure of the three benches, and all their rows were met. Run K itself
       runs them under make.

Review of the core at full field
--------------------------------

The landed core was reviewed once more under the field that a tag meets near a reader, with the
reader's carrier left on (findings R30 to R34). Run M is the whole of ``bash .ci/run`` on a clean
clone of commit 1c1e351 on 2026-12-25, named in the README. The carrier sweep is ``make cw-sweep``
on commit 9e15a60 and the carrier bit is ``make carrier`` on commit e2df999 at -7.5 dBm,
both on the core with R_FEED and C_FEED drawn (layout of commit 4680768), on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R30
     - A reader keeps its carrier on, but the pattern bench read 46 ns bursts, shorter than G's
       settling. Under a continuous carrier both halves of M2 and MN_M2's N+ rectified the carrier
       on G: at -15 dBm, typical, G's mean sat 115 mV above VSS in the low state and the depth
       fell to 154.3 fF, against about 190 fF from the bursts, and 179.8 fF at -20 dBm at
       fast_hot.
     - the depth and the stated maximum read as no reader reads them
     - M2 feeds G through R_FEED (rhigh, about 180 kohm) with C_FEED (cmim, 54 fF) from M2's side
       to VSS, so that about 1/50 of G's swing reaches M2. The cw bench holds DATA in each state,
       runs 1085 cycles of carrier and reads the phasors at ANT over the last 20. Rows cw_depth
       (at least 174 fF at -20 dBm) and cw_settle (at most 1 mV between the last two 20-cycle
       windows) run at every corner, and the stated maximum comes from the carrier sweep.
     - Run M: cw_depth 217.4, 232.5 and 188.9 fF, cw_settle at most 0.012 mV. The carrier sweep
       holds G's mean within 1.0 mV of VSS up to -15 dBm and within 14.5 mV up to -7.5 dBm, and
       states 0.891 V peak (slow_cold, high state, -7.5 dBm), where the backscattered difference
       stops rising at -7 dBm. That is short of the 1.0 V asked (signoff/pending, ant_maximum),
       and the depth under the carrier falls under 174 fF above 0.443 V at fast_hot
       (cw_depth_aim). The filter slowed every edge by about 10 %, so one slow_cold edge under
       30-sample mismatch reaches 5.033 us (R27). Two more attempts ran as scratch runs on the
       schematic core of commit 28e00b5 (Design failures, "Stated maximum: two more attempts,
       blocked by the regulator"). M1 as 32 cells with R_FEED halved states 1.343 V there, but
       its edge collapses VQ in the loop bench (R25).
   * - R31
     - MN_M2's N+ on G forward-biased to the substrate on every negative peak, about 7 um from
       MP_SWITCH's well on VQ, and the carrier bit never ran at slow_cold, where the starve sink
       is weakest.
     - a junction on G that injects into the substrate, which no model sees
     - MN_M2's N+ now sits on FEED, which sees about 1/50 of G's swing. MN_M2 is drawn inside a P+
       ring on VSS and an N-well ring on VDD that MP_M2's well joins, between it and every well
       on VQ. ``make carrier`` runs at fast_hot and slow_cold and prints DRV - VQ, FEED's mean and
       VQ over the bit.
     - DRC and LVS of the core in run M. The carrier bit at -7.5 dBm: at slow_cold FEED's mean
       sits 3.3 mV under VSS in the low state with 1.35 V peak at ANT, DRV - VQ stays between
       -0.756 and -0.754 V in the low state and within 1.1 mV of zero in the high state, and VQ
       starts the bit at 0.7529 V, dips to 0.7328 V on the edge and ends at 0.7494 V. At fast_hot
       FEED's mean sits 2.5 mV under VSS, DRV - VQ stays within 4.9 mV of zero in the high state,
       and VQ ends the bit 8.1 mV under its start (R25).
   * - R32
     - The droop of VQ over an edge is charge sharing between C_G and C_Q (2.70 to 2.74 % in run
       M), because a loop biased at nanoamps cannot answer within the edge.
     - the bias plan's premise is wrong
     - Row droop (at most 5 %) at every corner. C_Q is about 28 pF, MIM over hv NMOS (14 squares
       of 20 um over 28 devices of 10 by 20 um); the edge alone allows about 20 pF and the droop
       row about 24.5 pF, so the margin is kept.
     - Droop 4.33, 4.48 and 4.24 % (``make plot-edge`` on commit 0ad73ca), 4.43 to 4.52 % over 30
       samples at slow_cold (d0c6c01). Margin with no load 56.3 to 66.9 degrees at this C_Q, 72.1
       degrees with 20 pF and 59.6 with 45 pF (README, section "Regulator").
   * - R33
     - The bias holds 12.3 Mohm of rppd, about 23,600 um of legs, and power, area and the edge
       window cannot all close with it.
     - area, power and edge window cannot all close with today's resistors
     - R1 stays rppd (2.6 Mohm, 25 legs) with K = 16 on a 4:1 mirror and an NMOS cascode; the
       regulator holds no resistor. rhigh in R1 (options 2, 3 and 10) widened IB_DRV's spread to
       1.77 to 2.91:1. The table of options is in Bias resistors.
     - Bias resistors (runs named there). Power at typical 125.9 nW (power_split, ``make
       plot-power`` on commit 0ad73ca), under today's 146.5 nW, against an aim of 100 nW
       (power_aim).
   * - R34
     - The shunt resistance at 2.45 GHz with DATA high is 3.4 to 3.5 kohm (run M), under the
       10 kohm that the 868 MHz row asks, and a switch on G would cost the 868 MHz depth.
     - the 2.45 GHz mode is not a frequency change of today's core
     - Open, for the 2.45 GHz variant: M1 at a shorter L with the area and C_IN that hold the
       depth, and no switch on G.
     - none yet
   * - R35
     - The ripple and rail_shift rows read the first 60 us, while the square wave's edges
       lift VREF and VQ.
     - a row's window hides a slow walk
     - Datasheet and README name each window.
     - No run of the settled shift.

MP_M2's drain now sits on FEED, and its drain-to-well junction saw at most 1.38 V in the carrier
bit at fast_hot, against the 12 V of BVPNW (SG13G2 Process Specification, section 2.2, parameter
A.k).
