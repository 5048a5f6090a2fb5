* supply_compare: capacitance at ANT with DATA high against VDD, bsm868 beside the same M1 and C_IN driven from VDD

.include spice/bsm_top.spice

.param fprobe=868e6
.param omega={2*3.14159265358979*fprobe}
.param qload=10
.param cmean=1.05p
.param la={1/(omega**2*cmean)}
.param ra={omega*la/qload}

* BSM868, GATE FROM THE QUIET RAIL
vsup_bsm sup_bsm 0 dc {vdd}
rsup_bsm sup_bsm vdd_bsm 1
vsrc_bsm src_bsm 0 dc 0 ac 1
rant_bsm src_bsm ant1_bsm {ra}
lant_bsm ant1_bsm ant2_bsm {la}
cfront_bsm ant2_bsm 0 0.8p
vsense_bsm ant2_bsm ant_bsm dc 0
vdin_bsm din_bsm 0 dc {vdd}
rdin_bsm din_bsm din_r_bsm 1k
xdrv_bsm data_bsm din_r_bsm vdd_bsm 0 sg13g2_buf_1
xdut ant_bsm data_bsm vdd_bsm 0 bsm_top

* SAME M1 AND C_IN, GATE DRIVEN FROM VDD BY THE TAG'S LOGIC
vsup_logic sup_logic 0 dc {vdd}
rsup_logic sup_logic vdd_logic 1
vsrc_logic src_logic 0 dc 0 ac 1
rant_logic src_logic ant1_logic {ra}
lant_logic ant1_logic ant2_logic {la}
cfront_logic ant2_logic 0 0.8p
vsense_logic ant2_logic ant_logic dc 0
vdin_logic din_logic 0 dc {vdd}
rdin_logic din_logic din_r_logic 1k
xdrv_logic g_logic din_r_logic vdd_logic 0 sg13g2_buf_1
xcin_logic g_logic ant_logic cap_cmim w=23u l=23u
xm1_1 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_2 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_3 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_4 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_5 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_6 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_7 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_8 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_9 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_10 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_11 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_12 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_13 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_14 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_15 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1
xm1_16 0 g_logic 0 0 sg13_lv_nmos w=3u l=1u ng=1 rfmode=1

.nodeset v(xdut.vq)=0.75 v(xdut.xreg.vref)=0.72
.nodeset v(xdut.xref.ngate)=0.2 v(xdut.xref.pgate)={vdd-0.4} v(xdut.xref.rtop)=0.05 v(xdut.xref.start)={vdd}

.control
set num_threads=1
let w = 2*pi*868e6
foreach vs 1.1 1.12 1.14 1.16 1.18 1.2 1.22 1.24 1.26 1.28 1.3 1.32
  alter vsup_bsm dc = $vs
  alter vdin_bsm dc = $vs
  alter vsup_logic dc = $vs
  alter vdin_logic dc = $vs
  op
  echo "vdd_v = $vs"
  echo "vq_v = $&v(xdut.vq)"
  echo "g_logic_v = $&v(g_logic)"
  ac lin 1 868e6 868e6
  let c_bsm = imag(i(vsense_bsm)/v(ant_bsm))/w*1e15
  let c_logic = imag(i(vsense_logic)/v(ant_logic))/w*1e15
  echo "c_bsm_ff = $&c_bsm"
  echo "c_logic_ff = $&c_logic"
end
.endc
.end
