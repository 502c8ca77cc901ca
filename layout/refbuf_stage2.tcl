if {![info exists ::layout_dir]} {
    set ::layout_dir build/layout
}

source [file join [file dirname [info script]] common.tcl]

# Place a generated cell with its bounding box corner at x y
proc device {x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell {*}$args
}

# Via1 column on every second source/drain stripe, starting at stripe first.
# The stripes are 0.23 um wide, narrower than a via1, so widen the metal1 under each column.
proc stripe_vias {x0 pitch first count y1 y2} {
    for {set k $first} {$k < $count} {incr k 2} {
        set x [expr {$x0 + $k * $pitch}]
        rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y2 + 0.06}]
        rect via [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

proc label_pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}

# Half-lambda coordinates are used below, so work on the internal grid
set saved_snap [snap list]
snap internal
load refbuf_stage2 -force

# PLACEMENT
# device centers: xcs 11.065 19.775, xload 22.2 52.425, xrz 27.5 9.7, xsout 23.26 12.455
device 4.600 4.800 sky130::sky130_fd_pr__nfet_01v8 xcs \
    w 29.38 l 0.5 nf 16 guard 0 topc 0 botc 1
device 4.700 39.300 sky130::sky130_fd_pr__pfet_01v8_lvt xload \
    w 25.61 l 2 nf 15 guard 0 topc 0 botc 1
device 26.795 3.895 sky130::sky130_fd_pr__res_high_po_1p41 xrz \
    l 7.45 guard 0
device 22.635 7.015 sky130::sky130_fd_pr__nfet_01v8_lvt xsout \
    w 10 l 0.15 nf 2 guard 0 topc 0 botc 1
device 44.000 4.200 sky130::sky130_fd_pr__cap_mim_m3_1 xcc w 30 l 30

# GUARD RINGS
ring 3.4 3.6 18.73 35.95 psd psc {left right top}
rect nwell 3.4 38.0 41.0 67.02
ring 3.6 38.2 40.8 66.82 nsd nsc {left right top}

# XCS STRAPS
# stripe 0 sits at x 4.745, pitch 0.79; even stripes are sources
stripe_vias 4.745 0.79 0 17 6.2 18.3
stripe_vias 4.745 0.79 1 17 21.2 33.6
rect metal2 3.4 6.0 20.73 18.5
rect via 3.55 6.2 3.85 18.3
rect via 18.28 6.2 18.58 18.3
rect metal2 4.6 21.0 42.0 33.8

# VSS trunk
rect metal2 18.13 0.0 20.73 18.5

# OUT1 gate bar
rect metal1 4.91 4.3 17.22 5.08
rect metal1 10.0 2.0 12.0 4.3

# XLOAD STRAPS
# stripe 0 sits at x 5.025, pitch 2.29; even stripes are sources
stripe_vias 5.025 2.29 0 16 53.6 64.8
stripe_vias 5.025 2.29 1 16 40.4 51.2
rect metal2 3.6 53.4 40.8 65.0
rect via 3.75 53.6 4.05 64.8
rect via 40.35 53.6 40.65 64.8
rect metal2 5.0 40.2 42.0 51.4

# VDD riser
rect metal2 8.0 64.0 12.0 67.6

# VBP gate bar
rect metal1 5.19 39.365 39.21 39.595
rect metal1 5.19 36.5 6.2 39.595
rect via 5.45 36.7 5.95 37.3
rect metal2 1.6 36.5 6.2 37.5
rect metal2 1.6 0.0 2.6 37.5

# OUT TRUNK
rect metal2 39.0 21.0 42.0 51.4
rect metal2 39.0 24.0 76.4 27.0

# Reach the bottom plate through a metal3 tab left of the plate, keeping via2 away from capm
rect metal3 42.5 23.8 44.1 27.2
rect via2 42.7 24.1 43.8 26.9

# XSOUT
# Fingers source, drain, source from the left. The sources leave in 1 um bars
# rather than one plate, because a plate over 3 um wide would need 0.28 um to
# the drain strip (met1.3b). The right source returns to the ring below the device.
for {set y 8.0} {$y < 17.0} {set y [expr {$y + 2.0}]} {
    rect metal1 18.5 $y 22.895 [expr {$y + 1.0}]
    rect metal1 23.625 $y 25.6 [expr {$y + 1.0}]
}
rect metal1 24.6 4.0 25.6 17.0
rect metal1 18.5 4.0 25.6 4.9

# drain up to OUT
rect metal1 23.1 7.54 23.42 17.36
rect via 23.13 7.6 23.39 17.3
rect metal2 23.005 7.55 23.515 21.5

# gate down to PDI
# At l 0.15 the kit alternates the gate contacts, so the right finger's poly
# is joined to the left one's bottom contact. The unused top contact keeps a
# metal1 pad of the minimum area (met1.6).
rect poly 22.855 7.015 23.665 7.325
rect metal1 23.355 17.615 23.645 18.0
rect metal1 22.76 5.55 23.24 7.295
rect via 22.85 5.65 23.15 5.95
rect metal2 22.6 0.0 23.8 6.1

# OUT1 AND CZ
rect metal1 0.3 2.0 28.155 3.0
rect metal1 26.845 2.0 28.155 4.0
rect via 0.4 2.2 0.9 2.8
rect via 26.9 13.6 28.1 15.25

# Drop cz to metal3 at least 1.34 um clear of the capm edge
rect metal2 26.8 13.3 42.6 15.5
rect metal3 40.4 13.3 42.6 15.5
rect via2 40.55 13.5 41.3 15.3
rect via3 41.65 13.5 42.4 15.3
rect metal4 41.5 13.3 44.6 15.5

# PINS
label_pin OUT1 0.0 1.8 1.2 3.2
label_pin OUT 75.4 24.0 76.4 27.0
label_pin VBP 1.6 0.0 2.6 1.2
label_pin PDI 22.6 0.0 23.8 1.2
label_pin VDD 8.0 66.6 12.0 67.6
label_pin VSS 18.13 0.0 20.73 1.2

select clear
snap $saved_snap
if {![info exists ::refbuf_top]} {
    file mkdir $::layout_dir
    gds write [file join $::layout_dir refbuf_stage2.gds]
    quit -noprompt
}
