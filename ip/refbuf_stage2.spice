.subckt refbuf_stage2 OUT1 OUT VBP PDI VDD VSS

* COMMON SOURCE AND LOAD
* xcs is short to keep C1 near 1 pF. Its gm/ID of 21.7 puts its VGS on that of the
* mirror diode (L = 2 um), within 5 mV at every corner, so there is no systematic offset.
xcs OUT OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=470.08 l=0.5 nf=16 ad=68.16 as=76.68 pd=474.72 ps=534.06 ; 150 uA, gm 3.3 mS
xload OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=384.15 l=2 nf=15 ad=59.42 as=59.42 pd=414.4 ps=414.4 ; 15 units of the VBP diode

* MILLER COMPENSATION
* Rz puts the zero near p2 = gm6 / (CL + C1 (1 + CL/Cc)) with C1 about 1.2 pF.
xrz OUT1 cz VSS sky130_fd_pr__res_high_po_1p41 l=7.45 ; 2.0 kOhm
xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, fu near 11 MHz

* POWER-DOWN CLAMP
* During a fast supply ramp INN couples REFOUT to VDD through the pair's gate and
* n-well, so the clamp is lvt and wide enough to sink a few uA from about 0.6 V.
xsout OUT PDI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20.00 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.ends refbuf_stage2
