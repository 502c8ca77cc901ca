* Two cells in one file, as signoff writes cells.spice
.subckt refbuf_ota INP INN OUT IBIAS PD PDI VBN VBP VBT VDD VSS
Cw0 VBP VSS 100f
.ends refbuf_ota

.subckt refbuf_kicker KICK PDI VBN VBC VBP VBT VDD VSS
X0 dp en VBP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Cw0 VBP VSS 12.5f
Cw1 VBT vbp 2e-15
Cw2 dp VBP 0.0105p
cw3 VBT VDD 7.5e-15
Cw4 en VSS 3f
.ends refbuf_kicker
