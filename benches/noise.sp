refbuf output noise in unity gain, 1 Hz to 10 MHz

.param vref=0.3 k=8

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
vrefin refin_src 0 dc {vref} ac 1
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100
vkick kick_src 0 0
rkick kick_src kick 100

* CIRCUIT
.include "$ROOT/benches/level_select.spice"
xota inp refout refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vbt vdd_pin 0 refbuf_kicker

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
noise v(refout) vrefin dec 20 1 10meg 1
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"

* POLY RESISTOR NOISE
* Every noise source of the run goes to a raw file. The measurement counts the
* kit resistors whose thermal noise is zero at 1 kHz, whatever extraction named them,
* and reads the flattened listing to tell a shorted dummy from a silent model.
setplot noise1
set filetype=binary
write noise_parts.raw
listing e > noise_listing.txt
.endc
.end
