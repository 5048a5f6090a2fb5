* power_split: average VDD power of each block of bsm868 with alternating DATA at 40 kbps

* BLOCKS WIRED AS IN BSM_TOP, EACH SUPPLY PIN SENSED
* The core draws its gate charge from VQ, which the regulator passes from VDD, so that current
* is counted at VDD as the core's and taken off the regulator's. The bias currents IB_REG and
* IB_DRV count with the reference, which sources them from VDD.
vref_vdd vdd_macro vdd_ref dc 0
vreg_vdd vdd_macro vdd_reg dc 0
vcore_vdd vdd_macro vdd_core dc 0
vcore_vq vq vq_core dc 0
xref vdd_ref 0 ib_reg ib_drv bsm_reference
xreg vdd_reg 0 ib_reg vq vq bsm_regulator
xcore ant data vq_core ib_drv vdd_core 0 bsm_core

* SUPPLY, MACRO CURRENT SENSED APART FROM THE DATA CELL
vsup vsup 0 dc {vdd}
rsup vsup vdd 1
vmacro vdd vdd_macro dc 0

* ANTENNA PORT, NO PROBE
rant ant1 0 16
lant ant1 ant 32n
cfront ant 0 0.8p

* ALTERNATING DATA, 25 US BITS
vdin din 0 pulse(0 {vdd} 25u 1n 1n 25u 50u)
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

.nodeset v(vq)=0.75 v(xreg.vref)=0.72
.nodeset v(xref.ngate)=0.2 v(xref.pgate)={vdd-0.4} v(xref.rtop)=0.05 v(xref.start)={vdd}

.save i(vmacro) i(vref_vdd) i(vreg_vdd) i(vcore_vdd) i(vcore_vq) v(vdd_macro) v(vq)

.control
set num_threads=1
tran 10n 275u 0 50n
let p_total = v(vdd_macro)*i(vmacro)
let p_reference = v(vdd_macro)*i(vref_vdd)
let p_regulator = v(vdd_macro)*(i(vreg_vdd) - i(vcore_vq))
let p_core = v(vdd_macro)*(i(vcore_vdd) + i(vcore_vq))
meas tran total avg p_total from=75u to=275u
meas tran reference avg p_reference from=75u to=275u
meas tran regulator avg p_regulator from=75u to=275u
meas tran core avg p_core from=75u to=275u
meas tran vq_end find v(vq) at=275u
let total_nw = total*1e9
let reference_nw = reference*1e9
let regulator_nw = regulator*1e9
let core_nw = core*1e9
echo "vq_v = $&vq_end"
echo "avg_power_nw = $&total_nw"
echo "reference_power_nw = $&reference_nw"
echo "regulator_power_nw = $&regulator_nw"
echo "core_power_nw = $&core_nw"
.endc
.end
