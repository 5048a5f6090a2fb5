* carrier: one bit under a continuous 868 MHz carrier at the largest stated ANT amplitude

.include spice/bsm_top.spice

.param fprobe=868e6
.param omega={2*3.14159265358979*fprobe}
.param qload=10
.param cmean=1.05p
.param la={1/(omega**2*cmean)}
.param ra={omega*la/qload}
* -13.6 dBm gives about 0.67 V peak at ANT in the low state, just under the stated 0.70 V, above
* which the thin oxide of MN_M2 (gate on VQ, drain on G) sees more than 1.32 V
.param pav_dbm=-13.6
.param vpk={sqrt(8*ra*1e-3*10**(pav_dbm/10))}

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* CONTINUOUS CARRIER
bcarrier src 0 v = {vpk}*sin({omega}*time)

* ANTENNA MODEL, LOADED Q 10
rant src ant1 {ra}
lant ant1 ant2 {la}
vsense ant2 ant dc 0
cfront ant 0 0.8p

* DATA RISES AT 1 US
vdin din 0 pwl(0 0 1u 0 1.001u {vdd})
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

xdut ant data vdd 0 bsm_top

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}

.save v(ant) v(vdd) v(xdut.vq) v(xdut.xcore.g)

.control
set num_threads=1
tran 1n 25u 0 20n
meas tran ant_peak_low max v(ant) from=0.5u to=1u
meas tran ant_peak max v(ant) from=24u to=25u
meas tran g_max max v(xdut.xcore.g)
meas tran g_min min v(xdut.xcore.g)
meas tran vq_start find v(xdut.vq) at=0.95u
meas tran vq_low min v(xdut.vq)
meas tran vq_high max v(xdut.vq)
meas tran vq_end find v(xdut.vq) at=25u
meas tran vdd_min min v(vdd)
echo "ant_peak_v = $&ant_peak_low"
echo "ant_peak_v = $&ant_peak"
echo "g_max_v = $&g_max"
echo "g_min_v = $&g_min"
echo "vq_start_v = $&vq_start"
echo "vq_min_v = $&vq_low"
echo "vq_max_v = $&vq_high"
echo "vq_end_v = $&vq_end"
echo "vdd_min_v = $&vdd_min"
.endc
.end
