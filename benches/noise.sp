refbuf output noise in unity gain, 1 Hz to 10 MHz

.param vref=0.3
.include "$ROOT/ip/refbuf_ota.spice"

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
xota refin refout refout ibias pd pdi vbn vbp vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vdd_pin 0 refbuf_kicker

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
* Index 60 is 1 kHz. A poly resistor with no thermal noise there is a model fault.
setplot noise1
let quiet = 0
if onoise_r.xota.xbias.xrcas.rbody_thermal[60] <= 0
  let quiet = quiet + 1
end
if onoise_r.xota.xstage2.xrz.rbody_thermal[60] <= 0
  let quiet = quiet + 1
end
if onoise_r.xrload.rsky130_fd_pr__res_generic_po_thermal[60] <= 0
  let quiet = quiet + 1
end
echo "quiet_resistors = $&quiet"
.endc
.end
