Largest ANT amplitude under probe bursts
========================================

These are the records of the core before R_FEED and C_FEED, when the stated maximum came from the
pattern bench's probe bursts. The stated maximum now comes from the carrier sweep (README,
section "Largest ANT amplitude"). The figures below describe the core of commits 3df83fe and
0fbb551 and are kept as they were written.

The largest amplitude that bsm868 accepts at ANT is 1.405 V peak. It is set by the backscattered
difference (the power of the difference between the two states' reflected waves at the antenna
port), which stops rising at that level, and not by any oxide. The figures of this section come
from ``make probe-sweep`` on the drawn core of commit 3df83fe on 2026-12-25 (the sweep below),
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

.. list-table::
   :header-rows: 1

   * - Level (dBm)
     - ANT peak (V), typical / slow_cold / fast_hot
     - Backscattered difference (uW)
     - Depth (fF)
     - Thin oxide, M1 (V)
     - Thick oxide, MN_M2 (V)
   * - -20
     - 0.321 / 0.320 / 0.328
     - 32.8 / 34.3 / 28.9
     - 224.1 / 240.2 / 195.7
     - 0.84 / 0.86 / 0.86
     - 1.45 / 1.36 / 1.57
   * - -10
     - 1.100 / 1.108 / 1.084
     - 180.1 / 199.1 / 156.2
     - 155.1 / 168.7 / 138.8
     - 1.07 / 1.09 / 1.06
     - 2.01 / 1.93 / 2.10
   * - -7.5
     - 1.415 / 1.422 / 1.405
     - 230.6 / 241.5 / 209.0
     - 132.3 / 135.7 / 122.4
     - 1.18 / 1.21 / 1.17
     - 2.22 / 2.15 / 2.30
   * - -5
     - 1.771 / 1.765 / 1.773
     - 203.9 / 191.7 / 218.7
     - 87.7 / 83.9 / 92.3
     - 1.36 / 1.40 / 1.32
     - 2.43 / 2.36 / 2.51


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

The kit's own over-voltage switch (``.param SWSOA=1``) is set in every level's deck of the sweep,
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

``make carrier`` runs one bit (25 us, DATA rising at 3 us) under a continuous 868 MHz carrier at
fast_hot, the corner with the least depth and the most junction current. Under a continuous
carrier G's mean moves in both states (M2's two halves conduct unequally on the two half-cycles),
so the chip detunes and a given available power puts less on ANT than the sweep's short bursts do.

.. list-table::
   :header-rows: 1

   * - Carrier level (dBm)
     - -7.5
     - -6.25
   * - ANT peak, low state, high state (V)
     - 1.248, 0.870
     - 1.415, 1.128
   * - G, lowest and highest (V)
     - -0.977, 1.033
     - -1.081, 1.114
   * - G's mean, low state (2 to 3 us), high state (22 to 25 us) (V)
     - 0.151, 0.605
     - 0.165, 0.540
   * - VQ at the start, lowest, at the end of the bit (V)
     - 0.7443, 0.7329, 0.7390
     - 0.7442, 0.7347, 0.7384
   * - M1's thin oxide, largest (V)
     - 1.03
     - 1.11
   * - MN_M2's thick oxide, gate on VDD to G (V)
     - 2.30
     - 2.40
   * - MP_M2, gate to well; drain on G to well (V)
     - 1.32; 2.30
     - 1.32; 2.40
   * - C_IN (V)
     - 1.03
     - 1.04
   * - CPU time (s)
     - 3826
     - 4319


The run at -7.5 dBm is ``make carrier`` on commit 3df83fe and the run at -6.25 dBm is the
same bench on commit 0fbb551, both on 2026-12-25. At -6.25 dBm the continuous carrier puts
1.415 V peak on ANT in the low state, the stated maximum. VQ dips 10 to 11 mV while the gate edge
draws its charge and ends the bit within 6 mV of its start, inside its window. In the low state
G's mean sits 0.15 to 0.17 V above VSS, so part of each positive half-cycle reaches M1's
inversion, and in the high state it sits 0.14 to 0.20 V under VQ. Every oxide stays inside its
rating: 1.11 V on M1's thin oxide and 2.40 V on MN_M2's thick oxide. MP_M2's drain-to-well
junction sees 2.40 V.
