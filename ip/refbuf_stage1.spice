.subckt refbuf_stage1 INP INN OUT1 VBT PDI VDD VSS

* TAIL
xtail tail VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=51.22 l=2 nf=2 ad=7.43 as=14.85 pd=51.8 ps=103.6 ; 2 units of the tail diode

* INPUT PAIR
* INN sits on the diode side, so INN to REFOUT is inverting through stage 2.
* The n-well goes to VDD, not to the tail. The body effect then raises VSG by about
* 0.2 V at REFIN = 0.3 V, ff, 85 C, where the pair would otherwise keep 0.25 V of VSD,
* and by about 0.06 V at REFIN = 0.55 V, slow and cold, where the tail needs the room.
xinn d1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=105.08 l=3 nf=4 ad=15.24 as=22.85 pd=106.24 ps=159.36 ; gm/ID 13, 315 um2 for offset
xinp OUT1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=105.08 l=3 nf=4 ad=15.24 as=22.85 pd=106.24 ps=159.36 ; gm/ID 13, 315 um2 for offset

* MIRROR LOAD
xmird d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=38.78 l=2 nf=2 ad=5.62 as=11.25 pd=39.36 ps=78.72 ; gm/ID 20, low VGS leaves the pair its VSD
xmiro OUT1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=38.78 l=2 nf=2 ad=5.62 as=11.25 pd=39.36 ps=78.72 ; 78 um2 for offset

* POWER-DOWN CLAMPS
* The tail goes to VSS, not VDD, so that REFIN cannot turn the pair on.
xstail tail PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd1 d1 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsout1 OUT1 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends refbuf_stage1
