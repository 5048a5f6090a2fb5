* ripple: quiet rail under a 100 mV p-p, 1 MHz VDD square wave, DATA held low then high

.include spice/bsm_top.spice

* SUPPLY SQUARE WAVE, 10 NS EDGES, INSIDE 1.1 TO 1.32 V
.param vlow={min(max(vdd-0.05, 1.1), 1.22)}
vsup vsup 0 pulse({vlow} {vlow+0.1} 0 10n 10n 490n 1u)
rsup vsup vdd 1

* ANTENNA PORT, NO PROBE
rant ant1 0 16
lant ant1 ant 32n
cfront ant 0 0.8p

* DATA HELD
vdin din 0 dc 0
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

xdut ant data vdd 0 bsm_top

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}
.csparam vdata={vlow}

.save v(xdut.vq) v(vdd)

.control
set num_threads=1
foreach level 0 1
  if $level = 1
    alter vdin dc = $&vdata
  end
  tran 5n 60u 0 20n

  * rail shift from the operating point, over the whole run
  * Taken from this run's own vector, because a failed meas would keep the last run's value.
  let vq_start = v(xdut.vq)[0]
  let vq_high = vecmax(v(xdut.vq))
  let vq_low = vecmin(v(xdut.vq))
  meas tran vq_max max v(xdut.vq) from=40u to=60u
  meas tran vq_min min v(xdut.vq) from=40u to=60u
  meas tran vdd_max max v(vdd) from=40u to=60u
  meas tran vdd_min min v(vdd) from=40u to=60u
  let ripple = (vq_max - vq_min)*1e3
  echo "vq_v = $&vq_min"
  echo "rail_ripple_mvpp = $&ripple"
  let shift = (vq_high - vq_start)*1e3
  if vq_start - vq_low > vq_high - vq_start
    let shift = (vq_start - vq_low)*1e3
  end
  echo "vq_start_v = $&vq_start"
  echo "rail_shift_mv = $&shift"
end
.endc
.end
