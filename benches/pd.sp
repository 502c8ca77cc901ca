refbuf power-down entered from operation, clock running

.include "$ROOT/ip/refbuf.spice"
.include "$ROOT/build/flow/refbuf_seq.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
* The macro wakes at 0.53 us and is ready by 1.2 us. PD rises at 2.02 us with CLK
* high, to 0.7 VDD, the lowest legal high. The REFIN pin current is read through
* its own 0 V source with HG low before power-down, and with HG high in it.
vrefin refin_src 0 0.55
rrefin refin_src refin_pin 1k
vrefin_pin refin_pin refin 0
vpd pd_src 0 pwl(0 {vdd} 0.53u {vdd} 0.531u {0.3*vdd} 2.02u {0.3*vdd} 2.021u {0.7*vdd})
rpd pd_src pd 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 100

* LEVEL
* HG rises 0.5 us into power-down, where the string must stay off.
vhg hg_src 0 pwl(0 0 2.52u 0 2.521u {vdd})
rhg hg_src hg 100
vgsel1 gsel1 0 {vdd}
vgsel0 gsel0 0 {vdd}

* CIRCUIT
xrefbuf refin refout ibias pd clk hg gsel1 gsel0 ready vdd_pin 0 refbuf

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save i(vpin) i(vrefin_pin) v(vdd_pin) v(pd) v(ready) v(refout) v(ibias)
+ v(xrefbuf.xota.xbias_min) v(xrefbuf.xota.xbias_mleg) v(xrefbuf.xota.xbias_mleg2)
+ v(xrefbuf.xkicker.midp1) v(xrefbuf.xkicker.midp2) v(xrefbuf.xkicker.midp3)
+ v(xrefbuf.xkicker.midt1) v(xrefbuf.xkicker.midt2) v(xrefbuf.xkicker.midt3)
tran 0.5n 4u 0 2n
let half = v(vdd_pin)[0] / 2

* CURRENT AND STATE 1 US INTO POWER-DOWN
meas tran idd avg i(vpin) from=3.02u to=4u
let idd_na = idd * 1e9
echo "idd_na = $&idd_na"
meas tran refout_v find v(refout) at=3.02u
meas tran ibias_v find v(ibias) at=3.02u
let refout_mv = abs(refout_v) * 1000
let ibias_mv = abs(ibias_v) * 1000
echo "refout_pd_mv = $&refout_mv"
echo "ibias_pd_mv = $&ibias_mv"
let mid = 0
foreach node xrefbuf.xota.xbias_min xrefbuf.xota.xbias_mleg xrefbuf.xota.xbias_mleg2 xrefbuf.xkicker.midp1 xrefbuf.xkicker.midp2 xrefbuf.xkicker.midp3 xrefbuf.xkicker.midt1 xrefbuf.xkicker.midt2 xrefbuf.xkicker.midt3
  meas tran mid_v find v($node) at=3.02u
  if abs(mid_v) > mid
    let mid = abs(mid_v)
  end
end
let mid_mv = mid * 1000
echo "midpoint_pd_mv = $&mid_mv"

* REFIN PIN
meas tran refin_awake avg i(vrefin_pin) from=1.5u to=2u
meas tran refin_pd avg i(vrefin_pin) from=3.5u to=4u
let refin_awake_na = abs(refin_awake) * 1e9
let refin_pd_na = abs(refin_pd) * 1e9
let refin_na = refin_awake_na
if refin_pd_na > refin_na
  let refin_na = refin_pd_na
end
echo "refin_awake_na = $&refin_awake_na"
echo "refin_pd_na = $&refin_pd_na"
echo "refin_na = $&refin_na"

* READY
meas tran ready_awake find v(ready) at=2u
if ready_awake < half
  echo "pd: READY is not high before power-down"
  quit 1
end
meas tran ready_fall trig v(pd) val=half rise=1 targ v(ready) val=half fall=1
let ready_fall_ns = ready_fall * 1e9
echo "ready_fall_ns = $&ready_fall_ns"
.endc
.end
