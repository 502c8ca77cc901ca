VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN refbuf_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10880 ) ;
COMPONENTS 9 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 2760 2720 ) N ;
    - foot_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 3220 2720 ) N ;
    - kick_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 5060 2720 ) N ;
    - ready_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 6900 2720 ) N ;
    - select4_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 8740 2720 ) N ;
    - select5_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 10580 2720 ) N ;
    - select6_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 3220 5440 ) FS ;
    - select7_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 5060 5440 ) FS ;
    - select8_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 6900 5440 ) FS ;
END COMPONENTS
PINS 15 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL ;
    - gsel[0] + NET gsel[0] + DIRECTION INPUT + USE SIGNAL ;
    - gsel[1] + NET gsel[1] + DIRECTION INPUT + USE SIGNAL ;
    - hg + NET hg + DIRECTION INPUT + USE SIGNAL ;
    - kick + NET kick + DIRECTION OUTPUT + USE SIGNAL ;
    - level_select[0] + NET level_select[0] + DIRECTION OUTPUT + USE SIGNAL ;
    - level_select[1] + NET level_select[1] + DIRECTION OUTPUT + USE SIGNAL ;
    - level_select[2] + NET level_select[2] + DIRECTION OUTPUT + USE SIGNAL ;
    - level_select[3] + NET level_select[3] + DIRECTION OUTPUT + USE SIGNAL ;
    - level_select[4] + NET level_select[4] + DIRECTION OUTPUT + USE SIGNAL ;
    - pd + NET pd + DIRECTION INPUT + USE SIGNAL ;
    - ready + NET ready + DIRECTION OUTPUT + USE SIGNAL ;
    - string_enable + NET string_enable + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VPWR ) ( * VPB ) + USE POWER ;
    - VSS ( * VGND ) ( * VNB ) + USE GROUND ;
END SPECIALNETS
NETS 13 ;
    - clk ( PIN clk ) ( kick_buffer A ) + USE SIGNAL ;
    - gsel[0] ( PIN gsel[0] ) ( select6_buffer A ) + USE SIGNAL ;
    - gsel[1] ( PIN gsel[1] ) ( select7_buffer A ) + USE SIGNAL ;
    - hg ( PIN hg ) ( select8_buffer A ) + USE SIGNAL ;
    - kick ( PIN kick ) ( kick_buffer X ) ( select5_buffer A ) + USE SIGNAL ;
    - level_select[0] ( PIN level_select[0] ) ( select8_buffer X ) ( foot_buffer A ) + USE SIGNAL ;
    - level_select[1] ( PIN level_select[1] ) ( select7_buffer X ) + USE SIGNAL ;
    - level_select[2] ( PIN level_select[2] ) ( select6_buffer X ) + USE SIGNAL ;
    - level_select[3] ( PIN level_select[3] ) ( select5_buffer X ) + USE SIGNAL ;
    - level_select[4] ( PIN level_select[4] ) ( select4_buffer X ) + USE SIGNAL ;
    - pd ( PIN pd ) ( ready_buffer A ) + USE SIGNAL ;
    - ready ( PIN ready ) ( ready_buffer X ) ( select4_buffer A ) + USE SIGNAL ;
    - string_enable ( PIN string_enable ) ( foot_buffer X ) + USE SIGNAL ;
END NETS
END DESIGN
