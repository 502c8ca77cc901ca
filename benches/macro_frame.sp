refbuf macro frame, drawn and extracted, two wakes, steps each way, power-down during a step

* The macro comes from its extraction, with the sequencer's cells as drawn.
.param vref=0.3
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
