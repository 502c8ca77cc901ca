refbuf analog wake from a steady power-down, kicked for the sequencer's middle count

.param vref=0.55 start=20n kick=300n

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
* PD falls at the start with a 1 ns edge. KICK rises with it and falls after
* the kick, as the sequencer drives it halfway between its two clock phases.
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
vpd pd_src 0 pwl(0 {vdd} {start} {vdd} {start + 1n} {0.3 * vdd})
rpd pd_src pd 100
vkick kick_src 0 pwl(0 0 {start} 0 {start + 1n} {vdd} {start + kick} {vdd} {start + kick + 1n} 0)
rkick kick_src kick 100

* CIRCUIT
xota refin refout refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vbt vdd_pin 0 refbuf_kicker

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(pdi) v(refout)
tran 0.1n 1.5u 0 0.5n
wrdata wake_high.dat v(pd) v(pdi) v(refout)
alterparam vref=0.3
reset
save v(pd) v(pdi) v(refout)
tran 0.1n 1.5u 0 0.5n
wrdata wake_low.dat v(pd) v(pdi) v(refout)
.endc
.end
