# GLOBAL CONNECTIONS

add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# STANDARD CELL GRID

# The block sits as a cell in the drawn macro, whose supplies meet it on met4
# at these strap centres, so the grid stops at met4 and its straps are the
# supply pins. The offset places a strap's centre, from the core's left edge.
set strap_width 1.6
set vdd_strap_x 7.5
set vss_strap_x 17.7
set strap_pitch 20.4

set core_x [ord::dbu_to_microns [[[ord::get_db_block] getCoreArea] xMin]]
set strap_offset [expr {$vdd_strap_x - $core_x}]
set strap_spacing [expr {$vss_strap_x - $vdd_strap_x - $strap_width}]

define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width $strap_width -spacing $strap_spacing \
    -pitch $strap_pitch -offset $strap_offset -starts_with POWER -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
