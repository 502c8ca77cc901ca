set ::refbuf_top 1
set bias_height 57.4
set here [file dirname [file normalize [info script]]]
if {![info exists ::layout_dir]} {
    set ::layout_dir .
}

# BLOCKS
source [file join $here refbuf_bias.tcl]
source [file join $here refbuf_stage1.tcl]
source [file join $here refbuf_stage2.tcl]

file delete -force refbuf_ota.mag
load refbuf_ota -force
snap internal

proc place {cell name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $name
}

# Heights above the bias block's top edge
proc up {dy} {
    return [expr {$::bias_height + $dy}]
}

proc top_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# PLACEMENT
place refbuf_bias xbias 15.5 0
place refbuf_stage1 xstage1 0 [up 20.4]
place refbuf_stage2 xstage2 41.6 [up 20.4]

# The channel between the bias block and the stages carries one metal3 track
# a net. Block pins come down or up to their track in metal2.
proc track {y1 y2 x1 x2} {
    top_rect metal3 $x1 $y1 $x2 $y2
}

proc stub {x1 x2 y1 y2 ytrack1 ytrack2} {
    top_rect metal2 $x1 $y1 $x2 $y2
    top_rect via2 [expr {$x1 + 0.1}] [expr {$ytrack1 + 0.1}] [expr {$x2 - 0.1}] [expr {$ytrack2 - 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    top_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# BIAS TRACKS
track [up 1.4] [up 2.4] 16.5 118.0
stub 16.5 17.5 $bias_height [up 2.4] [up 1.4] [up 2.4]
track [up 3.4] [up 4.4] 20.35 118.0
stub 20.35 21.35 $bias_height [up 4.4] [up 3.4] [up 4.4]
track [up 5.4] [up 6.4] 51.3 118.0
stub 51.3 52.3 $bias_height [up 6.4] [up 5.4] [up 6.4]
track [up 7.4] [up 8.4] 43.2 118.0
stub 47.0 48.0 $bias_height [up 8.4] [up 7.4] [up 8.4]
stub 43.2 44.2 [up 7.4] [up 20.4] [up 7.4] [up 8.4]
track [up 9.4] [up 10.4] 25.6 118.0
stub 25.6 26.6 $bias_height [up 10.4] [up 9.4] [up 10.4]
stub 29.3 30.3 [up 9.4] [up 20.4] [up 9.4] [up 10.4]
stub 64.2 65.4 [up 9.4] [up 20.4] [up 9.4] [up 10.4]
track [up 11.4] [up 12.4] 0.5 118.0
stub 27.3 28.3 $bias_height [up 12.4] [up 11.4] [up 12.4]
stub 0.5 1.5 [up 11.4] [up 20.4] [up 11.4] [up 12.4]

# SUPPLIES
# VDD rises on metal4 left of the pair, VSS drops on metal4 left of the bias block.
track [up 13.4] [up 15.4] 3.0 39.5
stub 35.5 39.5 $bias_height [up 15.4] [up 13.4] [up 15.4]
top_rect metal4 3.0 [up 13.4] 5.0 [up 150]
top_rect via3 3.2 [up 13.6] 4.8 [up 15.2]
top_rect metal3 0.0 [up 148] 53.6 [up 150]
top_rect via3 3.2 [up 148.2] 4.8 [up 149.8]
top_rect via2 0.2 [up 148.2] 2.8 [up 149.8]
top_rect via2 5.2 [up 148.2] 37.4 [up 149.8]
top_rect metal3 49.6 [up 87] 53.6 [up 150]
top_rect via2 49.8 [up 87.2] 53.4 [up 87.8]

track [up 16.9] [up 18.9] 7.0 62.33
stub 12.0 15.0 [up 16.9] [up 20.4] [up 16.9] [up 18.9]
stub 59.73 62.33 [up 16.9] [up 20.4] [up 16.9] [up 18.9]
top_rect metal4 7.0 0.0 9.0 [up 18.9]
top_rect via3 7.2 [up 17.1] 8.8 [up 18.7]
top_rect metal3 7.0 0.0 54.1 2.0
top_rect via3 7.2 0.2 8.8 1.8
top_rect via2 35.7 0.1 39.3 1.1

# FIRST TO SECOND STAGE
top_rect metal2 36.6 [up 116.8] 39.6 [up 117.8]
top_rect metal2 38.6 [up 22.2] 39.6 [up 117.8]
top_rect metal2 38.6 [up 22.2] 42.8 [up 23.6]

# PORTS
pin INP metal2 0.0 [up 85.49] 1.0 [up 86.49]
pin INN metal2 0.0 [up 87.09] 1.0 [up 88.09]
pin OUT metal2 117.0 [up 44.4] 118.0 [up 47.4]
pin IBIAS metal3 116.0 [up 1.4] 118.0 [up 2.4]
pin PD metal3 116.0 [up 3.4] 118.0 [up 4.4]
pin PDI metal3 116.0 [up 9.4] 118.0 [up 10.4]
pin VBN metal3 116.0 [up 5.4] 118.0 [up 6.4]
pin VBP metal3 116.0 [up 7.4] 118.0 [up 8.4]
pin VBT metal3 116.0 [up 11.4] 118.0 [up 12.4]
pin VDD metal3 20.0 [up 148] 30.0 [up 150]
pin VSS metal3 20.0 0.0 30.0 2.0

select clear
file mkdir $::layout_dir
gds write [file join $::layout_dir refbuf_ota.gds]
quit -noprompt
