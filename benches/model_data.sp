* model_data: DATA of the framed pattern from the kit cell sg13g2_buf_1, on the model with no carrier

* kit header and corner, the fitted model card and the DATA input, written per run
.include header.spice
.include model.spice
.include stimulus.spice

.option reltol=1e-4 method=trap klu

* SUPPLY
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* ANTENNA MODEL WITHOUT CARRIER
rant src 0 17.5
lant src ant 32n

* DATA FROM A KIT CELL ON VDD
rdin din din_r 1k
xdrv data din_r vdd 0 sg13g2_buf_1

n1 ant data vdd 0 bsmmodel

.save v(data)

* Every node starts at 0 V (uic), which is the state with DATA low, so no operating point is solved.
.control
set num_threads=1
tran 1n $&tstop 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata data.txt v(data)
.endc
.end
