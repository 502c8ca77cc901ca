refbuf_ota open-loop gain of the core alone, by double injection at INN

.param vref=0.3 run=0

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100

* CORE
* VBN and VBP are the kicker's pins and stay open here.
xota refin inn refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* LOOP BREAK
vinj inn refout dc 0 ac {run == 0}
iinj 0 refout dc 0 ac {run == 1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VOLTAGE INJECTION
ac dec 50 1 1g
let vx = v(inn)
let vy = v(refout)
wrdata loop_voltage.dat real(vx) imag(vx) real(vy) imag(vy)

* CURRENT INJECTION
alterparam run=1
reset
ac dec 50 1 1g
let ix = -i(vinj)
wrdata loop_current.dat real(ix) imag(ix)
.endc
.end
