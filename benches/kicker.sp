refbuf kicker beside the core, a 250 ns kick against KICK held low, from PD falling

.param vref=0.3
.include "$ROOT/ip/refbuf_ota.spice"
.include "$ROOT/ip/refbuf_bias.spice"
.include "$ROOT/ip/refbuf_stage1.spice"
.include "$ROOT/ip/refbuf_stage2.spice"

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u
ibias_held vdd ibias_held 10u

* STIMULUS
* PD falls at 0.2 us. KICK rises with it and falls 250 ns later, the shortest
* kick that the sequencer gives.
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
rrefin_held refin_src refin_held 1k
vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u {0.3*vdd})
rpd pd_src pd 100
rpd_held pd_src pd_held 100
vkick kick_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.45u {vdd} 0.451u 0)
rkick kick_src kick 100

* KICKED
xota refin refout refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vbt vdd_pin 0 refbuf_kicker
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* KICK HELD LOW
xota_held refin_held refout_held refout_held ibias_held pd_held pdi_held vbn_held vbp_held vbt_held
+ vdd 0 refbuf_ota
xkicker_held 0 pdi_held vbn_held ibias_held vbp_held vbt_held vdd 0 refbuf_kicker
xrload_held refout_held load_held sky130_fd_pr__res_generic_po w=2 l=2.02
xcload_held load_held 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(vdd_pin) v(pd) v(kick) v(vbp) v(vbt) v(vbp_held) v(vbt_held)
tran 0.1n 2.2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata kicker.dat v(vdd_pin) v(pd) v(kick) v(vbp) v(vbt) v(vbp_held) v(vbt_held)
.endc
.end
