refbuf wake with the sequencer's KICK and with KICK held low, at two clock phases

.param vref=0.3
.include "$ROOT/ip/refbuf.spice"
.include "$ROOT/build/flow/refbuf_seq.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u
ibias_held vdd ibias_held 10u

* STIMULUS
* CLK rises at k x 100 ns and is high for the first 50 ns of each period.
* PD falls at 0.53 us with CLK high, rises at 1.52 us and falls again at
* 2.075 us with CLK low.
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
rrefin_held refin_src refin_held 1k
vpd pd_src 0 pwl(0 {vdd} 0.53u {vdd} 0.531u {0.3*vdd} 1.52u {0.3*vdd} 1.521u {vdd}
+ 2.075u {vdd} 2.076u {0.3*vdd})
rpd pd_src pd 100
rpd_held pd_src pd_held 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 100

* FIRST LEVEL
vhg hg 0 0
vgsel1 gsel1 0 0
vgsel0 gsel0 0 0

* MACRO, KICKED BY ITS SEQUENCER
xrefbuf refin refout ibias pd clk hg gsel1 gsel0 ready vdd_pin 0 refbuf
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* THE SAME CORE AND KICKER WITH KICK HELD LOW
xlevel_held refin_held inp_held vdd 0 0 0 0 0 vdd 0 refbuf_level
xota_held inp_held refout_held refout_held ibias_held pd_held pdi_held vbn_held vbp_held vbt_held
+ vdd 0 refbuf_ota
xkicker_held 0 pdi_held vbn_held ibias_held vbp_held vbt_held vdd 0 refbuf_kicker
xrload_held refout_held load_held sky130_fd_pr__res_generic_po w=2 l=2.02
xcload_held load_held 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(vdd_pin) v(pd) v(clk) v(refout) v(refout_held) v(ready) v(xrefbuf.kick)
tran 0.1n 3.1u 0 0.5n
let kick = v(xrefbuf.kick)
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vdd_pin) v(pd) v(clk) v(refout) v(refout_held) v(ready) kick
.endc
.end
