set die [[ord::get_db_block] getDieArea]
set die_top [ord::dbu_to_microns [$die yMax]]

# Each pin is moved onto the nearest track at the die edge nearest its location.
proc place_edge_pin {pin layer x y size} {
    place_pin -pin_name $pin -layer $layer -location [list $x $y] -pin_size $size \
        -force_to_die_boundary
}

# TOP EDGE

foreach {pin x} {
    level_select[0] 1.7
    level_select[1] 11.9
    level_select[2] 22.1
    level_select[3] 32.3
    level_select[4] 42.5
} {
    place_edge_pin $pin met2 $x $die_top {0.28 1.0}
}

# LEFT EDGE

place_edge_pin string_enable met3 0 [expr {$die_top - 3}] {1.0 0.3}

# BOTTOM EDGE

foreach {pin x} {
    clk 5
    hg 11
    gsel[1] 17
    gsel[0] 23
    ready 31
    pd 37
    kick 42
} {
    place_edge_pin $pin met2 $x 0 {0.28 1.0}
}
