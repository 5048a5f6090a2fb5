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
  rppd would need tens of Mohm.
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
     - None yet. Vref must rest on one device type with a PTAT term, or be trimmed. The case stays
       open in the pending list as vref_process_skew.
     - Not in CI: signoff corners set lv and hv together. The corners stage adds the skews as runs.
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
