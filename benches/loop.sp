refbuf loop gain, broken at INN

.param vref=0.3 kick=0
.include "$ROOT/ip/refbuf_ota.spice"

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100
vkick kick_src 0 {kick*vdd}
rkick kick_src kick 100

* CIRCUIT
xota refin inn refout ibias pd pdi vbn vbp vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vdd_pin 0 refbuf_kicker

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* LOOP BREAK
* The inductor closes the loop at DC only, and the test signal enters INN through the capacitor.
lbreak refout inn 1g
cinject inn test 1
vtest test 0 dc 0 ac 1

.control
set num_threads=1
op
let vsd_inn = v(xota.xstage1.tail) - v(xota.xstage1.d1) - abs(@m.xota.xstage1.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsd_inp = v(xota.xstage1.tail) - v(xota.out1) - abs(@m.xota.xstage1.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = vsd_inn
if vsd_inp < vsd_inn
  let margin = vsd_inp
end
let margin_mv = margin * 1000
echo "pair_vsd_margin_mv = $&margin_mv"
ac dec 50 1 1g
let loop = -v(refout)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop.dat real(loop) imag(loop)
.endc
.end
