* deltac: admittance of bsm_top at ANT, 868 MHz, DATA held low and high, VDD 1.1 1.2 1.32 V, and 2.45 GHz

.include spice/bsm_top.spice

.param fprobe=868e6
.param omega={2*3.14159265358979*fprobe}
.param qload=10
.param cmean=1.05p
.param la={1/(omega**2*cmean)}
.param ra={omega*la/qload}

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* ANTENNA MODEL, LOADED Q 10
vsrc src 0 dc 0 ac 1
rant src ant1 {ra}
lant ant1 ant2 {la}
cfront ant2 0 0.8p
vsense ant2 ant dc 0

* DATA FROM A KIT CELL ON VDD
vdin din 0 dc 0
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

xdut ant data vdd 0 bsm_top

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}
.csparam vsupply={vdd}

.control
set num_threads=1
let w = 2*pi*868e6
let w2g45 = 2*pi*2.45e9
set cmin = 1e9
set cmax = 0
foreach vs 1.1 1.2 1.32
  alter vsup dc = $vs
  alter vdin dc = 0
  op
  echo "vq_v = $&v(xdut.vq)"
  ac lin 1 868e6 868e6
  let c = imag(i(vsense)/v(ant))/w*1e15
  let r = 1/real(i(vsense)/v(ant))
  set c0 = "$&c"
  echo "shunt_r_ohm = $&r"

  alter vdin dc = $vs
  op
  echo "vq_v = $&v(xdut.vq)"
  ac lin 1 868e6 868e6
  let c = imag(i(vsense)/v(ant))/w*1e15
  let r = 1/real(i(vsense)/v(ant))
  echo "shunt_r_ohm = $&r"
  let dc = c - $c0
  echo "delta_c_ff = $&dc"
  if dc < $cmin
    set cmin = "$&dc"
  end
  if dc > $cmax
    set cmax = "$&dc"
  end
end
let spread = ($cmax - $cmin)/$cmin*100
echo "supply_variation_pct = $&spread"

* 2.45 GHZ AT THE CORNER'S OWN SUPPLY
alter vsup dc = $&vsupply
alter vdin dc = 0
op
echo "vq_2g45_v = $&v(xdut.vq)"
ac lin 1 2.45e9 2.45e9
let c = imag(i(vsense)/v(ant))/w2g45*1e15
let r = 1/real(i(vsense)/v(ant))
set c0 = "$&c"
echo "shunt_r_2g45_ohm = $&r"

alter vdin dc = $&vsupply
op
echo "vq_2g45_v = $&v(xdut.vq)"
ac lin 1 2.45e9 2.45e9
let c = imag(i(vsense)/v(ant))/w2g45*1e15
let r = 1/real(i(vsense)/v(ant))
echo "shunt_r_2g45_ohm = $&r"
let dc = c - $c0
echo "delta_c_2g45_ff = $&dc"

.endc
.end
