* pattern: eight bits at 40 kbps through the antenna model, read by 868 MHz probe bursts

.include spice/bsm_top.spice

.param fprobe=868e6
.param omega={2*3.14159265358979*fprobe}
.param qload=10
.param cmean=1.05p
.param la={1/(omega**2*cmean)}
.param ra={omega*la/qload}
.param pav_dbm=-20
.param vpk={sqrt(8*ra*1e-3*10**(pav_dbm/10))}
.param tbit=25u
.param tburst={40/fprobe}

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* PROBE BURST AT THE END OF EVERY BIT
venv env 0 pulse(0 1 {tbit-tburst-12n} 1n 1n {tburst} {tbit})
bprobe src 0 v = {vpk}*v(env)*sin({omega}*time)

* STEP PACER IN THE BURSTS
* Gear steps read a capacitance high by about (omega*h)^2/3, and the error control takes longer steps
* with DATA high than low, so the depth read high. ngspice has no largest step for a time window, so
* a sine on a dummy capacitor during each burst holds both states to the same short steps. A strong
* probe needs shorter steps still, so the pacer runs at 4 times the probe frequency up to -20 dBm and
* 12 times at -5 dBm, on a line in dB.
.param npace={max(4, 4 + 8*(pav_dbm + 20)/15)}
bpace pace 0 v = v(env)*sin({npace*omega}*time)
cpace pace 0 1p

* ANTENNA MODEL, LOADED Q 10
rant src ant1 {ra}
lant ant1 ant2 {la}
vsense ant2 ant dc 0
cfront ant 0 0.8p

* DATA 10110010 FROM A KIT CELL ON VDD
vdin din 0 pwl(0 {vdd} 25u {vdd} 25.001u 0 50u 0 50.001u {vdd} 100u {vdd} 100.001u 0 150u 0 150.001u {vdd} 175u {vdd} 175.001u 0)
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

xdut ant data vdd 0 bsm_top

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}
.csparam vsupply={vdd}

.save v(ant) i(vsense) v(data) v(env) v(xdut.vq) v(xdut.xcore.g) v(xdut.xcore.feed) v(xdut.xcore.drv) v(vdd)

.control
set num_threads=1
tran 1n 200u 0 50n
let ra_ohm = @rant[resistance]
let la_h = @lant[inductance]
echo "antenna_r_ohm = $&ra_ohm"
echo "antenna_l_h = $&la_h"
echo "vdd_v = $&vsupply"

* rail after each burst, just before the next DATA edge
foreach tend 24.995u 49.995u 74.995u 99.995u 124.995u 149.995u 174.995u 199.995u
  meas tran vqbit find v(xdut.vq) at=$tend
  echo "vq_bit_v = $&vqbit"
end

* gate to bulk of M1 and the supply under the field
meas tran g_max max v(xdut.xcore.g)
meas tran g_min min v(xdut.xcore.g)
meas tran vq_max max v(xdut.vq)
meas tran vdd_min min v(vdd)
echo "g_max_v = $&g_max"
echo "g_min_v = $&g_min"
echo "vq_max_v = $&vq_max"
echo "vdd_min_v = $&vdd_min"

* STRESS ON THE DEVICES ON G
* Each pair has its own result name because a failed meas keeps the old value of its name.
let pin_g = v(xdut.xcore.g)
let pin_feed = v(xdut.xcore.feed)
let pin_drv = v(xdut.xcore.drv)
let pin_vdd = v(vdd)
let pin_ant = v(ant)
let pin_vss = 0*time
* m1: d vss, g g, s vss, b vss
let across = abs(pin_vss - pin_g)
meas tran m1_dg max across
echo "stress_m1_dg_v = $&m1_dg"
let across = abs(pin_vss - pin_vss)
meas tran m1_ds max across
echo "stress_m1_ds_v = $&m1_ds"
let across = abs(pin_vss - pin_vss)
meas tran m1_db max across
echo "stress_m1_db_v = $&m1_db"
let across = abs(pin_g - pin_vss)
meas tran m1_gs max across
echo "stress_m1_gs_v = $&m1_gs"
let across = abs(pin_g - pin_vss)
meas tran m1_gb max across
echo "stress_m1_gb_v = $&m1_gb"
let across = abs(pin_vss - pin_vss)
meas tran m1_sb max across
echo "stress_m1_sb_v = $&m1_sb"
* mn_m2: d drv, g vdd, s feed, b vss
let across = abs(pin_drv - pin_vdd)
meas tran mn_m2_dg max across
echo "stress_mn_m2_dg_v = $&mn_m2_dg"
let across = abs(pin_drv - pin_feed)
meas tran mn_m2_ds max across
echo "stress_mn_m2_ds_v = $&mn_m2_ds"
let across = abs(pin_drv - pin_vss)
meas tran mn_m2_db max across
echo "stress_mn_m2_db_v = $&mn_m2_db"
let across = abs(pin_vdd - pin_feed)
meas tran mn_m2_gs max across
echo "stress_mn_m2_gs_v = $&mn_m2_gs"
let across = abs(pin_vdd - pin_vss)
meas tran mn_m2_gb max across
echo "stress_mn_m2_gb_v = $&mn_m2_gb"
let across = abs(pin_feed - pin_vss)
meas tran mn_m2_sb max across
echo "stress_mn_m2_sb_v = $&mn_m2_sb"
* mp_m2: d feed, g vss, s drv, b vdd
let across = abs(pin_feed - pin_vss)
meas tran mp_m2_dg max across
echo "stress_mp_m2_dg_v = $&mp_m2_dg"
let across = abs(pin_feed - pin_drv)
meas tran mp_m2_ds max across
echo "stress_mp_m2_ds_v = $&mp_m2_ds"
let across = abs(pin_feed - pin_vdd)
meas tran mp_m2_db max across
echo "stress_mp_m2_db_v = $&mp_m2_db"
let across = abs(pin_vss - pin_drv)
meas tran mp_m2_gs max across
echo "stress_mp_m2_gs_v = $&mp_m2_gs"
let across = abs(pin_vss - pin_vdd)
meas tran mp_m2_gb max across
echo "stress_mp_m2_gb_v = $&mp_m2_gb"
let across = abs(pin_drv - pin_vdd)
meas tran mp_m2_sb max across
echo "stress_mp_m2_sb_v = $&mp_m2_sb"
* c_in: t g, b ant
let across = abs(pin_g - pin_ant)
meas tran c_in_tb max across
echo "stress_c_in_tb_v = $&c_in_tb"
* r_feed: a feed, b g; c_feed: t feed, b vss
let across = abs(pin_feed - pin_g)
meas tran r_feed_ab max across
echo "stress_r_feed_ab_v = $&r_feed_ab"
let across = abs(pin_feed - pin_vss)
meas tran c_feed_tb max across
echo "stress_c_feed_tb_v = $&c_feed_tb"
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(ant) i(vsense) v(data) v(env)
.endc
.end
