* transition: 10-90 % edges of M1's gate, quiet-rail level and droop

.include spice/bsm_top.spice

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* ANTENNA PORT, NO PROBE
rant ant1 0 16
lant ant1 ant 32n
cfront ant 0 0.8p

* DATA RISES AT 1 US, FALLS AT 13 US
vdin din 0 pwl(0 0 1u 0 1.001u {vdd} 13u {vdd} 13.001u 0)
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

xdut ant data vdd 0 sensed_top

* bsm_top's blocks as it joins them, with a sense on the core's VQ pin for the edge load
.subckt sensed_top ANT DATA VDD VSS
xref VDD VSS IB_REG IB_DRV bsm_reference
xreg VDD VSS IB_REG VQ VQ bsm_regulator
vcore VQ VQ_CORE dc 0
xcore ANT DATA VQ_CORE IB_DRV VDD VSS bsm_core
.ends sensed_top

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}

.save v(xdut.xcore.g) v(xdut.vq) i(v.xdut.vcore)

.control
set num_threads=1

tran 10n 25u 0 20n
meas tran vq_before find v(xdut.vq) at=0.95u
meas tran vq_min min v(xdut.vq) from=1u to=13u
meas tran g_low find v(xdut.xcore.g) at=0.95u
meas tran g_high find v(xdut.xcore.g) at=12.95u
meas tran g_end find v(xdut.xcore.g) at=24.95u
let swing = g_high - g_low
let up10 = g_low + 0.1*swing
let up90 = g_low + 0.9*swing
let down90 = g_end + 0.9*(g_high - g_end)
let down10 = g_end + 0.1*(g_high - g_end)
meas tran rise10 when v(xdut.xcore.g)=$&up10 rise=1 from=1u to=13u
meas tran rise90 when v(xdut.xcore.g)=$&up90 rise=1 from=1u to=13u
meas tran fall90 when v(xdut.xcore.g)=$&down90 fall=1 from=13u to=25u
meas tran fall10 when v(xdut.xcore.g)=$&down10 fall=1 from=13u to=25u
let t_rise = (rise90 - rise10)*1e6
let t_fall = (fall10 - fall90)*1e6
let droop = (vq_before - vq_min)/vq_before*100
echo "rail_v = $&vq_before"
echo "g_swing_v = $&swing"
echo "droop_pct = $&droop"
echo "t10_90_us = $&t_rise"
echo "t10_90_us = $&t_fall"

* EDGE LOAD ON VQ
* Current into the core's VQ pin above its idle level. The pre-inverter and the switch draw a spike
* of some 10 uA within 0.1 us of the DATA edge, then the starved slew runs at a few hundred nA, so
* the two are read apart. The charge is taken over 10 us from each edge.
let core_i = i(v.xdut.vcore)
meas tran idle_before_rise avg core_i from=0.5u to=0.95u
meas tran idle_before_fall avg core_i from=12.5u to=12.95u
meas tran spike_rise max core_i from=1u to=1.1u
meas tran spike_fall max core_i from=13u to=13.1u
meas tran slew_rise max core_i from=1.1u to=11u
meas tran slew_fall max core_i from=13.1u to=23u
meas tran charge_rise integ core_i from=1u to=11u
meas tran charge_fall integ core_i from=13u to=23u
let edge_spike_rise = (spike_rise - idle_before_rise)*1e6
let edge_spike_fall = (spike_fall - idle_before_fall)*1e6
let edge_slew_rise = (slew_rise - idle_before_rise)*1e6
let edge_slew_fall = (slew_fall - idle_before_fall)*1e6
let edge_charge_rise = (charge_rise - idle_before_rise*10u)*1e12
let edge_charge_fall = (charge_fall - idle_before_fall*10u)*1e12
let idle_na = idle_before_rise*1e9
echo "core_idle_na = $&idle_na"
echo "edge_spike_rise_ua = $&edge_spike_rise"
echo "edge_spike_fall_ua = $&edge_spike_fall"
echo "edge_slew_rise_ua = $&edge_slew_rise"
echo "edge_slew_fall_ua = $&edge_slew_fall"
echo "edge_charge_rise_pc = $&edge_charge_rise"
echo "edge_charge_fall_pc = $&edge_charge_fall"
.endc
.end
