if {![info exists ::layout_dir]} {
    set ::layout_dir .
}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $here common.tcl]

# BLOCKS
# The drawn blocks come from their own GDS, so that the macro holds exactly
# what each block's configuration signed off. The routed sequencer is read
# read-only, so that its kit cells are written back as the kit drew them.

foreach block {refbuf_ota refbuf_kicker refbuf_level} {
    gds read [file join $root build layout $block.gds]
}
gds readonly true
gds read [file join $root build flow results sky130hd refbuf_seq base 6_final.gds]
gds readonly false

file delete -force refbuf.mag
load refbuf -force
snap internal
box 0 0 0 0

# HELPERS

proc place {cell name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $name
    select clear
}

proc via2 {x y} {
    pad metal2 $x $y 0.2
    pad metal3 $x $y 0.2
    pad via2 $x $y 0.14
}

# Metal1 to metal4, cuts side by side along x, so that no two cut layers
# share a spot
proc stack {x y} {
    set x1 [expr {$x + 0.5}]
    set x3 [expr {$x - 0.5}]
    rect metal1 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x1 + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x1 + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x3 - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x3 - 0.25}] [expr {$y - 0.25}] [expr {$x3 + 0.25}] [expr {$y + 0.25}]
    pad via1 $x1 $y 0.13
    pad via2 $x $y 0.14
    pad via3 $x3 $y 0.16
}

proc pin {name layer x1 y1 x2 y2 class use} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $class
    port use $use
}

# FLOORPLAN
# The core sits right of a column that holds the level block over the
# sequencer. The kicker fills the corner under the core's bias tracks, which
# the core leaves empty.

set core_x 60.0
set core_y 4.0
set core_w 118.0
set core_h 207.4

set level_x 4.0
set level_y [expr {$core_y + 143.39 - 17.9}] ;# INP level with the core's INP

set kicker_x [expr {$core_x + 61.0}]
set kicker_y [expr {$core_y + 3.0}]
set kicker_w 50.815

# Sequencer die, pins and met4 straps, as flow/config.mk, flow/pins.tcl and
# flow/pdn.tcl place them
set seq_x 3.5
set seq_y 7.0
set seq_w 46.0
set seq_h 65.28
set seq_top {level_select_0 1.61 level_select_1 11.73 level_select_2 22.31 level_select_3 32.43 level_select_4 42.55}
set seq_bottom {clk 4.83 hg 10.81 gsel_1 16.79 gsel_0 23.23 ready 31.05 pd 37.03 kick 42.09}
set seq_string_enable_y 62.22
set seq_vdd {7.5 27.9}
set seq_vss {17.7 38.1}
set strap_half 0.8

# The router's pin wires start about 0.34 um inside the die edge, so the
# macro's tracks reach this far in
set pin_reach 1.0

set width 187.0
set height [expr {$core_y + $core_h + 4.1}]

place refbuf_ota xota $core_x $core_y
place refbuf_kicker xkicker $kicker_x $kicker_y
place refbuf_level xlevel $level_x $level_y
place refbuf_seq xseq $seq_x $seq_y

proc seq_pin {side name} {
    return [expr {$::seq_x + [dict get [set ::seq_$side] $name]}]
}

proc core {dx dy} {
    return [list [expr {$::core_x + $dx}] [expr {$::core_y + $dy}]]
}

# SEQUENCER GUARD RING
# A p-tap ring all round, and an n-well ring outside it where the sequencer
# faces the level block and the core

proc tap_bar {x1 y1 x2 y2 diff cont} {
    set inset 0.215
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect viali [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 $x1 $y1 $x2 $y2
}

set ring_gap 1.5
set ptap_x1 [expr {$seq_x - $ring_gap - 0.6}]
set ptap_y1 [expr {$seq_y - $ring_gap - 0.6}]
set ptap_x2 [expr {$seq_x + $seq_w + $ring_gap + 0.6}]
set ptap_y2 [expr {$seq_y + $seq_h + $ring_gap + 0.6}]
ring $ptap_x1 $ptap_y1 $ptap_x2 $ptap_y2 psubdiff psubdiffcont

set nwell_x1 [expr {$ptap_x2 + 0.6}]
set nwell_y1 [expr {$ptap_y2 + 0.6}]
set nwell_x2 [expr {$nwell_x1 + 1.2}]
set nwell_y2 [expr {$nwell_y1 + 1.2}]
rect nwell $ptap_x1 $nwell_y1 $nwell_x2 $nwell_y2
rect nwell $nwell_x1 $ptap_y1 $nwell_x2 $nwell_y2
tap_bar [expr {$ptap_x1 + 0.3}] [expr {$nwell_y1 + 0.3}] [expr {$nwell_x2 - 0.3}] [expr {$nwell_y2 - 0.3}] nsubdiff nsubdiffcont
tap_bar [expr {$nwell_x1 + 0.3}] [expr {$ptap_y1 + 0.3}] [expr {$nwell_x2 - 0.3}] [expr {$nwell_y2 - 0.3}] nsubdiff nsubdiffcont

# SUPPLY BARS
# Metal1 bars along the bottom (VSS, over a substrate tap) and the top (VDD)
# join the met4 straps. Signal tracks cross them on metal2 and up.

set vss_bar_y1 0.3
set vss_bar_y2 1.1
set vdd_bar_y1 [expr {$height - 2.0}]
set vdd_bar_y2 [expr {$height - 0.5}]
set bar_x1 [expr {$seq_x + [lindex $seq_vdd 0] - 1.0}]
set bar_x2 [expr {$width - 1.0}]

rect metal1 1.0 $vss_bar_y1 $bar_x2 $vss_bar_y2
rect psubdiff 1.1 0.45 [expr {$bar_x2 - 0.1}] 0.95
rect psubdiffcont 1.3 0.61 [expr {$bar_x2 - 0.3}] 0.78
rect li 1.2 0.61 [expr {$bar_x2 - 0.2}] 0.78
rect viali 1.3 0.61 [expr {$bar_x2 - 0.3}] 0.78
rect metal1 $bar_x1 $vdd_bar_y1 $bar_x2 $vdd_bar_y2

# SUPPLY STRAPS
# Every strap runs the macro's full height on metal4 and is a supply pin.
# The sequencer's own straps are carried on past its die.

set strap_y1 0.0
set strap_y2 $height
set right_vss 181.0
set right_vdd 183.6
set left_vdd {}
set left_vss {}
foreach x $seq_vdd {
    lappend left_vdd [expr {$seq_x + $x}]
}
foreach x $seq_vss {
    lappend left_vss [expr {$seq_x + $x}]
}

proc strap {x} {
    rect metal4 [expr {$x - $::strap_half}] $::strap_y1 [expr {$x + $::strap_half}] $::strap_y2
}

foreach x [concat $left_vdd $left_vss $right_vss $right_vdd] {
    strap $x
}

set vss_bar_y [expr {($vss_bar_y1 + $vss_bar_y2) / 2.0}]
set vdd_bar_y [expr {($vdd_bar_y1 + $vdd_bar_y2) / 2.0}]
foreach x [concat $left_vss $right_vss] {
    stack $x $vss_bar_y
}
foreach x [concat $left_vdd $right_vdd] {
    stack $x $vdd_bar_y
}

# guard rings and the level block's rails
foreach x $left_vss {
    stack $x [expr {$ptap_y1 + 0.3}]
    stack $x [expr {$ptap_y2 - 0.3}]
    stack $x [expr {$level_y + 28.57}]
}
foreach x $left_vdd {
    stack $x [expr {$nwell_y1 + 0.6}]
    stack $x [expr {$level_y + 0.6}]
}

# kicker rails out to the right-hand straps
set kicker_x2 [expr {$kicker_x + $kicker_w}]
rect metal1 [expr {$kicker_x2 - 0.5}] [expr {$kicker_y + 0.1}] [expr {$right_vss + 0.8}] [expr {$kicker_y + 1.1}]
stack $right_vss [expr {$kicker_y + 0.6}]
rect metal1 [expr {$kicker_x2 - 0.5}] [expr {$kicker_y + 49.3}] [expr {$right_vdd + 0.8}] [expr {$kicker_y + 50.3}]
stack $right_vdd [expr {$kicker_y + 49.8}]

# core: VDD from its top metal3 rail, VSS down its metal4 riser
lassign [core 20.0 $core_h] x_core_vdd y_core_top
rect metal3 $x_core_vdd [expr {$y_core_top - 1.0}] [expr {$x_core_vdd + 10.0}] $vdd_bar_y2
rect metal2 $x_core_vdd $vdd_bar_y1 [expr {$x_core_vdd + 10.0}] $vdd_bar_y2
rect via2 [expr {$x_core_vdd + 0.2}] [expr {$vdd_bar_y1 + 0.2}] [expr {$x_core_vdd + 4.8}] [expr {$vdd_bar_y2 - 0.2}]
rect via1 [expr {$x_core_vdd + 5.2}] [expr {$vdd_bar_y1 + 0.2}] [expr {$x_core_vdd + 9.8}] [expr {$vdd_bar_y2 - 0.2}]

lassign [core 8.0 0.0] x_core_vss y_core_bottom
rect metal4 [expr {$x_core_vss - 1.0}] $vss_bar_y1 [expr {$x_core_vss + 1.0}] [expr {$y_core_bottom + 2.0}]
stack $x_core_vss $vss_bar_y

# BIAS LINES TO THE KICKER
# The core's bias tracks pass just above the kicker. Each drops on metal2 in
# the channel left of the kicker and enters its port on metal3.

proc drop {x y_track y_port} {
    vwire metal2 $x $y_port $y_track 0.2
    via2 $x $y_track
    via2 $x $y_port
    hwire metal3 $y_port $x [expr {$::kicker_x + 0.5}] 0.2
}

set x_pd 114.9
set x_pdi 115.9
drop 116.9 [lindex [core 0 59.3] 1] [expr {$kicker_y + 8.0}]  ;# VBC, the IBIAS track
drop 117.9 [lindex [core 0 63.3] 1] [expr {$kicker_y + 2.25}] ;# VBN
drop 118.9 [lindex [core 0 65.3] 1] [expr {$kicker_y + 26.6}] ;# VBP
drop 119.9 [lindex [core 0 69.3] 1] [expr {$kicker_y + 29.2}] ;# VBT

# SEQUENCER TRACKS
# KICK and PDI leave the sequencer's bottom edge and run right on metal3
# under the core, clear of the bias lines.

set y_kick 1.75
set y_pdi 2.85

set x_kick [seq_pin bottom kick]
vwire metal2 $x_kick $y_kick [expr {$seq_y + $pin_reach}] 0.2
via2 $x_kick $y_kick
set x_kick_port [expr {$kicker_x + 10.8}]
hwire metal3 $y_kick $x_kick $x_kick_port 0.25
vwire metal3 $x_kick_port [expr {$y_kick - 0.25}] [expr {$kicker_y + 2.0}] 0.2

set x_seq_pd [seq_pin bottom pd]
vwire metal2 $x_seq_pd $y_pdi [expr {$seq_y + $pin_reach}] 0.2
via2 $x_seq_pd $y_pdi
set x_clamp 37.6
hwire metal3 $y_pdi [expr {$x_clamp - 0.2}] [expr {$x_pdi + 0.2}] 0.25
vwire metal2 $x_pdi $y_pdi [lindex [core 0 67.3] 1] 0.2
via2 $x_pdi $y_pdi
via2 $x_pdi [lindex [core 0 67.3] 1]
via2 $x_pdi [expr {$kicker_y + 7.1}]
hwire metal3 [expr {$kicker_y + 7.1}] $x_pdi [expr {$kicker_x + 0.5}] 0.2

# PD from its pin straight up to the core's PD track
vwire metal2 $x_pd 0.0 [lindex [core 0 61.3] 1] 0.2
via2 $x_pd [lindex [core 0 61.3] 1]

# level selects straight up into the level block's ports
set level_ports {level_select_0 1.2 level_select_1 11.4 level_select_2 21.6 level_select_3 31.8 level_select_4 42.0}
dict for {name x_level} $level_ports {
    set x_seq [seq_pin top $name]
    set x_port [expr {$level_x + $x_level}]
    vwire metal2 $x_seq [expr {$seq_y + $seq_h - $pin_reach}] [expr {$level_y - 1.0}] 0.2
    rect metal2 [expr {min($x_seq, $x_port) - 0.2}] [expr {$level_y - 1.4}] \
        [expr {max($x_seq, $x_port) + 0.2}] [expr {$level_y + 1.0}]
}

# string enable to the level block's foot, up its left side
set x_riser 2.6
set y_enable [expr {$seq_y + $seq_string_enable_y}]
hwire metal3 $y_enable $x_riser [expr {$seq_x + $pin_reach}] 0.15 ;# the pin wire's own width
via2 $x_riser $y_enable
vwire metal2 $x_riser $y_enable [expr {$level_y + 15.79}] 0.25
hwire metal2 [expr {$level_y + 15.79}] $x_riser [expr {$level_x + 0.5}] 0.5

# READY CLAMP
# Held on by the buffered PD, so that READY is low from the start of a
# supply ramp, before the flops can be trusted

device xready sky130_fd_pr__nfet_01v8_lvt $x_clamp 2.6 2.0 0.5 top
strip_extend xready right [expr {$vss_bar_y2 - 0.1}]
set x_ready [seq_pin bottom ready]
strip_via xready left [expr {$x_ready + 0.3}]
hwire metal2 2.6 $x_ready [expr {$x_ready + 0.3}] 0.16
set y_gate [gate_via xready]
vwire metal2 $x_clamp $y_pdi $y_gate 0.16
via2 $x_clamp $y_pdi

# INPUT PAIR AND FEEDBACK
# INP crosses straight from the level block to the core. INN rises beside
# the level block, and REFOUT runs along the core's top edge and down its
# right side to the output.

set y_inp [lindex [core 0 143.39] 1]
hwire metal2 $y_inp [expr {$level_x + 51.5}] [expr {$core_x + 0.5}] 0.5

set x_inn 57.8
set y_inn [lindex [core 0 144.99] 1]
set y_refout [expr {$core_y + $core_h + 1.05}]
set x_refout 178.8
hwire metal2 $y_inn [expr {$x_inn - 0.25}] [expr {$core_x + 0.5}] 0.5
via2 $x_inn $y_inn
vwire metal3 $x_inn $y_inn $y_refout 0.25
via2 $x_inn $y_refout
hwire metal2 $y_refout [expr {$x_inn - 0.25}] [expr {$x_refout + 0.2}] 0.25
vwire metal2 $x_refout [lindex [core 0 103.3] 1] $y_refout 0.2
hwire metal2 [lindex [core 0 103.3] 1] [expr {$core_x + $core_w - 0.5}] [expr {$x_refout + 0.2}] 0.5

# IBIAS up the macro's right edge, with both supply straps between it and
# REFOUT
set x_ibias 185.6
set y_ibias [lindex [core 0 59.3] 1]
hwire metal3 $y_ibias [expr {$core_x + $core_w - 0.5}] [expr {$x_ibias + 0.25}] 0.5
vwire metal3 $x_ibias [expr {$y_ibias - 0.5}] $height 0.25

# REFIN up the level block's left side
set y_refin [expr {$level_y + 25.12}]
hwire metal2 $y_refin [expr {$x_riser - 0.25}] [expr {$level_x + 0.5}] 0.5
vwire metal2 $x_riser $y_refin $height 0.25

# REFOUT to the top edge
set x_refout_pin 140.0
vwire metal2 $x_refout_pin $y_refout $height 0.25

# PINS
# Analog pins on the top edge, logic pins on the bottom edge under the
# sequencer, supplies on the metal4 straps

pin REFIN metal2 [expr {$x_riser - 0.25}] [expr {$height - 1.0}] [expr {$x_riser + 0.25}] $height input analog
pin REFOUT metal2 [expr {$x_refout_pin - 0.25}] [expr {$height - 1.0}] [expr {$x_refout_pin + 0.25}] $height output analog
pin IBIAS metal3 [expr {$x_ibias - 0.25}] [expr {$height - 1.0}] [expr {$x_ibias + 0.25}] $height input analog

set logic_pins {CLK clk input clock HG hg input signal GSEL1 gsel_1 input signal GSEL0 gsel_0 input signal READY ready output signal}
foreach {name seq_name class use} $logic_pins {
    set x [seq_pin bottom $seq_name]
    vwire metal2 $x 0.0 [expr {$seq_y + $pin_reach}] 0.2
    pin $name metal2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 1.0 $class $use
}
pin PD metal2 [expr {$x_pd - 0.2}] 0.0 [expr {$x_pd + 0.2}] 1.0 input signal

foreach x [concat $left_vdd $right_vdd] {
    pin VDD metal4 [expr {$x - $strap_half}] $strap_y1 [expr {$x + $strap_half}] $strap_y2 inout power
}
foreach x [concat $left_vss $right_vss] {
    pin VSS metal4 [expr {$x - $strap_half}] $strap_y1 [expr {$x + $strap_half}] $strap_y2 inout ground
}

# OUTPUT

select clear
box 0 0 [format %.3fum $width] [format %.3fum $height]
property FIXED_BBOX [box values]
puts "refbuf: [format %.3f $width] x [format %.3f $height] um, [format %.0f [expr {$width * $height}]] um2"

file mkdir $::layout_dir
gds write [file join $::layout_dir refbuf.gds]
lef write [file join $::layout_dir refbuf.lef] -hide
quit -noprompt
