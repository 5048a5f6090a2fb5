* power: average VDD power of bsm_top with alternating DATA at 40 kbps

.include spice/bsm_top.spice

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

xdut ant data vdd_macro 0 bsm_top

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}

.save i(vmacro) v(vdd_macro) v(xdut.vq)

.control
set num_threads=1
tran 10n 275u 0 50n
let p = v(vdd_macro)*i(vmacro)
meas tran p_avg avg p from=75u to=275u
meas tran vq_end find v(xdut.vq) at=275u
meas tran vq_low min v(xdut.vq) from=75u to=275u
meas tran vq_high max v(xdut.vq) from=75u to=275u
let p_nw = p_avg*1e9
echo "vq_v = $&vq_end"
echo "vq_min_v = $&vq_low"
echo "vq_max_v = $&vq_high"

* A bias that never started draws less than a working one, so the figure is printed only while the
* rail stays in its window, 0.60 to 0.90 V, over the whole average.
if vq_low >= 0.6 & vq_high <= 0.9
  echo "avg_power_nw = $&p_nw"
else
  echo "power: VQ left 0.60 to 0.90 V during the average, so no power figure"
end
.endc
.end
