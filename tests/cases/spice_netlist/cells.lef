MACRO sky130_fd_sc_hd__buf_2
  PIN A
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__buf_2
