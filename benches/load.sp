* load: quiet rail against a DC load current on VQ, DATA held in each state

* BLOCKS WIRED AS IN BSM_TOP, WITH A LOAD ON VQ
xref vdd 0 ib_reg ib_drv bsm_reference
xreg vdd 0 ib_reg vq vq bsm_regulator
xcore ant data vq ib_drv vdd 0 bsm_core
iload vq 0 dc 0

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* ANTENNA PORT, NO PROBE
rant ant1 0 16
lant ant1 ant 32n
cfront ant 0 0.8p

* DATA HELD
vdin din 0 dc 0
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

.nodeset v(vq)=0.75 v(xreg.vref)=0.72
.nodeset v(xref.ngate)=0.2 v(xref.pgate)={vdd-0.4} v(xref.rtop)=0.05 v(xref.start)={vdd}
.csparam vdata={vdd}

.control
set num_threads=1
foreach level 0 1
  if $level = 1
    alter vdin dc = $&vdata
  end
  foreach load 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2.0
    let amps = $load*1e-6
    alter iload dc = $&amps
    op
    echo "data_level = $level"
    echo "load_ua = $load"
    echo "vq_v = $&v(vq)"
  end
end
.endc
.end
