* reference: output currents, supply current and output noise of bsm_reference, loaded as in bsm_top

* BLOCKS WIRED AS IN BSM_TOP, EACH OUTPUT AND THE REFERENCE SUPPLY SENSED
vref_vdd vdd vdd_ref dc 0
vreg_sense ib_reg ib_reg_load dc 0
vdrv_sense ib_drv ib_drv_load dc 0
xref vdd_ref 0 ib_reg ib_drv bsm_reference
xreg vdd 0 ib_reg_load vq vq bsm_regulator
xcore ant data vq ib_drv_load vdd 0 bsm_core

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* ANTENNA PORT, NO PROBE
rant ant1 0 16
lant ant1 ant 32n
cfront ant 0 0.8p

* DATA HELD LOW
vdin din 0 dc 0
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

* NOISE INPUT AT THE CORE'S MIRROR DIODE, NO DC
inoise_drv 0 ib_drv_load dc 0 ac 1

.nodeset v(vq)=0.75 v(xreg.vref)=0.72
.nodeset v(xref.ngate)=0.2 v(xref.pgate)={vdd-0.4} v(xref.rtop)=0.05 v(xref.start)={vdd}
.nodeset v(xref.ncas)=0.35 v(xref.yn)=0.2

* KLU breaks .noise, so the sparse solver is asked for
.options sparse

.save i(vref_vdd) i(vreg_sense) i(vdrv_sense) v(vq) v(vdd) v(ib_drv_load) v(xref.start) v(xref.yn) v(xref.rtop)

.control
set num_threads=1

* IDLE CURRENTS FROM A TRANSIENT
* Self-biased nodes settle within some tens of us at nA. The last 50 us are averaged.
tran 100n 300u 0 500n
meas tran supply avg i(vref_vdd) from=250u to=300u
meas tran reg avg i(vreg_sense) from=250u to=300u
meas tran drv avg i(vdrv_sense) from=250u to=300u
meas tran drv_early avg i(vdrv_sense) from=150u to=200u
meas tran vq_end avg v(vq) from=250u to=300u
meas tran vdd_end avg v(vdd) from=250u to=300u
meas tran start_end avg v(xref.start) from=250u to=300u
meas tran yn_end avg v(xref.yn) from=250u to=300u
meas tran rtop_end avg v(xref.rtop) from=250u to=300u
let supply_na = supply*1e9
let ib_reg_na = reg*1e9
let ib_drv_na = drv*1e9
let settle_pct = (drv - drv_early)/drv*100
let branch_na = supply_na - ib_reg_na - ib_drv_na
let power_nw = supply_na*vdd_end
let mn2_vds = yn_end - rtop_end
echo "vq_v = $&vq_end"
echo "start_v = $&start_end"
echo "mn2_vds_v = $&mn2_vds"
echo "ib_reg_na = $&ib_reg_na"
echo "ib_drv_na = $&ib_drv_na"
echo "ib_drv_settle_pct = $&settle_pct"
echo "reference_supply_na = $&supply_na"
echo "reference_branch_na = $&branch_na"
echo "reference_power_nw = $&power_nw"

* OUTPUT NOISE OF IB_DRV
* The input-referred noise of the AC current at the diode is the noise current that the core
* sees in IB_DRV, its own diode included. The operating point is printed beside it, because a
* failed one would silently leave the reference at zero. Noise runs save nothing under the
* .save list above.
save all
op
let drv_op = i(vdrv_sense)
let ib_drv_op_na = drv_op*1e9
echo "ib_drv_op_na = $&ib_drv_op_na"
set drv_a = "$&drv_op"
noise v(ib_drv_load) inoise_drv dec 10 100 1meg
setplot previous
let ib_drv_noise_10k = inoise_spectrum[20]
let spot_pa = ib_drv_noise_10k*1e12
echo "ib_drv_noise_10k_pa_rthz = $&spot_pa"
setplot noise2
let noise_pct = inoise_total/$drv_a*100
echo "ib_drv_noise_rms_pct = $&noise_pct"
.endc
.end
