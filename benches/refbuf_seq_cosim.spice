* The deck defines model refbuf_seq_cosim and includes the kit cell netlist.
.subckt refbuf_seq CLK PD HG GSEL1 GSEL0 KICK READY SELECT8 SELECT7 SELECT6 SELECT5 SELECT4 FOOT VDD VSS

* INPUT BRIDGES
ain [GSEL1 GSEL0 HG PD CLK] [gsel1_d gsel0_d hg_d pd_d clk_d] refbuf_seq_adc
.model refbuf_seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* LOGIC
* Node order follows the wrapper vectors, most significant bit first.
alogic [gsel1_d gsel0_d hg_d pd_d clk_d]
+ [foot_d select4_d select5_d select6_d select7_d select8_d ready_d kick_d] refbuf_seq_cosim

* OUTPUT BRIDGES
aout [kick_d ready_d select8_d select7_d select6_d select5_d select4_d foot_d]
+ [kick_a ready_a select8_a select7_a select6_a select5_a select4_a foot_a] refbuf_seq_dac
.model refbuf_seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
xkick kick_a VSS VSS VDD VDD KICK sky130_fd_sc_hd__buf_2
xready ready_a VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xselect8 select8_a VSS VSS VDD VDD SELECT8 sky130_fd_sc_hd__buf_2
xselect7 select7_a VSS VSS VDD VDD SELECT7 sky130_fd_sc_hd__buf_2
xselect6 select6_a VSS VSS VDD VDD SELECT6 sky130_fd_sc_hd__buf_2
xselect5 select5_a VSS VSS VDD VDD SELECT5 sky130_fd_sc_hd__buf_2
xselect4 select4_a VSS VSS VDD VDD SELECT4 sky130_fd_sc_hd__buf_2
xfoot foot_a VSS VSS VDD VDD FOOT sky130_fd_sc_hd__buf_2

.ends refbuf_seq
