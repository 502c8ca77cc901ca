refbuf core small-signal parameters at the follower's operating point

.param vref=0.3 node=0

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

* REPLICA TERMINALS
* Each replica terminal follows one net of the core at DC. The sources in
* series take a unit AC voltage one node at a time, and their currents give
* one column of the nodal admittance matrix per run. The replicas load
* nothing in the core.
etail r_tail_dc 0 xota.xstage1.tail 0 1
ed1 r_d1_dc 0 xota.xstage1.d1 0 1
eout1 r_out1_dc 0 xota.out1 0 1
ecz r_cz_dc 0 xota.xstage2.cz 0 1
eout r_out_dc 0 refout 0 1
einp r_inp_dc 0 refin 0 1
evbp r_vbp_dc 0 vbp 0 1
evbt r_vbt_dc 0 vbt 0 1
evbc r_vbc 0 ibias 0 1
emleg r_mleg 0 xota.xbias.mleg 0 1
emleg2 r_mleg2 0 xota.xbias.mleg2 0 1
evdd r_vdd 0 vdd_pin 0 1
vtail r_tail r_tail_dc dc 0 ac {node == 1}
vd1 r_d1 r_d1_dc dc 0 ac {node == 2}
vout1 r_out1 r_out1_dc dc 0 ac {node == 3}
vcz r_cz r_cz_dc dc 0 ac {node == 4}
vout r_out r_out_dc dc 0 ac {node == 5}
vinp r_inp r_inp_dc dc 0 ac {node == 6}
vvbp r_vbp r_vbp_dc dc 0 ac {node == 8}
vvbt r_vbt r_vbt_dc dc 0 ac {node == 9}

* REPLICAS OF THE CORE'S SIGNAL PATH
* Each replica takes its model and sizes from the named device of the block's
* schematic, to which LVS holds the drawn core. INN is tied to REFOUT, so xinn's
* gate is on r_out.
xtail r_tail r_vbt r_vdd r_vdd {{refbuf_stage1 xtail}}
xinn r_d1 r_out r_tail r_vdd {{refbuf_stage1 xinn}}
xinp r_out1 r_inp r_tail r_vdd {{refbuf_stage1 xinp}}
xmird r_d1 r_d1 0 0 {{refbuf_stage1 xmird}}
xmiro r_out1 r_d1 0 0 {{refbuf_stage1 xmiro}}
xstail r_tail 0 0 0 {{refbuf_stage1 xstail}}
xsd1 r_d1 0 0 0 {{refbuf_stage1 xsd1}}
xsout1 r_out1 0 0 0 {{refbuf_stage1 xsout1}}
xcs r_out r_out1 0 0 {{refbuf_stage2 xcs}}
xload r_out r_vbp r_vdd r_vdd {{refbuf_stage2 xload}}
xsout r_out 0 0 0 {{refbuf_stage2 xsout}}
xrz r_out1 r_cz 0 {{refbuf_stage2 xrz}}
xcc r_cz r_out {{refbuf_stage2 xcc}}

* REPLICAS ON THE BIAS GATES
* The load's and the tail's gate-drain capacitances couple the output and the
* tail into VBP and VBT, which recover through their diodes.
xpdiode r_vbp r_vbp r_vdd r_vdd {{refbuf_bias xpdiode}}
xcleg r_vbp r_vbc r_mleg 0 {{refbuf_bias xcleg}}
xsvbp r_vbp r_vdd r_vdd r_vdd {{refbuf_bias xsvbp}}
xc1 r_vbp 0 0 0 {{refbuf_kicker xc1}}
xc2 r_vbp 0 0 0 {{refbuf_kicker xc2}}
xc3 r_vbp 0 0 0 {{refbuf_kicker xc3}}
xtdiode r_vbt r_vbt r_vdd r_vdd {{refbuf_bias xtdiode}}
xcleg2 r_vbt r_vbc r_mleg2 0 {{refbuf_bias xcleg2}}
xsvbt r_vbt r_vdd r_vdd r_vdd {{refbuf_bias xsvbt}}

* LOAD REPLICA
vrl r_rl 0 dc 0.1
xrl r_rl 0 sky130_fd_pr__res_generic_po w=2 l=2.02
vcl r_cl 0 dc 0 ac {node == 7}
xcl r_cl 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let i_tail = @m.xtail.msky130_fd_pr__pfet_01v8_lvt[id]
let i_inp = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[id]
let i_inn = @m.xinn.msky130_fd_pr__pfet_01v8_lvt[id]
let i_cs = @m.xcs.msky130_fd_pr__nfet_01v8[id]
let i_load = @m.xload.msky130_fd_pr__pfet_01v8_lvt[id]
let vdsat_cs = @m.xcs.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_pair = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let r_load = 0.1 / abs(i(vrl))
let v_refout = v(refout)
let v_out1 = v(xota.out1)
let v_tail = v(xota.xstage1.tail)
wrdata core_op.dat i_tail i_inp i_inn i_cs i_load vdsat_cs vdsat_pair r_load v_refout v_out1 v_tail

* ADMITTANCE COLUMNS
foreach k 1 2 3 4 5 6 7 8 9
  alterparam node=$k
  reset
  ac lin 1 1meg 1meg
  let y_tail = -i(vtail)
  let y_d1 = -i(vd1)
  let y_out1 = -i(vout1)
  let y_cz = -i(vcz)
  let y_out = -i(vout)
  let y_inp = -i(vinp)
  let y_vbp = -i(vvbp)
  let y_vbt = -i(vvbt)
  let y_cl = -i(vcl)
  wrdata core_y$k real(y_tail) imag(y_tail) real(y_d1) imag(y_d1) real(y_out1) imag(y_out1) real(y_cz) imag(y_cz) real(y_out) imag(y_out) real(y_inp) imag(y_inp) real(y_vbp) imag(y_vbp) real(y_vbt) imag(y_vbt) real(y_cl) imag(y_cl)
end

* LARGE-SIGNAL LAWS
* Offsets on the replica terminals sweep the pair's source, the mirror's
* gates and the common-source gate about the operating point. The device
* currents must be saved after the last reset, or a sweep returns its last
* point throughout.
save all @m.xinp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmird.msky130_fd_pr__nfet_01v8[id] @m.xmiro.msky130_fd_pr__nfet_01v8[id] @m.xcs.msky130_fd_pr__nfet_01v8[id]
dc vtail -0.4 0.4 0.005
let sweep = v(r_tail) - v(r_tail_dc)
let i_pair = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata core_pair sweep i_pair
dc vd1 -0.4 0.4 0.005
let sweep = v(r_d1) - v(r_d1_dc)
let i_diode = @m.xmird.msky130_fd_pr__nfet_01v8[id]
let i_mirror = @m.xmiro.msky130_fd_pr__nfet_01v8[id]
wrdata core_mirror sweep i_diode i_mirror
dc vout1 -0.4 0.4 0.005
let sweep = v(r_out1) - v(r_out1_dc)
let i_stage2 = @m.xcs.msky130_fd_pr__nfet_01v8[id]
wrdata core_stage2 sweep i_stage2
.endc
.end
