* cw: DATA held low, then high, under a continuous 868 MHz carrier, read from the phasors at ANT

.include spice/bsm_top.spice

.param fprobe=868e6
.param omega={2*3.14159265358979*fprobe}
.param qload=10
.param cmean=1.05p
.param la={1/(omega**2*cmean)}
.param ra={omega*la/qload}
.param pav_dbm=-20
.param vpk={sqrt(8*ra*1e-3*10**(pav_dbm/10))}
* 1085 cycles (1.25 us) settle G's mean within 0.31 mV between the last two windows at -5 dBm
* and 0.09 mV at -20 dBm, at the three corners (3 us runs of this deck at 20 ps with the whole
* transient kept, commit 28a749a). At 10 ps each state's C lies within 0.23 % of a 5 ps run
* (signoff sim at the three corners on commit b8ced8d, against its run.sp at 5 ps).
.param carrier_cycles=1085
.param step_max=10p
.param data_state=0

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* CONTINUOUS CARRIER
bcarrier src 0 v = {vpk}*sin({omega}*time)

* ANTENNA MODEL, LOADED Q 10
* vsense reads the current into cfront and the macro, as in the pattern bench, and is used for the
* reflected wave. vchip sits after cfront and reads the macro's own current, used for C and R.
rant src ant1 {ra}
lant ant1 ant2 {la}
vsense ant2 ant dc 0
cfront ant 0 0.8p
vchip ant ant_pin dc 0

* DATA HELD FROM A KIT CELL ON VDD
vdin din 0 dc {data_state*vdd}
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

xdut ant_pin data vdd 0 bsm_top

* Under the carrier at fast_hot the time step collapsed at 2.79 us without a shunt on every
* node, on the bias whose regulator integrates on CD. 1 Tohm draws under 1 pA from any node.
.options rshunt=1e12

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}

* The last 41 cycles are kept and put on a grid of 576 points a cycle. The figures use the last
* 40 cycles of the grid, whose start moves with the six digits to which tran's times are written.
.csparam rf_omega={omega}
.csparam t_stop={carrier_cycles/fprobe}
.csparam t_keep={(carrier_cycles-41)/fprobe}
.csparam t_grid={1/(576*fprobe)}
.csparam t_max={step_max}

.save v(ant) i(vsense) i(vchip) v(vdd) v(xdut.vq) v(xdut.xcore.g) v(xdut.xcore.feed) v(xdut.xcore.drv)

.control
set num_threads=1
let ra_ohm = @rant[resistance]
let la_h = @lant[inductance]
let window = 20*576

* Each state is its own transient from its own operating point. Figures of a state are
* prefixed low_ or high_, except g_settle_mv, which is printed once for each state, low first.
* A state whose transient stops short prints none of its figures, and then depth_ff and
* backscatter_diff_uw are not printed either.
foreach data 0 1
  if $data = 1
    alterparam data_state=1
    reset
    set state = high
  else
    set state = low
  end

  * A transient that makes no plot leaves the empty one, with no time vector, so the
  * lines below stop with an error rather than read the other state's figures.
  setplot new
  tran $&t_grid $&t_stop $&t_keep $&t_max
  let t_asked = $&t_stop
  let reached = time[length(time) - 1]
  set reached = $&reached
  let ok = 0
  if reached > t_asked - t_grid
    let ok = 1
  end
  set ok = $&ok
  linearize v(ant) i(vsense) i(vchip) v(vdd) v(xdut.vq) v(xdut.xcore.g) v(xdut.xcore.feed) v(xdut.xcore.drv)
  set {$state}_plot = $curplot
  let ok = $ok
  if ok = 0
    echo "cw: the $state transient stopped at $reached s, short of $&t_stop s"
  end
  let points = length(time)
  if points < 2*window
    echo "cw: the $state transient kept $&points grid points, fewer than two windows"
    let ok = 0
  end
  set {$state}_ok = $&ok

  if ok = 1
    let last_from = points - window
    let last_to = points - 1
    let before_from = points - 2*window
    let before_to = points - window - 1

    * PHASORS OVER THE LAST 20 CYCLES
    let phase = rf_omega*time[$&last_from,$&last_to]
    let cos_wt = cos(phase)
    let sin_wt = sin(phase)
    let v_ant = v(ant)[$&last_from,$&last_to]
    let i_chip = i(vchip)[$&last_from,$&last_to]
    let i_front = i(vsense)[$&last_from,$&last_to]
    let v_phasor = 2*mean(v_ant*cos_wt) - j(2*mean(v_ant*sin_wt))
    let i_phasor = 2*mean(i_chip*cos_wt) - j(2*mean(i_chip*sin_wt))
    let front_phasor = 2*mean(i_front*cos_wt) - j(2*mean(i_front*sin_wt))
    let y_chip = i_phasor/v_phasor
    let chip_c_ff = imag(y_chip)/rf_omega*1e15
    let shunt_r_ohm = 1/real(y_chip)

    * reflected wave towards the antenna, (V - conj(Za) I)/(2 sqrt(Ra)), I into cfront and the macro
    let wave = (v_phasor - (ra_ohm - j(rf_omega*la_h))*front_phasor)/(2*sqrt(ra_ohm))

    * BIAS OVER THE LAST 20 CYCLES
    let g_all = v(xdut.xcore.g)
    let vq_all = v(xdut.vq)
    let g_mean_v = mean(g_all[$&last_from,$&last_to])
    let g_before_v = mean(g_all[$&before_from,$&before_to])
    let g_settle_mv = 1e3*abs(g_mean_v - g_before_v)
    let vq_v = mean(vq_all[$&last_from,$&last_to])
    let drv_vq = v(xdut.xcore.drv)[$&last_from,$&last_to] - vq_all[$&last_from,$&last_to]
    let drv_vq_min_v = vecmin(drv_vq)
    let drv_vq_max_v = vecmax(drv_vq)
    let ant_peak_v = vecmax(abs(v_ant))

    echo "{$state}_chip_c_ff = $&chip_c_ff"
    echo "{$state}_shunt_r_ohm = $&shunt_r_ohm"
    echo "{$state}_g_mean_v = $&g_mean_v"
    echo "g_settle_mv = $&g_settle_mv"
    echo "{$state}_vq_v = $&vq_v"
    echo "{$state}_drv_vq_min_v = $&drv_vq_min_v"
    echo "{$state}_drv_vq_max_v = $&drv_vq_max_v"
    echo "{$state}_ant_peak_v = $&ant_peak_v"

    * STRESS TABLE
    * Every device on or next to G, by the nets at its pins. A MOS entry is name, drain, gate,
    * source and bulk or well, in netlist order. A two-pin entry is name, pair and both nets.
    * Each net has a vector net_<name> below.
    let net_g = v(xdut.xcore.g)
    let net_feed = v(xdut.xcore.feed)
    let net_drv = v(xdut.xcore.drv)
    let net_vdd = v(vdd)
    let net_ant = v(ant)
    let net_vss = 0*time
    set mos_pins = ( m1 vss g vss vss mn_m2 drv vdd feed vss mp_m2 feed vss drv vdd )
    set two_pins = ( c_in tb g ant r_feed ab feed g c_feed tb feed vss )

    * STRESS OVER THE KEPT 41 CYCLES
    * Printed as <state>_stress_<device>_<pair>_v, the largest magnitude across the pair. This is
    * the settled carrier only, and the swing of the first cycles, before G's mean has moved, is
    * not seen.
    let pin = 0
    foreach net $mos_pins
      if pin = 0
        set device = $net
      end
      if pin = 1
        let pin_d = net_{$net}
      end
      if pin = 2
        let pin_g = net_{$net}
      end
      if pin = 3
        let pin_s = net_{$net}
      end
      if pin = 4
        let pin_b = net_{$net}
        let across = vecmax(abs(pin_d - pin_g))
        echo "{$state}_stress_{$device}_dg_v = $&across"
        let across = vecmax(abs(pin_d - pin_s))
        echo "{$state}_stress_{$device}_ds_v = $&across"
        let across = vecmax(abs(pin_d - pin_b))
        echo "{$state}_stress_{$device}_db_v = $&across"
        let across = vecmax(abs(pin_g - pin_s))
        echo "{$state}_stress_{$device}_gs_v = $&across"
        let across = vecmax(abs(pin_g - pin_b))
        echo "{$state}_stress_{$device}_gb_v = $&across"
        let across = vecmax(abs(pin_s - pin_b))
        echo "{$state}_stress_{$device}_sb_v = $&across"
      end
      let pin = pin + 1
      if pin = 5
        let pin = 0
      end
    end
    let pin = 0
    foreach net $two_pins
      if pin = 0
        set device = $net
      end
      if pin = 1
        set pair = $net
      end
      if pin = 2
        let pin_a = net_{$net}
      end
      if pin = 3
        let across = vecmax(abs(pin_a - net_{$net}))
        echo "{$state}_stress_{$device}_{$pair}_v = $&across"
      end
      let pin = pin + 1
      if pin = 4
        let pin = 0
      end
    end
  end
end

* BOTH STATES
if $low_ok = 1
  if $high_ok = 1
    let depth_ff = {$high_plot}.chip_c_ff - {$low_plot}.chip_c_ff
    let wave_step = {$high_plot}.wave - {$low_plot}.wave
    let backscatter_diff_uw = 1e6*mag(wave_step)^2/2
    echo "depth_ff = $&depth_ff"
    echo "backscatter_diff_uw = $&backscatter_diff_uw"
  end
end
.endc
.end
