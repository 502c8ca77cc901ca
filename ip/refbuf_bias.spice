.subckt refbuf_bias IBIAS PD PDI PDB VBN VBP VDD VSS

* LOW-VOLTAGE CASCODE MIRROR
* IBIAS lands on the cascode gates (VBC). The resistor drops about 0.25 V to VBN,
* which holds xmin and every leg mirror 0.1 V out of triode with no second bias current.
xrcas IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=26
xcin VBN IBIAS min VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13 ; gm/ID 15
xmin min VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5 ; gm/ID 12, long for matching

* 1X LEG INTO THE VBP DIODE
xcleg VBP IBIAS mleg VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13 ; copy of xcin
xmleg mleg VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5 ; copy of xmin
xpdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8 ; gm/ID 10, density of the tail and load

* PD INPUT BUFFER
* Both PMOS are standard Vt. In the first, a 0.7 VDD high then leaves it off at ff, 85 C,
* and its long NMOS moves the trip point up to 0.40 to 0.52 VDD, clear of a 0.3 VDD low.
* A short pfet_01v8_lvt leaks 0.4 uA/um at ff, 85 C, so logic keeps to standard Vt.
xbufp1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp2 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN SWITCHES
* xsvbp is standard Vt so that it does not leak into the VBP diode while awake.
xsib IBIAS PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks the bench current
xsvbn VBN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsmin min PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsmleg mleg PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsvbp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
cwvbc IBIAS VSS 20f
cwvbn VBN VSS 20f
cwvbp VBP VSS 60f ; runs to the tail, the load and the kicker
cwpdi PDI VSS 30f

.ends refbuf_bias
