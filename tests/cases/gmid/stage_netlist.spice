* stage
.subckt refbuf_stage1 vdd vss inp inn out1 vbp pd
xpair_p tail inp d1 tail sky130_fd_pr__pfet_01v8_lvt w=150.4 l=2 nf=8
+ ad=1 as=1 pd=2 ps=2 ; pair
xres a b sky130_fd_pr__res_high_po_0p35 l=10
xsw tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
