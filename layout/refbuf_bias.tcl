if {![info exists ::layout_dir]} {
    set ::layout_dir build/layout
}

source [file join [file dirname [info script]] common.tcl]

# HELPERS

proc pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}

# Magic would reopen a stale refbuf_bias.mag from the working folder
# instead of starting an empty cell.
file delete -force refbuf_bias.mag
load refbuf_bias -force
snap internal
box 0 0 0 0

# FLOORPLAN

set width 38.6
set height 57.4

set pitch 4.0
set xg 16.0
set y_mirror 5.8
set y_cascode 13.135
set y_diode 35.6
set y_logic 52.0
set y_axis 19.15
set y_vbn [expr {$y_mirror - 3.55}]
set diode_width 25.61
set y_diode_bottom [expr {$y_diode - $diode_width / 2.0}]
set y_vbp [expr {$y_diode_bottom - 0.365}]

set x_ibias_pin 1.5
set x_pd 5.35
set x_pdb 7.08
set x_pdi 10.6
set x_vbt 12.3
set x_vbp 32.0
set x_vbn 36.3
set x_switch 11.8
set x_jog 12.7

# RAILS

rails $width $height

# NMOS MIRROR AND CASCODES

# Columns: dummy, VBT leg, input, VBP leg, dummy
set legs {dummy {xmleg2 xcleg2} {xmin xcin} {xmleg xcleg} dummy}
set tracks {0 7.0 7.6 8.2 0}

for {set c 0} {$c < 5} {incr c} {
    set x [expr {$xg + $c * $pitch}]
    if {![leg_column $x $y_mirror $y_cascode [lindex $legs $c] $c]} {
        continue
    }
    via [expr {$x + 1.145}] [lindex $tracks $c]
    via [expr {$x - 0.145}] [expr {$y_cascode + 2.46}]
}

ring 13.24 1.0 34.515 17.8 psubdiff psubdiffcont

# IBIAS on the cascode gates, out past the left dummy
set x_ibias_tap [expr {$xg + $pitch - 1.3}]
lassign [gate_strip xcleg] - gy1 gx2 gy2
rect metal1 [expr {$x_ibias_tap - 0.16}] $gy1 $gx2 $gy2
rect metal1 [expr {$x_ibias_tap - 0.16}] $gy1 [expr {$x_ibias_tap + 0.16}] [expr {$gy1 + 0.32}]
via $x_ibias_tap [expr {$gy1 + 0.16}]
set y_ibias [expr {$gy1 + 0.16}]

# POWER-DOWN SWITCHES

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set switches [list \
    xsvbn $nfet_lvt 0.42 1 $y_vbn \
    xsmleg2 $nfet 0.42 0.15 5.6 \
    xsmin $nfet 0.42 0.15 7.6 \
    xsmleg $nfet 0.42 0.15 9.6 \
    xsib $nfet_lvt 2.00 1 $y_ibias]
foreach {name type w l y} $switches {
    device $name $type $x_switch $y $w $l top
    strip_via $name left [strip_center $name left]
    lassign [strip $name right] sx1 sy1 sx2 sy2
    rect metal1 $sx1 $sy1 13.74 $sy2
    set gy [gate_via $name]
    hwire metal2 $gy [expr {$x_pdi - 0.16}] [expr {$x_switch + 0.16}]
    if {$name eq "xsvbn"} {
        set y_pdi_end $gy
    }
}

# VBN bus on the mirror gates, out to the switch and the right-hand lane
hwire metal2 $y_vbn [expr {[strip_center xsvbn left] - 0.16}] [expr {$x_vbn + 0.16}]

# switch drains fan out from the tracks
set x_drain [strip_center xsmleg2 left]
hwire metal2 5.6 $x_drain [expr {$x_jog + 0.16}]
vwire metal2 $x_jog 5.6 7.0
hwire metal2 7.0 [expr {$x_jog - 0.16}] [expr {$xg + $pitch + 1.145}]
hwire metal2 7.6 $x_drain [expr {$xg + 2 * $pitch + 1.145}]
hwire metal2 9.6 $x_drain [expr {$x_jog + 0.16}]
vwire metal2 $x_jog 8.2 9.6
hwire metal2 8.2 [expr {$x_jog - 0.16}] [expr {$xg + 3 * $pitch + 1.145}]
hwire metal2 $y_ibias [expr {[strip_center xsib left] - 0.16}] $x_ibias_tap

# CASCODE RESISTOR

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrcas l 32
set def [instance list celldef xrcas]
select cell xrcas
delete
getcell $def 90 child 0 0 parent [format %.3fum 19.255] [format %.3fum $y_axis]
identify xrcas
select clear

# IBIAS to the left end, VBN to the right end
vwire metal2 $x_jog $y_ibias $y_axis
via $x_jog $y_axis
hwire metal1 $y_axis 1.205 $x_jog
via $x_ibias_pin $y_axis

set x_vbn_drop [expr {$xg + 2 * $pitch - 0.145}]
vwire metal2 $x_vbn_drop [expr {$y_cascode + 2.46}] $y_axis
via $x_vbn_drop $y_axis
hwire metal1 $y_axis $x_vbn_drop 37.305
via $x_vbn $y_axis

# PMOS DIODES

# Units: dummy, VBT, VBP, dummy
set units {dummy xtdiode xpdiode dummy}
for {set u 0} {$u < 4} {incr u} {
    set x [expr {$xg + 2.0 + $u * $pitch}]
    set kind [lindex $units $u]
    if {$kind eq "dummy"} {
        set name xpdummy$u
    } else {
        set name $kind
    }
    device $name sky130_fd_pr__pfet_01v8_lvt $x $y_diode $diode_width 2 bottom
    strip_extend $name left 49.7
    if {$kind eq "dummy"} {
        strip_extend $name right 49.7
        rect metal1 [expr {$x - 1.26}] 21.5 [expr {$x + 1.26}] [expr {$y_diode_bottom - 0.205}]
        continue
    }

    # diode: gate to drain
    rect metal1 [expr {$x + 0.9}] [expr {$y_diode_bottom - 0.435}] [expr {$x + 1.26}] [expr {$y_diode_bottom + 0.105}]
    gate_via $name
    if {$kind eq "xtdiode"} {
        via [expr {$x + 1.145}] 47.8
    }
}

ring 11.6 21.2 36.4 49.8 nsubdiff nsubdiffcont
rect nwell 11.3 20.9 36.7 50.1

# VBT: cascode drain up to the gate, drain over the top to the lane
set x_vbt_drop [expr {$xg + $pitch - 0.145}]
set x_vbt_unit [expr {$xg + 6.0}]
vwire metal2 $x_vbt_drop [expr {$y_cascode + 2.46}] 20.5
hwire metal2 20.5 [expr {$x_vbt_drop - 0.16}] [expr {$x_vbt_unit + 0.16}]
vwire metal2 $x_vbt_unit 20.5 $y_vbp
hwire metal2 47.8 [expr {$x_vbt - 0.16}] [expr {$x_vbt_unit + 1.145}]

# VBP: cascode drain up to the gate row
set x_vbp_drop [expr {$xg + 3 * $pitch - 0.145}]
vwire metal2 $x_vbp_drop [expr {$y_cascode + 2.46}] $y_vbp
hwire metal2 $y_vbp [expr {$xg + 10.0}] [expr {$x_vbp + 0.16}]

# n-well ring to VDD clear of the gate bus
rect metal1 33.5 49.6 35.5 [expr {$height - 1.0}]

# PD BUFFER

device xbufn1 sky130_fd_pr__nfet_01v8 3.6 2.2 1.68 3 top
strip_extend xbufn1 left 1.0
strip_via xbufn1 right $x_pdb
gate_via xbufn1 $x_pd

device xbufn2 sky130_fd_pr__nfet_01v8 9.3 4.0 1.00 0.15 top
strip_extend xbufn2 left 1.0
strip_via xbufn2 right $x_pdi
set gy [gate_via xbufn2]
hwire metal2 $gy $x_pdb 9.46

# lower diffusion edges level for the PDB gate bus
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
device xbufp1 $pfet 6.35 [expr {$y_logic + 2.0}] 4.00 0.5 bottom
device xbufp2 $pfet_lvt 9.6 [expr {$y_logic + 2.0}] 4.00 1 bottom
device xsvbt $pfet_lvt 13.0 [expr {$y_logic + 0.5}] 1.00 1 bottom
device xsvbp $pfet_lvt 31.345 [expr {$y_logic + 0.5}] 1.00 1 bottom

foreach {name lane} [list xbufp1 $x_pdb xbufp2 $x_pdi xsvbp $x_vbp] {
    strip_extend $name left [expr {$height - 1.0}]
    strip_via $name right $lane
}
gate_via xbufp1 $x_pd

# xsvbt sits right of its lane, drain on the left
strip_extend xsvbt right [expr {$height - 1.0}]
strip_via xsvbt left $x_vbt

# PDB bus on the gates of the second inverter and both PMOS switches
lassign [gate_strip xsvbp] - gy1 gx2 gy2
rect metal1 [expr {$x_pdb - 0.16}] $gy1 $gx2 $gy2
via $x_pdb [expr {($gy1 + $gy2) / 2.0}]

# LOGIC WELL
# A well of its own with a tap under the rail, 1.4 um above the diode well
# (nwell.2a asks 1.27 um).
rect nwell 4.6 [expr {$y_logic - 0.5}] 32.6 [expr {$height - 0.1}]
rect nsubdiff 4.9 [expr {$height - 0.8}] 32.3 [expr {$height - 0.35}]
rect nsubdiffcont 5.1 [expr {$height - 0.66}] 32.1 [expr {$height - 0.49}]
rect locali 5.02 [expr {$height - 0.66}] 32.18 [expr {$height - 0.49}]
rect mcon 5.1 [expr {$height - 0.66}] 32.1 [expr {$height - 0.49}]

# PDI CAPACITOR
# The capm edge keeps 1.34 um from the metal3 landing on the PDI lane (capm.11).

set x_cap 20.5
set y_cap 43.0
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcpdi w 12 l 12
set def [instance list celldef xcpdi]
select cell xcpdi
delete
getcell $def child 0 0 parent [format %.3fum $x_cap] [format %.3fum $y_cap]
identify xcpdi
select clear

# bottom plate up to the VDD pin
rect metal3 20.0 [expr {$y_cap + 6.0}] 24.0 [expr {$height - 0.1}]
rect via2 20.2 [expr {$height - 1.05}] 23.8 [expr {$height - 0.15}]

# top plate out to the PDI lane
rect metal4 11.0 [expr {$y_cap - 0.7}] 14.5 [expr {$y_cap + 0.7}]
rect via3 11.4 [expr {$y_cap - 0.16}] 11.72 [expr {$y_cap + 0.16}]
rect metal3 10.3 [expr {$y_cap - 0.7}] 12.0 [expr {$y_cap + 0.7}]
rect metal2 10.3 [expr {$y_cap - 0.3}] 10.9 [expr {$y_cap + 0.3}]
rect via2 10.46 [expr {$y_cap - 0.14}] 10.74 [expr {$y_cap + 0.14}]

# LANES AND PINS

set y_pin [expr {$height - 1.0}]
vwire metal2 $x_ibias_pin $y_axis $height
vwire metal2 $x_pd 2.73 $height
vwire metal2 $x_pdb 2.2 $height
vwire metal2 $x_pdi $y_pdi_end $height
vwire metal2 $x_vbt 47.8 $height
vwire metal2 $x_vbp $y_vbp $height
vwire metal2 $x_vbn $y_vbn $height

foreach {name x} [list IBIAS $x_ibias_pin PD $x_pd PDB $x_pdb PDI $x_pdi VBT $x_vbt VBP $x_vbp VBN $x_vbn] {
    pin $name [expr {$x - 0.5}] $y_pin [expr {$x + 0.5}] $height
}

for {set x 20.4} {$x < 23.7} {set x [expr {$x + 0.6}]} {
    pad via1 $x [expr {$height - 0.6}] 0.13
    pad via1 $x 0.6 0.13
}
pin VDD 20.0 [expr {$height - 1.2}] 24.0 $height
pin VSS 20.0 0 24.0 1.2

select clear
box 0 0 0 0

if {![info exists ::refbuf_top]} {
    file mkdir $::layout_dir
    gds write [file join $::layout_dir refbuf_bias.gds]
    quit -noprompt
}
