* noise: output noise of the quiet rail and of M1's gate from .noise, DATA held low and high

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

* ANTENNA MODEL, LOADED Q 10, FRONT CAPACITANCE ON THE CHIP SIDE AS IN THE PATTERN BENCH
vsrc src 0 dc 0 ac 1
rant src ant1 {ra}
lant ant1 ant2 {la}
vsense ant2 ant dc 0
cfront ant 0 0.8p

* DATA HELD, OR RISING AT 1 US AND FALLING AT 13 US IN THE TRANSIENT
vdin din 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 13u {vdd} 13.001u 0)
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

xdut ant data vdd 0 bsm_top

* CORE ALONE FOR THE SLOPE OF C AT ANT AGAINST G, VQ FROM A SOURCE
vsup_slope vdd_slope 0 dc {vdd}
vrail_slope rail_slope 0 dc 0.74
rrail_slope rail_slope vq_slope 20k
cq_slope vq_slope 0 30p
iib_slope vdd_slope ib_slope dc 10n
rib_slope vdd_slope ib_slope 2g
vdata_slope data_slope 0 dc {vdd}
vant_slope ant_slope 0 dc 0 ac 1
vsense_slope ant_slope ant_core dc 0
xslope ant_core data_slope vq_slope ib_slope vdd_slope 0 bsm_core

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}
.csparam vdata={vdd}

.save v(xdut.vq) v(xdut.xcore.g) v(ant) i(vsense) v(ant_core) i(vsense_slope)

* KLU breaks .noise, so the sparse solver is asked for
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let w = 2*pi*868e6
let ra_ohm = @rant[resistance]
let la_h = @lant[inductance]
echo "antenna_r_ohm = $&ra_ohm"
echo "antenna_l_h = $&la_h"

* gate edges for the slew
tran 10n 25u 0 20n
wrdata noise_edge.txt v(xdut.xcore.g) v(xdut.vq)

* noise runs save nothing under the .save list above
save all

foreach level 0 1
  alter vdin dc = {$level}*$&vdata
  op
  let vq0 = v(xdut.vq)
  set vq_held = "$&vq0"
  echo "vq_v = $&vq0"
  echo "g_v = $&v(xdut.xcore.g)"
  ac lin 1 868e6 868e6
  let y = i(vsense)/v(ant)
  let c = imag(y)/w
  let g = real(y)
  echo "chip_c_f = $&c"
  echo "chip_g_s = $&g"

  * C at ANT of the core alone with its VQ 10 mV either side of the held rail
  if $level = 1
    foreach shift -0.01 0.01
      let rail = $vq_held + $shift
      alter vrail_slope dc = $&rail
      op
      echo "slope_vq_v = $&v(vq_slope)"
      ac lin 1 868e6 868e6
      let c = imag(i(vsense_slope)/v(ant_core))/w
      echo "slope_c_f = $&c"
    end
  end

  noise v(xdut.vq) vsrc dec 20 1 100meg
  setplot previous
  wrdata noise_vq_{$level}.txt onoise_spectrum
  noise v(xdut.xcore.g) vsrc dec 20 1 100meg
  setplot previous
  wrdata noise_g_{$level}.txt onoise_spectrum
end
.endc
.end
