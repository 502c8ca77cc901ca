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
