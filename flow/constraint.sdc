current_design refbuf_seq

create_clock -name clk -period 100 [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay 20 -clock clk [get_ports {pd hg gsel[*]}]
set_output_delay 20 -clock clk [get_ports {kick ready level_select[*] string_enable}]

# PD is asynchronous to CLK. It resets every register and stops the clock
# through a plain AND. Its release is taken up by the two-stage synchroniser,
# and the gate's edge on release can only move sync[0], so paths from PD are
# not timed.
set_false_path -from [get_ports pd]
