refbuf level block, INP slope against the source ahead of 1 kOhm at every code

.param k=8
.include "$ROOT/ip/refbuf_ota.spice"
.include "$ROOT/ip/refbuf_bias.spice"
.include "$ROOT/ip/refbuf_stage1.spice"
.include "$ROOT/ip/refbuf_stage2.spice"

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
vrefin refin_src 0 0.3
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100

* BLOCK
.include "$ROOT/benches/level_select.spice"

* NEXT STAGE
* The core in unity gain takes INP on its pair's gate.
xota inp refout refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1

* SLOPE AT EACH CODE
let worst = 0
foreach code 8 7 6 5 4
  alterparam k = $code
  reset
  dc vrefin 0.3 0.55 0.25
  let ratio = (v(inp)[1] - v(inp)[0]) / 0.25
  let error = (ratio / ($code / 8) - 1) * 100
  echo "ratio_k$code = $&ratio"
  echo "ratio_error_pct_k$code = $&error"
  if abs(error) > abs(worst)
    let worst = error
  end
end
let worst_pct = abs(worst)
echo "ratio_error_pct = $&worst_pct"
.endc
.end
