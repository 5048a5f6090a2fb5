* bsm_top: PSK backscatter modulator macro, 868 MHz
.subckt bsm_top ANT DATA VDD VSS
xref VDD VSS IB_REG IB_DRV bsm_reference
xreg VDD VSS IB_REG VQ VQ bsm_regulator
xcore ANT DATA VQ IB_DRV VDD VSS bsm_core
.ends bsm_top
