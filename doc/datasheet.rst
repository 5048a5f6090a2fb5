bsm868 datasheet
================

bsm868 is a PSK backscatter modulator macro for a passive 868 MHz UHF RFID tag on IHP SG13G2. An
lv NMOS varactor M1 hangs off the antenna node ANT through a MIM capacitor C_IN. The tag's logic
sets DATA, which moves M1's gate G between VSS (depletion, low capacitance) and a regulated quiet
rail VQ near 0.74 V (strong inversion, high capacitance), so the capacitance at ANT steps by about
220 fF and the reflected wave changes its phase. G is driven from VQ and never from the logic
supply, so noise on VDD stays off the reflected phase.

The switch M2 feeds G through R_FEED, with C_FEED from M2's side (FEED) to VSS. A reader keeps its
carrier on while the tag answers, and in the low state G carries about 0.8 of the swing at ANT
(cw bench, run M).
The filter keeps that swing off M2, whose channels and junctions would otherwise rectify it, and
G's mean stays at its held level. The macro draws 125.9 nW at 1.2 V with alternating DATA at
40 kbps (run Q, section "Characteristics").

The topology follows G. De Vita, F. Bellatalla and G. Iannaccone, "Ultra-low power PSK
backscatter modulator for UHF and microwave RFID transponders", Microelectronics Journal, 2005,
Section 2.

Block diagram
-------------

.. code-block:: text

   VDD ──┬───────────────────┬─────────────────────────────────────────────────────────────┐
         │                   │                                                             │
    bsm_reference ─IB_REG─► bsm_regulator ──VQ──► bsm_core                                 │
    beta multiplier,         VSG on self-cascode   DATA ► pre-inverter ► starved inverter ─DRV─ M2 ─FEED─ R_FEED ─G─┬─ C_IN ─ ANT
    start-up ─────IB_DRV──────────────────────────► starve mirrors     (PMOS well on VDD)           │               M1
         │                   │ pass on a diode, C_Q                                                C_FEED           VSS
                                                                                                    VSS
   VSS ──┴───────────────────┴─────────────────────────────────────────────────────────────┘

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Contents
   * - bsm_reference
     - Beta-multiplier current reference (K = 16 on a 4:1 PMOS mirror, R1 of 2.6 Mohm rppd, an
       NMOS cascode on the R1 branch), start-up, PTAT currents IB_REG and IB_DRV. Not drawn yet,
       estimated at 7,200 um2
   * - bsm_regulator
     - VREF from one lv PMOS source-gate voltage over the PTAT drop of a self-cascode, an OTA that
       integrates the error on CD, a steering pair that feeds a PMOS diode on VDD, the pass device
       as its 1:10 mirror, and the rail capacitor C_Q of about 28 pF (MIM over hv NMOS), giving VQ.
       Not drawn yet, estimated at 10,000 um2
   * - bsm_core
     - Pre-inverter and current-starved inverter on VQ, M2 as a thick-oxide NMOS gated from VDD
       beside an lv PMOS gated from VSS, with MN_M2 inside a P+ ring on VSS and an N-well ring on
       VDD, R_FEED from FEED to G (rhigh, 0.5 um wide, five segments of 11.45 um), C_FEED from FEED
       to VSS (cmim, 6 by 6 um), M1 as 16 RF NMOS cells of W/L = 3/1 um, C_IN as one 23 by 23 um
       cmim, starve mirrors of 1/16 um units. Drawn in Magic, 5,701.5 um2

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ANT
     - inout
     - Antenna node, RF up to 0.891 V peak in the high state and 1.446 V in the low state under a
       continuous carrier
   * - DATA
     - input
     - 0 or VDD from the tag's logic. High puts G at VQ (high capacitance)
   * - VDD
     - supply
     - 1.1 to 1.32 V, rectified and noisy
   * - VSS
     - ground
     - 0 V, substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
     - Note
   * - VDD
     - 1.1 V
     - 1.32 V
     -
   * - Temperature
     - 0 C
     - 70 C
     -
   * - ANT amplitude
     -
     - 0.961 V peak
     - High state, under a continuous carrier (carrier sweep, three corners). Short of the 1.0 V
       asked
   * - DATA rate
     -
     - 40 kbps
     - 25 us bits. The gate edge takes 1.7 to 4.2 us over corners and mismatch (run Q)

On the bias of run Q the carrier sweep (``make cw-sweep``'s sweep on commit 68c6df0, from -20 dBm)
states 0.961 V peak at -7 dBm (slow_cold, DATA high), limited at -6.5 dBm by G's mean (21.1 mV
from VSS) and a flat backscattered difference at slow_cold. The rest of this paragraph is the
statement on the bias before. It comes from ``make cw-sweep`` on commit 9e15a60, which holds DATA in each
state under a continuous carrier at typical, slow_cold and fast_hot. The backscattered difference
stops rising at -7 dBm at slow_cold (275.8 against 276.2 uW at -7.5 dBm), so -7.5 dBm is the
stated level, and the least ANT peak there is 0.891 V, in the high state at slow_cold (1.446 V in
the low state). G's mean stays within 14.5 mV of VSS and 3.4 mV of VQ up to that level. M1's thin
oxide sees at most 1.23 V and MN_M2's thick oxide 1.35 V there, against 1.65 V and 3.3 V in the
SG13G2 Process Specification (sections 2.1, 2.2 and 2.4), and VQ moves by less than 0.6 mV. The
depth that a reader sees falls with amplitude: 111.3 fF at the stated level at fast_hot, against
188.9 fF at -20 dBm. doc/depth_backscatter.png draws both sweeps, the carrier's and the probe
bursts'.

Characteristics
---------------

Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.1 V, 0 C, resistors and capacitors at
their worst case) and fast_hot (ff, 1.32 V, 70 C, best case). Min and max are taken over the three
corners, and the corner that sets each is named. Delta-C is Im(Y)/omega at ANT at 868 MHz, DATA
high minus DATA low. Sources are the schematic, the extracted layout of bsm_core with the reference
and regulator as schematics ("extracted core"), or the Verilog-A model fitted at the corner
("model").

Run Q is the ``signoff run`` of both configurations inside ``bash .ci/run`` on a clean clone of
commit 68c6df0 with an empty HOME, on 2026-12-26, which ended SIGNOFF PASS for bsm868 and for
bsm_core, on the bias that holds its load (design review, R25 to R33). Run M is the same on
commit 1c1e351, on the bias before it. signoff's own table says "met on the schematic" for
bsm868's rows because the reference and the regulator are schematics, while every run of bsm868
simulates bsm_core as extracted from its layout. The curves and the rows named after a make
target come from that target's run on the commit given. Runs on commits 77f53c0 and 3df83fe were
made before R_FEED and C_FEED were placed between M2 and G, and their rows are marked "before
R_FEED". Runs on 77f53c0 also predate the thick-oxide MN_M2 and the present bias. None of these
has been made again. The typical column is the value at the typical corner at 1.2 V. Where a bench
sweeps VDD itself (deltac and plain), min and max are taken over the sweep as well.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 12 7 13 12

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Delta-C, M1 as drawn (RF device), VDD 1.1 to 1.32 V
     - 208.3 (fast_hot)
     - 223.6
     - 234.1 (slow_cold)
     - fF
     - extracted core
     - Q
   * - Delta-C, M1 as the plain device
     - 185.5 (fast_hot)
     - 198.5
     - 206.8 (slow_cold)
     - fF
     - extracted core
     - Q
   * - Delta-C of the model
     - 209.3 (fast_hot)
     - 225.1
     - 235.8 (slow_cold)
     - fF
     - model
     - Q
   * - Model's delta-C against the transistors', RF and plain device
     - 0.39 (fast_hot)
     - 0.66, 0.63
     - 0.77 (slow_cold)
     - %
     - model
     - Q
   * - Depth under a continuous carrier at -20 dBm, DATA held in each state (cw_depth)
     - 188.0 (fast_hot)
     - 217.3
     - 232.7 (slow_cold)
     - fF
     - extracted core
     - Q
   * - Change of G's mean between the last two 20-cycle windows, DATA low and high (cw_settle)
     - 0.0017 (slow_cold)
     - 0.0034, 0.011
     - 0.0136 (slow_cold)
     - mV
     - extracted core
     - Q
   * - Delta-C over VDD 1.1 to 1.32 V, (largest - smallest) / smallest
     - 0.024 (typical)
     - 0.024
     - 0.038 (fast_hot)
     - %
     - extracted core
     - Q
   * - Capacitance at ANT against VDD, DATA high
     - 0.24 (typical)
     - 0.24
     - 0.36 (fast_hot)
     - fF/V
     - extracted core
     - supply-compare on 0ad73ca
   * - The same with G driven from VDD by sg13g2_buf_1, for comparison
     - 15.3 (fast_hot)
     - 15.8
     - 17.3 (slow_cold)
     - fF/V
     - schematic
     - supply-compare on 0ad73ca
   * - Shunt resistance at ANT, DATA high (the worse state)
     - 25.9 (fast_hot)
     - 27.0
     - 27.0 (typical, 1.32 V)
     - kohm
     - extracted core
     - Q
   * - Shunt resistance at ANT, DATA low
     - 48.0 (fast_hot)
     - 67.4
     - 71.9 (slow_cold)
     - kohm
     - extracted core
     - Q
   * - Quiet rail VQ
     - 0.711 (fast_hot)
     - 0.737
     - 0.759 (slow_cold)
     - V
     - extracted core
     - Q
   * - VQ under mismatch, mean +/- 3 sigma of 30 samples
     - 0.719
     -
     - 0.756
     - V
     - extracted core
     - Q
   * - VQ ripple, VDD stepped 100 mV p-p at 1 MHz, p-p from 40 to 60 us after the first edge
     - 0.21 (slow_cold)
     - 0.24
     - 0.50 (fast_hot)
     - mV p-p
     - extracted core
     - Q
   * - VQ's largest excursion over the first 60 us of the ripple bench's square wave (rail_shift)
     - 0.49 (slow_cold)
     - 0.53
     - 0.97 (fast_hot)
     - mV
     - extracted core
     - Q
   * - VQ's drop under 1.2 uA of DC load, both DATA states (regulator_drop)
     - 0.020 (typical)
     - 0.020
     - 0.079 (fast_hot)
     - %
     - extracted core
     - Q
   * - VQ against VDD, typical
     -
     - 6.7
     -
     - mV/V
     - schematic bias
     - supply-compare on 0ad73ca
   * - VQ droop on a rising gate edge
     - 4.24 (fast_hot)
     - 4.33
     - 4.48 (slow_cold)
     - %
     - extracted core
     - Q
   * - Charge from VQ into the core over 10 us from a rising edge, above its idle current
     - 0.95 (fast_hot)
     - 0.97
     - 1.02 (slow_cold)
     - pC
     - extracted core
     - Q
   * - Core's VQ current during the slew of a rising edge, above its idle current
     - 0.26 (slow_cold)
     - 0.33
     - 0.45 (fast_hot)
     - uA
     - extracted core
     - Q
   * - Peak of the core's VQ current within 0.1 us of a rising DATA edge, above its idle current
     - 9.6 (slow_cold)
     - 14.5
     - 21.0 (fast_hot)
     - uA
     - extracted core
     - Q
   * - Core's idle current from VQ, DATA low
     - 7.7 (slow_cold)
     - 9.7
     - 14.6 (fast_hot)
     - nA
     - extracted core
     - Q
   * - Regulator phase margin, both DATA states, unloaded and under the edge current
     - 55.7 (fast_hot)
     - 56.3 to 90.4
     - 90.9 (slow_cold)
     - deg
     - extracted core
     - Q
   * - Gate edge 10-90 %, rising and falling, RF device
     - 1.91 (fast_hot)
     - 2.78, 2.83
     - 3.91 (slow_cold)
     - us
     - extracted core
     - Q
   * - Gate edge 10-90 %, plain device
     - 1.83 (fast_hot)
     - 2.68, 2.73
     - 3.80 (slow_cold)
     - us
     - extracted core
     - Q
   * - Gate edge under mismatch, 30 samples, RF and plain device
     - 1.74 (fast_hot)
     -
     - 4.21 (slow_cold)
     - us
     - extracted core
     - Q
   * - Start-up, VQ after a 10 ms ramp over VQ after a 10 us ramp
     - 1.00
     - 1.00
     - 1.00
     -
     - extracted core
     - Q
   * - Start-up, VQ at 90 % after the 10 ms ramp starts
     - 5.09 (fast_hot)
     - 5.72
     - 6.74 (slow_cold)
     - ms
     - extracted core
     - plots on 0ad73ca
   * - Average power, 40 kbps alternating DATA, 1.2 V
     -
     - 125.9
     -
     - nW
     - extracted core
     - Q
   * - Average power at each corner's supply
     - 98.0 (slow_cold)
     - 125.9
     - 178.0 (fast_hot)
     - nW
     - extracted core
     - Q (model bench)
   * - Bit errors, eight bits read by probe bursts
     -
     - 0
     - 0
     -
     - extracted core
     - Q
   * - Depth that the decoder reads at -20 dBm (pattern_depth)
     - 188.7 (fast_hot)
     - 216.7
     - 231.8 (slow_cold)
     - fF
     - extracted core
     - Q
   * - Model's average power at 40 kbps against the transistors'
     - 2.56 (slow_cold)
     - 4.33
     - 4.33 (typical)
     - %
     - model
     - Q
   * - Largest ANT amplitude under a continuous carrier, least over both DATA states
     -
     -
     - 0.961 (slow_cold)
     - V peak
     - extracted core
     - carrier sweep on 68c6df0
   * - Phase split of the reflection between the two states
     - 158.2 (fast_hot)
     - 174.8
     - 178.4 (slow_cold)
     - deg
     - extracted core
     - Q
   * - VQ noise, 10 Hz to 1 MHz, either DATA state
     - 254 (slow_cold)
     - 282, 277
     - 330 (fast_hot)
     - uV rms
     - extracted core, estimate from .noise
     - noise on 27604ad
   * - Reflected-phase jitter from VQ noise, DATA high
     - 0.0033 (slow_cold)
     - 0.0035
     - 0.0041 (fast_hot)
     - deg rms
     - extracted core, estimate from .noise
     - noise on 27604ad
   * - Delta-C of bsm_core alone, VQ from the core's corner (0.75, 0.60, 0.60 V)
     - 204.0 (fast_hot)
     - 224.1
     - 224.5 (slow_cold)
     - fF
     - extracted core
     - Q
   * - Area of bsm_core
     -
     - 5,701.5
     -
     - um2
     - layout
     - Q

VQ is still rising at 60 us, because the square wave's edges lift VREF, so these rows do not give
the shift that VQ settles to while the square wave runs.

Curves
------

Every curve below was drawn before R_FEED and C_FEED were placed between M2 and G, and none has
been drawn again.

M1's gate capacitance against its gate voltage, from the model bench's sweep of the 16 extracted
devices in both flavours. The RF device (rfmode 1, as drawn) shows the kit's extra gate
capacitance of the RF model, and the plain device gives the least depth.

.. image:: cv.png

Delta-C over the supply range. The rail follows VDD by about 45 mV/V (``make supply-compare`` on
commit 77f53c0), so delta-C moves by at most 0.16 % over 1.1 to 1.32 V (run H).

.. image:: deltac_vdd.png

The gate edges and the quiet rail's droop on the rising edge. VQ falls by about 20 mV while the
edge draws its charge, and is still 8 to 11 mV below its quiet level when DATA falls 12 us
later (``make plots`` on commit 77f53c0).

.. image:: gate_edge.png

The regulator's loop gain and phase at typical, with DATA held in each state and with VQ loaded by
the rising edge's current.

.. image:: loop.png

Start-up of the reference and the rail from a slow and a fast VDD ramp.

.. image:: startup.png

The reflection of the tag at 868 MHz for each bit of the pattern bench, with the antenna model of
loaded Q 10 and the chip's other capacitance in front.

.. image:: constellation.png

The depth that the reader sees and the backscattered difference against the peak at ANT at the
three corners, under a continuous carrier (solid, ``make cw-sweep`` on commit 9e15a60, with the
low state's ANT peak as the level's amplitude) and from the probe bursts (dashed, ``make
probe-sweep`` inside ``make crossings`` on commit 1c1e351), drawn by ``make
plot-depth-backscatter`` on commit ec41da6. The depth falls once the low state's positive
half-cycles reach M1's inversion. Under the carrier the backscattered difference peaks near 1.45
to 1.6 V in the low state, where the high state's peak is 0.89 to 1.07 V.

.. image:: depth_backscatter.png

The depth and the phase split against the amplitude at ANT are in the section "Long records on
the model" below.

2.45 GHz
--------

The deltac bench also reads the admittance at ANT at 2.45 GHz, at the corner's own supply, with no
row behind it. The depth holds at 2.45 GHz, well above the reference paper's 130 fF, but with DATA
high the shunt resistance is only 3.4 to 3.5 kohm, a third of what the 868 MHz row asks. M1's loss
is a series resistance, whose parallel equivalent falls with the square of the frequency, about
eight times from 868 MHz to 2.45 GHz. A 2.45 GHz mode needs less series resistance in M1 before it
can meet the shunt row that 868 MHz meets.

.. list-table:: At 2.45 GHz, run Q
   :header-rows: 1

   * - Corner
     - Delta-C (fF)
     - Shunt resistance, DATA low (kohm)
     - Shunt resistance, DATA high (kohm)
   * - typical
     - 222.8
     - 10.8
     - 3.53
   * - slow_cold
     - 233.2
     - 10.9
     - 3.48
   * - fast_hot
     - 208.3
     - 9.29
     - 3.43

Supply sensitivity
------------------

The design's point is that the capacitance at ANT does not follow VDD. With the same M1 and C_IN
and the gate driven from VDD by the kit buffer sg13g2_buf_1, as an inverter-output modulator would
drive it, the high-state capacitance moves by 15.3 to 17.3 fF per volt of VDD. bsm868 moves by 0.24
to 0.36 fF/V, 43 to 67 times less, and what remains is the rail's own line sensitivity: VQ moves by
6.7 mV/V at typical. The cascode on the reference's R1 branch holds IB_REG within 0.4 % over 1.1 to
1.32 V, where it moved 3.3 % before and took VQ with it by about 45 mV/V. These figures come from
``make supply-compare`` on commit 0ad73ca. In run Q the depth moves by at most 0.038 % over 1.1 to
1.32 V.

.. image:: supply_sensitivity.png

Quiet rail under load
---------------------

C_Q carries each edge's charge, because a loop biased at nanoamps cannot answer within a 2 to 4 us
edge, so VQ falls by C_G / (C_G + C_Q) of its level on every rising edge: 4.33, 4.48 and 4.24 % at
typical, slow_cold and fast_hot (run Q), and 4.43 to 4.52 % over 30 mismatch samples at slow_cold.
The loop's unity-gain frequency is near 1.7 kHz with no load and rises with the load to about
70 kHz at 1.2 uA, so VQ recovers over some 100 us and is still about 30 mV low when DATA falls
12 us after the rise. In the high state G follows VQ, and 30 mV at 36 fF/V is about 1 fF of depth.

In DC the regulator holds VQ within 0.02 % (typical and slow_cold) and 0.08 % (fast_hot) of its
unloaded value at 1.2 uA, twice the largest slew current of a rising edge. At 2 uA the drop is
0.03, 0.34 and 0.09 % at typical, slow_cold and fast_hot. The curves come from ``make
plot-load`` on commit 0ad73ca, which loads VQ in DC with DATA held in each state.

.. image:: load.png

Power
-----

In run Q the macro draws 125.9 nW at 40 kbps with alternating DATA at typical and 1.2 V, and
98.0 and 178.0 nW at slow_cold and fast_hot on their own supplies (model bench). The reference and
the regulator draw a standing current, and the core's share is the starved inverter's bias and the
charge of each edge. Each rising edge takes 0.95 to 1.02 pC from VQ, which the regulator passes
from VDD, and the core idles at 7.7 to 14.6 nA from VQ. The split by block below comes from
``make plot-power`` on commit 0ad73ca: at typical the reference draws 47.4 nW, the regulator
43.1 nW and the core's driver 35.3 nW.

.. image:: power_split.png

Edges under mismatch
--------------------

The table gives the 10-90 % gate edges of both directions over 30 mismatch samples at each corner,
with M1 as the RF device (transition bench) and as the plain device (plain bench), from run Q.
The window that keeps 10 % inside the specification's 1.5 to 5 us is 1.65 to 4.5 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - RF device (us)
     - Plain device (us)
   * - typical
     - 2.52 to 3.02
     - 2.43 to 2.91
   * - slow_cold
     - 3.28 to 4.21
     - 3.18 to 4.10
   * - fast_hot
     - 1.82 to 2.07
     - 1.74 to 1.98

The slowest edge over all of them is 4.21 us and the fastest 1.74 us, a spread of 2.42:1. The
starve mirrors' units of 1/16 um bring their share of the mismatch to about 2.3 % sigma; the
corners' own spread, 2.11:1 before mismatch, comes mostly from the reference's current over
process and temperature (Bias resistors).

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
VQ is an estimate from .noise on the whole macro with DATA held in each state. The kit's rppd and
rhigh resistors were checked first, each alone, and give 4kTR in .noise. Integrated from 10 Hz to
1 MHz, VQ carries 254 to 330 uV rms, about half of the 586 to 667 uV rms of the bias before, whose
regulator held 7 Mohm of rppd under VREF. In the high state G follows VQ, and the capacitance at
ANT moves by 32 to 41 fF per volt of G, so the reflected phase jitters by at most 0.0041 degrees
rms. The same noise over the slew of G moves the edge by at most 1.7 ns rms, against edges of 1.7
to 4.2 us. These figures come from ``make noise`` on commit 27604ad.

.. list-table:: Noise estimate from .noise, 10 Hz to 1 MHz
   :header-rows: 1

   * - Corner
     - VQ, DATA low / high (uV rms)
     - dC_ANT/dV_G (fF/V)
     - Phase jitter (deg rms)
     - Edge jitter, falling edge (ns rms)
   * - typical
     - 282 / 277
     - 36.5
     - 0.0035
     - 1.4
   * - slow_cold
     - 256 / 254
     - 41.4
     - 0.0033
     - 1.7
   * - fast_hot
     - 330 / 318
     - 32.1
     - 0.0041
     - 1.1

.. image:: vq_noise.png

Verilog-A model
---------------

model/bsm868.va is the modulator as the antenna and the tag's logic see it, with the pins ANT, DATA,
VDD and VSS. C_IN sits between ANT and G, with fixed capacitances on ANT and on G. M1 is a charge
Q(V) whose derivative is the fitted C(V): a depletion floor, a steep inversion step with a slower
tail to the strong-inversion plateau, and an accumulation rise below VSS. Its shunt loss is a series
resistance that moves from its depletion to its inversion value, with a peak where the channel
forms. Each half of the driver is its switch in series with its starve device, both EKV channels, so
DRV is held at VSS or VQ by a conductance and the pull-up current is drawn from VDD through the
rail. The starve devices' gate lines are kicked by their drains at a DATA edge and relax, as the
transistors' do. M2 is two EKV channels from DRV to FEED, the NMOS half gated from VDD and the PMOS
half gated from VSS with its well on VDD, each with its source at whichever end is lower. M2 and its
junctions sit on FEED, with the n+ and p+ of M2 as junctions to VSS and to VDD. FEED reaches G
through r_feed and carries c_feed to VSS, so the model's M2 sees the carrier through the same filter
as the transistors. The model uses continuous-time constructs only, since OpenVAF compiles cross,
timer, transition, idtmod and absdelay wrongly, and ``make model`` compiles it.

The model bench (``signoff sim signoff/bsm868.toml model``, part of every ``signoff run``) fits the
parameters at each corner from simulations of the blocks of the extracted core: M1's C-V and
conductance in both flavours, C_IN and the fixed capacitance on G with M1 removed, M2's two halves
and the junctions on FEED, R_FEED and the capacitance on FEED in a deck of their own, the driver's
DC sweep, admittance and current after a DATA step, and the gate edges, VQ and the supply current of
the whole macro. It then runs the compiled model at the same corner and prints its delta-C and its
average power at 40 kbps beside the transistors'.

In run Q the model's delta-C is within 0.39 to 0.77 % of the transistors' at every corner, in both
flavours, against the specification's 5 %, and its power at 40 kbps within 2.56 to 4.33 % of the
transistors' (125.9, 98.0 and 178.0 nW at typical, slow_cold and fast_hot), against the project's
5 %. In run M, on the bias before, the power was within 0.18 to 0.52 %: the new regulator's own
branches follow its load, which the model's standing current does not. The tables below are from run H, before the model gained the driver's end states, M2's two
halves, the junctions and the carrier filter. They have not been made again, except for the rows
of r_feed and c_feed, which come from run M's model bench.

.. list-table:: Model against transistors, run H
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Delta-C, transistors / model, RF device (fF)
     - 220.3 / 222.7
     - 230.4 / 233.1
     - 206.0 / 207.9
   * - Delta-C, transistors / model, plain device (fF)
     - 195.4 / 197.7
     - 203.4 / 205.9
     - 183.3 / 185.1
   * - Rising edge, transistors / model (us)
     - 2.634 / 2.634
     - 3.714 / 3.714
     - 1.798 / 1.798
   * - Shunt resistance, DATA high, transistors / model (kohm)
     - 24.6 / 27.8
     - 23.9 / 27.2
     - 24.7 / 27.4

.. list-table:: Fitted parameters of the model, M1 as the RF device, run H (r_feed and c_feed run M)
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - typical
     - slow_cold
     - fast_hot
   * - c_in
     - C_IN, ANT to G
     - fF
     - 799.5
     - 878.7
     - 720.2
   * - c_ant
     - fixed capacitance from ANT to VSS
     - fF
     - 7.097
     - 7.097
     - 7.097
   * - c_g
     - fixed capacitance from G to VSS, wiring and M2
     - fF
     - 95.13
     - 95.08
     - 95.42
   * - c_dep
     - M1 gate capacitance in depletion
     - fF
     - 98.92
     - 97.31
     - 98.09
   * - c_knee
     - M1 gate capacitance where the steep inversion step ends
     - fF
     - 517.4
     - 507.9
     - 516.1
   * - v_inv
     - gate voltage at the middle of the inversion step
     - V
     - 0.2601
     - 0.3214
     - 0.1865
   * - s_inv
     - width of the inversion step
     - V
     - 0.07326
     - 0.06597
     - 0.08153
   * - c_inv
     - M1 gate capacitance in strong inversion
     - fF
     - 679.7
     - 658.1
     - 699.9
   * - v_tail
     - gate voltage at the middle of the slow rise from c_knee to c_inv
     - V
     - 0.5409
     - 0.5833
     - 0.4814
   * - s_tail
     - width of the slow rise from c_knee to c_inv
     - V
     - 0.2217
     - 0.1966
     - 0.25
   * - c_acc
     - M1 gate capacitance in accumulation
     - fF
     - 831.3
     - 805.2
     - 856.9
   * - v_acc
     - gate voltage at the middle of the accumulation step
     - V
     - -1.404
     - -1.463
     - -1.332
   * - s_acc
     - width of the accumulation step
     - V
     - 0.6977
     - 0.7321
     - 0.674
   * - r_dep
     - M1 series resistance in depletion, the shunt loss at RF
     - ohm
     - 51.3
     - 50.05
     - 59.97
   * - r_inv
     - M1 series resistance in inversion
     - ohm
     - 9.517
     - 9.157
     - 10.42
   * - vq
     - quiet rail, the gate's high level
     - V
     - 0.7396
     - 0.7529
     - 0.7442
   * - r_m2_high
     - M2 resistance with G high
     - kohm
     - 41.11
     - 42.57
     - 37.37
   * - r_m2_low
     - M2 resistance with G low
     - kohm
     - 130.8
     - 137.4
     - 134.2
   * - i_rise
     - starved current on a rising edge
     - nA
     - 302
     - 221.5
     - 443.8
   * - i_fall
     - starved current on a falling edge
     - nA
     - 296.2
     - 216
     - 436.1
   * - i_supply
     - supply current of reference, regulator and driver
     - nA
     - 101.9
     - 80.27
     - 142.2
   * - r_feed
     - R_FEED, from FEED to G
     - kohm
     - 194.5
     - 258.5
     - 132.1
   * - c_feed
     - capacitance from FEED to VSS, C_FEED and the wiring on FEED
     - fF
     - 60.75
     - 66.15
     - 55.36

v_sat, c_drv and v_data keep their defaults (50 mV, 5 fF and 20 mV), since no measured figure
depends on them. c_g is the mean of the two DATA states, which differ by 1.8 fF. The model has no
loss on the driver side of G, so its shunt resistance reads 13 % high in the high state with the
RF device and up to 47 % high with the plain device, which has almost no gate loss of its own.

C_IN sizing
-----------

C_IN and M1 are sized together. C_IN in series with M1 and the fixed capacitance C_P on G gives

.. math::

   \Delta C = \frac{C_{IN} (C_{on} + C_P)}{C_{IN} + C_{on} + C_P} - \frac{C_{IN} (C_{off} + C_P)}{C_{IN} + C_{off} + C_P}

where C_on and C_off are M1's capacitance at G = VQ and G = 0 and scale with its gate area. Each
rising edge takes the charge (C_IN + C_P) VQ plus M1's own charge from 0 to VQ out of VQ, which the
regulator passes from VDD, and the falling edge returns it to VSS. With alternating bits at
40 kbps this is 20,000 edges a second at 1.2 V. A larger C_IN lets a smaller M1 reach the depth,
but both add charge, so for each gate area there is a least C_IN that meets the depth and one
area where the power is least.

``make sizing`` (bsm/sizing.py) sweeps M1's gate area from 10 to 120 um2 against C_IN from 200 fF
to 2 pF with the C(V) that the model bench fits at each corner. The worst case is the plain device
at fast_hot, and the target is 174 fF plus 5 %, the error the specification allows the model
against the transistors, so that a point that meets the target on the model still meets 174 fF on
the transistors. On commit 49752e8 the least-power point is 48.1 um2 of gate with C_IN 779.7 fF (a
22.8 um square of cmim), at 22.0 nW of edge power. The design, 16 fingers of 3 by 1 um (48 um2)
and a 23 um square (793.5 fF), gives 184.8 fF there and draws 0.20 nW (0.9 %) more, so it sits at
the least-power point. M1's charge from 0 to VQ is 0.725 times C_on VQ, a little under the 0.8 of
the first estimate.

.. image:: sizing.png

Long records on the model
-------------------------

The records too long for CI run on the compiled model with the fits of the model bench at typical,
and are kept in doc/records.rst with their runs, failures included.

``make record-pattern`` (commit 49752e8, before R_FEED, with only documents changed in the tree)
sent a frame of an 8-bit preamble, 128 random payload bits and a CRC-16, 152 bits at 40 kbps, under
a continuous carrier of -13.6 dBm available power, with DATA from sg13g2_buf_1. All 152 bits were
read with no error and the CRC held. The reflected phase split by 100.3 degrees, with ANT at 0.31 to
0.66 V peak, and the run took 1484 s of CPU time.

``make record-amplitude AMPLITUDE_TOP_V=1.46`` on commit 1c1e351, with the model bench's fits of
the core with R_FEED at the three corners, stepped a continuous carrier from -30 dBm in 2.5 dB
steps over three bits (low, high, low) up to -7.5 dBm, the stated level, and read the depth from
bursts like the pattern bench's, beside the transistor points of the probe sweep (``make
probe-sweep`` inside ``make crossings`` on commit 1c1e351). No level stalled. The model reads
within 0.7 % of the transistors up to -10 dBm and 2.81, 4.29 and 2.00 % high at -7.5 dBm at
typical, slow_cold and fast_hot, inside the 10 % that the record asks. The earlier record, on
commit f2f12dc before R_FEED and before the pattern bench paced its steps, missed that 10 % by
0.04 % at two corners.

The pattern bench now paces its steps inside each burst. On commit 5b3a234 its depth lies within
0.21 % of the same bench at steps of about 1 ps, at -20 and -5 dBm and the three corners (Design
failures, "Burst capacitance depends on the time step").

.. image:: depth_vs_amplitude.png

Layout
------

bsm_core measures 5,701.5 um2 (run Q), 2,005.5 um2 more than in run M, since the starve mirrors'
units grew from 0.5/8 to 1/16 um. C_IN's bottom plate (Metal5) is on ANT and its top plate is
bridged on TopMetal1 to G. M1 is a 4 by 4 array of RF cells sharing their guard rings, with gates
strapped at both ends, and the driver and the starve mirrors sit on the far side of the array. M2
is placed above the pre-inverter, away from C_IN and ANT. The carrier filter is placed with it,
C_FEED over M2 and R_FEED (the kit's rhigh in five segments) running down to the array's gate
straps, and MN_M2, the kit's thick-oxide NMOS with its gate on the VDD rail, lies inside a P+ ring
on VSS and an N-well ring on VDD that MP_M2's well joins. The rings collect what its N+ areas
would inject towards the wells on VQ. The reference and the regulator are schematics.

The extracted core of run M has 85.1 fF from G to VSS. Of that, 74.2 fF is inside the kit's 16 RF
cells and 3.1 fF on the edges of C_IN's top plate, measured by extracting the cells alone, placed
as in the core, and C_IN without its bridge, and our own wiring adds the remaining 7.7 fF. Those
shares were taken on commit 4680768. The layout around G has not changed since, and the deltac
bench's depth in run Q is within 0.7 fF of run M's.

.. image:: bsm_core_layout.png

Logic
-----

bsm868 contains no logic, so no RTL bench, synthesis flow or timing slack applies.
