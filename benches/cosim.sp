refbuf frame with the routed sequencer co-simulated in Verilator

.param vref=0.3
.include "$ROOT/ip/refbuf.spice"
.include "$ROOT/benches/refbuf_seq_cosim.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.model refbuf_seq_cosim d_cosim simulation="$ROOT/build/seq/refbuf_seq_cosim.so"

.include "$ROOT/benches/frame_stimulus.spice"

.control
set num_threads=1
save v(vdd_pin) v(pd) v(refin_src) v(refout) v(ready) v(xrefbuf.kick)
tran 0.1n 5.6u 0 0.5n
let kick = v(xrefbuf.kick)
set wr_singlescale
set wr_vecnames
wrdata frame.dat v(vdd_pin) v(pd) v(refin_src) v(refout) v(ready) kick
.endc
.end
