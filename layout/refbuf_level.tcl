if {![info exists ::layout_dir]} {
    set ::layout_dir .
}

source [file join [file dirname [info script]] common.tcl]

# HELPERS

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a generated cell by its origin, which the kit puts at the device centre
proc place {def name x y args} {
    getcell $def {*}$args child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

proc generate {type name args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

file delete -force refbuf_level.mag
load refbuf_level -force
snap internal
box 0 0 0 0

# FLOORPLAN

set width 52.0
set height 29.0

set y_ring 5.8
set y_pmos_top 3.7
set y_nmos_bottom 4.9

set pitch 1.89 ;# the kit's bar spacing
set x_string 18.5
set y_string 10.0
set head 13.475 ;# body centre to head centre
set l_unit 24.95
set l_top 20.61
set cut [expr {$l_unit - $l_top}]

set x_foot 2.3
set y_foot 12.89

set x_mux 34.4
set mux_pitch 1.3
set y_mux 16.4
set y_inp 17.9

# Row centres from the top dummy (row 0) down to the bottom dummy (row 9)
proc row_y {row} {
    return [expr {$::y_string + (9 - $row) * $::pitch}]
}

# RAILS AND WELL

rect metal1 0 0 $width 1.2
rect nwell 0.1 0.1 [expr {$width - 0.1}] [expr {$y_pmos_top + 0.5}]
rect nsubdiff 0.3 0.35 [expr {$width - 0.3}] 0.8
rect nsubdiffcont 0.5 0.49 [expr {$width - 0.5}] 0.66
rect locali 0.42 0.49 [expr {$width - 0.42}] 0.66
rect mcon 0.5 0.49 [expr {$width - 0.5}] 0.66

# The ring is inset so that its implant stays inside the cell
ring 0.13 $y_ring [expr {$width - 0.13}] [expr {$height - 0.13}] psubdiff psubdiffcont

# STRING

set unit [generate sky130_fd_pr__res_high_po_1p41 xunit l $l_unit guard 0]
set top [generate sky130_fd_pr__res_high_po_1p41 xtop l $l_top guard 0]

# Bars lie along x. xr8 keeps its right head in line and is cut short at the REFIN end.
set units {xdummy0 xr8 xr7 xr6 xr5 xr4 xr3 xr2 xr1 xdummy9}
for {set row 0} {$row < 10} {incr row} {
    set name [lindex $units $row]
    if {$name eq "xr8"} {
        place $top $name [expr {$x_string + $cut / 2.0}] [row_y $row] 90
    } else {
        place $unit $name $x_string [row_y $row] 90
    }
}

# serpentine joins, right end first from the top
for {set row 1} {$row < 8} {incr row} {
    set x [expr {$row % 2 ? $x_string + $head : $x_string - $head}]
    rect metal1 [expr {$x - 1.05}] [expr {[row_y [expr {$row + 1}]] - 0.655}] \
        [expr {$x + 1.05}] [expr {[row_y $row] + 0.655}]
    label tap[expr {8 - $row}] c metal1
}

# dummy heads to the ring
foreach side {-1 1} {
    set x [expr {$x_string + $side * $head}]
    vwire metal1 $x [row_y 0] [expr {$height - 0.43}] 0.5
    vwire metal1 $x [expr {$y_ring + 0.3}] [row_y 9] 0.5
}

# FOOT SWITCH
# The kit puts the gate contacts of alternate fingers at opposite ends, so a
# poly bar joins every finger at the top and the bottom contacts are left as they are.

set def [generate sky130_fd_pr__nfet_01v8 xfoot w 5 l 0.15 nf 4 guard 0 topc 1 botc 1]
place $def xfoot $x_foot $y_foot

rect poly [expr {$x_foot - 0.795}] [expr {$y_foot + 2.61}] [expr {$x_foot + 0.885}] [expr {$y_foot + 2.76}]
rect metal1 0.97 [expr {$y_foot + 2.66}] [expr {$x_foot + 0.865}] [expr {$y_foot + 2.89}]
via 1.13 [expr {$y_foot + 2.9}]
hwire metal2 [expr {$y_foot + 2.9}] 0 1.13

# The lone bottom contacts are too small on their own (met1.6)
rect metal1 [expr {$x_foot - 0.865}] [expr {$y_foot - 2.89}] [expr {$x_foot + 0.385}] [expr {$y_foot - 2.66}]

# drains on the lower half, sources on the upper half
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$x_foot - 0.96 + $k * 0.48}]
    if {$k % 2} {
        set y1 [expr {$y_foot - 2.3}]
    } else {
        set y1 [expr {$y_foot + 0.2}]
    }
    rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y1 + 2.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 2.0}]
}
rect metal2 [expr {$x_foot - 1.12}] [expr {$y_foot - 2.4}] [expr {$x_foot + 1.12}] [expr {$y_foot - 0.1}]
rect metal2 [expr {$x_foot - 1.12}] [expr {$y_foot + 0.1}] [expr {$x_foot + 1.12}] [expr {$y_foot + 2.1}]

# drains to the bottom of xr1, sources to the ring
set x_left [expr {$x_string - $head}]
hwire metal2 [row_y 8] $x_foot $x_left 0.3
via $x_left [row_y 8]
rect metal2 0.27 [expr {$y_foot + 0.3}] $x_foot [expr {$y_foot + 1.0}]
via 0.43 [expr {$y_foot + 0.65}]

# MUX
# Switch xsN takes level k, which is the REFIN end of xr8 for k = 8 and
# otherwise the join between xr(k+1) and xr(k), on the right for odd k.

set levels {xs8 8 xs7 7 xs6 6 xs5 5 xs4 4}
set x_gate {}
set i 0
foreach {name k} $levels {
    set x [expr {$x_mux + $i * $mux_pitch}]
    device $name sky130_fd_pr__nfet_01v8 $x $y_mux 2.00 0.15 bottom
    lappend x_gate $x
    gate_via $name

    if {$k == 8} {
        set y_tap [row_y 1]
        set x_tap 0
        via [expr {$x_string - $head + $cut}] $y_tap
    } else {
        set row [expr {8 - $k}]
        set y_tap [expr {([row_y $row] + [row_y [expr {$row + 1}]]) / 2.0}]
        set x_tap [expr {$k % 2 ? $x_string + $head : $x_string - $head}]
        via $x_tap $y_tap
    }
    set x_source [strip_center $name left]
    strip_extend $name left $y_tap
    via $x_source $y_tap
    hwire metal2 $y_tap $x_tap [expr {$x_source + 0.16}]

    strip_extend $name right $y_inp
    via [strip_center $name right] $y_inp
    incr i
}
hwire metal2 $y_inp [expr {[strip_center xs8 right] - 0.16}] $width

# SWITCH DRIVERS
# Each channel is an inverter and the skewed driver, PMOS below in the well.
# The driver PMOS sits over the right end of the long pull-down, so that
# both drains share one riser.

set channel_pitch 10.2
set y_invn [expr {$y_nmos_bottom + 0.21}]
set y_gate [expr {($y_pmos_top + $y_nmos_bottom) / 2.0}]
set x_out {}
for {set c 0} {$c < 5} {incr c} {
    set k [expr {8 - $c}]
    set x_inv [expr {1.2 + $c * $channel_pitch}]
    set x_drvn [expr {$x_inv + 5.1}]
    set x_drvp [expr {$x_drvn + 3.825}]

    device xinvn$k sky130_fd_pr__nfet_01v8 $x_inv $y_invn 0.42 0.35 bottom
    device xinvp$k sky130_fd_pr__pfet_01v8 $x_inv [expr {$y_pmos_top - 0.5}] 1.00 0.35 top
    device xdrvn$k sky130_fd_pr__nfet_01v8 $x_drvn $y_invn 0.42 8 bottom
    device xdrvp$k sky130_fd_pr__pfet_01v8 $x_drvp [expr {$y_pmos_top - 1.0}] 2.00 0.35 top

    foreach name [list xinvn$k xdrvn$k] {
        strip_extend $name left [expr {$y_ring + 0.2}]
    }
    foreach name [list xinvp$k xdrvp$k] {
        strip_extend $name left 1.0
    }

    # gate pairs
    foreach {n p} [list xinvn$k xinvp$k xdrvn$k xdrvp$k] {
        lassign [gate_strip $p] x1 y1 x2
        lassign [gate_strip $n] - - - y2
        rect metal1 $x1 $y1 $x2 $y2
    }

    # SELECT up to the inverter gates
    via $x_inv $y_gate
    vwire metal2 $x_inv 0 $y_gate
    pin SELECT$k metal2 [expr {$x_inv - 0.5}] 0 [expr {$x_inv + 0.5}] 1.0

    # inverter drains to the driver gates
    set x_selectb [expr {$x_inv + 0.5}]
    vwire metal1 $x_selectb [expr {$y_pmos_top - 0.66}] [expr {$y_invn + 0.16}]
    lassign [gate_strip xdrvn$k] gx1 gy1 - gy2
    rect metal1 [expr {$x_selectb - 0.16}] $gy1 [expr {$gx1 + 0.1}] $gy2

    # driver output up to the channel
    set x [strip_center xdrvn$k right]
    strip_via xdrvn$k right $x
    strip_via xdrvp$k right $x
    lappend x_out $x
}

# GATE CHANNEL
# Channels 8 to 6 turn right and channels 5 and 4 turn left. In each group the
# route that starts farther out takes the higher track, so the routes nest on
# metal2 without a crossing.

set tracks {8.2 7.6 7.0 7.0 7.6}
for {set c 0} {$c < 5} {incr c} {
    set name [lindex $levels [expr {2 * $c}]]
    set y [lindex $tracks $c]
    set xd [lindex $x_out $c]
    set xg [lindex $x_gate $c]
    lassign [gate_strip $name] - - - gy2
    vwire metal2 $xd [expr {$y_pmos_top - 1.0}] $y
    hwire metal2 $y $xd $xg
    vwire metal2 $xg $y [expr {$gy2 - 0.16}]
}

# PINS

pin REFIN metal2 0 [expr {[row_y 1] - 0.5}] 1.0 [expr {[row_y 1] + 0.5}]
pin FOOT metal2 0 [expr {$y_foot + 2.4}] 1.0 [expr {$y_foot + 3.4}]
pin INP metal2 [expr {$width - 1.0}] [expr {$y_inp - 0.5}] $width [expr {$y_inp + 0.5}]
pin VDD metal1 20.0 0 24.0 1.2
pin VSS metal1 20.0 [expr {$height - 0.6}] 24.0 $height

select clear
box 0 0 0 0

if {![info exists ::refbuf_top]} {
    file mkdir $::layout_dir
    gds write [file join $::layout_dir refbuf_level.gds]
    quit -noprompt
}
