v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STARVE BIAS} -200 -600 0 0 0.45 0.45 {}
T {PRE-INVERTER} 260 -600 0 0 0.45 0.45 {}
T {STARVED INVERTER} 540 -600 0 0 0.45 0.45 {}
T {OUTPUT RESISTOR M2} 800 -600 0 0 0.45 0.45 {}
T {COUPLING CAPACITOR C_IN} 1400 -600 0 0 0.45 0.45 {}
T {VARACTOR M1} -200 160 0 0 0.45 0.45 {}
T {10 nA from IB_DRV. Units of
W/L = 1/16 um: a single unit's
mismatch was the largest term
of the edge's spread.} -200 -550 0 0 0.25 0.25 {}
T {DATA swings to VDD above
VQ, which holds MP_PRE off.} 260 -550 0 0 0.25 0.25 {}
T {The ratios are set by simulation
to centre the typical edge near
2.7 us. The planned 1:32 gave
1.7 to 1.9 us.} 540 -550 0 0 0.25 0.25 {}
T {NMOS passes the low level and
PMOS the high one.} 800 -550 0 0 0.25 0.25 {}
T {MN_M2 is thick oxide and gated from
VDD, because gated from VQ it would not
conduct at slow_cold. The 3.3 V rating
needs L of 0.6 um or more.} 1050 -560 0 0 0.25 0.25 {}
T {MP_M2 has its well on VDD, so that
its junctions cannot pump VQ. 0.4/0.5 um
keeps R_M2 x C_G under 0.3 us against
the body bias at slow_cold, VQ 0.6 V.} 1010 -330 0 0 0.25 0.25 {}
T {R_FEED and C_FEED keep the carrier
off M2. FEED sees about 1/50 of G's
swing, so M2's channels and junctions
no longer rectify it into G's mean.
Through C_IN, 180 kohm shows as about
0.5 Mohm at ANT, and R_FEED x C_G of
0.2 us adds little to the edge.} 1320 -20 0 0 0.25 0.25 {}
T {One instance per drawn RF
cell. Splitting keeps the gate
and bulk resistance low enough
for the shunt resistance at ANT.
rfmode=1 is written out, so that
the extracted M1 stays the RF
device finger by finger.} -200 210 0 0 0.25 0.25 {}
T {21 units of
MP_DIODE} 705 -335 0 0 0.25 0.25 {}
T {24 units of
MN_DIODE} 705 -15 0 0 0.25 0.25 {}
T {bottom plate on ANT
keeps its parasitic off G} 1540 90 0 0 0.25 0.25 {}
C {iopin.sym} 1840 60 0 0 {name=p1 lab=ANT}
C {ipin.sym} 300 -160 0 0 {name=p2 lab=DATA}
C {iopin.sym} -200 -400 0 1 {name=p3 lab=VQ}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=IB_DRV}
C {iopin.sym} -200 -460 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 120 0 1 {name=p5 lab=VSS}
N -200 -400 620 -400 {lab=VQ}
N -200 120 1100 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 1 {name=MN_DIODE l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -20 60 -20 {lab=IB_DRV}
N -20 10 -20 -20 {lab=IB_DRV}
N 60 -20 60 40 {lab=IB_DRV}
N 20 40 100 40 {lab=IB_DRV}
N -20 40 -20 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 40 0 0 {name=MN_LEG l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 40 140 120 {lab=VSS}
N 140 10 140 -270 {lab=BIAS_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -300 0 0 {name=MP_DIODE l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 -400 140 -300 {lab=VQ}
N 100 -300 100 -240 {lab=BIAS_P}
N 100 -240 140 -240 {lab=BIAS_P}
N 140 -200 180 -200 {lab=BIAS_P}
C {lab_pin.sym} 180 -200 0 1 {name=l1 lab=BIAS_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 0 {name=MP_PRE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -400 380 -260 {lab=VQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -60 0 0 {name=MN_PRE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -60 380 120 {lab=VSS}
N 380 -230 380 -90 {lab=DATA_INV}
N 340 -260 340 -60 {lab=DATA}
N 300 -160 340 -160 {lab=DATA}
N 380 -160 480 -160 {lab=DATA_INV}
C {lab_wire.sym} 470 -160 0 0 {name=l2 lab=DATA_INV}
N 480 -160 580 -160 {lab=DATA_INV}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MP_STARVE l=16u w=21u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -400 620 -320 {lab=VQ}
C {lab_pin.sym} 580 -320 0 0 {name=l3 lab=BIAS_P}
N 620 -290 620 -250 {lab=STARVE_P}
C {lab_pin.sym} 620 -270 0 0 {name=l4 lab=STARVE_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=MP_SWITCH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -220 0 1 {name=l5 lab=VQ}
N 580 -220 580 -100 {lab=DATA_INV}
N 620 -190 620 -130 {lab=DRV}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN_SWITCH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l6 lab=VSS}
N 620 -70 620 -30 {lab=STARVE_N}
C {lab_pin.sym} 620 -50 0 0 {name=l7 lab=STARVE_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN_STARVE l=16u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=IB_DRV}
N 620 0 620 120 {lab=VSS}
N 620 -160 980 -160 {lab=DRV}
C {lab_wire.sym} 700 -160 0 0 {name=l9 lab=DRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MN_M2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -160 820 -130 {lab=DRV}
C {lab_pin.sym} 780 -100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l11 lab=VSS}
N 820 -70 820 -40 {lab=FEED}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=MP_M2 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 -160 980 -130 {lab=DRV}
C {lab_pin.sym} 940 -100 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 980 -100 0 1 {name=l13 lab=VDD}
N 980 -70 980 -40 {lab=FEED}
N 820 -40 1120 -40 {lab=FEED}
C {lab_wire.sym} 900 -40 0 0 {name=l15 lab=FEED}
C {sg13g2_pr/cap_cmim.sym} 1040 -10 0 0 {name=C_FEED model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 1040 20 1040 120 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 1120 -10 0 0 {name=R_FEED w=0.5e-6 l=11.45e-6 model=rhigh body=VSS spiceprefix=X b=4 m=1}
N 1120 20 1200 20 {lab=G}
N 1200 20 1200 -40 {lab=G}
N 1200 -40 1660 -40 {lab=G}
C {lab_wire.sym} 1260 -40 0 0 {name=l14 lab=G}
C {sg13g2_pr/cap_cmim.sym} 1660 -10 0 0 {name=C_IN model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
N 1660 20 1660 60 {lab=ANT}
N 1660 60 1840 60 {lab=ANT}
N 1300 -40 1300 400 {lab=G}
N 240 200 1300 200 {lab=G}
N 240 400 1300 400 {lab=G}
N 200 120 200 540 {lab=VSS}
N 200 340 1190 340 {lab=VSS}
N 200 540 1190 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 260 260 0 0 {name=M1_1 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 240 260 240 200 {lab=G}
N 280 230 280 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 390 260 0 0 {name=M1_2 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 370 260 370 200 {lab=G}
N 410 230 410 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 520 260 0 0 {name=M1_3 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 500 260 500 200 {lab=G}
N 540 230 540 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 650 260 0 0 {name=M1_4 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 630 260 630 200 {lab=G}
N 670 230 670 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 260 0 0 {name=M1_5 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 760 260 760 200 {lab=G}
N 800 230 800 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 910 260 0 0 {name=M1_6 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 890 260 890 200 {lab=G}
N 930 230 930 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 260 0 0 {name=M1_7 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 1020 260 1020 200 {lab=G}
N 1060 230 1060 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1170 260 0 0 {name=M1_8 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 1150 260 1150 200 {lab=G}
N 1190 230 1190 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 260 460 0 0 {name=M1_9 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 240 460 240 400 {lab=G}
N 280 430 280 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 390 460 0 0 {name=M1_10 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 370 460 370 400 {lab=G}
N 410 430 410 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 520 460 0 0 {name=M1_11 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 500 460 500 400 {lab=G}
N 540 430 540 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 650 460 0 0 {name=M1_12 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 630 460 630 400 {lab=G}
N 670 430 670 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 460 0 0 {name=M1_13 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 760 460 760 400 {lab=G}
N 800 430 800 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 910 460 0 0 {name=M1_14 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 890 460 890 400 {lab=G}
N 930 430 930 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 460 0 0 {name=M1_15 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 1020 460 1020 400 {lab=G}
N 1060 430 1060 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1170 460 0 0 {name=M1_16 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 1150 460 1150 400 {lab=G}
N 1190 430 1190 540 {lab=VSS}
