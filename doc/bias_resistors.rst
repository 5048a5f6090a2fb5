Bias resistors
==============

bsm_reference is a beta multiplier on rppd. Its branch current sets IB_REG, which biases the
regulator and makes its PTAT drop in rppd, and IB_DRV, which sets the starve current of the core
and so the gate edges. R1 and the branch currents are chosen here for area, spread over the
corners, mismatch and power.

Design
------

The current through R1 is I = n Vt ln(K_eff) / R1, where K_eff is the current-density ratio of
MN1 against the units on R1. The PMOS mirror is 4:1, so MN1 carries a quarter of the branch and
16 units on R1 give K_eff = 4, the same ratio as before. The left branch drops from 10.3 nA to
about 4.8 nA, and R1 can be halved because the branch through it carries twice the current.

The drains of the 16 units are held by the cascode MNC, whose gate (ncas) sits one narrow, long
diode (MN1C) above MN1. Without it the unit drains sat at pgate, which follows VDD, and their
drain-induced barrier lowering moved the branch current by 3.2 % between 1.1 V and 1.32 V. MNC is
wide and short, so the unit drains (yn) settle about 0.14 V to 0.20 V above rtop and the units
stay saturated at fast_hot. A cascode on the PMOS side was tried as well and made the supply
sensitivity worse (option 8 below), so the PMOS mirror is plain. MP2 now feeds ncas, and the
start-up device MS1 injects into ncas rather than ngate, because a cascode gate that starts at
0 V would otherwise keep MNC off and the branch dead.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - R1
     - rppd, 25 legs of 0.5 um by 200 um, about 2.6 Mohm
     - sets the branch current
   * - MN1
     - lv NMOS 1u/40u, one unit
     - diode, a quarter of the branch
   * - MN2[15:0]
     - lv NMOS 1u/40u, 16 repeated units
     - the units on R1
   * - MP1[3:0]
     - lv PMOS 2u/20u, four repeated units
     - diode of the mirror, one unit carries I_unit
   * - MP2
     - lv PMOS 2u/20u, one unit
     - feeds MN1
   * - MN1C
     - lv NMOS 0.5u/20u
     - diode that sets the cascode gate ncas
   * - MNC
     - lv NMOS 4u/1u, 2 fingers
     - cascode on the drains of MN2
   * - MP3
     - lv PMOS 4.96u/20u, 2 fingers
     - IB_REG, 2.48 times I_unit
   * - MP4
     - lv PMOS 4.45u/20u, 2 fingers
     - IB_DRV, 2.23 times I_unit
   * - MS1, MS2, MS3, C1
     - unchanged
     - start-up

Each output is its PMOS width over 2 um times I_unit, which is a quarter of the R1 branch (about
4.1 nA at typical with the cascode). IB_REG moves VQ by about 26 mV per nA (option 6 against
option 1 in the table below), so MP3 holds IB_REG near 10.0 nA at typical.

MP4 sets IB_DRV for edges centred in 1.65 to 4.5 us. On the uncascoded reference, IB_DRV scaled by
0.887 centred the edges at a geometric mean near 2.73 us (MP4 of 3.81 um, run D). The cascode
narrows IB_DRV's corner spread from 1.68:1 to 1.60:1, and MP4 of 4.45 um keeps the geometric mean
of its slow_cold and fast_hot currents at that of run D (9.49 nA against 9.50 nA).

Figures
-------

Every figure below was made on the schematics (``--schematic``), one corner at a time. The
configuration for the reference and power_split benches is written by
``make build/plots/bsm868.toml PLOT_BENCHES="power_split reference"``.

Runs:

- A is commit 8080687 (the design before this change, with the reference bench).
- B is commit bffd4a5 (this design).
- D is commit 79c19c6 (the design of B with MP4 at 3.81 um).
- E is commit c4fe9df (the cascode, MP4 at 3.88 um).
- C is commit da7563f (this design, the cascode with MP4 at 4.45 um).
- V is a netlist variant on commit 8080687. The bsm_reference subcircuit in cells.spice of the run
  folder that ``signoff sim`` left for each bench and corner was replaced by the variant, and
  run.sp was rerun there by ``ngspice -b``.
- W is a netlist variant made the same way in the reference bench's run folders of commit 79c19c6.
  Its regulator and core are those of commit c4fe9df.

Commands:

- reference: ``signoff sim build/plots/bsm868.toml reference --corner typical,slow_cold,fast_hot --samples 0 --schematic -j 2``
- transition: ``signoff sim signoff/bsm868.toml transition --corner typical,slow_cold,fast_hot --samples 0 --schematic -j 2``
- startup: ``signoff sim signoff/bsm868.toml startup --corner typical,slow_cold,fast_hot --samples 0 --schematic -j 2``
- power_split: ``signoff sim build/plots/bsm868.toml power_split --corner typical --samples 0 --schematic``
- mismatch: the reference and transition commands at ``--corner typical --samples 30``
- supply: the reference command at ``--corner typical --at vdd=1.1`` and ``--at vdd=1.32``
- edges of runs D and C: ``signoff sim signoff/bsm868.toml transition --corner C --samples 30 -j 1``
  and the same for the plain bench, one corner C at a time, with the drawn core (no ``--schematic``)

Options
-------

Supply current and power are the reference's own at typical, its outputs included. IB_DRV is
given at typical, slow_cold and fast_hot. Edges are the rising and falling 10-90 % transitions of
the transition bench. Areas come from the floorplan rule below.

.. list-table::
   :header-rows: 1

   * - Option
     - Area (um2)
     - Supply (nA)
     - Power (nW)
     - IB_DRV (nA)
     - IB_DRV max/min
     - Edges (us)
     - Edge max/min
     - Run
   * - 1: rppd 50 legs of 200 um, K = 4, 1:1 mirror
     - 8,700
     - 41.3
     - 49.5
     - 10.33 / 8.21 / 13.78
     - 1.68
     - 2.73-2.76 / 3.82-3.94 / 1.85-1.86
     - 2.13
     - A
   * - 2: rhigh 11 legs of 160 um (about 5.9 Mohm), otherwise as 1
     - 3,000
     - 36.2
     - 43.4
     - 9.06 / 5.81 / 16.91
     - 2.91
     - 2.98-2.99 / 4.96-5.02 / 1.67
     - 3.00
     - V
   * - 3: rhigh 22 legs of 160 um, branch halved, outputs 2 units
     - 4,400
     - 25.3
     - 30.3
     - 8.42 / 5.50 / 15.39
     - 2.80
     - 3.13-3.14 / 5.18-5.22 / 1.75-1.76
     - 2.98
     - V
   * - 4: rppd 25 legs, K = 4 on a 2:1 mirror (K_eff = 2), NMOS 3u/40u, PMOS 3u/20u
     - 6,500
     - 37.6
     - 45.1
     - 10.76 / 8.48 / 15.80
     - 1.86
     - 2.66-2.69 / 3.73-3.86 / 1.73
     - 2.23
     - V
   * - 5: as 4 with NMOS 3u/80u and PMOS 3u/40u
     - 9,100
     - 36.7
     - 44.0
     - 10.48 / 8.33 / 14.71
     - 1.77
     - not run
     - not run
     - V
   * - 6: rppd 50 legs, K = 16 on a 4:1 mirror, outputs 4 units
     - 10,800
     - 29.8
     - 35.8
     - 9.19 / 7.39 / 12.78
     - 1.73
     - 2.95-2.97 / 4.12-4.23 / 1.93-1.94
     - 2.20
     - V
   * - 7: rppd 25 legs, K = 16 on a 4:1 mirror, outputs 2.15 units (this design)
     - 7,000
     - 44.2
     - 53.1
     - 10.20 / 8.19 / 13.66
     - 1.67
     - 2.75-2.78 / 3.82-3.95 / 1.86-1.87
     - 2.12
     - B
   * - 8: as 7 with MP2 and MP1 cascoded by PMOS 2u/2u on a stacked diode, MP4 3.81 um
     - not estimated
     - not run
     - not run
     - not run / 6.73 / 11.95
     - 1.78
     - not run
     - not run
     - W
   * - 9: as 7 with the NMOS cascode MNC on MN2, MP3 4.96 um, MP4 4.45 um (this design)
     - 7,200
     - 39.9
     - 47.8
     - 9.13 / 7.50 / 12.01
     - 1.60
     - 2.78-2.84 / 3.72-3.84 / 1.93-2.03
     - 1.99
     - C
   * - 10: as 9 with MP4 3.88 um and 15 % of R1 in rhigh (21 legs of rppd, one rhigh leg of 143 um)
     - 6,800
     - not run
     - not run
     - not run / 6.20 / 10.98
     - 1.77
     - not run
     - not run
     - W

Option 6 left IB_DRV 11 % low, so its edges are slower than a centred design would give. The
same variant as option 10 with R1 all rppd gave 6.61 and 10.70 nA (1.62:1), so 15 % of R1 in
rhigh widens IB_DRV's corner spread by 9 %. It saves three of the 27 leg places of R1's array
(about 11 % of R1's area), since the rhigh leg takes a place of its own. R1 therefore stays all
rppd.

rhigh (options 2 and 3) meets the area aim of R28 and R33 in the design review, but IB_DRV then
spreads 2.9:1 and the slowest edge reaches 5.0 to 5.2 us at slow_cold. VQ also moves (0.683 V at
slow_cold and 0.815 V at fast_hot for option 2), because the regulator's PTAT resistor is still
rppd and the ratio of unlike types no longer cancels. rhigh is therefore kept out of R1 while
IB_DRV comes from it.

A smaller ln(K_eff) (options 4 and 5) halves R1 at the same current, but the spread widens. The
mirror's ratio error from its drain voltages counts twice as much against ln 2 as against ln 4,
and option 7's IB_DRV moved 3.4 % between 1.1 V and 1.32 V at typical (10.17 and 10.52 nA,
reference bench, run A with ``--at vdd=1.1`` and ``--at vdd=1.32``).

With rppd the area and the branch power trade against each other. The branch through R1 carries
I = V_R / R1 with V_R near 54 mV at K_eff = 4, and rppd costs about 1,320 um2 per Mohm in
0.68 um legs, so R1 near 3,000 um2 needs about 24 nA in that branch. Option 7 moves half of R1
into the mirror instead, for about 4 nW more at typical.

Supply sensitivity
------------------

The reference bench was run at typical with ``--at vdd=1.1`` and ``--at vdd=1.32``. VQ comes from
the regulator of these commits, whose own line sensitivity is not part of this block.

.. list-table::
   :header-rows: 1

   * - Design
     - IB_DRV at 1.1 / 1.32 V (nA)
     - IB_DRV change
     - IB_REG change
     - VQ change (mV/V)
     - Run
   * - 7, no cascode, MP4 3.81 um
     - 9.025 / 9.321
     - 3.3 %
     - 3.3 %
     - 42.7
     - D
   * - 8, PMOS cascode only
     - 8.521 / 8.893
     - 4.4 %
     - 4.4 %
     - 52.8
     - W
   * - NMOS cascode of 1u/4u on a 1u/4u diode
     - 7.801 / 7.825
     - 0.31 %
     - 0.36 %
     - 6.3
     - W
   * - 9, NMOS cascode, MP4 3.88 um
     - 8.067 / 8.095
     - 0.34 %
     - 0.40 %
     - 7.9
     - E
   * - 9, NMOS cascode, MP4 4.45 um (this design)
     - 9.111 / 9.142
     - 0.35 %
     - 0.39 %
     - 8.0
     - C

The NMOS cascode of equal current density holds the unit drains at ngate, which is only 0.05 V
above rtop at fast_hot (about 2 kT/q), so the units leave saturation and the branch falls 21 %
there against 14 % at typical.
The wide, short MNC over the narrow, long MN1C raises them to 0.144 V above rtop at fast_hot,
0.177 V at typical and 0.202 V at slow_cold (mn2_vds_v, run C). At slow_cold and 1.1 V, pgate
sits at 0.730 V and ncas at 0.441 V, so MNC and MP2 keep more than 0.3 V across them (run E).

Mismatch, noise and start-up
----------------------------

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - Option 1 (run A)
     - Option 7 (run B)
     - Option 9 (run C)
   * - IB_DRV over 30 mismatch samples (nA)
     - 9.89 to 10.72, sigma 0.222
     - 9.81 to 10.61, sigma 0.177
     - 8.68 to 9.44, sigma 0.192
   * - IB_REG over 30 mismatch samples (nA)
     - 9.87 to 10.89, sigma 0.258
     - 9.87 to 10.58, sigma 0.165
     - 9.63 to 10.45, sigma 0.190
   * - Edges over 30 mismatch samples (us)
     - 2.42 to 3.40, sigma 0.221
     - 2.38 to 3.23, sigma 0.198
     - 2.54 to 3.16
   * - IB_DRV noise at 10 kHz (pA/rtHz)
     - 0.181
     - 0.139
     - 0.132
   * - IB_DRV noise, 100 Hz to 1 MHz, rms over DC (%)
     - 1.08
     - 1.13
     - 1.69
   * - Macro power, power_split (nW)
     - 146.2
     - 148.7
     - not run

Runs A and B had the core before its starve mirrors grew to units of 1/16 um, and run C has the
drawn core of today. The edges of run C are not comparable with A and B for that reason, and
the noise figures include the core's own mirror diode, so they move with the core as well. On
today's core, option 7 at commit 1c9af3c gave 0.139 pA/rtHz and 1.57 % (reference command at
typical), so the cascode adds about 0.1 percentage point of rms noise at a lower branch current.

The noise figures include the core's own mirror diode. The larger K side and the 4:1 mirror bring
the reference's mismatch down, so the edges under mismatch span less than before.

ngate, the gate of every NMOS unit, falls from 0.145 V to 0.110 V at fast_hot, because MN1
now carries a quarter of the branch. These come from the reference bench's operating point with
ngate printed, run as V on the netlists of options 1 and 7. MN1
is then near the edge of saturation at 70 C, which the corner figures above already include.

MS2 still copies a unit into the start node, which sits at 1.2 V, 1.1 V and 1.311 V at typical,
slow_cold and fast_hot (run C), so MS1 is off once the reference runs. The startup row reads 1.000
at all three corners on run B and on run C, where VQ settles at 0.733, 0.755 and 0.731 V after
both ramps.

Edges of this design
--------------------

The edges below are the transition and plain benches on the drawn core with 30 mismatch samples
at each corner (run C). Each range spans the rising and falling 10-90 % transitions of all
samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - RF device (us)
     - Plain device (us)
     - VQ at plus and minus 3 sigma (V)
   * - typical
     - 2.537 to 3.165
     - 2.435 to 3.044
     - 0.693 to 0.774
   * - slow_cold
     - 3.257 to 4.264
     - 3.150 to 4.135
     - 0.716 to 0.796
   * - fast_hot
     - 1.826 to 2.224
     - 1.744 to 2.120
     - 0.692 to 0.772

The worst spread of the RF device is 2.34:1 (4.264 us over 1.826 us), and its geometric mean of
2.79 us sits 2.4 % above the middle of 1.65 to 4.5 us. The regulator on these commits is the
one with the larger C_Q.

With the regulator of commit 3e025b6 (below) the edges came out faster, so MP4 went to 4.27 um
(commit d0c6c01). ``signoff sim signoff/bsm868.toml transition --corner slow_cold --samples 30``
and ``signoff sim signoff/bsm868.toml plain --corner fast_hot --samples 30`` on that commit give a
slowest edge of 4.214 us (RF device, slow_cold) and a fastest of 1.740 us (plain device,
fast_hot), 6.4 % and 5.5 % inside 1.65 to 4.5 us, a spread of 2.42:1.

Regulator options
-----------------

The regulator's resistor was RV, the PTAT drop under VREF's PMOS. Its options are below, each with
the area of its PTAT part, the current of the VREF leg and VQ at typical, slow_cold and fast_hot.
Runs marked scratch are ngspice on a copy of the loop bench's run folder with the regulator's
netlist swapped, not committed.

.. list-table::
   :header-rows: 1

   * - Option
     - PTAT part (um2)
     - VREF leg (nA)
     - VQ (V)
     - Margin, no load (deg)
     - Run
   * - RV rppd 7.07 Mohm (68 legs), diode-loaded OTA
     - about 12,000
     - 30
     - 0.740 / 0.753 / 0.744
     - 64.0
     - run M
   * - RV rppd 8.7 Mohm (84 legs), OTA with Miller capacitor
     - about 15,100
     - 25
     - 0.741 / 0.753 / 0.744
     - 66.4
     - f559cca
   * - RV rhigh, 31 legs, 10 nA
     - about 4,200
     - 10
     - 0.700 / 0.756 / 0.631
     - not run
     - scratch
   * - RV rppd, 161 legs, 10 nA
     - about 22,000
     - 10
     - 0.662 / 0.684 / 0.648
     - not run
     - scratch
   * - self-cascode, lv 20/1 um over 0.5/16 um, 5 nA
     - under 50
     - 20
     - 0.753 / 0.791 / 0.668
     - not run
     - scratch
   * - self-cascode, 4/2 um over 0.3/40 um, MVREF 0.3/80 um
     - under 50
     - 20
     - 0.747 / 0.763 / 0.730
     - not run
     - scratch
   * - self-cascode, 3/2 um over 0.3/40 um, 2.5 nA on top (this design)
     - about 100
     - 17.5
     - 0.741 / 0.758 / 0.720
     - 57.6 to 60.6
     - 3e025b6

rhigh as RV misses on its spread, because the current through it comes from R1 in rppd and the
ratio no longer cancels: VQ falls under 0.65 V at fast_hot. The self-cascode sets VPTAT by device
and current ratios alone, so the regulator holds no resistor. Its estimated area drops from about
27,000 um2 (with RV and a 5.4 pF Miller capacitor) to about 10,000 um2, of which C_Q is about
6,200 um2 (README, section "Regulator").

Floorplan
---------

The areas above follow one rule, taken from the kit's PCells:

- R1 is one array of legs, 0.5 um wide at a 0.68 um pitch (the PCell's 0.18 um spacing), with one
  dummy leg at each end. 200 um legs make the array 202 um tall.
- The NMOS units sit in one row, 1u/40u at a 2 um pitch, MN1 in the middle of the MN2 units, with
  a dummy at each end (81 um2 a place).
- The PMOS units sit in one N-well row, 2u/20u at a 3.3 um pitch, outputs beside the diode units,
  with a dummy at each end (70 um2 a place).
- Wells, ties and wiring add 30 % to the MOS rows, and the start-up (C1 of 8 um by 8 um, MS3 60 um
  long) takes about 250 um2.
- MN1C and MNC take one NMOS place each at the end of the row, beside MN1's side.

For this design that is 18.4 um by 202 um of R1 (3,710 um2), 21 NMOS places (1,700 um2), 11 PMOS
places (770 um2), 30 % on the MOS rows and the start-up, about 7,200 um2 in all. Option 1 by the
same rule is about 8,700 um2, of which R1 is 7,150 um2.

::

   +--------------------+----------------------------------------+
   |                    | PMOS row: d MP3 MP3 MP1 MP1 MP2 MP1    |
   |                    |           MP1 MP4 MP4 d                |
   |  R1: 25 legs of    +----------------------------------------+
   |  rppd and 2        | NMOS row: d MN2 x8 MN1 MN2 x8 MN1C     |
   |  dummies,          |           MNC d                        |
   |  18.4 um by 202 um +----------------------------------------+
   |                    | start-up: C1, MS1, MS2, MS3            |
   +--------------------+----------------------------------------+
