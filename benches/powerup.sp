refbuf power-up, VDD ramped with PD held high, then woken

.param vref=0.55
.include "$ROOT/ip/refbuf.spice"
.include "$ROOT/build/flow/refbuf_seq.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES AND BIAS
* VDD ramps from 0 in 2 us. The bench's bias current, PD and CLK come from
* circuits on the same supply, so they ramp with it.
vbench vdd 0 pwl(0 0 2u {vdd})
vpin vdd vdd_pin 0
ibias vdd ibias pwl(0 0 2u 10u)

* INPUTS
* PD falls at 4.03 us with CLK low. READY should rise about 1.1 us later.
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
vpd pd_src 0 pwl(0 0 2u {vdd} 4.03u {vdd} 4.031u {0.3*vdd})
rpd pd_src pd 100
vsquare square 0 pulse(0 1 0 1n 1n 49n 100n)
bclk clk_src 0 v = v(vdd) * v(square)
rclk clk_src clk 100

* CIRCUIT
xrefbuf refin refout ibias pd clk ready vdd_pin 0 refbuf

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(vdd_pin) v(pd) v(refout) v(ready) v(xrefbuf.kick) v(xrefbuf.vbn) v(xrefbuf.vbp) i(vpin)
tran 0.2n 6.5u 0 1n uic
let kick = v(xrefbuf.kick)
let vbn = v(xrefbuf.vbn)
let vbp = v(xrefbuf.vbp)
let idd = i(vpin)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vdd_pin) v(pd) v(refout) v(ready) kick vbn vbp idd
.endc
.end
