refbuf output noise on the 4/8 tap, 1 Hz to 10 MHz, and the core's admittance at INP

.param vref=0.3

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* SELECTS
vselect8 select8 0 0
vselect7 select7 0 0
vselect6 select6 0 0
vselect5 select5 0 0
vselect4 select4 0 {vdd}
vfoot foot 0 {vdd}

* INPUTS
vrefin refin_src 0 dc {vref} ac 1
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100
vkick kick_src 0 0
rkick kick_src kick 100

* CIRCUIT
* vmeter carries the current into the core's INP.
xlevel refin inp_mux select8 select7 select6 select5 select4 foot vdd_pin 0 refbuf_level
vmeter inp_mux inp 0
xota inp refout refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vbt vdd_pin 0 refbuf_kicker

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(refout) vrefin dec 20 1 10meg
setplot noise1
wrdata level_noise.dat onoise_spectrum
ac lin 1 1meg 1meg
let y_inp = i(vmeter) / v(inp)
wrdata level_inp.dat real(y_inp) imag(y_inp)
.endc
.end
