refbuf second level: wake at k = 4, HG falling and rising through every code, and late HG changes

.param vref=0.3
.include "$ROOT/ip/refbuf.spice"
.include "$ROOT/build/flow/refbuf_seq.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* STIMULUS
* CLK rises at k x 100 ns and is high for the first 50 ns of each period. PD
* falls at 0.53 us with HG high and GSEL 11, so the macro wakes into 4/8. HG and
* GSEL then change 20 ns after a rising edge and are applied at the next one:
*   1.3 us   HG falls from 4/8
*   1.6 us   HG rises to 7/8, GSEL 00 since 1.42 us
*   1.9 us   HG falls
*   2.2 us   HG rises to 6/8, GSEL 01 since 2.02 us
*   2.5 us   HG falls
*   2.8 us   HG rises to 5/8, GSEL 10 since 2.62 us
*   3.1 us   HG falls
*   3.4 us   HG rises to 4/8, GSEL 11 since 3.22 us, held to the end
* Two more wakes start with HG low, and HG rises late in each. PD falls as CLK
* does, so the buffered PD falls inside the low phase at every corner (2.4 to
* 47 ns later) and the next rising edge is the first of the wake. The sixth
* edge is the one on which the fixed count raises READY:
*   3.72 us  PD rises, and HG falls at 3.82 us
*   4.05 us  PD falls, first edge at 4.1 us
*   4.6 us   HG rises to 4/8 on the sixth edge, since 4.52 us
*   5.02 us  PD rises, and HG falls at 5.12 us
*   5.35 us  PD falls, first edge at 5.4 us
*   5.8 us   HG rises to 4/8 on the fifth edge, since 5.72 us, held to the end
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
vpd pd_src 0 pwl(0 {vdd} 0.53u {vdd} 0.531u {0.3*vdd} 3.72u {0.3*vdd} 3.721u {vdd}
+ 4.05u {vdd} 4.051u {0.3*vdd} 5.02u {0.3*vdd} 5.021u {vdd} 5.35u {vdd} 5.351u {0.3*vdd})
rpd pd_src pd 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 100
vhg hg_src 0 pwl(0 {vdd} 1.22u {vdd} 1.221u 0 1.52u 0 1.521u {vdd} 1.82u {vdd} 1.821u 0
+ 2.12u 0 2.121u {vdd} 2.42u {vdd} 2.421u 0 2.72u 0 2.721u {vdd} 3.02u {vdd} 3.021u 0
+ 3.32u 0 3.321u {vdd} 3.82u {vdd} 3.821u 0 4.52u 0 4.521u {vdd} 5.12u {vdd} 5.121u 0
+ 5.72u 0 5.721u {vdd})
rhg hg_src hg 100
vgsel1 gsel1_src 0 pwl(0 {vdd} 1.42u {vdd} 1.421u 0 2.62u 0 2.621u {vdd})
rgsel1 gsel1_src gsel1 100
vgsel0 gsel0_src 0 pwl(0 {vdd} 1.42u {vdd} 1.421u 0 2.02u 0 2.021u {vdd} 2.62u {vdd} 2.621u 0
+ 3.22u 0 3.221u {vdd})
rgsel0 gsel0_src gsel0 100

* CIRCUIT
xrefbuf refin refout ibias pd clk hg gsel1 gsel0 ready vdd_pin 0 refbuf

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(vdd_pin) v(pd) v(xrefbuf.pdi) v(clk) v(hg) v(gsel1) v(gsel0) v(refout) v(ready)
tran 0.1n 6.2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata hg.dat v(vdd_pin) v(pd) v(xrefbuf.pdi) v(clk) v(hg) v(gsel1) v(gsel0) v(refout) v(ready)
.endc
.end
