.subckt refbuf_kicker KICK PDI VBN VBC VBP VDD VSS

* CASCODE GATE SWITCH
* The legs are switched at their cascode gates, so each mirror stays on its own
* VBN gate and pulls its midpoint to VSS while the leg is off.
* The inverter is off in power-down, so it is standard Vt. The pass PMOS must be lvt to
* pass VBC at slow and cold, where the NMOS half is off, and is long to cut its leakage.
xinvp kickb KICK VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn kickb KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xtgn VBC KICK gate VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp VBC kickb gate VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgoff gate kickb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* THREE LEGS LIKE THE 1X LEG
xc1 VBP gate mid1 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xm1 mid1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5
xc2 VBP gate mid2 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xm2 mid2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5
xc3 VBP gate mid3 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xm3 mid3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5

* POWER-DOWN SWITCHES
* With VBN and the cascode gates both low, nothing else holds the midpoints.
xs1 mid1 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 mid2 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 mid3 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwgate gate VSS 10f

.ends refbuf_kicker
