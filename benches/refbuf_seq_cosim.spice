* The deck defines model refbuf_seq_cosim and includes the kit cell netlist.
.subckt refbuf_seq CLK PD KICK READY VDD VSS

* INPUT BRIDGES
ain [PD CLK] [pd_d clk_d] refbuf_seq_adc
.model refbuf_seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* LOGIC
* Node order follows the wrapper vectors, most significant bit first.
alogic [pd_d clk_d] [ready_d kick_d] refbuf_seq_cosim

* OUTPUT BRIDGES
aout [kick_d ready_d] [kick_a ready_a] refbuf_seq_dac
.model refbuf_seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
xkick kick_a VSS VSS VDD VDD KICK sky130_fd_sc_hd__buf_2
xready ready_a VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends refbuf_seq
