* core_deltac: admittance of bsm_core alone at ANT, 868 MHz, DATA held low and high, VQ from the corner

.param fprobe=868e6
.param omega={2*3.14159265358979*fprobe}
.param qload=10
.param cmean=1.05p
.param la={1/(omega**2*cmean)}
.param ra={omega*la/qload}

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* QUIET RAIL: REGULATOR OUTPUT RESISTANCE AND ITS C_Q
vrail rail 0 dc {vq}
rrail rail vq 20k
cq vq 0 30p

* STARVE BIAS FROM A MIRROR OUTPUT OF THE REFERENCE
iib vdd ib_drv dc 10n
rib vdd ib_drv 2g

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

xdut ant data vq ib_drv vdd 0 bsm_core

.csparam vhigh={vdd}

.control
set num_threads=1
let w = 2*pi*868e6

op
echo "vq_v = $&v(vq)"
ac lin 1 868e6 868e6
let c = imag(i(vsense)/v(ant))/w*1e15
let r = 1/real(i(vsense)/v(ant))
set c0 = "$&c"
echo "shunt_r_ohm = $&r"

alter vdin dc = $&vhigh
op
echo "vq_v = $&v(vq)"
ac lin 1 868e6 868e6
let c = imag(i(vsense)/v(ant))/w*1e15
let r = 1/real(i(vsense)/v(ant))
echo "shunt_r_ohm = $&r"
let dc = c - $c0
echo "delta_c_ff = $&dc"
.endc
.end
