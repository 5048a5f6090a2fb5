Design failures
===============

Each entry is a failure met while bsm868 was designed, with its cause and the fix that is now in
the design. The sections up to Benches are from the first-cut schematics. Unless an entry or its
section names another run, its figures come from the short block benches that were run while each
cell was designed; those decks are not kept in the repository, and the figures cannot be rerun
from it.

Reference
---------

Start-up pull-down leaked
   The off NMOS that holds the start node low leaked 15 nA at fast_hot at 2u/0.5u, and still 0.7
   to 0.9 nA at 0.3u/10u. Leakage of a narrow device does not scale with W/L. The pull-down is now
   0.15u/60u, which leaks about 0.3 nA at fast_hot.

Late start from the fast ramp
   With no hold capacitor, the 10 us VDD ramp coupled the start node up to 0.92 V at slow_cold. The
   injector was almost off and the reference started 0.6 ms late. A 96 fF cmim from the start node
   to VSS holds it low through the ramp, and the reference now starts in 7 us.

Beta-multiplier pair out of saturation
   With the K = 4 pair at 4u/10u the NMOS gate line fell to 51 mV at fast_hot, which took the diode
   out of saturation and stretched the current spread to 1.83:1. The units are now 1u/40u.

Current spread over corners
   The current is PTAT over rppd and spreads 1.68:1 from slow_cold to fast_hot, against the plan's
   estimate of 1.5:1. Temperature and the rppd corners alone give 1.55:1 and no pair sizing brought
   it under 1.69:1. The spread is left as it is because the gate edges still lie inside their window
   at both ends.

Parameter named ln
   A deck parameter called ``ln`` clashes with the ngspice function of that name and gives
   "Cannot compute substitute". Parameters avoid the names of ngspice functions.

Regulator
---------

Wide single-finger PMOS
   An lv PMOS drawn as one 40 um finger carried the current of a 1 um device, with no warning from
   ngspice. Fingers of 10 and 20 um behave. Wide devices are split into fingers of 10 um or less.

Low phase margin
   With the cross-coupled pair at half a load and the OTA PMOS at L = 2 um, the pass-gate pole sat
   too low and the margin was 40 degrees. The loads are now L = 1 um and the cross pair one third of
   a load, for 72 to 80 degrees.

Pass device leakage over the bleed
   The lv PMOS pass device at L = 0.5 um leaked 7.7 to 10 nA at fast_hot, more than the 6 nA bleed,
   so VQ would rise with no load. The pass device is now L = 1 um (4.9 nA) and the bleed 7.5 nA.

Accumulation capacitor too small
   An hv PMOS used as an accumulation capacitor gives only 2.7 fF/um2 at 0.75 V. C_Q is an hv NMOS
   in inversion with its gate on VQ (3.5 fF/um2 at ss and 0 C) with MIM stacked above it.

Ripple supply outside the range
   The first ripple deck swung VDD down to 1.05 V at slow_cold. The square wave is now clamped
   inside 1.1 to 1.32 V.

Core
----

Gate edges too fast
   With the planned 1:32 starve ratio the edges were 1.7 and 1.9 us at typical, against the plan's
   2.8 to 3.0 us. The first explanation, that the kick of the bias lines at every edge doubles the
   edge current, was wrong: the review deck of finding C3 of the design review (not kept in the
   repository) measured the mid-edge current at only about 7 % above the mirrored value
   (25.8 and 22.3 times the diode current for ratios of 24 and 21). The plan's estimate of the edge
   was short. The ratios are now 1:21 (PMOS) and 1:24 (NMOS), set by simulation to centre the typical
   edge near 2.7 us.

M2 too low
   The NMOS half of M2 at L = 2 um gave 67 to 73 kohm with G low, under the 100 kohm floor. It is
   now L = 4 um.

Pin direction mismatch in xschem
   The core symbol had input pins while the schematic used inout pins, and xschem exited 10 while
   still writing the netlist. The schematic now uses ipin for DATA and IB_DRV.

Benches
-------

DATA state never changed
   A ``.control`` loop that compared a string with ``if $state eq high`` never applied the change,
   so both DATA states printed the same operating point. The benches now print VQ at each
   operating point and use numeric loop variables.

No pi in parameter expressions
   A ``.param`` expression that used ``pi`` stopped the deck, because ngspice does not define it
   there. The antenna decks now set an ``omega`` parameter from the number itself.

Chip current sensed after the front end
   The first pattern deck put its current sensor between the 0.8 pF front end and ANT, so the
   chip impedance it computed missed the front end's share and the two phase clusters of the
   decode sat only 2.3 degrees apart. The sensor now sits before the front end, where the antenna
   sees the whole chip. The deltac deck keeps its sensor at ANT on purpose, since its rows read
   the modulator's own admittance.

Measure at the last time point
   A ``.meas`` taken at the last time point of the startup deck failed with no value, because the
   point can fall just past the last step. The transient now runs to 12.1 ms and the measure stays
   at its time.

Rail over the process
---------------------

The entries below were met while the reference of VQ was reworked on the drawn regulator sheet.
Their figures come from ``signoff sim`` runs at single corners and from skew and draw decks built
the same way as those of ``make crossings``; the decks themselves are not kept.

Rail on two device types
   VQ was twice the difference between an hv and an lv NMOS gate-source voltage, which signoff's
   corners move together. With lv at ss and hv at ff (slow_cold, 1.1 V) VQ fell to 0.562 V and
   the rising gate edge took 6.05 us. VREF is now one lv PMOS source-gate voltage plus the
   reference's PTAT current in rppd, and the OTA's input pair is lv NMOS on both sides.

PMOS in moderate inversion
   A wide PMOS for the source-gate voltage gave 0.80 V at 0 C and 0.90 V at 70 C. A 0.3/40 um
   device with a shorter rppd string brought VQ near 0.75 V with a gentle positive slope.

Copy error on the PTAT current
   The first VREF leg copied IB_REG through hv 2/4 um mirrors, and the PMOS source-gate voltage
   added to their copy error: rail_mismatch widened to 0.688 to 0.826 V (sigma 23 mV). Long hv
   units (L = 16 um) and a 4/40 um PMOS mirror bring the sigma to 11 mV. Shorter lv mirrors
   matched better but copied 24 % high, because their drain voltages differ by 0.5 V.

OTA offset from an unequal load
   The symmetric lv input pair still leaves VQ about 30 mV above VREF, because the OTA works
   unbalanced into the pass device. The rppd string is shortened to take it up.

Field at ANT
------------

The entries below come from ``signoff sim`` runs at single corners and from ``make probe-sweep``
on the schematic core, on 2026-12-25.

RF pumped into VQ
   The PMOS half of M2 had its drain and source on G and DRV and its well on VQ. Its junctions
   rectified the carrier coupled onto G into VQ, which only the bleed drains: at 0 dBm VQ rose from
   0.841 to 0.990 V over eight bits. The well is now on VDD, which bsm_core takes as a sixth pin.

Slow rising edge after the well moved
   Body-biased from VDD, MP_M2 at 0.15/1 um came to 576 kohm at slow_cold with VQ at 0.60 V, so
   R_M2 times C_G was 0.86 us. MP_M2 is now 0.4/0.5 um, 129 kohm and about 0.19 us.

Reader refused a valid run
   Under a strong probe the simulator takes steps under 1 ps and wrdata's nine digits repeat a time
   value, so the pattern decoder stopped with "time does not increase". The reader now keeps the
   last row of a repeated time and refuses only a time that goes back.

Loop under a load it cannot carry
   The loaded loop bench first drew a fixed 0.42 uA from VQ, the peak edge current at typical. At
   slow_cold the regulator sources only about 0.37 uA in DC, so VQ collapsed to -0.06 V, the margin
   measure found no crossing and the run was void. The edge draws only 0.30 uA at slow_cold, so the
   bench now measures the peak edge current at its own corner in a transient first and loads the
   loop with that.

Thin oxide between VQ and G
   MN_M2 was an lv NMOS with its gate on VQ and its drain on G. In the low state G swings about 0.8
   of ANT below VSS, so that thin oxide reached 1.32 V at 0.71 V peak on ANT and set the stated
   maximum at 0.70 V. MN_M2 is now a thick-oxide sg13_hv_nmos of 0.3/2 um gated from VDD, since
   gated from VQ it barely conducts at slow_cold.

Backscattered difference peaked under 1.5 V
   With 16 RF cells the low state's positive half-cycles reach M1's inversion early, and the
   backscattered difference of the pattern bench stopped rising at -7.5 dBm, 1.42 to 1.44 V peak
   at ANT. Three resizes were tried on the schematic core with 90 fF of wiring added on G, at -10,
   -7.5, -5 and -2.5 dBm at all three corners (trial decks, not kept):

   - M1 as 24 cells with the starve mirrors 1.5 times wider and the antenna model left at 1.05 pF:
     the peak moved to -5 dBm at slow_cold (1.53 V) and past -2.5 dBm elsewhere, but the
     antenna sat 10 % below the chip's mean capacitance and the fast_hot edge fell to 1.33 us,
     under the specification's 1.5 us.
   - M1 as 24 cells, the mirrors as they were and the antenna model tuned to the chip's mean
     (1.155 pF): the difference rose to -5 dBm at typical and fast_hot but fell 3 % there at
     slow_cold, so the stated maximum stayed at -7.5 dBm (1.37 V), and the slow_cold edge was
     4.54 us.
   - M1 as 32 cells, the mirrors 1.3 times wider and the antenna tuned to 1.21 pF: the difference
     rose up to -5 dBm (1.78 to 1.81 V peak) at every corner and fell at -2.5 dBm, with delta-C
     241 fF at fast_hot, edges of 1.92 to 3.81 us and 155.5 nW at typical.

   The third was drawn (32 cells in 8 rows by 4, the mirrors at 27 and 31 units, the core 4645 um2,
   clean in DRC and LVS), and on the extracted core delta-C was 224.4 to 270.9 fF and the edges
   1.94 to 3.84 us. But the wiring on G doubled to 178 fF, and the larger edge draws a peak of
   0.52, 0.39 and 0.75 uA from VQ at typical, slow_cold and fast_hot. The loop bench loads VQ with
   that current in DC, which the regulator cannot source (it gives out near 0.45, 0.35 and 0.6 uA),
   so VQ collapsed and regulator_pm had no value at any corner. Not fixed in the core. M1 stays at
   16 cells, and the stated maximum stays where the backscattered difference peaks with them,
   until the regulator carries its own load, as the review of the finished specification asks
   (finding R25).

Drawn schematics
----------------

Unconnected drain netlists silently
   With one wire of MP_M2 deleted, xschem exits 0 and names the loose drain net1. The netlist
   build now fails on any automatic net name, so every net of a leaf cell carries a label.

Schematic pictures lose their wire styles
   ImageMagick drops the class styles of xschem's SVG, so wires vanish, and it gives up on the
   core's sheet as nested too deeply. doc/svg_styles.awk writes each style onto its element
   before the conversion.

Layout
------

Generator vias on narrow devices
   Magic's device generator puts Via1 and Metal2 on every source, drain and gate contact. For the
   0.15 and 0.5 um devices at L = 0.13 um the kit's DRC deck then finds M1.b, M2.b, V1.b and
   M2.d. The small devices are drawn without generator vias, and each terminal is brought out on
   Metal1 to a via of its own.

RF cell gate bars beside their drain strips
   With source and drain vias, the RF cell's Metal2 gate bars lie 0.15 um from the drain and source
   strips (M2.b asks 0.21 um). M1's cells are drawn without those vias, and our own Via1 and Via2
   sit in the middle of each strip, well clear of the gate bars.

Guard rings of neighbouring cells
   Cells placed ring against ring left their active areas 0.06 um apart (Act.b), and a 0.52 um
   Metal1 fill between the rings came 0.2 um from the gate ring over more than 1 um (M1.e).
   Neighbouring cells now overlap so that they share one ring, tied to VSS at both ends of each row.

Small slips in the first drawing
   A dummy's Metal2 join stopped 0.01 um short of its gate bar, the unused gate contact of each
   small device was below the Metal1 minimum area, and the well of MP_M2 enclosed its tie by only
   0.2 um (NW.e). Each was widened.

Planted fault hidden by the drawn core
   Once bsm868 simulated the extracted core, the planted fault bypass_pre_inverter, which patched
   only the core's schematic, no longer changed any run, and the first whole CI run of the drawn
   core (2026-12-25) reported it uncaught. The fault now makes the same slip in the schematic and
   in the layout script, as a designer who draws from the wrong schematic would.

Fault patches after the redraw of M2
   When MN_M2 was redrawn as a thick-oxide NMOS gated from VDD, the VQ rail lost its stub down to
   the old gate and the VDD rail was taken down to the new one. bypass_pre_inverter then applied
   to the layout script only with a fuzz of 2, because its context held those lines, and both it
   and c_in_drawn_small applied to the schematic with an offset, because a note on MN_M2 had
   been added to the sheet. A fuzzy hunk can land on the wrong line without a warning, so both
   patches were written again and now apply exactly. Each still makes its slip, which was checked
   by netlisting, drawing and extracting the patched copy.

Model
-----

The entries below were met while the model bench was written, on ``signoff sim`` runs of it at
single corners on 2026-12-25.

One inversion step missed the varactor's curve
   A C(V) with a single tanh step from depletion to inversion missed M1's extracted sweep by up to
   15 % near 0 V, and still by 9 % when fitted on the relative error, because the kit's curve
   rises steeply from threshold and then creeps on towards its plateau for another 0.5 V. The model
   now has a second, wider step for that creep. The fit was still 1.7 % high at VQ, which left the
   model's delta-C 2.1 % high, so the sweep is weighted ten times near VSS and near VQ, the two
   levels that set delta-C. The model's delta-C is now within 1.3 % of the transistors' and its
   C(V) within 3.7 % anywhere on the sweep.

No gmin on the model's internal nodes
   With fitted parameters the operating point put G, GI and DRV near -1.5e12 V and the transient
   stopped with a time step too small at 0.1 ns. ngspice adds no gmin to the internal nodes of a
   compiled model, and the saturating driver current leaves them without a conductance to VSS
   during the Newton steps. Each internal node now has 1 pS to VSS.

Falling edge under a continuous carrier
   In ``make record-amplitude`` at typical (2026-12-25) the model's gate stayed near VQ after a
   falling edge with the carrier on from -15 to -10 dBm (0.64 to 1.09 V peak at ANT), and the
   depth after that edge fell to nothing. Trial runs of the deck while it was written showed the
   stall moving with the integration method, the step and a 0.37 ns shift of the DATA edge, and ``make
   record-pattern`` at -13.6 dBm read all 152 bits. The transistors do not stall: the carrier bench
   with DATA falling at -15 dBm took G to a mean of 0.108 V. A model in which M2's resistance
   follows DATA rather than V(DRV) was tried at -15 and -10 dBm and stalled the same way (G at
   0.94 V), so that was not the cause. The likely cause is the model's driver, whose saturating
   current is DRV's only path to VSS, so the carrier that M2 carries onto DRV is not pulled down as
   the triode switch of the transistors pulls it. Not fixed. The model's large-signal figures
   above about 0.46 V peak are marked unusable in the datasheet.

Loose tolerance on the model records
   With reltol 1e-3 the framed-pattern deck on the model left G near 0.5 V after DATA fell, and
   trapezoidal steps of a twentieth of a carrier cycle pumped G to -1 V. The model records now run
   Gear steps with reltol 1e-4.

Kit cell in the carrier deck
   With sg13g2_buf_1 inside the carrier deck of the framed pattern, its four PSP devices took about
   three quarters of each Newton iteration, and the run would have taken about an hour. The cell now
   runs alone first, and its output is replayed into the carrier deck through the same 1 kohm. The
   model's DATA pin draws no current, so DATA is unchanged.

.noise refused under KLU
   ngspice stopped the noise deck with ".noise not (yet) supported" when KLU was asked for. The
   noise decks ask for the sparse solver and say why.

Read-out under the field
------------------------

The entries below come from ``signoff sim`` runs at single corners on the schematic core, from
decks of the kit's over-voltage check run by hand on the typical pattern deck, and from a short
development sweep (``build/venv/bin/python -m bsm.sweep --start -20 --step 5 --last 0``) on the
schematic core, on 2026-12-25.

Command benches without the project's Python
   Run from a shell whose PATH does not hold build/venv/bin, the model bench stopped with "scipy
   is missing", because signoff runs a command bench and a post with the python3 it finds, and
   the system's has no scipy. The plain, model and pattern benches now call build/venv/bin/python.

Kit's over-voltage switch overridden
   A ``.param SWSOA=1`` placed above the kit's ``.lib`` lines printed nothing, because the kit's
   libraries set ``SWSOA = 0`` themselves and the last definition wins. The sweep puts the line
   beside the level's ``pav_dbm``, below the kit's libraries.

Kit's over-voltage check floods the log
   With SWSOA=1 the PSP models print a line for every evaluation past their limits, the Newton
   trial points included. At 0 dBm at typical the run printed 844039 lines (81 MB), and the
   operating point alone showed Vgs up to 532 V on M1. The sweep reads ngspice's output through a
   pipe, counts those lines by device and phase, and keeps them out of run.log. Only the
   transient's lines are set beside the deck's own stress figures. Wherever ten or more lines
   stand behind a pair, the two agree within 6 mV.

Stress lines on the drawn core
   While the schematic already had the new MN_M2 and the layout still drew the old one, the two
   did not match in LVS, the extracted netlist kept Magic's own name net_* for DRV, and the
   pattern deck stopped with ``RHS "v(xdut.xcore.drv)" invalid``. The model bench failed on the
   same name. Once the layout drew the new MN_M2 the extracted netlist named the net drv again and
   the pattern bench ran on the drawn core.

Depth under a strong probe
   In the low state the positive half-cycles on G reach M1's inversion, so the depth that the
   reader sees falls with amplitude. At -10 dBm (1.06 to 1.08 V peak at ANT) the schematic core
   read 172.0 fF at typical and 153.6 fF at fast_hot, under the specification's 174 fF, while none
   of the sweep's criteria failed until -5 dBm, where the backscattered difference fell at typical
   and slow_cold. Not fixed. The stated amplitude must be read together with the depth at it.

Model under a large field
-------------------------

The entries below were met while the model was given the driver's end states, M2's two halves
and the junctions on G, after MN_M2 became a thick-oxide NMOS gated from VDD. Their figures come
from ``signoff sim`` runs of the model bench with ``--schematic`` at single corners, from pattern
bench runs on the schematic core at -20 to -5 dBm, and from decks of one probe burst built from
the pattern bench, on 2026-12-25. Those decks are not kept.

Gate stalled after a falling edge under the carrier
   This is the entry "Falling edge under a continuous carrier" above, now fixed. The driver was a
   saturating 0.3 uA source, so the several uA of carrier current that M2 carries onto DRV moved
   it freely. Each half of the driver is now its switch in series with its starve device, both
   EKV channels fitted to the driver's own DC sweep and admittance at DRV, so DRV is held by the
   starve device's conductance at its rail and by its strong reverse conduction. M2 is two EKV
   channels whose source is whichever end is lower, and the n+ and p+ of M2 on G are junctions.
   With the tolerance of the next entries, the low state after a falling edge under a
   continuous carrier reads as the one from rest.

Negative fixed capacitance at ANT on the schematic
   The schematic core has no wiring, so the fixed capacitance from ANT to VSS came out as
   -4.6e-20 F at slow_cold, which the model's parameter range refuses, and the model's edge run
   stopped. A fixed capacitance within 0.01 fF of zero is now taken as none, and a larger
   negative one fails the bench.

Well current of MP_M2 at low forward bias
   The junction fit of the p+ of MP_M2 missed its well current by 46 %, because below 1 nA that
   current is not the diode's own, with an ideality near 2. Junctions are now fitted on currents
   above 1 nA, where the ideality is 1.0.

Edges faster than the DC sweep
   The starved currents fitted to the driver's DC sweep gave edges 17 to 43 % slow, and under a
   carrier the falling edge lingered with G near 0.5 V. At a DATA edge the starve device's drain
   jumps, and through its gate capacitance it kicks its gate line (IB_DRV rose by 19 mV and the
   current by 59 % at typical, with DRV held at VQ/2), which then recovers in about 1 us. Each
   starve device's pinch-off voltage now follows its gate line, kicked by its drain and relaxing
   in t_kick, both fitted to the driver's current after a DATA step. The edges then need 0.99 to
   1.05 times the DC currents, and a trim outside 0.8 to 1.25 fails the bench. Under a carrier in
   the low state the transistors' IB_DRV falls by 90 mV as STARVE_N is pulled below VSS, far more
   than the kick at an edge gives, so the model still holds DRV harder there. This is left open.

Model driver fit lost with the wide starve mirror
   When the starve mirrors' units grew from 0.5/8 to 1/16 um (R27), the model bench stopped at
   fast_hot: the driver's DC fit was 10.4 % off the pull-down sweep and 14.6 % off the pull-up,
   against 10 %. The saturated starve current rose from 337 to 365 nA between 0.16 and 0.4 V on
   DRV (its own output conductance), and with DRV beyond a rail the n+ or p+ on DRV conducted up
   to about 7 uA. The wider mirror's bias lines also took 4 to 5 us to recover from a DATA step,
   so the kick run's last microsecond was no resting current. Each starve pinch-off now moves with
   its own drain, each rail has a junction on DRV, and the kick is fitted against the DC sweep's
   current at the held DRV. The fit is at most 6.4 % off, and the edges need 0.97 to 1.22 times
   the DC currents (fast_hot's fall at 1.218 against the bench's 1.25), from ``signoff sim
   signoff/bsm868.toml model`` at the three corners on commit 924413f.

Too little loss at large swings
   With M1's series resistance blended only between its depletion and inversion values, the
   model reached 6 % more ANT amplitude than the transistors at -10 dBm and its conductance over
   the C-V sweep held 72 % of theirs, because M1's loss peaks where its channel forms, near 0.2
   to 0.3 V, and the swing under a carrier crosses that region in both states. The series
   resistance now has a peak of its own (r_peak, v_peak, s_peak), fitted on the log of the
   conductance, which holds 102 % of the transistors' conductance over the sweep.

Burst capacitance depends on the time step
   A probe burst read on the model with the error control's own steps, as the pattern bench runs,
   gave a chip capacitance of 931.7 fF in the low state at -20 dBm, typical, where 1 ps steps gave
   919.7 fF. The transistors' pattern bench reads high for the same reason: 923.7 fF there against
   919.1 fF with 1 ps steps, and its depth 3.3 to 3.9 % high at -20 dBm, 9.7 to 12.6 % at -7.5
   dBm and 15 to 16 % at -5 dBm over the three corners. ``make record-amplitude`` therefore runs
   the model's bursts at a fixed 2 ps step, within 0.2 fF of 1 ps.

   The error is that of Gear integration, which reads a linear capacitor as C(1 + (omega h)^2/3)
   with steps of length h. At -20 dBm, typical, the error control took steps of 17 ps on average
   in the read windows with DATA low and 33 ps with DATA high, so the high state read further high
   and the depth with it. ngspice has one largest step for the whole run, and a breakpoint
   restarts the integration at first order, whose damping loads the chip. The pattern bench now
   drives a dummy 1 pF capacitor with a sine gated by the burst envelope, so that the error control
   takes the same short steps in both states. Under a strong probe M1's charge is less linear and
   needs shorter steps still, so the pacer runs at 4 times the probe frequency up to -20 dBm and
   rises on a line in dB to 12 times at -5 dBm. The read windows then hold steps of 10 ps on
   average at -20 dBm and 3.1 to 3.4 ps at -5 dBm, typical. The decoder refuses a read window with
   fewer than 60 points a cycle, which the old steps with DATA high (35 a cycle) do not reach.

   The reference is the same bench with its pacer at 40 times the probe frequency, whose read
   windows hold steps of 1.0 to 1.2 ps on average and none over 3 ps. Two bursts from the
   operating point, one in each DATA state, run with a largest step of 1 ps gave a depth of
   72.24 fF at -5 dBm, typical, and the same bursts paced at 40 gave 72.27 fF. Bursts from the
   operating point read 0.3 % less depth there than the bench's own, which start at another
   carrier phase and after 25 us of the pattern, so the paced bench is the reference below.

   =========  =====  =========  =======  ======  =======  ======  ======  ======
   Corner     Level  Reference  Before   Error   After    Error   CPU     CPU
              (dBm)  (fF)       (fF)     (%)     (fF)     (%)     before  after
                                                                  (s)     (s)
   =========  =====  =========  =======  ======  =======  ======  ======  ======
   typical    -20    214.440    224.118  +4.51   214.518  +0.04   65.6    107.7
   slow_cold  -20    229.870    240.274  +4.53   230.189  +0.14   64.0    107.3
   fast_hot   -20    186.910    195.706  +4.71   186.829  -0.04   60.8    103.0
   typical    -5     72.484     87.705   +21.0   72.617   +0.18   104.0   302.9
   slow_cold  -5     69.481     83.879   +20.7   69.626   +0.21   142.2   327.8
   fast_hot   -5     76.883     92.250   +20.0   77.010   +0.17   104.0   285.6
   =========  =====  =========  =======  ======  =======  ======  ======  ======

   Before is commit 714e050 and after is commit 5b3a234, each run as ``signoff sim
   signoff/bsm868.toml pattern --corner CORNER --samples 0`` on the extracted core, whose user CPU
   under /usr/bin/time, decoder included, is given at -20 dBm. At -5 dBm the run.sp that this left
   was run by ``ngspice -b`` with ``.param pav_dbm=-5``, and the CPU is ngspice's own. The
   references are the run.sp of commit 5b3a234 with ``.param npace=40`` as well, which took 815
   to 884 s each. These runs were made on 2026-12-25, one ngspice at a time on each of two cores.
   ``make step-reference`` runs the same comparison at the levels in STEP_LEVELS and fails when an
   error passes 0.5 %. The bench at -20 dBm, which CI runs, takes 1.7 times its former CPU, and a
   level of the probe-power sweep at -5 dBm takes 2 to 3 times.

Charge drift at the default Newton tolerance
   In ``make record-amplitude`` the three-bit carrier runs at -25 and -22.5 dBm left G near 0.5 V
   after the falling edge at slow_cold and typical, where a transistor run of the same edge at
   -22.5 dBm, typical, settled to 14 mV within 3 us. A probe of the model's branches showed M1's
   charge delivering 193 nA of DC into G with V(GI) steady, which no capacitor can do. At reltol
   1e-4 the compiled model's charges drift under the carrier, and the drift does not shrink with
   the step or with trapezoidal integration. A bare copy of M1's charge behind a coupling capacitor
   moved its bias point by 4 mV at 1e-4 and by under 0.1 mV at 1e-5 and 1e-6. The same tolerance
   moved the model's burst depth at -7.5 dBm, typical, from 121.0 fF at 1e-4 to 113.9, 112.0 and
   111.9 fF at 1e-5, 1e-6 and 1e-7, while the transistors' stayed at 113.0 fF. The carrier decks of
   the records now run at reltol 1e-5 and the bursts at 1e-6.


Core under a continuous carrier
-------------------------------

The entries below were met when the core was read as a reader reads it, with DATA held and the
carrier left on. Their figures come from scratch decks of the continuous-carrier read (the same
antenna model, 2 us of carrier, phasors over the last 20 cycles, 20 ps largest step) on the
schematic core at single corners, on commit 714e050 and on the schematic of commit e901cce, on
2026-12-25. Those decks are not kept; the cw bench now makes the same read.

G's mean moved under the carrier
   Both halves of M2 and MN_M2's N+ sat on G, so the carrier on G was rectified into G's mean. At
   -15 dBm, typical, the low state read 191.0 fF on the schematic core against 151.3 fF once the
   carrier was kept off M2, because G's mean rose into M1's inversion. R_FEED (rhigh, about
   180 kohm) from G to a node FEED and C_FEED (cmim, 54 fF) from FEED to VSS now keep the carrier
   off M2: FEED sees about 1/50 of G's swing. With them, at -15 dBm, G's mean stayed within
   0.23 mV of VSS in the low state and within 1.9 mV of VQ in the high state at all three
   corners. At -7.5 dBm it stayed within 11.2 mV of VSS in the low state at slow_cold and
   fast_hot (1.46 V peak at ANT) and within 2.3 mV of VQ in the high state at typical (1.01 V
   peak). A C_FEED of 8 um square gave the same figures within 0.03 fF, so 6 um is drawn.

Magic's rhigh is not a resistor to LVS
   Magic's own rhigh generator draws no nSD and no EXTBlock layer, so the kit's rules do not see
   the poly as rhigh and LVS finds no R_FEED. R_FEED is drawn by the kit's own KLayout PCell
   through layout/pcell.py, and the Magic script reads that GDS with ``gds readonly true``.

The kit's PCell library races with itself
   CI failed on commit 28e00b5 (exit 2 after 633 s), though two clean clones passed here. The part
   of CI's output that we could read showed bsm_core passing and bsm868 failing, but not why. A
   third clean clone, run under ``env -i`` on commit 9a22457, failed in the same way, and its log
   gave the cause. signoff builds its planted faults side by side, each in a copy of the project,
   and two of those builds run Magic, which runs layout/pcell.py. On import the kit's PCell library
   writes each module that it preprocesses to the temporary folder under a fixed name
   (via_stack_code_pre.py) and then deletes it. One build deleted the other's file, pcell.py
   stopped with FileNotFoundError and Magic left no GDS. The fault bypass_pre_inverter therefore
   ended as a failed build rather than a catch, and bsm868 failed. It is a race and not the
   environment, because it also hit one of three ``make gds`` runs started at once in a normal
   shell. pcell.py now imports the library with a temporary folder of its own. After that, eight
   such builds, four at a time, all passed, and a test puts a directory in the way of the kit's
   fixed name. The GDS rule now prints the end of Magic's log when it fails. We take this race to
   be CI's failure too, since CI's own log line for bsm868 was not shown.

Stated maximum short of 1.0 V
   With G held, the carrier sweep stops at -7 dBm, where the backscattered difference at
   slow_cold has a flat top (275.8 against 276.2 uW at -7.5 dBm), and at -6.5 dBm G's mean in the
   low state leaves VSS by 20.3 mV at slow_cold. At -7.5 dBm the high state's ANT peak is only
   0.891 V, because its larger chip capacitance detunes the antenna, so the maximum stated over
   both states is 0.891 V against the 1.0 V asked. In the carrier bit G's mean sits 2.7 mV under
   FEED's at slow_cold, a DC current of about 10 nA that leaves G through R_FEED, so a smaller
   R_FEED would move G less. (``make cw-sweep`` on 9e15a60 and ``make carrier`` on e2df999.)
   That was attempt 1, R_FEED and C_FEED on the core with 16 cells of M1, and its 0.891 V is the
   best figure of the drawn core.

Stated maximum: two more attempts, blocked by the regulator
   With 16 cells the flat top cannot move: in the low state G swings about 0.8 of ANT (the chip's
   168 fF behind C_IN's 793 fF), and the depth falls faster than 1/amplitude above -7 dBm at
   slow_cold (130.6 to 86.8 fF from -7.5 to -5 dBm). A smaller C_IN would cut G's swing but also
   the small-signal depth, which has 8.6 % margin at fast_hot (cw_depth, run M). So the two
   attempts below enlarge M1, which lowers G's share of ANT and raises the depth at once. Both ran
   on the schematic core of commit 28e00b5 with the netlist edited in a scratch clone, a 160 fF
   capacitor on G standing for the wiring of 32 cells (74.2 fF of today's 85.1 fF lies inside the
   16 RF cells), the starve mirrors 1.3 times wider (27 and 31 units) and the cw bench's antenna
   tuned to 1.21 pF, the chip's mean at -20 dBm plus the 0.8 pF front end (``signoff sim
   signoff/bsm868.toml cw --schematic``, then ``bsm.cw_sweep`` over the levels named; levels below
   them were not run, so VQ's shift and the rise of the backscattered difference there were not
   judged). The scratch decks are not kept.

   - Attempt 2, M1 as 32 cells: at slow_cold from -7.5 to -5 dBm in 0.5 dB steps the backscattered
     difference rose all the way (479.1 to 607.8 uW, 1.7 times the 16-cell core's at -7.5 dBm),
     with M1's thin oxide at 1.14 V at -6 dBm. G's mean in the low state left VSS by 23.2 mV at
     -5.5 dBm, so the sweep stated 1.074 V (-6 dBm, high state). The gate current of twice the
     thin-oxide area leaves G through R_FEED, M2 and the driver: at -6 dBm DRV sat 4.2 to 5.6 mV
     under VSS and G 19.0 mV.
   - Attempt 3, M1 as 32 cells with R_FEED halved (rhigh 0.5/5.5 um, b=4) and C_FEED at 8.5 um
     square, which keeps R_FEED times C_FEED: at the three corners from -6 to -4 dBm the sweep
     stated 1.343 V (-4.5 dBm, slow_cold, high state). G's low mean at -6 dBm, slow_cold, moved
     from 19.0 to 11.7 mV under VSS. At -4 dBm G's mean left VSS by 21.5 mV at slow_cold and the
     backscattered difference stopped rising there (599.7 against 604.9 uW). The thin oxide saw at most 1.24 V at -4.5 dBm, and the cw bench's depth at -20 dBm was 244.6,
     266.8 and 211.5 fF at typical, slow_cold and fast_hot (188.9 fF at fast_hot on the drawn
     16-cell core, run M).

   Attempt 3 meets the 1.0 V but is not taken: its rising edge draws 1.44 to 1.56 pC from VQ with
   a slew current of 0.39 to 0.73 uA and a droop of 3.6 to 3.9 % (transition bench), and the loop
   bench, which loads VQ with that current in DC, collapses VQ (-0.12 V at fast_hot), so
   regulator_pm has no value at any corner (``signoff sim`` of transition and loop on the same
   scratch core). Its slowest nominal edge is already 4.34 us at slow_cold on the schematic. The
   core change waits for the regulator that carries its own load and for edges centred under
   mismatch (design review, R25 and R27); then the 32 cells are drawn and the carrier sweep
   states the maximum again.

Edges slowed by the filter
   C_FEED and the wiring on FEED add about 60 fF to the driver's load, and R_FEED times C_G about
   0.2 us to each edge. Every edge is about 10 % slower than before (2.62 to 2.92 us rising at
   typical, run M), and under 30-sample mismatch at slow_cold one falling edge takes 5.033 us,
   past the specification's 5 us (``signoff sim signoff/bsm868.toml transition --corner
   slow_cold --samples 30`` on 1c1e351). No row runs mismatch at slow_cold yet. Not fixed here:
   the bias rework centres the edges.

Bias under its own load
-----------------------

The entries below were met when the bias was reworked to carry the core's edge (design review,
R25 to R27, R32 and R33).

Pass current capped by the OTA's bias
   The pass device was a mirror output of the diode-loaded OTA's load, so its current stopped at
   about 48 times the OTA's tail of about 10 nA. VQ fell 3 % at 0.1 uA of DC load and collapsed at
   0.4 uA (slow_cold) and 0.5 uA (typical, load bench on commit 0144bcb), while a rising edge
   draws 0.30 to 0.58 uA. A first fix drove the pass gate from a five-transistor OTA with a 5.4 pF
   Miller capacitor to VQ (commit f559cca). It held 1.2 uA within 0.56 %, but the capacitor held
   the gate to VQ against a 2.5 nA tail, so a step of VDD went straight into the pass device's
   VSG. At the start of the ripple bench, where VDD's mean steps up 50 mV, VQ rose 60.7 mV at
   typical, and the ripple row passed only because its window fell on the slope. The pass device
   is now a mirror of a PMOS diode on VDD, fed by a steering pair on a current that an integrator
   on CD sets, so VDD steps leave VSG where it was. rail_shift, a row of the project, holds VQ's
   largest excursion over the ripple run to 10 mV.

PTAT resistor as large as the rest of the regulator
   With the new OTA VREF needed 8.7 Mohm of rppd (84 legs of 200 um, about 15,100 um2). rhigh there
   let VQ fall to 0.631 V at fast_hot, because its current comes from R1 in rppd and the two types
   do not cancel. VPTAT now comes from a self-cascode of two lv NMOS (3/2 um at 2.5 nA over 0.3/40
   um at 12.5 nA), which device and current ratios set. VQ's sigma under 30 mismatch samples fell
   from 17.7 mV (with RV on a 5 nA leg) to 7.8 mV at typical.

Edges at the window's ends under mismatch
   The core's mirror units were 0.5/8 um (4 um2), so the diode and the leg each carried about
   2 mV of sigma in VT at a gm/I near 21 per volt: 8.3 % sigma of the rising edge's starve current
   and 6.5 % of the falling one, measured with mismatch switched off for those devices in a copy of
   the transition run. Under 30 samples the edges spanned 1.728 us (plain device, fast_hot) to
   5.033 us (RF device, slow_cold). The units are now 1/16 um at the same ratios, which cuts the
   term to about 2.3 % and costs 2,005 um2 of core area. The reference's IB_DRV was then scaled to
   centre the edges, and the slowest and fastest edges over both flavours and 30 samples at the
   extremes are 4.214 and 1.740 us (commit d0c6c01), a spread of 2.42:1.

Driver fit lost again at fast_hot
   With the new regulator VQ sits at 0.711 V at fast_hot, so the driver's DC sweep, which runs to
   0.9 V from each rail, took DRV 0.19 V beyond the far rail. There the other half's off switch
   conducts in subthreshold (DRV becomes its source): the pull-down's current rose from 321 to
   361 nA between 0.8 and 0.88 V, and the fit missed by 13.7 % in CI's model bench. The model now
   holds that switch's leak beyond the far rail in each state, fitted with a slope factor of 1.17
   to 1.21, and the fit is at most 4.7 % off (``signoff sim signoff/bsm868.toml model`` at the
   three corners on the commit that added it). The edge trims are 1.08 to 1.24 against the
   bench's 1.25, and model_power is 2.6 to 4.3 %, up from 0.5 %, because the new regulator's own
   branches follow its load, which the model's standing current does not.

Time step collapsed under the carrier at fast_hot
   ``make carrier`` on commit d0c6c01 stopped at fast_hot at 2.79 us, in the low state with
   1.33 V peak at ANT, with "Timestep too small" on the antenna's sense branch. The same deck cut
   to 3.3 us failed at the same instant again, and ran through with ``.options rshunt=1e12``
   (892 s of CPU), which puts 1 Tohm from every node to ground, under 1 pA from any node against
   the 0.5 nA of the smallest bias branch. A 5 ns largest step was not run to its end. The cw and
   carrier benches now carry the shunt.

Regulator at the lv/hv skews
   The crossings on commit d0c6c01 put VQ at 0.621 V with lv ff and hv ss at slow_cold and at
   0.890 V with lv ss and hv ff at fast_hot, against 0.632 and 0.868 V with the bias before. At
   lv ff with hv ss, slow_cold, the regulator does not carry the loop bench's 1.2 uA of DC load
   (VQ -0.28 V), so that loop run measures no margin. An operating point at 1.2 uA, in a copy of
   that loop run, puts DRIVE at VDD, MGM's drain (STEER) at 11 mV and the pass gate at 0.807 V,
   only 0.29 V under VDD: the hv steering pair, gated at VREF of 0.62 V, barely conducts at hv ss
   and 0 C, so the current that MGM could sink never reaches the pass device's diode. Not fixed
   yet (signoff/pending, regulator_skew).

A test fault lost with the cascode
   The planted fault startup_wrong_line no longer applied once the reference's start-up injector
   moved from ngate to the cascode gate line ncas. It was written again against the new sheet
   (the injector on pgate), and under it the startup row reads 0 at typical and slow_cold.

