.subckt refbuf_level REFIN INP SELECT8 SELECT7 SELECT6 SELECT5 SELECT4 FOOT VDD VSS

* STRING
* 48 kOhm in eight 6.0 kOhm units of 1.41 um poly (about 0.6 % unit matching).
* k = 4 is the slowest code: its tap sees 12 kOhm, which with the 0.3 pF at INP
* is about 4 ns, and its thermal noise is 14 nV/rtHz. The top unit is 1 kOhm short,
* so the specified source completes it and every tap is k/8 of the source itself.
xr8 REFIN tap7 VSS sky130_fd_pr__res_high_po_1p41 l=20.61 ; 5.0 kOhm, plus the 1 kOhm source
xr7 tap7 tap6 VSS sky130_fd_pr__res_high_po_1p41 l=24.95 ; 6.0 kOhm
xr6 tap6 tap5 VSS sky130_fd_pr__res_high_po_1p41 l=24.95
xr5 tap5 tap4 VSS sky130_fd_pr__res_high_po_1p41 l=24.95
xr4 tap4 tap3 VSS sky130_fd_pr__res_high_po_1p41 l=24.95
xr3 tap3 tap2 VSS sky130_fd_pr__res_high_po_1p41 l=24.95
xr2 tap2 tap1 VSS sky130_fd_pr__res_high_po_1p41 l=24.95
xr1 tap1 bottom VSS sky130_fd_pr__res_high_po_1p41 l=24.95

* FOOT SWITCH
* About 40 to 55 ohm, which moves the 4/8 tap by about 0.1 %. Off, it leaks well
* under a nA from REFIN, so the first level and power-down leave REFIN unloaded.
xfoot bottom FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=20.00 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* MUX
* Every level is 0.55 V or less, so a plain NMOS passes it with over 1 V of VGS.
* 0.4 to 0.7 kOhm is small beside the tap, and its channel charge is a few fC.
xs8 INP gate8 REFIN VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7 INP gate7 tap7 VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 INP gate6 tap6 VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 INP gate5 tap5 VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 INP gate4 tap4 VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH DRIVERS
* The sequencer changes the selects together on one CLK edge. Each driver closes
* its switch 0.5 to 0.8 ns after its select rises and opens it 1.6 to 2.6 ns after
* it falls, through the long pull-down, so the new path makes before the old breaks.
* At L = 0.15 um the five drivers leaked about 260 nA at ff, 85 C, so they are
* 0.35 um long.
xinvn8 selectb8 SELECT8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp8 selectb8 SELECT8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvn8 gate8 selectb8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow off
xdrvp8 gate8 selectb8 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast on
xinvn7 selectb7 SELECT7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp7 selectb7 SELECT7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvn7 gate7 selectb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow off
xdrvp7 gate7 selectb7 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast on
xinvn6 selectb6 SELECT6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp6 selectb6 SELECT6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvn6 gate6 selectb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow off
xdrvp6 gate6 selectb6 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast on
xinvn5 selectb5 SELECT5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp5 selectb5 SELECT5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvn5 gate5 selectb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow off
xdrvp5 gate5 selectb5 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast on
xinvn4 selectb4 SELECT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp4 selectb4 SELECT4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvn4 gate4 selectb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow off
xdrvp4 gate4 selectb4 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast on

.ends refbuf_level
