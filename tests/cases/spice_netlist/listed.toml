[[cell]]
name = "sky130_fd_sc_hd__buf_2"
parasitics = "c"
