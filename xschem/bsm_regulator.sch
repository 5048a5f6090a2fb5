v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND REFERENCE} -700 -520 0 0 0.45 0.45 {}
T {OTA} 380 -520 0 0 0.45 0.45 {}
T {PASS DEVICE AND BLEED} 960 -520 0 0 0.45 0.45 {}
T {OUTPUT CAPACITOR} 1380 -520 0 0 0.45 0.45 {}
T {VREF is the VSG of one lv PMOS plus a PTAT drop: 20 nA,
twice the reference current, in rppd of the same kind
as the reference's own R1. The drop is the PTAT voltage
of R1 times a resistor ratio, so it does not move when
the lv and hv devices move apart. VQ rises about 1 mV/K,
which follows the starve current and narrows the spread
of the gate edge. VQ sits about 30 mV above VREF, because
the OTA runs unbalanced with DRIVE carrying only the
pass device's share of the tail.} -700 340 0 0 0.25 0.25 {}
T {The cross pair is a third of a diode load and
lifts the OTA gain to about 4. Keep it well
under one load, or the OTA latches.} 380 340 0 0 0.25 0.25 {}
T {MPASS must carry 0.38 uA at slow_cold with the
whole tail on DRIVE. It leaks about 5 nA at
fast_hot and 1.32 V, so MBLEED sinks 9 nA
there to hold VQ with no load.} 960 340 0 0 0.25 0.25 {}
T {C_Q is 43 pF at slow_cold. It is thick oxide,
because thin oxide leaks through the gate.} 1380 340 0 0 0.25 0.25 {}
T {lv input, same
device as MFB} 240 20 0 0 0.25 0.25 {}
T {tail, 10 nA,
same unit as MBIAS} 680 240 0 0 0.25 0.25 {}
T {lv input, 2u/8u
for a 3 mV offset} 930 20 0 0 0.25 0.25 {}
T {diode
load} 310 -280 0 0 0.25 0.25 {}
T {diode
load} 940 -280 0 0 0.25 0.25 {}
T {cross
pair} 615 -270 0 0 0.25 0.25 {}
T {48 times a
diode load} 1120 -250 0 0 0.25 0.25 {}
T {bleed, 7.5 nA,
same unit as MBIAS} 1120 245 0 0 0.25 0.25 {}
T {C_Q, hv in
inversion} 1590 60 0 0 0.25 0.25 {}
T {MIM over
MCQ} 1430 60 0 0 0.25 0.25 {}
T {VQ wire
load} 1710 60 0 0 0.25 0.25 {}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} -700 120 0 1 {name=p3 lab=IB_REG}
C {iopin.sym} 960 0 0 0 {name=p4 lab=VFB}
C {iopin.sym} 1740 -100 0 0 {name=p5 lab=VQ}
N -700 -400 1100 -400 {lab=VDD}
N -700 300 1700 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MLOADA w=0.6u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -400 420 -300 {lab=VDD}
N 380 -300 380 -240 {lab=DRIVE}
N 380 -240 420 -240 {lab=DRIVE}
N 420 -270 420 -30 {lab=DRIVE}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 1 {name=MCROSSA w=0.2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 -400 560 -300 {lab=VDD}
N 560 -270 560 -220 {lab=DRIVE}
N 560 -220 420 -220 {lab=DRIVE}
N 600 -300 600 -190 {lab=SENSE}
N 600 -190 880 -190 {lab=SENSE}
C {lab_wire.sym} 860 -190 0 0 {name=l3 lab=SENSE}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=MCROSSB w=0.2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -400 740 -300 {lab=VDD}
N 740 -270 740 -220 {lab=SENSE}
N 740 -220 880 -220 {lab=SENSE}
N 700 -300 700 -130 {lab=DRIVE}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 1 {name=MLOADB w=0.6u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -400 880 -300 {lab=VDD}
N 920 -300 920 -240 {lab=SENSE}
N 920 -240 880 -240 {lab=SENSE}
N 880 -270 880 -30 {lab=SENSE}
N 420 -130 1040 -130 {lab=DRIVE}
C {lab_wire.sym} 1020 -130 0 0 {name=l4 lab=DRIVE}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MREF w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=VSS}
N 420 30 420 60 {lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 1 {name=MFB w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=VSS}
N 920 0 960 0 {lab=VFB}
N 880 30 880 60 {lab=TAIL}
N 420 60 880 60 {lab=TAIL}
C {lab_wire.sym} 600 60 0 0 {name=l7 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 150 0 0 {name=MTAIL w=2u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 60 660 120 {lab=TAIL}
C {lab_pin.sym} 620 150 0 0 {name=l8 lab=IB_REG}
N 660 150 660 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=MPASS w=28.8u l=1u ng=144 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -400 1100 -300 {lab=VDD}
N 1040 -130 1040 -300 {lab=DRIVE}
N 1040 -300 1060 -300 {lab=DRIVE}
N 1100 -270 1100 170 {lab=VQ}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 200 0 0 {name=MBLEED w=1.5u l=16u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 200 0 0 {name=l9 lab=IB_REG}
N 1100 200 1100 300 {lab=VSS}
N 1100 -100 1740 -100 {lab=VQ}
C {sg13g2_pr/cap_cmim.sym} 1420 0 0 0 {name=CQ model=cap_cmim w=20u l=20u m=21 spiceprefix=X}
N 1420 -100 1420 -30 {lab=VQ}
N 1420 30 1420 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MCQ w=10u l=20u ng=1 m=42 model=sg13_hv_nmos spiceprefix=X}
N 1540 -100 1540 0 {lab=VQ}
N 1580 -30 1580 300 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CWIRE model=cparasitic C=20f spiceprefix=X}
N 1700 -100 1700 -30 {lab=VQ}
N 1700 30 1700 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 200 0 1 {name=MBIAS w=2u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -700 120 -480 120 {lab=IB_REG}
N -560 170 -560 120 {lab=IB_REG}
N -480 120 -480 200 {lab=IB_REG}
N -520 200 -400 200 {lab=IB_REG}
N -560 200 -560 300 {lab=VSS}
T {IB_REG diode,
2.5 nA a finger} -700 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 200 0 0 {name=MVLEG w=2u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -360 200 -360 300 {lab=VSS}
T {copy of IB_REG for VREF.
L = 16u holds the copy
within 4% under mismatch.} -340 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -300 0 1 {name=MVDIODE w=4u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -360 -400 -360 -300 {lab=VDD}
N -360 -270 -360 170 {lab=VPB}
N -320 -300 -280 -300 {lab=VPB}
N -300 -300 -300 -240 {lab=VPB}
N -360 -240 -300 -240 {lab=VPB}
C {lab_wire.sym} -360 -100 0 0 {name=l10 lab=VPB}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -300 0 0 {name=MVSRC w=8u l=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -240 -400 -240 -300 {lab=VDD}
T {1:2 into VREF, 20 nA.
4u/40u units match
within 1%.} -150 -330 0 0 0.25 0.25 {}
N -240 -270 -240 -60 {lab=VREF}
N -240 -150 340 -150 {lab=VREF}
N 340 -150 340 0 {lab=VREF}
N 340 0 380 0 {lab=VREF}
C {lab_wire.sym} 100 -150 0 0 {name=l2 lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -60 0 0 {name=MVREF w=0.3u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -240 -30 -240 40 {lab=VPTAT}
N -280 -60 -280 0 {lab=VPTAT}
N -280 0 -240 0 {lab=VPTAT}
C {lab_wire.sym} -240 20 0 0 {name=l11 lab=VPTAT}
T {VSG 0.57 V. Near moderate
inversion its VSG barely
moves with temperature.
Its well is on its source.} -150 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -240 70 0 0 {name=RV w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=67 m=1}
N -240 100 -240 300 {lab=VSS}
T {68 legs of 200 um, 6.9 Mohm,
0.14 V at 20 nA. Its length
sets VQ, 2 mV a leg.} -120 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 -60 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 220 -150 220 -90 {lab=VREF}
N 220 -30 220 300 {lab=VSS}
T {filters VREF,
a 20 Mohm node} 90 30 0 0 0.25 0.25 {}
