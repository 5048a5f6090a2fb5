* carrier: one bit under a continuous 868 MHz carrier at the largest stated ANT amplitude

.include spice/bsm_top.spice

.param fprobe=868e6
.param omega={2*3.14159265358979*fprobe}
.param qload=10
.param cmean=1.05p
.param la={1/(omega**2*cmean)}
.param ra={omega*la/qload}
* the stated level of the cw sweep, which reads the same carrier through the same antenna model
.param pav_dbm=-7.5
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

* DATA RISES AT 3 US
* The edge waits until G has settled under the carrier, so that its low-state mean is read from
* 2 to 3 us.
vdin din 0 pwl(0 0 3u 0 3.001u {vdd})
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

xdut ant data vdd 0 bsm_top

* Under the carrier at fast_hot the time step collapsed at 2.79 us without a shunt on every
* node, on the bias whose regulator integrates on CD. 1 Tohm draws under 1 pA from any node.
.options rshunt=1e12

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}

.save v(ant) v(vdd) v(xdut.vq) v(xdut.xcore.g) v(xdut.xcore.feed) v(xdut.xcore.drv)

.control
set num_threads=1
tran 1n 25u 0 20n

* CARRIER AND RAIL
meas tran ant_peak_low max v(ant) from=2u to=3u
meas tran ant_peak max v(ant) from=24u to=25u
meas tran g_max max v(xdut.xcore.g)
meas tran g_min min v(xdut.xcore.g)
meas tran g_low_mean avg v(xdut.xcore.g) from=2u to=3u
meas tran g_high_mean avg v(xdut.xcore.g) from=22u to=25u
meas tran vq_start find v(xdut.vq) at=2.95u
meas tran vq_low min v(xdut.vq)
meas tran vq_high max v(xdut.vq)
meas tran vq_end find v(xdut.vq) at=25u
meas tran vdd_min min v(vdd)
echo "ant_peak_v = $&ant_peak_low"
echo "ant_peak_high_v = $&ant_peak"
echo "g_max_v = $&g_max"
echo "g_min_v = $&g_min"
echo "g_low_mean_v = $&g_low_mean"
echo "g_high_mean_v = $&g_high_mean"
echo "vq_start_v = $&vq_start"
echo "vq_min_v = $&vq_low"
echo "vq_max_v = $&vq_high"
echo "vq_end_v = $&vq_end"
echo "vdd_min_v = $&vdd_min"

* DRIVER AGAINST ITS RAIL
* DRV - VQ shows how far the rectified current pulls the driver's output off its rail
let drv_over_vq = v(xdut.xcore.drv) - v(xdut.vq)
meas tran drv_vq_low_min min drv_over_vq from=2u to=3u
meas tran drv_vq_low_max max drv_over_vq from=2u to=3u
meas tran drv_vq_high_min min drv_over_vq from=22u to=25u
meas tran drv_vq_high_max max drv_over_vq from=22u to=25u
meas tran feed_low_mean avg v(xdut.xcore.feed) from=2u to=3u
meas tran feed_high_mean avg v(xdut.xcore.feed) from=22u to=25u
echo "drv_vq_low_min_v = $&drv_vq_low_min"
echo "drv_vq_low_max_v = $&drv_vq_low_max"
echo "drv_vq_high_min_v = $&drv_vq_high_min"
echo "drv_vq_high_max_v = $&drv_vq_high_max"
echo "feed_low_mean_v = $&feed_low_mean"
echo "feed_high_mean_v = $&feed_high_mean"

* STRESS ON THE DEVICES ON G AND FEED
* Pins in netlist order (drain, gate, source, bulk or well). M1 has drain, source and bulk on VSS.
let vss = 0 * v(ant)
let g = v(xdut.xcore.g)
let feed = v(xdut.xcore.feed)
let drv = v(xdut.xcore.drv)
let supply = v(vdd)

let stress_m1_dg = vecmax(abs(vss - g))
let stress_m1_ds = vecmax(abs(vss - vss))
let stress_m1_db = vecmax(abs(vss - vss))
let stress_m1_gs = vecmax(abs(g - vss))
let stress_m1_gb = vecmax(abs(g - vss))
let stress_m1_sb = vecmax(abs(vss - vss))

let stress_mn_m2_dg = vecmax(abs(drv - supply))
let stress_mn_m2_ds = vecmax(abs(drv - feed))
let stress_mn_m2_db = vecmax(abs(drv - vss))
let stress_mn_m2_gs = vecmax(abs(supply - feed))
let stress_mn_m2_gb = vecmax(abs(supply - vss))
let stress_mn_m2_sb = vecmax(abs(feed - vss))

let stress_mp_m2_dg = vecmax(abs(feed - vss))
let stress_mp_m2_ds = vecmax(abs(feed - drv))
let stress_mp_m2_db = vecmax(abs(feed - supply))
let stress_mp_m2_gs = vecmax(abs(vss - drv))
let stress_mp_m2_gb = vecmax(abs(vss - supply))
let stress_mp_m2_sb = vecmax(abs(drv - supply))

let stress_c_in_tb = vecmax(abs(g - v(ant)))
let stress_r_feed_ab = vecmax(abs(feed - g))
let stress_r_feed_body = vecmax(abs(g - vss))
let stress_c_feed_tb = vecmax(abs(feed - vss))

echo "stress_m1_dg_v = $&stress_m1_dg"
echo "stress_m1_ds_v = $&stress_m1_ds"
echo "stress_m1_db_v = $&stress_m1_db"
echo "stress_m1_gs_v = $&stress_m1_gs"
echo "stress_m1_gb_v = $&stress_m1_gb"
echo "stress_m1_sb_v = $&stress_m1_sb"
echo "stress_mn_m2_dg_v = $&stress_mn_m2_dg"
echo "stress_mn_m2_ds_v = $&stress_mn_m2_ds"
echo "stress_mn_m2_db_v = $&stress_mn_m2_db"
echo "stress_mn_m2_gs_v = $&stress_mn_m2_gs"
echo "stress_mn_m2_gb_v = $&stress_mn_m2_gb"
echo "stress_mn_m2_sb_v = $&stress_mn_m2_sb"
echo "stress_mp_m2_dg_v = $&stress_mp_m2_dg"
echo "stress_mp_m2_ds_v = $&stress_mp_m2_ds"
echo "stress_mp_m2_db_v = $&stress_mp_m2_db"
echo "stress_mp_m2_gs_v = $&stress_mp_m2_gs"
echo "stress_mp_m2_gb_v = $&stress_mp_m2_gb"
echo "stress_mp_m2_sb_v = $&stress_mp_m2_sb"
echo "stress_c_in_tb_v = $&stress_c_in_tb"
echo "stress_r_feed_ab_v = $&stress_r_feed_ab"
echo "stress_r_feed_body_v = $&stress_r_feed_body"
echo "stress_c_feed_tb_v = $&stress_c_feed_tb"
.endc
.end
