.subckt refbuf_kicker KICK PDI VBN VBC VBP VBT VDD VSS

* KICK GATED BY THE BUFFERED PD
* en = KICK and not PDI. The lvt pull-down on PDI and the lvt pull-up of enb
* hold the kicker off from the first few hundred mV of a supply ramp, while
* the sequencer's cells do not work yet.
xinvp kickb KICK VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn kickb KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xnorp1 norm PDI VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp2 en kickb norm VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn1 en PDI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn2 en kickb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenp enb en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASCODE GATE SWITCH
* The pass PMOS is lvt to pass VBC at slow and cold, and long to cut its leakage.
xtgn VBC en gate VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp VBC enb gate VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLOW RELEASE
* The legs fade out over about 100 ns, after the diode switches below have
* opened. A fast turn-off pulls charge out of VBN through the mirror gates and
* dips every 1x leg, which moved REFOUT by 2 to 3 mV.
xrel gate enb relm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrelm relm VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 0.3 uA
xgpd gate PDI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LEGS INTO THE LOAD'S SPEED-UP DIODE
xcp1 dp gate midp1 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xmp1 midp1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5
xcp2 dp gate midp2 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xmp2 midp2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5
xcp3 dp gate midp3 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xmp3 midp3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5

* LEGS INTO THE TAIL'S SPEED-UP DIODE
xct1 dt gate midt1 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xmt1 midt1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5
xct2 dt gate midt2 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xmt2 midt2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5
xct3 dt gate midt3 VSS sky130_fd_pr__nfet_01v8 w=6.21 l=1 nf=1 ad=1.8 as=1.8 pd=13 ps=13
xmt3 midt3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.46 l=2 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5

* SPEED-UP DIODES
* Three units of each bias diode carry the three legs, so a kicked bias node
* sits at its 1x voltage with four times the current and gm, and the stages
* keep their currents. Only the legs are kicked, so the release leaves no step.
xdp1 dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8
xdp2 dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8
xdp3 dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8
xdt1 dt dt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8
xdt2 dt dt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8
xdt3 dt dt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25.61 l=2 nf=1 ad=7.43 as=7.43 pd=51.8 ps=51.8

* DIODE SWITCHES
* At PD falling the bias nodes start at VDD, where only the PMOS half passes.
* Each PMOS has a dummy of half its width on the bias side, driven the other
* way, which takes back its channel charge when it opens. Off while awake, so
* the PMOS are long.
xswpn dp en VBP VSS sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswpp dp enb VBP VDD sky130_fd_pr__pfet_01v8_lvt w=4.00 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmp VBP en VBP VDD sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswtn dt en VBT VSS sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswtp dt enb VBT VDD sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmt VBT en VBT VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIODE PULL-UPS
* Off only while kicked.
xupp dp en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupt dt en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN SWITCHES
* With VBN and the cascode gates both low, nothing else holds the midpoints.
xsp1 midp1 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 midp2 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp3 midp3 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst1 midt1 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2 midt2 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst3 midt3 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends refbuf_kicker
