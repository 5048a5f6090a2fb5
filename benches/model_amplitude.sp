* model_amplitude: three bits (low, high, low) under a continuous 868 MHz carrier at one level, on the model

* kit header and corner, the fitted model card, DATA and the carrier level, written per run
.include header.spice
.include model.spice
.include stimulus.spice

.param fprobe=868e6
.param omega={2*3.14159265358979*fprobe}
.param qload=10
.param cmean=1.05p
.param la={1/(omega**2*cmean)}
.param ra={omega*la/qload}
.param vpk={sqrt(8*ra*1e-3*10**(pav_dbm/10))}

* Only the filtered I/Q is kept, on a 100 ns grid. Gear steps of a 50th of a carrier cycle read
* the chip's capacitance about 0.5 % high.
* The Newton tolerance is reltol 1e-5. At 1e-4 the compiled model's charges drift under the carrier
* by a DC current of about 0.2 uA on G, which held G near 0.5 V after a falling edge at -25 dBm.
* KLU is asked for because the default sparse solver stalls in the first picoseconds when the model
* is the only nonlinear device.
.option reltol=1e-5 method=gear klu interp

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* CONTINUOUS CARRIER
bcarrier src 0 v = {vpk}*sin({omega}*time)

* ANTENNA MODEL, LOADED Q 10
rant src ant1 {ra}
lant ant1 ant2 {la}
vsense ant2 ant dc 0
cfront ant 0 0.8p

* DATA, THREE BITS WITH 1 NS EDGES
rdata data_src data 1k

n1 ant data vdd 0 bsmmodel

* I/Q OF V(ANT) AND I(ANT)
* The current is read as 1 V per mA. Each product goes through two RC poles at 1.6 MHz, which
* take the 1.7 GHz mixing product down by 120 dB and settle within 3 us of a gate edge.
bvre vre 0 v = 2*v(ant)*cos({omega}*time)
bvim vim 0 v = -2*v(ant)*sin({omega}*time)
bire ire 0 v = 2000*i(vsense)*cos({omega}*time)
biim iim 0 v = -2000*i(vsense)*sin({omega}*time)
rvre1 vre vre1 10k
cvre1 vre1 0 10p
rvre2 vre1 vre2 10k
cvre2 vre2 0 10p
rvim1 vim vim1 10k
cvim1 vim1 0 10p
rvim2 vim1 vim2 10k
cvim2 vim2 0 10p
rire1 ire ire1 10k
cire1 ire1 0 10p
rire2 ire1 ire2 10k
cire2 ire2 0 10p
riim1 iim iim1 10k
ciim1 iim1 0 10p
riim2 iim1 iim2 10k
ciim2 iim2 0 10p

.save v(vre2) v(vim2) v(ire2) v(iim2) v(data)

* Every node starts at 0 V (uic), which is the state with DATA low, so no operating point is solved.
.control
set num_threads=1
tran 100n $&tstop 0 $&tmax uic
let ra_ohm = @rant[resistance]
let la_h = @lant[inductance]
echo "antenna_r_ohm = $&ra_ohm"
echo "antenna_l_h = $&la_h"
echo "vdd_v = $&vsupply"
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(vre2) v(vim2) v(ire2) v(iim2) v(data)
.endc
.end
