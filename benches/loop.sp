* loop: regulator loop gain, broken between VQ and the sense input VFB, loaded by the core

* BLOCKS WIRED AS IN BSM_TOP, WITH THE BREAK
xref vdd 0 ib_reg ib_drv bsm_reference
xreg vdd 0 ib_reg vfb vq bsm_regulator
xcore ant data vq_core ib_drv vdd 0 bsm_core
vqsense vq vq_core dc 0

* LOOP BREAK: DC THROUGH THE L, TEST SIGNAL THROUGH THE C
* VQ's own resistance reaches some Gohm with the pass device as a current source, so the L
* must stay far above it down to the 1 mHz start of the sweep.
lbreak vq vfb 1e15
cbreak vfb inj 1
vinj inj 0 dc 0 ac 1

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* ANTENNA PORT, NO PROBE
rant ant1 0 16
lant ant1 ant 32n
cfront ant 0 0.8p

* DATA HELD, OR ONE RISING EDGE AT 2 US IN THE TRANSIENT
vdin din 0 dc 0 pwl(0 0 2u 0 2.001u {vdd})
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

* EDGE LOAD AND DC LOAD ON VQ, SET FROM THE TRANSIENT BELOW
iedge vq 0 dc 0

.nodeset v(vq)=0.75 v(vfb)=0.75 v(xreg.vref)=0.72 v(xreg.gate)={vdd-0.2}
.nodeset v(xref.ngate)=0.2 v(xref.pgate)={vdd-0.4} v(xref.rtop)=0.05 v(xref.start)={vdd}
.csparam vdata={vdd}

.control
set num_threads=1

* peak current of a rising gate edge from VQ at this corner, with the loop closed
* The first 50 ns are left out, in which the pre-inverter switches.
alter lbreak = 1n
alter cbreak = 1e-15
tran 10n 8u 0 20n
meas tran iedge_a max i(vqsense) from=2.05u to=8u
let edge_ua = iedge_a*1e6
echo "edge_load_ua = $&edge_ua"
set edge_a = "$&iedge_a"
set edge_ua = "$&edge_ua"

* DC load: twice the edge current, at least twice the largest of the three corners (0.58 uA
* at fast_hot), so a corner with slow edges is still loaded as the recovery after an edge needs
let dc_a = 2*iedge_a
if dc_a < 1.2e-6
  let dc_a = 1.2e-6
end
let dc_ua = dc_a*1e6
echo "dc_load_ua = $&dc_ua"
set dc_a = "$&dc_a"
set dc_ua = "$&dc_ua"
alter lbreak = 1e15
alter cbreak = 1

foreach load 0 1 2
foreach level 0 1
  if $level = 1
    alter vdin dc = $&vdata
  else
    alter vdin dc = 0
  end
  if $load = 0
    alter iedge dc = 0
    set load_ua = 0
  end
  if $load = 1
    alter iedge dc = $edge_a
    set load_ua = $edge_ua
  end
  if $load = 2
    alter iedge dc = $dc_a
    set load_ua = $dc_ua
  end
  op
  let vq_now = v(vq)
  echo "vq_load_ua = $load_ua"
  echo "vq_v = $&vq_now"

  * a rail outside its window is a dead or latched bias, never a regulating loop
  set rail_ok = 1
  if vq_now < 0.6 or vq_now > 0.9
    set rail_ok = 0
  end

  * drop at the DC load from the unloaded rail in the same DATA state
  if $load = 0
    if $level = 1
      set vq_free_1 = "$&vq_now"
    else
      set vq_free_0 = "$&vq_now"
    end
  end
  if $load = 2
    if $level = 1
      let vq_free = $vq_free_1
    else
      let vq_free = $vq_free_0
    end
    let drop = (vq_free - vq_now)/vq_free*100
    if $rail_ok = 0 or vq_free < 0.6 or vq_free > 0.9
      let drop = 100
    end
    echo "vq_drop_pct = $&drop"
  end

  ac dec 40 1m 100meg
  let gain = -v(vq)/v(vfb)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)

  * a loop with no unity crossing keeps these values, so its margin prints as 0
  let f_unity = 0
  let phase_unity = -180
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase at=f_unity
  meas ac gain_dc find gain_db at=1m
  let margin = 180 + phase_unity

  * positive feedback at low frequency is no margin at all
  if abs(phase[0]) > 90
    let margin = 0
  end
  if $rail_ok = 0
    let margin = 0
  end
  echo "unity_hz = $&f_unity"
  echo "dc_gain_db = $&gain_dc"
  echo "phase_margin_deg = $&margin"
end
end
.endc
.end
