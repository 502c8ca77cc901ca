refbuf wake-up parameters of the PD buffer, the bias mirror's input and the kicker

.param node=0 share=0

* HELD TERMINALS
* Each terminal is held at its net's voltage in the core's operating point
* run, passed in as a parameter.
.csparam v_vbn = {v_vbn}
.csparam vbn_top = {v_vbn + 0.3}
.csparam supply = {vdd}
.csparam pdb_bottom = {-0.2 * vdd}
.csparam switch_top = {vdd - 0.01}

vsupply r_vdd 0 {vdd}
vmleg r_mleg 0 {v_mleg}
vvbp r_vbp 0 {v_vbp}
vvbt r_vbt 0 {v_vbt}
vpdbhigh r_pdb_high 0 {vdd}

* REPLICA TERMINALS
* The sources take a unit AC voltage one node at a time, and their currents
* give one column of the admittance matrix per run. share moves every node
* that much of the way from where the kicked buffer runs to where a steady
* power-down holds it. PD stays low, as it is once its edge has passed.
vpd r_pd 0 dc {0.3 * vdd} ac {node == 1}
vpdb r_pdb 0 dc {vdd * (1 - share)} ac {node == 2}
vpdi r_pdi 0 dc {vdd * share} ac {node == 3}
vib r_ib 0 dc {v_ibias * (1 - share)} ac {node == 4}
vvbn r_vbn 0 dc {v_vbn * (1 - share)} ac {node == 5}
vdp r_dp 0 dc {v_vbp + share * (vdd - v_vbp)} ac {node == 6}
vdt r_dt 0 dc {v_vbt + share * (vdd - v_vbt)} ac {node == 7}

* PD BUFFER, FIRST STAGE
* PDI is still high.
xbufp1 r_pdb r_pd r_vdd r_vdd {{refbuf_bias xbufp1}}
xbufn1 r_pdb r_pd 0 0 {{refbuf_bias xbufn1}}
xgatep2 r_vdd r_pdb r_vdd r_vdd {{refbuf_bias xbufp2}}
xgaten2 r_vdd r_pdb 0 0 {{refbuf_bias xbufn2}}
xgatevbp r_vdd r_pdb r_vdd r_vdd {{refbuf_bias xsvbp}}
xgatevbt r_vdd r_pdb r_vdd r_vdd {{refbuf_bias xsvbt}}

* PD BUFFER, SECOND STAGE
* PDB is high. Every power-down switch still holds its net at VSS.
xbufp2 r_pdi r_pdb_high r_vdd r_vdd {{refbuf_bias xbufp2}}
xbufn2 r_pdi r_pdb_high 0 0 {{refbuf_bias xbufn2}}
xcpdi r_pdi r_vdd {{refbuf_bias xcpdi}}
xsib 0 r_pdi 0 0 {{refbuf_bias xsib}}
xsvbn 0 r_pdi 0 0 {{refbuf_bias xsvbn}}
xsmin 0 r_pdi 0 0 {{refbuf_bias xsmin}}
xsmleg 0 r_pdi 0 0 {{refbuf_bias xsmleg}}
xsmleg2 0 r_pdi 0 0 {{refbuf_bias xsmleg2}}
xstail 0 r_pdi 0 0 {{refbuf_stage1 xstail}}
xsd1 0 r_pdi 0 0 {{refbuf_stage1 xsd1}}
xsout1 0 r_pdi 0 0 {{refbuf_stage1 xsout1}}
xsout 0 r_pdi 0 0 {{refbuf_stage2 xsout}}
xnorp1 r_vdd r_pdi r_vdd r_vdd {{refbuf_kicker xnorp1}}
xnorn1 0 r_pdi 0 0 {{refbuf_kicker xnorn1}}
xgpd 0 r_pdi 0 0 {{refbuf_kicker xgpd}}
xsp1 0 r_pdi 0 0 {{refbuf_kicker xsp1}}
xsp2 0 r_pdi 0 0 {{refbuf_kicker xsp2}}
xsp3 0 r_pdi 0 0 {{refbuf_kicker xsp3}}
xst1 0 r_pdi 0 0 {{refbuf_kicker xst1}}
xst2 0 r_pdi 0 0 {{refbuf_kicker xst2}}
xst3 0 r_pdi 0 0 {{refbuf_kicker xst3}}

* SECOND STAGE UNLOADED, FOR ITS TRIP POINT
vtrip r_trip_in 0 {0.5 * vdd}
xtripp r_trip_out r_trip_in r_vdd r_vdd {{refbuf_bias xbufp2}}
xtripn r_trip_out r_trip_in 0 0 {{refbuf_bias xbufn2}}

* MIRROR INPUT AND LEGS
* The kicker's cascode gates are joined to IBIAS through its pass gate, and
* its legs' midpoints sit near those of the 1x legs.
xrcas r_ib r_vbn 0 {{refbuf_bias xrcas}}
xcin r_vbn r_ib r_mleg 0 {{refbuf_bias xcin}}
xmin r_mleg r_vbn 0 0 {{refbuf_bias xmin}}
xcleg r_vbp r_ib r_mleg 0 {{refbuf_bias xcleg}}
xmleg r_mleg r_vbn 0 0 {{refbuf_bias xmleg}}
xcleg2 r_vbt r_ib r_mleg 0 {{refbuf_bias xcleg2}}
xmleg2 r_mleg r_vbn 0 0 {{refbuf_bias xmleg2}}
xsibon r_ib 0 0 0 {{refbuf_bias xsib}}
xsvbnon r_vbn 0 0 0 {{refbuf_bias xsvbn}}
xtgn r_ib r_vdd r_ib 0 {{refbuf_kicker xtgn}}
xtgp r_ib 0 r_ib r_vdd {{refbuf_kicker xtgp}}
xrel r_ib 0 0 0 {{refbuf_kicker xrel}}
xrelm 0 r_vbn 0 0 {{refbuf_kicker xrelm}}
xgpdon r_ib 0 0 0 {{refbuf_kicker xgpd}}
xcp1 r_dp r_ib r_mleg 0 {{refbuf_kicker xcp1}}
xcp2 r_dp r_ib r_mleg 0 {{refbuf_kicker xcp2}}
xcp3 r_dp r_ib r_mleg 0 {{refbuf_kicker xcp3}}
xmp1 r_mleg r_vbn 0 0 {{refbuf_kicker xmp1}}
xmp2 r_mleg r_vbn 0 0 {{refbuf_kicker xmp2}}
xmp3 r_mleg r_vbn 0 0 {{refbuf_kicker xmp3}}
xct1 r_dt r_ib r_mleg 0 {{refbuf_kicker xct1}}
xct2 r_dt r_ib r_mleg 0 {{refbuf_kicker xct2}}
xct3 r_dt r_ib r_mleg 0 {{refbuf_kicker xct3}}
xmt1 r_mleg r_vbn 0 0 {{refbuf_kicker xmt1}}
xmt2 r_mleg r_vbn 0 0 {{refbuf_kicker xmt2}}
xmt3 r_mleg r_vbn 0 0 {{refbuf_kicker xmt3}}

* SPEED-UP DIODES AND THEIR SWITCHES
* The switches are closed, their bias side held at VBP and VBT.
xdp1 r_dp r_dp r_vdd r_vdd {{refbuf_kicker xdp1}}
xdp2 r_dp r_dp r_vdd r_vdd {{refbuf_kicker xdp2}}
xdp3 r_dp r_dp r_vdd r_vdd {{refbuf_kicker xdp3}}
xdt1 r_dt r_dt r_vdd r_vdd {{refbuf_kicker xdt1}}
xdt2 r_dt r_dt r_vdd r_vdd {{refbuf_kicker xdt2}}
xdt3 r_dt r_dt r_vdd r_vdd {{refbuf_kicker xdt3}}
xswpn r_dp r_vdd r_vbp 0 {{refbuf_kicker xswpn}}
xswpp r_dp 0 r_vbp r_vdd {{refbuf_kicker xswpp}}
xswtn r_dt r_vdd r_vbt 0 {{refbuf_kicker xswtn}}
xswtp r_dt 0 r_vbt r_vdd {{refbuf_kicker xswtp}}
xupp r_dp r_vdd r_vdd r_vdd {{refbuf_kicker xupp}}
xupt r_dt r_vdd r_vdd r_vdd {{refbuf_kicker xupt}}

* MIRROR UNIT FOR ITS LAW
* The cascode gate rides the resistor's drop above VBN, as it does while
* IBIAS charges the mirror, and the drain sits at VBP.
vunit r_unit_gate 0 {v_vbn}
vunitc r_unit_cascode r_unit_gate {v_ibias - v_vbn}
vunitd r_unit_drain 0 {v_vbp}
xunitc r_unit_drain r_unit_cascode r_unit_mid 0 {{refbuf_bias xcin}}
xunitm r_unit_mid r_unit_gate 0 0 {{refbuf_bias xmin}}

* CLOSED SWITCHES FOR THEIR CONDUCTANCE
vswitch r_switch 0 {v_vbp}
vswitchp r_switch_vbp r_switch 0.01
vswitcht r_switch_vbt r_switch 0.01
xswpnlaw r_switch_vbp r_vdd r_switch 0 {{refbuf_kicker xswpn}}
xswpplaw r_switch_vbp 0 r_switch r_vdd {{refbuf_kicker xswpp}}
xswtnlaw r_switch_vbt r_vdd r_switch 0 {{refbuf_kicker xswtn}}
xswtplaw r_switch_vbt 0 r_switch r_vdd {{refbuf_kicker xswtp}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ADMITTANCE COLUMNS
set appendwrite
foreach share 0 -0.2 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam share=$share
  foreach k 1 2 3 4 5 6 7
    alterparam node=$k
    reset
    ac lin 1 1meg 1meg
    let share = $share
    let y_pd = -i(vpd)
    let y_pdb = -i(vpdb)
    let y_pdi = -i(vpdi)
    let y_ib = -i(vib)
    let y_vbn = -i(vvbn)
    let y_dp = -i(vdp)
    let y_dt = -i(vdt)
    wrdata wake_y$k share real(y_pd) imag(y_pd) real(y_pdb) imag(y_pdb) real(y_pdi) imag(y_pdi) real(y_ib) imag(y_ib) real(y_vbn) imag(y_vbn) real(y_dp) imag(y_dp) real(y_dt) imag(y_dt)
  end
end
unset appendwrite

* SWEEPS
* The device currents must be saved after the last reset, or a sweep returns
* its last point throughout.
alterparam share=0
reset
save i(vpdb) i(vpdi) @m.xunitm.msky130_fd_pr__nfet_01v8[id] v(r_pdb) v(r_pdi) v(r_trip_in) v(r_trip_out) v(r_unit_gate) v(r_switch) i(vswitchp) i(vswitcht)
dc vpdb $&pdb_bottom $&supply 0.005
let voltage = v(r_pdb)
let i_first = i(vpdb)
wrdata wake_first voltage i_first
dc vpdi 0 $&supply 0.005
let voltage = v(r_pdi)
let i_second = -i(vpdi)
wrdata wake_second voltage i_second
dc vtrip 0 $&supply 0.005
let voltage = v(r_trip_in)
let output = v(r_trip_out)
wrdata wake_trip voltage output
dc vunit 0 $&vbn_top 0.005
let sweep = v(r_unit_gate) - v_vbn
let i_unit = @m.xunitm.msky130_fd_pr__nfet_01v8[id]
wrdata wake_unit sweep i_unit
dc vswitch 0 $&switch_top 0.005
let voltage = v(r_switch)
let g_vbp = -i(vswitchp) / 0.01
let g_vbt = -i(vswitcht) / 0.01
wrdata wake_switch voltage g_vbp g_vbt
.endc
.end
