.subckt refbuf_bias IBIAS PD PDI PDB VBN VBP VBT VDD VSS

* LOW-VOLTAGE CASCODE MIRROR
* IBIAS lands on the cascode gates (VBC). The resistor drops about 0.32 V to VBN,
* which holds xmin and every leg mirror 90 mV (ff, 85 C) to 185 mV (ss, -40 C)
* out of triode with no second bias current.
xrcas IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=32
xcin VBN IBIAS min VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13 ; gm/ID 15
xmin min VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5 ; gm/ID 12, long for matching

* 1X LEG INTO THE VBP DIODE
xcleg VBP IBIAS mleg VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13 ; copy of xcin
xmleg mleg VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5 ; copy of xmin
xpdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8 ; gm/ID 10, density of the load

* 1X LEG INTO THE TAIL DIODE
xcleg2 VBT IBIAS mleg2 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13 ; copy of xcin
xmleg2 mleg2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5 ; copy of xmin
xtdiode VBT VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8 ; density of the tail

* PD INPUT BUFFER
* The first PMOS is standard Vt, because an lvt device keeps 0.59 V of VSG under a
* 0.7 VDD high at ff, 85 C. Its long NMOS moves the trip point up to 0.38 to 0.48 VDD,
* clear of a 0.3 VDD low.
* The second PMOS and every pull-up and clamp that must act while the supply ramps are
* lvt, because standard-Vt devices do nothing below about 0.9 V at slow and cold while
* the lvt load and pair already conduct. Those off while awake are 1 um long, where an
* lvt device leaks about 6 nA/um at ff, 85 C against 0.4 uA/um at 0.35 um.
xbufp1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufn1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=3 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xbufp2 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.00 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufn2 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PDI follows a fast supply ramp through the MIM before any PMOS conducts. Without it,
* PDI lagged a 200 ns ramp at slow and cold by up to half the supply.
xcpdi PDI VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 300 fF

* POWER-DOWN SWITCHES
xsib IBIAS PDI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.00 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks the bench current
xsvbn VBN PDI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsmin min PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsmleg mleg PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsmleg2 mleg2 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsvbp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvbt VBT PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends refbuf_bias
