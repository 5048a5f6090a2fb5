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

xdut ant data vdd 0 bsm_top

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}

.save v(xdut.xcore.g) v(xdut.vq)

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
.endc
.end
