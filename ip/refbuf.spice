.subckt refbuf REFIN REFOUT IBIAS PD CLK HG GSEL1 GSEL0 READY VDD VSS

* INN is tied to REFOUT, so the OTA runs in unity gain.
xlevel REFIN inp select8 select7 select6 select5 select4 foot VDD VSS refbuf_level
xota inp REFOUT REFOUT IBIAS PD pdi vbn vbp vbt VDD VSS refbuf_ota
xkicker kick pdi vbn IBIAS vbp vbt VDD VSS refbuf_kicker
xseq CLK pdi HG GSEL1 GSEL0 kick READY select8 select7 select6 select5 select4 foot VDD VSS refbuf_seq

* READY PULL-DOWN
* A flop can power up at 1, and the cells do nothing useful below about 0.9 V,
* so the lvt clamp on the buffered PD holds READY low from the start of a ramp.
xready READY pdi VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends refbuf
