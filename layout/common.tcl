proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Tap ring 0.6 um wide. The contact rows stop 0.3 um short of each corner, where
# the cuts of two sides would crowd each other. Metal1 covers only the sides
# listed, so that a gate bar can leave over a bare side.
proc ring {x1 y1 x2 y2 diff cont {sides {bottom top left right}}} {
    set w 0.6
    set inset 0.215
    set gap 0.3
    set xa [expr {$x1 + $w}]
    set xb [expr {$x2 - $w}]
    set ya [expr {$y1 + $w}]
    set yb [expr {$y2 - $w}]
    set edges [dict create \
        bottom [list $x1 $y1 $x2 $ya [expr {$xa + $gap}] [expr {$y1 + $inset}] [expr {$xb - $gap}] [expr {$ya - $inset}]] \
        top    [list $x1 $yb $x2 $y2 [expr {$xa + $gap}] [expr {$yb + $inset}] [expr {$xb - $gap}] [expr {$y2 - $inset}]] \
        left   [list $x1 $y1 $xa $y2 [expr {$x1 + $inset}] [expr {$ya + $gap}] [expr {$xa - $inset}] [expr {$yb - $gap}]] \
        right  [list $xb $y1 $x2 $y2 [expr {$xb + $inset}] [expr {$ya + $gap}] [expr {$x2 - $inset}] [expr {$yb - $gap}]]]
    dict for {side coords} $edges {
        lassign $coords fx1 fy1 fx2 fy2 cx1 cy1 cx2 cy2
        rect $diff $fx1 $fy1 $fx2 $fy2
        rect li $fx1 $fy1 $fx2 $fy2
        rect $cont $cx1 $cy1 $cx2 $cy2
        if {$side in $sides} {
            rect viali $cx1 $cy1 $cx2 $cy2
            rect metal1 $fx1 $fy1 $fx2 $fy2
        }
    }
}

# VSS rail along the bottom over a substrate tap, and VDD along the top
proc rails {width height} {
    rect metal1 0 0 $width 1.2
    rect metal1 0 [expr {$height - 1.2}] $width $height

    rect psubdiff 0.3 0.25 [expr {$width - 0.3}] 0.7
    rect psubdiffcont 0.5 0.39 [expr {$width - 0.5}] 0.56
    rect locali 0.42 0.39 [expr {$width - 0.42}] 0.56
    rect mcon 0.5 0.39 [expr {$width - 0.5}] 0.56
}

# SINGLE-FINGER DEVICES

proc pad {layer x y {half 0.16}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {x y} {
    pad metal1 $x $y
    pad metal2 $x $y
    pad via1 $x $y 0.13
}

proc hwire {layer y x1 x2 {half 0.16}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.16}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# The generators keep the poly centred on the cell origin, so the diffusion
# sits off centre by the gate contact on one side; place by diffusion centre.
proc device {name type x y w l gate args} {
    if {[string match *pfet* $type]} {
        set shift 0.18
    } else {
        set shift 0.155
    }
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
        set dy $shift
    } else {
        set contacts {topc 0 botc 1}
        set dy [expr {-$shift}]
    }
    box 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 0 {*}$contacts {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y + $dy}]]
    identify $name
    select clear
    set ::dev($name) [list $x $y $w $l $gate [string match *pfet* $type]]
}

# Device terminal geometry from the diffusion centre
proc strip {name side} {
    lassign $::dev($name) x y w l
    set inner [expr {$l / 2.0 + 0.03}]
    set outer [expr {$l / 2.0 + 0.26}]
    if {$side eq "left"} {
        return [list [expr {$x - $outer}] [expr {$y - $w / 2.0}] [expr {$x - $inner}] [expr {$y + $w / 2.0}]]
    }
    return [list [expr {$x + $inner}] [expr {$y - $w / 2.0}] [expr {$x + $outer}] [expr {$y + $w / 2.0}]]
}

proc gate_strip {name} {
    lassign $::dev($name) x y w l gate pmos
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$gate eq "top"} {
        set y1 [expr {$y + $w / 2.0 + 0.16}]
    } elseif {$pmos} {
        set y1 [expr {$y - $w / 2.0 - 0.435}]
    } else {
        set y1 [expr {$y - $w / 2.0 - 0.39}]
    }
    return [list [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + 0.23}]]
}

proc strip_center {name side} {
    lassign [strip $name $side] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Gate to a metal2 via just outside the gate contact
proc gate_via {name {x ""}} {
    lassign $::dev($name) xd - - - gate
    lassign [gate_strip $name] x1 y1 x2 y2
    if {$x eq ""} {
        set x $xd
    }
    if {$gate eq "top"} {
        set y [expr {$y1 + 0.16}]
    } else {
        set y [expr {$y2 - 0.16}]
    }
    rect metal1 [expr {min($x1, $x - 0.16)}] $y1 [expr {max($x2, $x + 0.16)}] $y2
    via $x $y
    return $y
}

# Drain strip to a metal2 via at x, level with the diffusion centre
proc strip_via {name side x} {
    lassign $::dev($name) - y
    lassign [strip $name $side] x1 y1 x2 y2
    rect metal1 [expr {min($x1, $x - 0.16)}] [expr {$y - 0.16}] [expr {max($x2, $x + 0.16)}] [expr {$y + 0.16}]
    via $x $y
}

proc strip_extend {name side y} {
    lassign [strip $name $side] x1 y1 x2 y2
    rect metal1 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
}

# CASCODE LEG COLUMNS

# The mirror device under its cascode, joined drain to source. pair names
# the two devices, or is "dummy" for a column with both devices strapped to
# the VSS rail and the ring above. Returns 0 for a dummy.
proc leg_column {x y_mirror y_cascode pair column} {
    set dummy [expr {$pair eq "dummy"}]
    if {$dummy} {
        set pair [list xmdummy$column xcdummy$column]
    }
    lassign $pair mirror cascode
    device $mirror sky130_fd_pr__nfet_01v8 $x $y_mirror 6.46 2 bottom
    device $cascode sky130_fd_pr__nfet_01v8 [expr {$x + 0.5}] $y_cascode 6.21 1 top
    rect metal1 [expr {$x + 1.03}] [expr {$y_mirror + 3.1}] [expr {$x + 1.26}] [expr {$y_cascode - 3.0}]

    if {$dummy} {
        rect metal1 [expr {$x - 1.66}] 1.3 [expr {$x + 1.26}] [expr {$y_mirror - 3.0}]
        rect metal1 [expr {$x - 0.26}] [expr {$y_cascode + 2.8}] [expr {$x + 1.26}] 17.7
        return 0
    }

    # source jog clears the gate contact by 0.15
    rect metal1 [expr {$x - 1.66}] 1.3 [expr {$x - 1.13}] [expr {$y_mirror - 3.0}]
    gate_via $mirror
    return 1
}
