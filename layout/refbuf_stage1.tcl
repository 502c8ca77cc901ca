if {![info exists ::layout_dir]} {
    set ::layout_dir build/layout
}

source [file join [file dirname [info script]] common.tcl]

proc vstub {x y1 y2 {w 0.5}} {
    rect metal1 [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc via {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal1 strap from the first to the last of the metal2 tracks ys, with a
# via at each
proc strap {x ys} {
    vstub $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}]
    foreach y $ys {
        via $x $y
    }
}

# Metal1 stub from a device terminal to a metal2 track, with the via
proc drop {x from y} {
    vstub $x $from $y
    via $x $y
}

# One generator call per device shape; every unit is then placed by its origin
proc template {args} {
    box 0 0 0 0
    magic::gencell {*}[lindex $args 0] template_unit {*}[lrange $args 1 end]
    set def [instance list celldef template_unit]
    select cell template_unit
    delete
    return $def
}

proc place {def name x y} {
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

proc label_pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}

if {[file exists refbuf_stage1.mag]} {
    file delete refbuf_stage1.mag
}
load refbuf_stage1 -force

# FLOORPLAN
# Bottom to top: switches, mirror in its p-tap ring, then the pair and its
# tail source in one n-well ring under the VDD rail. Straps run outside the
# rings: VBT, d1 and tail on the left; tail and OUT1 on the right.
set width 37.6
set height 129.6

set strap_vbt 1.0
set strap_d1 2.2
set strap_tail_left 3.4
set strap_tail_right 35.4
set strap_out1 36.6

set pair_pitch 4.5
set pair_x0 8.1
set row_upper 81.58                  ;# gate contacts at the bottom
set row_lower 51.2                   ;# gate contacts at the top
set sd_pair 1.645
set gate_offset 0.6

set tail_y 112.56
set tail_x {17.1 21.6}
set sd_tail 1.145

set mirror_pitch 3.5
set mirror_x0 10.6
set mirror_y 19.7
set sd_mirror 1.145

set switch_y 4.3
set switch_x {27.5 29.8 32.1}

# metal2 tracks
set top_d1 95.9
set top_out1 96.9
set top_tail 97.9
set top_vbt 98.9
set tail_rail 126.55
set gate_inn 67.19
set gate_inp 65.59
set low_d1 37.1
set low_out1 36.1
set low_tail 35.1
set mirror_gate 30.4
set mirror_d1 9.0
set mirror_out1 8.0
set mirror_vss 7.0
set mirror_tail 6.0
set switch_gate 3.15

proc pair_x {i} {
    return [expr {$::pair_x0 + $i * $::pair_pitch}]
}

proc mirror_x {i} {
    return [expr {$::mirror_x0 + $i * $::mirror_pitch}]
}

# DEVICE SHAPES
set unit_down [template sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 26.27 l 3 nf 1 guard 0 topc 0 botc 1]
set unit_up [template sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 26.27 l 3 nf 1 guard 0 topc 1 botc 0]
set tail_unit [template sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 25.61 l 2 nf 1 guard 0 topc 0 botc 1]
set mirror_unit [template sky130::sky130_fd_pr__nfet_01v8 \
    w 19.39 l 2 nf 1 guard 0 topc 1 botc 0]
set switch_unit [template sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1]

# INPUT PAIR
# Common centroid: A (xinn) B B A over B A A B, one dummy at each row end.
# Each entry gives side, left terminal and right terminal; S is the tail.
set upper_row {dummy {A D S} {B S D} {B D S} {A S D} dummy}
set lower_row {dummy {B D S} {A S D} {A D S} {B S D} dummy}

set drain_track [dict create A d1 B out1]
set gate_track [dict create A $gate_inn B $gate_inp]

# One row of the pair. Sign +1 is the upper row: its sources and drains rise
# to the tracks above it and its gates fall to the tracks between the rows.
proc pair_row {units def y sign level name} {
    global sd_pair gate_offset drain_track gate_track
    set index 0
    foreach unit $units {
        set x [pair_x $index]
        if {$unit eq "dummy"} {
            place $def xpair_dummy_$name$index $x $y
        } else {
            lassign $unit side left right
            place $def x[string tolower $side]_$name$index $x $y
            foreach terminal [list $left $right] sx [list [expr {$x - $sd_pair}] [expr {$x + $sd_pair}]] {
                if {$terminal eq "S"} {
                    set net tail
                } else {
                    set net [dict get $drain_track $side]
                }
                drop $sx [expr {$y + $sign * 13.115}] [set ::${level}_$net]
            }
            drop [expr {$x - $sign * $gate_offset}] [expr {$y - $sign * 13.3}] [dict get $gate_track $side]
        }
        incr index
    }
}

pair_row $upper_row $unit_down $row_upper 1 top upper
pair_row $lower_row $unit_up $row_lower -1 low lower

# Pair dummies: gate bar and both stripes shorted, then tied to the ring
foreach x [list [pair_x 0] [pair_x 5]] {
    rect metal1 [expr {$x - 1.76}] [expr {$row_upper - 13.39}] [expr {$x + 1.76}] [expr {$row_upper - 12.755}]
    rect metal1 [expr {$x - 1.76}] [expr {$row_lower + 12.755}] [expr {$x + 1.76}] [expr {$row_lower + 13.39}]
}
foreach y [list [expr {$row_upper - 13.3}] [expr {$row_lower + 12.8}]] {
    rect metal1 4.5 $y [expr {[pair_x 0] - 1.5}] [expr {$y + 0.5}]
    rect metal1 [expr {[pair_x 5] + 1.5}] $y 34.2 [expr {$y + 0.5}]
}

# TAIL SOURCE
# Left unit has its source on the left, right unit on the right
foreach x $tail_x source [list [expr {-$sd_tail}] $sd_tail] name {xtail_left xtail_right} {
    place $tail_unit $name $x $tail_y
    vstub [expr {$x + $source}] [expr {$tail_y + 12.785}] 128.4
    drop [expr {$x - $source}] [expr {$tail_y + 12.785}] $tail_rail
    drop $x [expr {$tail_y - 12.95}] $top_vbt
}

# MIRROR LOAD
# A (xmird) B B A with a dummy at each end; sources on the shared VSS track
set mirror_row {dummy {A D S} {B S D} {B D S} {A S D} dummy}
set mirror_drain [dict create A $mirror_d1 B $mirror_out1]

set index 0
foreach unit $mirror_row {
    set x [mirror_x $index]
    if {$unit eq "dummy"} {
        place $mirror_unit xmirror_dummy$index $x $mirror_y
        rect metal1 [expr {$x - 1.26}] [expr {$mirror_y + 9.34}] [expr {$x + 1.26}] [expr {$mirror_y + 9.93}]
    } else {
        lassign $unit side left right
        place $mirror_unit xmirror_[string tolower $side]$index $x $mirror_y
        foreach terminal [list $left $right] sx [list [expr {$x - $sd_mirror}] [expr {$x + $sd_mirror}]] {
            if {$terminal eq "S"} {
                drop $sx [expr {$mirror_y - 9.65}] $mirror_vss
            } else {
                drop $sx [expr {$mirror_y - 9.65}] [dict get $mirror_drain $side]
            }
        }
        drop $x [expr {$mirror_y + 9.8}] $mirror_gate
    }
    incr index
}
set y [expr {$mirror_y + 9.4}]
rect metal1 7.5 $y [expr {[mirror_x 0] - 1.1}] [expr {$y + 0.5}]
rect metal1 [expr {[mirror_x 5] + 1.1}] $y 34.3 [expr {$y + 0.5}]

# POWER-DOWN SWITCHES
# The stripes of a minimum device are 0.21 um apart, too close for two via
# pads, so each one jogs out 0.75 um before it climbs to its track.
foreach x $switch_x name {xsd1 xsout1 xstail} drain [list $mirror_d1 $mirror_out1 $mirror_tail] {
    place $switch_unit $name $x $switch_y
    rect metal1 [expr {$x - 1.0}] [expr {$switch_y + 0.2}] [expr {$x - 0.105}] [expr {$switch_y + 1.0}]
    rect metal1 [expr {$x + 0.105}] [expr {$switch_y + 0.2}] [expr {$x + 1.0}] [expr {$switch_y + 1.0}]
    drop [expr {$x - 0.75}] [expr {$switch_y + 0.7}] $mirror_vss
    drop [expr {$x + 0.75}] [expr {$switch_y + 0.7}] $drain
    vstub $x [expr {$switch_y - 0.3}] $switch_gate 0.29
    via $x $switch_gate
}

# GUARD RINGS
rect nwell 4.25 33.5 34.45 128.65
ring 4.5 33.75 34.2 128.4 nsd nsc
ring 7.5 1.5 34.3 32.0 psd psc

# TRACKS
track $top_d1 $strap_d1 28.0
track $top_out1 18.5 $width
track $top_tail $strap_tail_left $strap_tail_right
track $top_vbt $strap_vbt 21.85
track $tail_rail $strap_tail_left $strap_tail_right

track $gate_inn 0 26.95
track $gate_inp 0 26.95

track $low_d1 $strap_d1 20.2
track $low_out1 10.7 $strap_out1
track $low_tail $strap_tail_left $strap_tail_right

track $mirror_gate $strap_d1 24.85
track $mirror_d1 $strap_d1 28.5
track $mirror_out1 18.5 $strap_out1
track $mirror_vss 7.5 34.3
track $mirror_tail 32.6 $strap_tail_right
track $switch_gate 27.25 32.35

# STRAPS
vstub $strap_vbt 0.25 [expr {$top_vbt + 0.25}]
via $strap_vbt 0.5
via $strap_vbt $top_vbt

strap $strap_d1 [list $mirror_d1 $mirror_gate $low_d1 $top_d1]
strap $strap_tail_left [list $low_tail $top_tail $tail_rail]
strap $strap_tail_right [list $mirror_tail $low_tail $top_tail $tail_rail]
strap $strap_out1 [list $mirror_out1 $low_out1 $top_out1]

# SUPPLY TIES
rect via1 7.64 6.84 7.96 7.16
rect via1 33.84 6.84 34.16 7.16
rect via1 5.0 127.94 33.7 128.26
rect metal2 12.0 0 15.0 [expr {$mirror_vss + 0.25}]
rect via1 12.2 1.64 14.8 1.96
rect metal2 29.3 0 30.3 $switch_gate

# PINS
label_pin VDD 0 127.6 $width $height
label_pin VSS 12.0 0 15.0 1.2
label_pin VBT 0.5 0 1.5 1.0
label_pin PDI 29.3 0 30.3 1.0
label_pin INN 0 66.69 1.0 67.69
label_pin INP 0 65.09 1.0 66.09
label_pin OUT1 36.6 96.4 $width 97.4

select clear
if {![info exists ::refbuf_top]} {
    file mkdir $::layout_dir
    gds write [file join $::layout_dir refbuf_stage1.gds]
    quit -noprompt
}
