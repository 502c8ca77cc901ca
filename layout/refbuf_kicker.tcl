if {![info exists ::layout_dir]} {
    set ::layout_dir .
}

source [file join [file dirname [info script]] common.tcl]

# HELPERS

proc via2 {x y} {
    pad metal2 $x $y 0.2
    pad metal3 $x $y 0.2
    pad via2 $x $y 0.14
}

proc stack {x y} {
    via $x $y
    via2 $x $y
}

# Metal3 runs end square, so that two runs meet at a corner without a notch.
proc wire3 {x1 y1 x2 y2} {
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Gate contact out to y on metal1
proc gate_extend {name y} {
    lassign $::dev($name) x
    lassign [gate_strip $name] - y1 - y2
    rect metal1 [expr {$x - 0.16}] [expr {min($y1, $y - 0.16)}] [expr {$x + 0.16}] [expr {max($y2, $y + 0.16)}]
}

file delete -force refbuf_kicker.mag
load refbuf_kicker -force
snap internal
box 0 0 0 0

# FLOORPLAN

set width 50.8
set height 50.4
set pitch 4.0

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

# legs and diodes, as in the bias block
set xg 17.46
set y_mirror 5.8
set y_cascode 13.135
set y_diode 35.6
set diode_width 25.61
set y_diode_bottom [expr {$y_diode - $diode_width / 2.0}]
set y_bus [expr {$y_diode_bottom - 0.365}]
set y_vbn [expr {$y_mirror - 3.55}]
set x_diode [expr {$xg + 2.0}]

# enable corner
set x_tg 1.6
set x_en 3.2
set x_enb 3.8
set columns {5.4 7.2 9.0 10.8}
set y_nrow 3.5
set y_prow 8.9
set y_join 8.0
set y_en 6.4
set y_pdi 7.1
set y_enb 7.8
set x_rel 12.6
set x_gpd 13.7
set x_pdi_drop 14.3
set y_pdi_run 0.6
set y_kick 4.8
set y_kickb 5.5

# diode switches
set x_sn 5.0
set x_dmp 7.8
set x_swp 10.0
set x_up 12.2
set x_dp 13.7
set x_dt 14.3
set y_prow_sw 23.4
set y_ptop_sw 27.4
set y_tbot_sw 28.4
set y_trow_sw 30.4
set y_dt_run 23.4

# power-down switches right of the legs
set x_leg_ring [expr {$xg - 2.76}]
set x_leg_ring_right [expr {$xg + 7 * $pitch + 2.515}]
set x_sw [expr {$x_leg_ring_right + 1.44}]
set x_pdi [expr {$x_sw + 1.2}]

# RAILS

rails $width $height

# VSS up the left edge to the switch taps, with the tap's implant inside the cell
rect metal1 0.13 0 0.63 31.0
rect psubdiff 0.13 22.0 0.63 31.0
rect psubdiffcont 0.295 22.2 0.465 30.8
rect locali 0.21 22.2 0.55 30.8
rect mcon 0.295 22.2 0.465 30.8

# NMOS LEGS

# Columns: dummy, three VBP legs, three VBT legs, dummy
set legs {dummy {xmp1 xcp1} {xmp2 xcp2} {xmp3 xcp3} {xmt1 xct1} {xmt2 xct2} {xmt3 xct3} dummy}
set tracks {0 9.0 7.8 6.6 5.4 4.2 3.0 0}

for {set c 0} {$c < 8} {incr c} {
    set x [expr {$xg + $c * $pitch}]
    if {![leg_column $x $y_mirror $y_cascode [lindex $legs $c] $c]} {
        continue
    }

    # The six midpoints are alike to LVS, so each is labelled with its own
    # name for the benches that probe it.
    rect metal1 [expr {$x + 1.03}] [expr {$y_mirror + 3.1}] [expr {$x + 1.26}] [expr {$y_cascode - 3.0}]
    label mid[string range [lindex $legs $c 0] 2 end] c metal1
    via [expr {$x + 1.145}] [lindex $tracks $c]
    via [expr {$x - 0.145}] [expr {$y_cascode + 2.46}]
    vwire metal2 [expr {$x - 0.145}] [expr {$y_cascode + 2.46}] $y_bus
}

ring $x_leg_ring 1.0 $x_leg_ring_right 17.8 psubdiff psubdiffcont

# VBN on the mirror gates, in from the left edge
hwire metal2 $y_vbn 0.6 [expr {$xg + 6 * $pitch + 0.16}]

# gate line on the cascode gates
set x_gate_tap [expr {$xg + $pitch - 1.3}]
lassign [gate_strip xct3] - gy1 gx2 gy2
rect metal1 [expr {$x_gate_tap - 0.16}] $gy1 $gx2 $gy2
rect metal1 [expr {$x_gate_tap - 0.16}] $gy1 [expr {$x_gate_tap + 0.16}] [expr {$gy1 + 0.32}]
set y_gate [expr {$gy1 + 0.16}]
stack $x_gate_tap $y_gate

# POWER-DOWN SWITCHES

set y_pdi_top 0
foreach {name column} {xsp1 1 xsp2 2 xsp3 3 xst1 4 xst2 5 xst3 6} {
    set y [lindex $tracks $column]
    device $name $nfet $x_sw $y 0.42 0.15 top
    set x_drain [strip_center $name right]
    strip_via $name right $x_drain
    hwire metal2 $y [expr {$xg + $column * $pitch + 1.145}] $x_drain
    lassign [strip $name left] sx1 sy1 sx2 sy2
    rect metal1 [expr {$x_leg_ring_right - 0.5}] $sy1 $sx2 $sy2
    set gy [gate_via $name]
    hwire metal2 $gy [expr {$x_sw - 0.16}] [expr {$x_pdi + 0.16}]
    set y_pdi_top [expr {max($y_pdi_top, $gy)}]
}

# PMOS DIODES

# Units: dummy, three VBP, three VBT, dummy
set units {dummy xdp1 xdp2 xdp3 xdt1 xdt2 xdt3 dummy}
for {set u 0} {$u < 8} {incr u} {
    set x [expr {$x_diode + $u * $pitch}]
    set name [lindex $units $u]
    if {$name eq "dummy"} {
        set name xpdummy$u
    }
    device $name $pfet_lvt $x $y_diode $diode_width 2 bottom
    strip_extend $name left 49.7
    if {[string match xpdummy* $name]} {
        strip_extend $name right 49.7
        rect metal1 [expr {$x - 1.26}] 21.5 [expr {$x + 1.26}] [expr {$y_diode_bottom - 0.205}]
        continue
    }

    # diode: gate to drain
    rect metal1 [expr {$x + 0.9}] [expr {$y_diode_bottom - 0.435}] [expr {$x + 1.26}] [expr {$y_diode_bottom + 0.105}]
    gate_via $name
}

# The left side has no metal1, because the switch rows' en buses cross it on metal1.
ring 6.05 21.2 [expr {$x_diode + 7 * $pitch + 2.9}] 49.8 nsubdiff nsubdiffcont {bottom top right}
rect nwell 5.75 20.9 [expr {$x_diode + 7 * $pitch + 3.2}] 50.1

# dp on the VBP units and the legs, out to the switches
hwire metal2 $y_bus [expr {$x_dp - 0.16}] [expr {$x_diode + 3 * $pitch + 0.16}]
vwire metal2 $x_dp $y_bus [expr {$y_ptop_sw - 0.16}]

# dt over the VBP units on metal3
set x_dt_leg [expr {$xg + 4 * $pitch - 0.145}]
hwire metal2 $y_bus [expr {$x_dt_leg - 0.16}] [expr {$x_diode + 6 * $pitch + 0.16}]
via2 $x_dt_leg $y_bus
wire3 $x_dt_leg $y_bus $x_dt_leg $y_dt_run
wire3 $x_dt_leg $y_dt_run $x_dt $y_dt_run
via2 $x_dt $y_dt_run
vwire metal2 $x_dt $y_dt_run [expr {$y_tbot_sw + 0.16}]

# DIODE SWITCHES

# Each row holds an NMOS switch, the PMOS dummy on the bias side, the PMOS
# switch and the pull-up. The bias lines join the strips along the inner edge
# of the row and en and enb run along its outer edge, away from them.
set rows [list \
    bottom $y_prow_sw $y_ptop_sw $x_dp {xswpn 2.00 xdmp 2.00 xswpp 4.00 xupp 1.00} \
    top $y_trow_sw $y_tbot_sw $x_dt {xswtn 2.00 xdmt 1.00 xswtp 2.00 xupt 1.00}]
foreach {gate y_gate_edge y_bias_edge x_lane widths} $rows {
    if {$gate eq "bottom"} {
        set sign -1
    } else {
        set sign 1
    }
    set y_en_bus [expr {$y_gate_edge + $sign * 0.9}]
    set y_enb_bus [expr {$y_gate_edge + $sign * 1.6}]
    set y_bias_bar [expr {$y_bias_edge + $sign * 0.16}]
    set y_vb_bar [expr {$y_bias_edge + $sign * 0.8}]
    lassign $widths switch_n wn dummy wd switch_p wp pullup wu

    # the NMOS sits against the bias lines, clear of the n-well
    device $switch_n $nfet_lvt $x_sn [expr {$y_bias_edge + $sign * $wn / 2.0}] $wn 0.15 $gate
    foreach {name x w} [list $dummy $x_dmp $wd $switch_p $x_swp $wp $pullup $x_up $wu] {
        device $name $pfet_lvt $x [expr {$y_gate_edge - $sign * $w / 2.0}] $w 1 $gate
        strip_extend $name left $y_bias_edge
        if {$name ne $pullup} {
            strip_extend $name right $y_bias_edge
        }
    }

    # en on metal1, enb on metal2
    foreach name [list $switch_n $dummy $pullup] {
        gate_extend $name $y_en_bus
    }
    hwire metal1 $y_en_bus [expr {$x_en - 0.16}] [expr {$x_up + 0.16}]
    via $x_en $y_en_bus
    set gy [gate_via $switch_p]
    vwire metal2 $x_swp $gy $y_enb_bus
    hwire metal2 $y_enb_bus [expr {$x_enb - 0.16}] [expr {$x_swp + 0.16}]

    # dp or dt
    foreach {name side} [list $switch_n right $switch_p right $pullup left] {
        set x [strip_center $name $side]
        via $x $y_bias_bar
    }
    hwire metal2 $y_bias_bar [strip_center $switch_n right] $x_lane

    # VBP or VBT
    foreach {name side} [list $switch_n left $dummy left $dummy right $switch_p left] {
        stack [strip_center $name $side] $y_vb_bar
    }
    wire3 0.2 $y_vb_bar [strip_center $switch_p left] $y_vb_bar

    # pull-up to the dummy diode's source
    hwire metal1 [expr {$y_gate_edge - $sign * $wu / 2.0}] [strip_center $pullup right] [expr {$x_diode - 1.145}]
}

# EN AND ENB LANES

vwire metal2 $x_en $y_en [expr {$y_trow_sw + 0.9}]
vwire metal2 $x_enb $y_enb [expr {$y_trow_sw + 1.6}]
via2 $x_en $y_en
via2 $x_enb $y_enb

# ENABLE LOGIC

# Rows of NMOS (gates up) and PMOS (gates down) on shared gate bars
set logic [list \
    xenn $nfet 0.42 0.15 xenp $pfet_lvt {left left} \
    xnorn1 $nfet_lvt 2.00 0.15 xnorp1 $pfet {left left} \
    xnorn2 $nfet 0.42 0.15 xnorp2 $pfet {right none} \
    xinvn $nfet 0.50 0.15 xinvp $pfet {right right}]
set column 0
foreach {nname ntype wn ln pname ptype supply_sides} $logic {
    set x [lindex $columns $column]
    incr column
    device $nname $ntype $x [expr {$y_nrow + $wn / 2.0}] $wn $ln top
    device $pname $ptype $x [expr {$y_prow + 0.5}] 1.00 0.35 bottom
    lassign [gate_strip $nname] - ny1
    lassign [gate_strip $pname] - - - py2
    rect metal1 [expr {$x - 0.16}] $ny1 [expr {$x + 0.16}] $py2
    lassign $supply_sides nside pside
    strip_extend $nname $nside 1.0
    if {$pside ne "none"} {
        strip_extend $pname $pside 10.5
    }
}
lassign $columns x4 x3 x2 x1

# en from the NOR to its inverter, the pass NMOS and the lane
rect metal1 [expr {$x3 + 0.105}] [expr {$y_nrow + 0.05}] [expr {$x2 - 0.105}] [expr {$y_nrow + 0.37}]
set x_en_join [expr {($x3 + $x2) / 2.0}]
via $x_en_join [expr {$y_nrow + 0.21}]
vwire metal2 $x_en_join [expr {$y_nrow + 0.21}] $y_en
via2 $x_en_join $y_en
strip_via xnorp2 right [expr {$x2 + 0.6}]
vwire metal2 [expr {$x2 + 0.6}] $y_en [expr {$y_prow + 0.5}]
via2 [expr {$x2 + 0.6}] $y_en
stack $x4 $y_en
wire3 $x_tg $y_en [expr {$x2 + 0.6}] $y_en

# NOR PMOS in series
rect metal1 [expr {$x3 + 0.205}] [expr {$y_prow + 0.34}] [expr {$x2 - 0.205}] [expr {$y_prow + 0.66}]

# enb from its inverter
strip_via xenn right [expr {$x4 + 0.6}]
strip_via xenp right [expr {$x4 + 0.6}]
vwire metal2 [expr {$x4 + 0.6}] [expr {$y_nrow + 0.21}] [expr {$y_prow + 0.5}]
via2 [expr {$x4 + 0.6}] $y_enb
wire3 $x_enb $y_enb $x_rel $y_enb

# kickb to the NOR's second gate
strip_via xinvn left [expr {$x1 - 0.6}]
strip_via xinvp left [expr {$x1 - 0.6}]
vwire metal2 [expr {$x1 - 0.6}] [expr {$y_nrow + 0.25}] [expr {$y_prow + 0.5}]
via [expr {$x1 - 0.6}] $y_kickb
hwire metal1 $y_kickb $x2 [expr {$x1 - 0.6}]

# PDI on the NOR's first gate
stack $x3 $y_pdi

# KICK up from the bottom edge
stack $x1 $y_kick
wire3 $x1 0.2 $x1 $y_kick

# LOGIC WELL

rect nwell 0.6 8.1 11.6 11.1
rect nsubdiff 1.0 10.45 11.3 10.9
rect nsubdiffcont 1.2 10.59 11.1 10.76
rect locali 1.12 10.59 11.18 10.76
rect mcon 1.2 10.59 11.1 10.76
rect metal1 1.0 10.3 11.3 11.0

# n-well tap up to the diode ring
rect metal1 11.0 10.3 11.3 21.5

# CASCODE GATE SWITCH

device xtgn $nfet $x_tg [expr {$y_en + 0.32 + 0.5}] 1.00 0.15 bottom
device xtgp $pfet_lvt $x_tg [expr {$y_join + 0.95}] 1.00 1 top
gate_via xtgn
via2 $x_tg $y_en
gate_via xtgp $x_enb

# VBC joins on the left, the gate line on the right
rect metal1 [expr {$x_tg - 0.76}] [expr {$y_join - 0.4}] [expr {$x_tg - 0.105}] [expr {$y_join + 0.55}]
rect metal1 [expr {$x_tg + 0.105}] [expr {$y_join - 0.4}] [expr {$x_tg + 0.76}] [expr {$y_join + 0.55}]
stack [expr {$x_tg - 0.43}] $y_join
wire3 0.2 $y_join [expr {$x_tg - 0.43}] $y_join
stack [expr {$x_tg + 0.6}] $y_join
wire3 [expr {$x_tg + 0.6}] $y_join [expr {$x_tg + 0.6}] $y_gate
wire3 [expr {$x_tg + 0.6}] $y_gate $x_gate_tap $y_gate

# SLOW RELEASE

# The long device lies under the logic, on the VBN bus. Its gate contact is
# drawn without metal1 and tapped once, because the logic's VSS strips cross it.
set x_relm [expr {$x_rel - 0.22 - 3.145}]
device xrelm $nfet $x_relm [expr {$y_vbn + 0.53}] 0.42 6 bottom viagate 0
set x_vbn_tap 8.1
lassign [gate_strip xrelm] - gy1 - gy2
rect viali [expr {$x_vbn_tap - 0.085}] [expr {$gy1 + 0.03}] [expr {$x_vbn_tap + 0.085}] [expr {$gy1 + 0.2}]
via $x_vbn_tap $y_vbn
strip_extend xrelm left 1.0

device xrel $nfet_lvt $x_rel [expr {$y_nrow + 0.21}] 0.42 0.15 top
device xgpd $nfet_lvt $x_gpd [expr {$y_nrow + 0.21}] 0.42 0.15 top
strip_extend xrel left [expr {$y_vbn + 0.5}]
strip_extend xgpd right 1.0
rect metal1 [expr {$x_rel + 0.105}] [expr {$y_nrow + 0.05}] [expr {$x_gpd - 0.105}] [expr {$y_nrow + 0.37}]
set x_gate_drop [expr {($x_rel + $x_gpd) / 2.0}]
via $x_gate_drop [expr {$y_nrow + 0.21}]
vwire metal2 $x_gate_drop [expr {$y_nrow + 0.21}] $y_gate
via2 $x_gate_drop $y_gate

set gy [gate_via xrel]
vwire metal2 $x_rel $gy $y_enb
via2 $x_rel $y_enb
set gy [gate_via xgpd]
vwire metal2 $x_gpd $gy $y_pdi
via2 $x_gpd $y_pdi

# PDI
wire3 0.2 $y_pdi $x_pdi_drop $y_pdi
wire3 $x_pdi_drop $y_pdi $x_pdi_drop $y_pdi_run
wire3 $x_pdi_drop $y_pdi_run $x_pdi $y_pdi_run
via2 $x_pdi $y_pdi_run
vwire metal2 $x_pdi $y_pdi_run $y_pdi_top

# PINS

via2 0.8 $y_vbn
pin VBN metal3 0 [expr {$y_vbn - 0.2}] 1.0 [expr {$y_vbn + 0.2}]
pin PDI metal3 0 [expr {$y_pdi - 0.2}] 1.0 [expr {$y_pdi + 0.2}]
pin VBC metal3 0 [expr {$y_join - 0.2}] 1.0 [expr {$y_join + 0.2}]
pin VBP metal3 0 [expr {$y_ptop_sw - 1.0}] 1.0 [expr {$y_ptop_sw - 0.6}]
pin VBT metal3 0 [expr {$y_tbot_sw + 0.6}] 1.0 [expr {$y_tbot_sw + 1.0}]
pin KICK metal3 [expr {$x1 - 0.2}] 0 [expr {$x1 + 0.2}] 1.0
pin VDD metal1 20.0 [expr {$height - 1.2}] 24.0 $height
pin VSS metal1 20.0 0 24.0 1.2

select clear
box 0 0 0 0

if {![info exists ::refbuf_top]} {
    file mkdir $::layout_dir
    gds write [file join $::layout_dir refbuf_kicker.gds]
    quit -noprompt
}
