refbuf power-up, VDD ramped with PD held high, then woken

.param vref=0.55 ramp=200n start=0 start_supply=0.3
.param clock_hold={ramp > 1u ? ramp : 0}
.param wake={ramp + 1.03u}
.include "$ROOT/ip/refbuf.spice"
.include "$ROOT/build/flow/refbuf_seq.spice"
.include "$ROOT/build/flow/refbuf_seq_start.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES AND BIAS
* The ramp starts from 0.3 V, where the flops' latches already hold the state
* that the .ic lines give them. At a zero supply they would discharge at once.
vbench vdd 0 pwl(0 {start_supply} {ramp} {vdd})
vpin vdd vdd_pin 0
* The bench current follows the supply and runs out of headroom at it, as a
* mirror on the same supply would.
bibias vdd ibias i = 10u * v(vdd) / {vdd} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))

* INPUTS
* PD and CLK follow the supply. CLK is held low through a long ramp, so that
* the cells are static and the run takes large steps. PD falls 1.03 us after
* the ramp, 30 ns into a CLK high phase.
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
bpd pd_src 0 v = v(vdd) * (time < {wake} ? 1 : 0.3)
rpd pd_src pd 100
vsquare square 0 pulse(0 1 0 1n 1n 49n 100n)
bclk clk_src 0 v = v(vdd) * v(square) * (time > {clock_hold} ? 1 : 0)
rclk clk_src clk 100

* FIRST LEVEL
vhg hg 0 0
vgsel1 gsel1 0 0
vgsel0 gsel0 0 0

* CIRCUIT
xrefbuf refin refout ibias pd clk hg gsel1 gsel0 ready vdd_pin 0 refbuf

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.tran 0.2n {wake + 1.5u} 0 2n

.control
set num_threads=1
save v(vdd_pin) v(pd) v(refout) v(ready) v(xrefbuf.kick) v(xrefbuf.vbn) v(xrefbuf.vbp) i(vpin)
run
let kick = v(xrefbuf.kick)
let vbn = v(xrefbuf.vbn)
let vbp = v(xrefbuf.vbp)
let idd = i(vpin)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vdd_pin) v(pd) v(refout) v(ready) kick vbn vbp idd
.endc
.end
