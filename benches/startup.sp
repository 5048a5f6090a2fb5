* startup: two copies of bsm_top, VDD ramped over 10 ms and over 10 us from zero

.include spice/bsm_top.spice

* SLOW RAMP
vsup_slow sslow 0 pwl(0 0 10m {vdd} 12.1m {vdd})
rsup_slow sslow vdd_slow 1
xdrv_slow data_slow 0 vdd_slow 0 sg13g2_buf_1
rant_slow ant_slow 0 16
xslow ant_slow data_slow vdd_slow 0 bsm_top

* FAST RAMP
vsup_fast sfast 0 pwl(0 0 10u {vdd} 12.1m {vdd})
rsup_fast sfast vdd_fast 1
xdrv_fast data_fast 0 vdd_fast 0 sg13g2_buf_1
rant_fast ant_fast 0 16
xfast ant_fast data_fast vdd_fast 0 bsm_top

.save v(xslow.vq) v(xfast.vq)

.control
set num_threads=1
tran 1u 12.1m 0 5u
meas tran vq_slow find v(xslow.vq) at=12m
meas tran vq_fast find v(xfast.vq) at=2.01m
echo "vq_v = $&vq_slow"
echo "vq_v = $&vq_fast"

* a rail outside its window means a dead copy, whatever the ratio
let ratio = vq_slow/vq_fast
if vq_slow < 0.6 or vq_slow > 0.9 or vq_fast < 0.6 or vq_fast > 0.9
  let ratio = 0
end
echo "rail_ratio = $&ratio"
.endc
.end
