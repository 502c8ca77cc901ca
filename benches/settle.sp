refbuf settling of a 0.25 V step each way, kicker off

.param k=8

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
* REFIN rises from 0.3 to 0.55 V at 2 us and falls back at 4 us, with 1 ns edges.
vrefin refin_src 0 pwl(0 0.3 2u 0.3 2.001u 0.55 4u 0.55 4.001u 0.3)
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100
vkick kick_src 0 0
rkick kick_src kick 100

* CIRCUIT
* REFIN reaches the OTA through the level block's direct path, with the selects
* as the sequencer drives them with HG low.
.include "$ROOT/benches/level_select.spice"
xota inp refout refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vbt vdd_pin 0 refbuf_kicker

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(refin_src) v(refout)
tran 0.1n 6u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(refin_src) v(refout)
.endc
.end
