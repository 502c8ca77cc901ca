refbuf core operating point as a follower

.param vref=0.3

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* FOLLOWER
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100
vkick kick_src 0 0
rkick kick_src kick 100
xota refin refout refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vbt vdd_pin 0 refbuf_kicker
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let v_tail = v(xota.xstage1.tail)
let v_d1 = v(xota.xstage1.d1)
let v_out1 = v(xota.out1)
let v_cz = v(xota.xstage2.cz)
let v_refout = v(refout)
let v_refin = v(refin)
let v_vbp = v(vbp)
let v_vbt = v(vbt)
let v_ibias = v(ibias)
let v_vbn = v(vbn)
let v_mleg = v(xota.xbias.mleg)
let v_mleg2 = v(xota.xbias.mleg2)
let v_vdd = v(vdd_pin)
let i_bias = @ibias[current]
wrdata core_op.dat v_tail v_d1 v_out1 v_cz v_refout v_refin v_vbp v_vbt v_ibias v_vbn v_mleg v_mleg2 v_vdd i_bias
.endc
.end
