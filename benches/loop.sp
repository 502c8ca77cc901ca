refbuf loop gain by double injection at INN, and the closed-loop response

.param vref=0.3 kick=0 k=8 run=0

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* INPUTS
vrefin refin_src 0 dc {vref} ac {run == 2}
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100
vkick kick_src 0 {kick*vdd}
rkick kick_src kick 100

* CIRCUIT
.include "$ROOT/benches/level_select.spice"
xota inp inn refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vbt vdd_pin 0 refbuf_kicker

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* LOOP BREAK
* Middlebrook's double injection between REFOUT and INN keeps the pair's gate
* on the output and the load on the input side. Run 0 injects a voltage, run 1
* a current into REFOUT, and run 2 drives REFIN with the loop closed.
vinj inn refout dc 0 ac {run == 0}
iinj 0 refout dc 0 ac {run == 1}

* HEADROOM REPLICAS
* Extraction renumbers the core's devices, so Vdsat is read from one unit of the
* pair and of the tail, held at the core's own terminal voltages.
erg_inn rg_inn 0 inn 0 1
erg_inp rg_inp 0 inp 0 1
ers_pair rs_pair 0 xota.xstage1.tail 0 1
erd_inn rd_inn 0 xota.xstage1.d1 0 1
erd_inp rd_inp 0 xota.out1 0 1
erg_tail rg_tail 0 vbt 0 1
erb rb 0 vdd_pin 0 1
xrinn rd_inn rg_inn rs_pair rb sky130_fd_pr__pfet_01v8_lvt w=26.27 l=3 nf=1
xrinp rd_inp rg_inp rs_pair rb sky130_fd_pr__pfet_01v8_lvt w=26.27 l=3 nf=1
xrtail rs_pair rg_tail rb rb sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vsd_inn = v(xota.xstage1.tail) - v(xota.xstage1.d1) - abs(@m.xrinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsd_inp = v(xota.xstage1.tail) - v(xota.out1) - abs(@m.xrinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsd_tail = v(vdd_pin) - v(xota.xstage1.tail) - abs(@m.xrtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_mv = vsd_inn * 1000
if vsd_inp < vsd_inn
  let pair_mv = vsd_inp * 1000
end
let tail_mv = vsd_tail * 1000
echo "pair_vsd_margin_mv = $&pair_mv"
echo "tail_vsd_margin_mv = $&tail_mv"

* VOLTAGE INJECTION
ac dec 50 1 1g
let vx = v(inn)
let vy = v(refout)
wrdata loop_voltage.dat real(vx) imag(vx) real(vy) imag(vy)

* CURRENT INJECTION
alterparam run=1
reset
ac dec 50 1 1g
let ix = -i(vinj)
wrdata loop_current.dat real(ix) imag(ix)

* CLOSED LOOP
alterparam run=2
reset
ac dec 50 1 1g
let out = v(refout) / v(refin_src)
wrdata loop_closed.dat real(out) imag(out)
.endc
.end
