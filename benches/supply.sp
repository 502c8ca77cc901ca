refbuf supply current, awake with the kicker off

.include "$ROOT/ip/refbuf.spice"
.include "$ROOT/build/flow/refbuf_seq.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
* PD falls at 0.53 us. KICK falls by 1 us and READY rises by 1.2 us.
vrefin refin_src 0 0.3
rrefin refin_src refin 1k
vpd pd_src 0 pwl(0 {vdd} 0.53u {vdd} 0.531u {0.3*vdd})
rpd pd_src pd 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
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

.control
set num_threads=1
save i(vpin) v(vdd_pin) v(ready) v(xrefbuf.kick)
tran 0.5n 3u 0 2n
let half = v(vdd_pin)[0] / 2
meas tran idd avg i(vpin) from=2.5u to=3u
meas tran ready_at find v(ready) at=2.5u
meas tran kick_at find v(xrefbuf.kick) at=2.5u
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"
if ready_at < half | kick_at > half
  echo "supply: READY is not high or KICK is not low in the window"
  quit 1
end
.endc
.end
