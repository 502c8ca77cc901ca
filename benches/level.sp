refbuf second-level ratio, REFOUT slope against the source ahead of 1 kOhm

.param k=8

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
vrefin refin_src 0 0.3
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

* SLOPE AT EACH CODE
* Taken between the ends of the REFIN range, so the offset drops out.
let worst = 0
foreach code 8 7 6 5 4
  alterparam k = $code
  reset
  dc vrefin 0.3 0.55 0.25
  let ratio = (v(refout)[1] - v(refout)[0]) / 0.25
  let error = (ratio / ($code / 8) - 1) * 100
  echo "ratio_k$code = $&ratio"
  echo "ratio_error_pct_k$code = $&error"
  if $code < 8 & abs(error) > abs(worst)
    let worst = error
  end
end
let worst_pct = abs(worst)
echo "ratio_error_pct = $&worst_pct"
.endc
.end
