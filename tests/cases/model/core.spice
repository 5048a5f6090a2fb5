.subckt sg13g2_buf_1 X A VDD VSS
X0 net1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends sg13g2_buf_1
.subckt bsm_core ANT DATA VQ IB_DRV VDD VSS
X0 VSS g VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=76.255p ps=0.67279m w=3u l=1u pre_layout=0 rfmode=1
X1 VSS IB_DRV starve_n VSS sg13_lv_nmos w=0.5u l=8u pre_layout=0
X2 VSS g VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=1u
+ pre_layout=0 rfmode=1
X3 g ANT cap_cmim l=23u w=23u
X4 drv VDD feed VSS sg13_hv_nmos w=0.3u l=2u pre_layout=0
X5 drv VSS feed VDD sg13_lv_pmos w=0.4u l=0.5u pre_layout=0
X6 drv g VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X7 VSS g VSS VSS sg13_lv_pmos w=3u l=1u pre_layout=0
X8 feed g VSS rhigh w=0.5e-6 l=60e-6 m=1 b=0
X9 feed VSS cap_cmim l=6u w=6u
Cw0 ANT VSS 7.09717e-15
Cw1 ANT g 2.29399e-15
Cw2 VSS g 9.21033e-14
Cw3 feed VSS 1.2e-15
Cw4 feed drv 0.3e-15
.ends bsm_core
