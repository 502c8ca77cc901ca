refbuf core parameters on replicas held at the follower's operating point

.param node=0 share=0

* HELD TERMINALS
* Each terminal is held at its net's voltage in the operating point run,
* passed in as a parameter. The replicas run on their own, because with the
* kicker in the circuit every DC point restarts with gmin stepping (60 ms a
* point).
.csparam v_tail = {v_tail}
.csparam v_d1 = {v_d1}
.csparam v_out1 = {v_out1}
.csparam v_vbp = {v_vbp}
.csparam v_vbt = {v_vbt}
.csparam tail_top = {v_tail + 0.4}
.csparam d1_top = {v_d1 + 0.4}
.csparam out1_top = {v_out1 + 0.4}
.csparam vbp_bottom = {v_vbp - 0.4}
.csparam vbt_bottom = {v_vbt - 0.4}
.csparam supply = {vdd}

vsupply r_vdd 0 {vdd}
vvbc r_vbc 0 {v_ibias}
vmleg r_mleg 0 {v_mleg}
vmleg2 r_mleg2 0 {v_mleg2}

* REPLICA TERMINALS
* The sources take a unit AC voltage one node at a time, and their currents
* give one column of the nodal admittance matrix per run. share moves every
* node that much of the way from its operating point to where a steady
* power-down holds it.
vtail r_tail 0 dc {v_tail * (1 - share)} ac {node == 1}
vd1 r_d1 0 dc {v_d1 * (1 - share)} ac {node == 2}
vout1 r_out1 0 dc {v_out1 * (1 - share)} ac {node == 3}
vcz r_cz 0 dc {v_cz * (1 - share)} ac {node == 4}
vout r_out 0 dc {v_refout * (1 - share)} ac {node == 5}
vinp r_inp 0 dc {v_refin} ac {node == 6}
vvbp r_vbp 0 dc {v_vbp + share * (vdd - v_vbp)} ac {node == 8}
vvbt r_vbt 0 dc {v_vbt + share * (vdd - v_vbt)} ac {node == 9}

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
* tail into VBP and VBT, which recover through their diodes. The kicker's
* diode switches are open.
xpdiode r_vbp r_vbp r_vdd r_vdd {{refbuf_bias xpdiode}}
xcleg r_vbp r_vbc r_mleg 0 {{refbuf_bias xcleg}}
xsvbp r_vbp r_vdd r_vdd r_vdd {{refbuf_bias xsvbp}}
xswpn r_vdd 0 r_vbp 0 {{refbuf_kicker xswpn}}
xswpp r_vdd r_vdd r_vbp r_vdd {{refbuf_kicker xswpp}}
xdmp r_vbp 0 r_vbp r_vdd {{refbuf_kicker xdmp}}
xtdiode r_vbt r_vbt r_vdd r_vdd {{refbuf_bias xtdiode}}
xcleg2 r_vbt r_vbc r_mleg2 0 {{refbuf_bias xcleg2}}
xsvbt r_vbt r_vdd r_vdd r_vdd {{refbuf_bias xsvbt}}
xswtn r_vdd 0 r_vbt 0 {{refbuf_kicker xswtn}}
xswtp r_vdd r_vdd r_vbt r_vdd {{refbuf_kicker xswtp}}
xdmt r_vbt 0 r_vbt r_vdd {{refbuf_kicker xdmt}}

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
let gm_pair = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_mirror = @m.xmird.msky130_fd_pr__nfet_01v8[gm]
let r_load = 0.1 / abs(i(vrl))
wrdata core_devices.dat i_tail i_inp i_inn i_cs i_load vdsat_cs vdsat_pair gm_pair gm_mirror r_load

* ADMITTANCE COLUMNS
* The first pass, at share 0, gives the matrix at the operating point. The
* others give each node's own capacitance along its way from power-down, as
* the wake takes it.
set appendwrite
foreach share 0 -0.2 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam share=$share
  foreach k 1 2 3 4 5 6 7 8 9
    alterparam node=$k
    reset
    ac lin 1 1meg 1meg
    let share = $share
    let y_tail = -i(vtail)
    let y_d1 = -i(vd1)
    let y_out1 = -i(vout1)
    let y_cz = -i(vcz)
    let y_out = -i(vout)
    let y_inp = -i(vinp)
    let y_vbp = -i(vvbp)
    let y_vbt = -i(vvbt)
    let y_cl = -i(vcl)
    wrdata core_y$k share real(y_tail) imag(y_tail) real(y_d1) imag(y_d1) real(y_out1) imag(y_out1) real(y_cz) imag(y_cz) real(y_out) imag(y_out) real(y_inp) imag(y_inp) real(y_vbp) imag(y_vbp) real(y_vbt) imag(y_vbt) real(y_cl) imag(y_cl)
  end
end
unset appendwrite

* LARGE-SIGNAL LAWS
* The signal nodes are swept up from VSS and the bias gates down from VDD,
* where the wake starts them, to 0.4 V past the operating point. The device
* currents must be saved after the last reset, or a sweep returns its last
* point throughout. The input device's capacitances among its drain, gate and
* source are kept along its sweep.
alterparam share=0
reset
save @m.xinp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cdd] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cdg] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cds] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cgs] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[csd] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[csg] @m.xinp.msky130_fd_pr__pfet_01v8_lvt[css] @m.xmird.msky130_fd_pr__nfet_01v8[id] @m.xmiro.msky130_fd_pr__nfet_01v8[id] @m.xcs.msky130_fd_pr__nfet_01v8[id] @m.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpdiode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtail.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtdiode.msky130_fd_pr__pfet_01v8_lvt[id] v(r_tail) v(r_d1) v(r_out1) v(r_vbp) v(r_vbt)
dc vtail 0 $&tail_top 0.005
let sweep = v(r_tail) - v_tail
let i_pair = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[id]
let c_dd = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cdd]
let c_dg = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cdg]
let c_ds = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cds]
let c_gd = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cgd]
let c_gg = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cgg]
let c_gs = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[cgs]
let c_sd = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[csd]
let c_sg = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[csg]
let c_ss = @m.xinp.msky130_fd_pr__pfet_01v8_lvt[css]
wrdata core_pair sweep i_pair c_dd c_dg c_ds c_gd c_gg c_gs c_sd c_sg c_ss
dc vd1 0 $&d1_top 0.005
let sweep = v(r_d1) - v_d1
let i_diode = @m.xmird.msky130_fd_pr__nfet_01v8[id]
let i_mirror = @m.xmiro.msky130_fd_pr__nfet_01v8[id]
wrdata core_mirror sweep i_diode i_mirror
dc vout1 0 $&out1_top 0.005
let sweep = v(r_out1) - v_out1
let i_stage2 = @m.xcs.msky130_fd_pr__nfet_01v8[id]
wrdata core_stage2 sweep i_stage2
dc vvbp $&vbp_bottom $&supply 0.005
let sweep = v(r_vbp) - v_vbp
let i_load = @m.xload.msky130_fd_pr__pfet_01v8_lvt[id]
let i_pdiode = @m.xpdiode.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata core_vbp sweep i_load i_pdiode
dc vvbt $&vbt_bottom $&supply 0.005
let sweep = v(r_vbt) - v_vbt
let i_tail = @m.xtail.msky130_fd_pr__pfet_01v8_lvt[id]
let i_tdiode = @m.xtdiode.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata core_vbt sweep i_tail i_tdiode
.endc
.end
