v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} -800 -520 0 0 0.45 0.45 {}
T {BETA MULTIPLIER, K = 16 ON A 4:1 MIRROR, NMOS CASCODE} -20 -520 0 0 0.45 0.45 {}
T {cascode bias, narrow
and long, 0.5u/20u} 130 -215 0 0 0.25 0.25 {}
T {cascode, 4u/1u, 2 fingers.
Holds the MN2 drains (yn) near
0.2 V, so a VDD step no longer
reaches them through pgate.} 500 -140 0 0 0.25 0.25 {}
T {OUTPUT MIRRORS} 960 -520 0 0 0.45 0.45 {}
T {copy of the
branch current} -500 -250 0 0 0.25 0.25 {}
T {off device as a pull-down,
L = 60u keeps its leakage
near 0.3 nA at fast_hot} -810 -40 0 0 0.25 0.25 {}
T {Holds start low through a
fast VDD ramp. Without it start
couples up to 0.9 V and slow_cold
then starts 0.6 ms late.} -310 -40 0 0 0.25 0.25 {}
T {injects into ncas
while start is low} -200 -320 0 0 0.25 0.25 {}
T {one unit into ncas,
a quarter of the branch} 100 -320 0 0 0.25 0.25 {}
T {ngate falls to 0.10 V at fast_hot
at a quarter of the branch. MN1 is
then near the edge of saturation.} 100 60 0 0 0.25 0.25 {}
T {diode, four
PMOS units} 340 -250 0 0 0.25 0.25 {}
T {16 repeated units,
4 times the density
of MN1 with the mirror} 340 30 0 0 0.25 0.25 {}
T {about 2.6 Mohm in
25 legs of 200 um,
rppd, not rhigh, to keep
the corner spread narrow} 620 130 0 0 0.25 0.25 {}
T {wire
load} 790 -190 0 0 0.25 0.25 {}
T {wire
load} -80 -120 0 0 0.25 0.25 {}
T {Each output is w / 2u times the unit
current (a quarter of the branch).
Scale w to set IB_REG or IB_DRV.} 1040 -250 0 0 0.25 0.25 {}
C {iopin.sym} -860 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -860 240 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1300 -60 0 0 {name=p3 lab=IB_REG}
C {iopin.sym} 1300 -120 0 0 {name=p4 lab=IB_DRV}
N -860 -400 1220 -400 {lab=VDD}
N -860 240 600 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -300 0 0 {name=MS2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -300 0 0 {name=l1 lab=pgate}
N -520 -400 -520 -300 {lab=VDD}
N -520 -270 -520 -90 {lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -60 0 0 {name=MS3 l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -560 -60 -580 -60 {lab=VSS}
N -580 -60 -580 240 {lab=VSS}
N -520 -60 -520 240 {lab=VSS}
N -520 -160 -280 -160 {lab=start}
C {lab_wire.sym} -440 -160 0 0 {name=l2 lab=start}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N -400 -160 -400 -30 {lab=start}
N -400 30 -400 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -300 0 0 {name=MS1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 -400 -220 -300 {lab=VDD}
N -260 -300 -280 -300 {lab=start}
N -280 -300 -280 -160 {lab=start}
N -220 -270 -220 -230 {lab=ncas}
N -220 -230 80 -230 {lab=ncas}
C {lab_wire.sym} -60 -230 0 0 {name=l12 lab=ncas}
C {sg13g2_pr/cap_cpara.sym} 0 -110 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N 0 -80 0 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 1 {name=MP2 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -400 80 -300 {lab=VDD}
N 80 -270 80 -230 {lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 1 {name=MN1C l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l13 lab=VSS}
N 120 -200 120 -230 {lab=ncas}
N 80 -230 120 -230 {lab=ncas}
N 80 -170 80 -90 {lab=ngate}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 1 {name=MN1 l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 -60 80 240 {lab=VSS}
N 120 -60 120 -140 {lab=ngate}
N 0 -140 80 -140 {lab=ngate}
N 80 -140 280 -140 {lab=ngate}
C {lab_wire.sym} 200 -140 0 0 {name=l3 lab=ngate}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP1[3:0] l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -400 320 -300 {lab=VDD}
N 120 -300 280 -300 {lab=pgate}
N 220 -300 220 -200 {lab=pgate}
N 320 -270 320 -200 {lab=pgate}
N 220 -200 860 -200 {lab=pgate}
C {lab_wire.sym} 420 -200 0 0 {name=l4 lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MN2[15:0] l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -120 0 0 {name=MNC l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -120 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 440 -120 0 0 {name=l15 lab=ncas}
N 480 -200 480 -150 {lab=pgate}
N 320 -90 480 -90 {lab=yn}
C {lab_wire.sym} 400 -90 0 0 {name=l16 lab=yn}
N 280 -60 280 -140 {lab=ngate}
N 320 -30 320 20 {lab=rtop}
C {lab_pin.sym} 320 -60 0 1 {name=l5 lab=VSS}
N 320 20 600 20 {lab=rtop}
C {lab_wire.sym} 420 20 0 0 {name=l9 lab=rtop}
C {sg13g2_pr/rppd.sym} 600 70 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=24 m=1}
N 600 20 600 40 {lab=rtop}
N 600 100 600 240 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 -170 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 860 -140 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 1 {name=MP3 l=20u w=4.96u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -400 1020 -300 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP4 l=20u w=4.27u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -400 1220 -300 {lab=VDD}
N 1060 -300 1180 -300 {lab=pgate}
C {lab_wire.sym} 1150 -300 0 0 {name=l10 lab=pgate}
N 1020 -270 1020 -60 {lab=IB_REG}
N 1020 -60 1300 -60 {lab=IB_REG}
N 1220 -270 1220 -120 {lab=IB_DRV}
N 1220 -120 1300 -120 {lab=IB_DRV}
