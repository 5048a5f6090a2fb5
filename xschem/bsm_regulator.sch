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
T {VREF is the VSG of one lv PMOS at 10 nA plus VPTAT,
the drop of a self-cascode (MSCT over MSCB). VPTAT is
set by device and current ratios alone, so it does not
follow the copied current's mismatch or the lv and hv
devices moving apart. VQ sits within a few mV of
VREF.} -700 340 0 0 0.25 0.25 {}
T {The OTA integrates the error on CD, so DRIVE
sets MGM's current and VQ's DC level. MSA and
MSB steer that current into MDIODE with VQ's
error, which gives the loop a zero below its
unity-gain frequency at every load. CD and the
0.5 nA tail set the zero, and CD holds DRIVE
to VSS, so a VDD step does not reach MGM.} 380 340 0 0 0.25 0.25 {}
T {MPASS is ten MDIODE fingers, so its VSG is set
by MDIODE's current and follows VDD. The core's
bias leg draws 9 to 17 nA from VQ and MBLEED adds
7.5 nA. Both set the loop gain with no load, so
they set the phase margin there.} 960 340 0 0 0.25 0.25 {}
T {C_Q is about 28 pF at every corner, for a droop
near 4% with C_G of 1.15 pF. CQ's m is the knob,
with MCQ at twice that, MIM over MOS in one
footprint. MCQ is thick oxide, because thin oxide
leaks through the gate.} 1380 340 0 0 0.25 0.25 {}
T {hv input, same
device as MFB} 240 20 0 0 0.25 0.25 {}
T {tail, 0.5 nA, a fifth
of an MBIAS finger} 680 240 0 0 0.25 0.25 {}
T {hv input, 1u/16u, so
TAIL sits near 0.25 V} 930 20 0 0 0.25 0.25 {}
T {diode
load} 310 -280 0 0 0.25 0.25 {}
T {mirror
output} 940 -280 0 0 0.25 0.25 {}
T {pass} 1120 -250 0 0 0.25 0.25 {}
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
N 1100 -400 1220 -400 {lab=VDD}
N 1220 -400 1340 -400 {lab=VDD}
N -700 300 1700 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MLOADA w=1u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -400 420 -300 {lab=VDD}
N 380 -300 380 -350 {lab=MIRROR}
N 380 -350 940 -350 {lab=MIRROR}
N 940 -350 940 -300 {lab=MIRROR}
N 940 -300 920 -300 {lab=MIRROR}
N 420 -270 420 -30 {lab=MIRROR}
N 380 -300 380 -240 {lab=MIRROR}
N 380 -240 420 -240 {lab=MIRROR}
C {lab_wire.sym} 660 -350 0 0 {name=l3 lab=MIRROR}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 1 {name=MLOADB w=1u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -400 880 -300 {lab=VDD}
N 880 -270 880 -30 {lab=DRIVE}
N 760 -130 880 -130 {lab=DRIVE}
N 680 -130 760 -130 {lab=DRIVE}
C {lab_wire.sym} 840 -130 0 0 {name=l4 lab=DRIVE}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MREF w=1u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=VSS}
N 420 30 420 60 {lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 1 {name=MFB w=1u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=VSS}
N 920 0 960 0 {lab=VFB}
N 880 30 880 60 {lab=TAIL}
N 420 60 880 60 {lab=TAIL}
C {lab_wire.sym} 600 60 0 0 {name=l7 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 150 0 0 {name=MTAIL w=0.5u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 60 660 120 {lab=TAIL}
C {lab_pin.sym} 620 150 0 0 {name=l8 lab=IB_REG}
N 660 150 660 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=MPASS w=10u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -400 1100 -300 {lab=VDD}
C {lab_pin.sym} 1040 -300 0 0 {name=l13 lab=GATE}
N 1040 -300 1060 -300 {lab=GATE}
N 1100 -270 1100 170 {lab=VQ}
C {sg13g2_pr/cap_cmim.sym} 760 -100 0 0 {name=CD model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -70 0 0 {name=l12 lab=VSS}
T {CD, 1.73 pF} 790 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -250 0 0 {name=MSTP w=1u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -250 0 0 {name=l27 lab=VPB}
N 560 -400 560 -250 {lab=VDD}
N 560 -220 560 -160 {lab=START}
C {lab_wire.sym} 600 -190 0 0 {name=l28 lab=START}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -130 0 0 {name=MSTN w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l29 lab=VQ}
C {lab_pin.sym} 560 -130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 560 -100 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -190 0 0 {name=MSTF w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 -190 640 -190 {lab=START}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -300 0 0 {name=MSTQ w=4u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -300 0 0 {name=l32 lab=VPB}
N 680 -400 680 -300 {lab=VDD}
N 680 -270 680 -220 {lab=SUP}
C {lab_wire.sym} 680 -240 0 0 {name=l34 lab=SUP}
C {lab_pin.sym} 680 -190 0 1 {name=l33 lab=VSS}
N 680 -160 680 -130 {lab=DRIVE}
T {start-up: MSTQ charges CD through
MSTF while VQ is under about 0.2 V.
MSTF's gate is then at VSS, under
its source, so it leaks nothing.} 440 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MDIODE w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -400 1220 -300 {lab=VDD}
N 1220 -270 1220 -240 {lab=GATE}
N 1220 -240 1220 -60 {lab=GATE}
N 1180 -300 1180 -240 {lab=GATE}
N 1180 -240 1220 -240 {lab=GATE}
C {lab_pin.sym} 1180 -300 0 0 {name=l14 lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -30 0 0 {name=MSA w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -30 0 1 {name=MSB w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 lab=VFB}
C {lab_pin.sym} 1340 -30 0 0 {name=l18 lab=VSS}
N 1340 -400 1340 -60 {lab=VDD}
N 1220 0 1220 40 {lab=STEER}
N 1220 40 1280 40 {lab=STEER}
N 1280 40 1340 40 {lab=STEER}
N 1340 0 1340 40 {lab=STEER}
C {lab_wire.sym} 1320 40 0 0 {name=l19 lab=STEER}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=MGM w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 40 1280 70 {lab=STEER}
C {lab_pin.sym} 1240 100 0 0 {name=l20 lab=DRIVE}
C {lab_pin.sym} 1280 100 0 1 {name=l21 lab=VSS}
N 1280 130 1280 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 200 0 0 {name=MBLEED w=1.5u l=16u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 200 0 0 {name=l9 lab=IB_REG}
N 1100 200 1100 300 {lab=VSS}
N 1100 -100 1740 -100 {lab=VQ}
C {sg13g2_pr/cap_cmim.sym} 1420 0 0 0 {name=CQ model=cap_cmim w=20u l=20u m=14 spiceprefix=X}
N 1420 -100 1420 -30 {lab=VQ}
N 1420 30 1420 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MCQ w=10u l=20u ng=1 m=28 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_nmos.sym} -380 200 0 0 {name=MVLEG w=1u l=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -360 200 -360 300 {lab=VSS}
T {half of IB_REG for VREF,
5 nA. L = 16u holds the
copy within 6% under mismatch.} -340 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -300 0 1 {name=MVDIODE w=4u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -360 -400 -360 -300 {lab=VDD}
N -360 -270 -360 170 {lab=VPB}
N -320 -300 -280 -300 {lab=VPB}
N -300 -300 -300 -240 {lab=VPB}
N -360 -240 -300 -240 {lab=VPB}
C {lab_wire.sym} -360 -100 0 0 {name=l10 lab=VPB}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -300 0 0 {name=MVSRC w=8u l=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -240 -400 -240 -300 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MVTOP w=2u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l22 lab=VPB}
N -80 -400 -80 -300 {lab=VDD}
N -80 -270 -80 -20 {lab=SCG}
C {lab_wire.sym} -80 -200 0 0 {name=l23 lab=SCG}
T {1:2 into VREF, 10 nA, and
1:0.5 into SCG, 2.5 nA. 4u/40u
units match within 1%.} -40 -350 0 0 0.25 0.25 {}
N -240 -270 -240 -60 {lab=VREF}
N -240 -150 340 -150 {lab=VREF}
N 340 -150 340 0 {lab=VREF}
N 340 0 380 0 {lab=VREF}
C {lab_wire.sym} 100 -150 0 0 {name=l2 lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -60 0 0 {name=MVREF w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -240 -30 -240 40 {lab=VPTAT}
N -280 -60 -280 0 {lab=VPTAT}
N -280 0 -240 0 {lab=VPTAT}
C {lab_wire.sym} -240 20 0 0 {name=l11 lab=VPTAT}
T {VSG 0.56 V. Near moderate
inversion its VSG barely
moves with temperature.
Its well is on its source.} -40 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 70 0 0 {name=MSCB w=0.3u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l24 lab=SCG}
C {lab_pin.sym} -240 70 0 1 {name=l25 lab=VSS}
N -240 100 -240 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 10 0 0 {name=MSCT w=3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 10 0 1 {name=l26 lab=VSS}
N -120 10 -120 -40 {lab=SCG}
N -120 -40 -80 -40 {lab=SCG}
N -80 40 -240 40 {lab=VPTAT}
T {Self-cascode: VPTAT is near Vt ln(1 + 5 S_T/S_B)
with MSCT at 2.5 nA and MSCB at 12.5 nA, about
0.175 V at typical, set by ratios alone. MSCT's width
sets VQ, about 1.2 mV for 0.1 um.} -60 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 -60 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 220 -150 220 -90 {lab=VREF}
N 220 -30 220 300 {lab=VSS}
T {filters VREF,
a 20 Mohm node} 90 30 0 0 0.25 0.25 {}
