v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND REFERENCE} -160 -520 0 0 0.45 0.45 {}
T {OTA} 380 -520 0 0 0.45 0.45 {}
T {PASS DEVICE AND BLEED} 960 -520 0 0 0.45 0.45 {}
T {OUTPUT CAPACITOR} 1380 -520 0 0 0.45 0.45 {}
T {VREF and the input pair each add one hv-minus-lv
gate-source difference, so VQ stays near 0.75 V
only while the two device types move together,
as they do at the signoff corners.} -160 340 0 0 0.25 0.25 {}
T {The cross pair is a third of a diode load and
lifts the OTA gain to about 4. Keep it well
under one load, or the OTA latches.} 380 340 0 0 0.25 0.25 {}
T {MPASS must carry 0.38 uA at slow_cold with the
whole tail on DRIVE. It leaks about 5 nA at
fast_hot and 1.32 V, so MBLEED sinks 9 nA
there to hold VQ with no load.} 960 340 0 0 0.25 0.25 {}
T {C_Q is 43 pF at slow_cold. It is thick oxide,
because thin oxide leaks through the gate.} 1380 340 0 0 0.25 0.25 {}
T {IB_REG diode,
2.5 nA a finger} -150 240 0 0 0.25 0.25 {}
T {lv follower
to VREF} 200 -50 0 0 0.25 0.25 {}
T {follower sink,
2.5 nA} 200 240 0 0 0.25 0.25 {}
T {lv input} 260 20 0 0 0.25 0.25 {}
T {tail, 10 nA} 680 240 0 0 0.25 0.25 {}
T {hv input,
W sets VQ} 930 20 0 0 0.25 0.25 {}
T {diode
load} 310 -280 0 0 0.25 0.25 {}
T {diode
load} 940 -280 0 0 0.25 0.25 {}
T {cross
pair} 615 -270 0 0 0.25 0.25 {}
T {48 times a
diode load} 1120 -250 0 0 0.25 0.25 {}
T {bleed, 7.5 nA} 1120 245 0 0 0.25 0.25 {}
T {C_Q, hv in
inversion} 1590 60 0 0 0.25 0.25 {}
T {MIM over
MCQ} 1430 60 0 0 0.25 0.25 {}
T {VQ wire
load} 1710 60 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 120 0 1 {name=p3 lab=IB_REG}
C {iopin.sym} 960 0 0 0 {name=p4 lab=VFB}
C {iopin.sym} 1740 -100 0 0 {name=p5 lab=VQ}
N -200 -400 1100 -400 {lab=VDD}
N -200 300 1700 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 200 0 1 {name=MBIAS w=2u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 120 100 120 {lab=IB_REG}
N 20 170 20 120 {lab=IB_REG}
N 100 120 100 200 {lab=IB_REG}
N 60 200 140 200 {lab=IB_REG}
N 20 200 20 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=MFOLLOW w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -400 180 -130 {lab=VDD}
N 140 -100 100 -100 {lab=IB_REG}
N 100 -100 100 120 {lab=IB_REG}
C {lab_pin.sym} 180 -100 0 1 {name=l1 lab=VSS}
N 180 -70 180 170 {lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 200 0 0 {name=MSINK w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 200 180 300 {lab=VSS}
N 180 0 380 0 {lab=VREF}
C {lab_wire.sym} 340 0 0 0 {name=l2 lab=VREF}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MREF w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=VSS}
N 420 30 420 60 {lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 1 {name=MFB w=2.1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=VSS}
N 920 0 960 0 {lab=VFB}
N 880 30 880 60 {lab=TAIL}
N 420 60 880 60 {lab=TAIL}
C {lab_wire.sym} 600 60 0 0 {name=l7 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 150 0 0 {name=MTAIL w=2u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 60 660 120 {lab=TAIL}
C {lab_pin.sym} 620 150 0 0 {name=l8 lab=IB_REG}
N 660 150 660 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=MPASS w=28.8u l=1u ng=144 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -400 1100 -300 {lab=VDD}
N 1040 -130 1040 -300 {lab=DRIVE}
N 1040 -300 1060 -300 {lab=DRIVE}
N 1100 -270 1100 170 {lab=VQ}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 200 0 0 {name=MBLEED w=1.5u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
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
