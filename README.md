# gayal-refbuf

gayal-refbuf is a power-gated reference buffer hard macro on SKY130 for the column ADC bank of a CMOS image sensor. A two-stage Miller OTA in unity gain copies REFIN (0.3 to 0.55 V behind 1 kOhm) onto REFOUT, which drives the comparator inputs, modelled as 50 ohm of res_generic_po into 5 pF of cap_mim_m3_1. It powers down between frames. On wake-up a kicker runs the bias mirror at four times its current into speed-up diodes, so the bias nodes charge four times faster at their own voltages, and a small clocked sequencer raises READY once REFOUT has settled. For high-gain readout HG switches REFOUT to a second level, REFIN x k/8 with k from 7 to 4 set by GSEL, taken from a resistor string in front of the OTA.

Every device is sized by gm/ID from tables that the project sweeps itself in ngspice (gmid/).

```
 IBIAS ---> [bias mirror, PD buffer ] --VBN, VBC--> [kicker 3 legs] <-- KICK
 PD ------> [and PD switches         ] --VBP------------------+
                 | PDI                                        |
 REFIN ---> [level: string, ] INP [stage 1: PMOS pair ] OUT1 [stage 2: NMOS CS   ] --+--> REFOUT
            [foot, 5-way mux] INN [NMOS mirror, tail  ] ---> [PMOS load, Cc + Rz ]   |
                  ^            ^                                                     |
                  |            +------------------- unity-gain feedback -------------+
                  | SELECT8..4, FOOT
 CLK, PDI, HG, GSEL -> [sequencer refbuf_seq] --> KICK, READY
```

## Pins

| Pin | Direction | Level | Function | Metal, edge |
|---|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply | met4, three full-height straps |
| VSS | ground | 0 V | | met4, three full-height straps |
| REFIN | input | 0.3 to 0.55 V, 1 kOhm source | reference to copy | met2, top |
| REFOUT | output | REFIN or REFIN x k/8, 0 V in power-down | reference line, 5 pF behind 50 ohm | met2, top |
| IBIAS | input | 10 uA into the pin | bench bias current | met3, top |
| PD | input | CMOS, active high | power-down | met2, bottom |
| CLK | input | 10 MHz CMOS | sequencer clock | met2, bottom |
| HG | input | CMOS, sampled on CLK | low: REFIN; high: the second level | met2, bottom |
| GSEL1, GSEL0 | input | CMOS, static per frame | second level k = 7, 6, 5, 4 for codes 00, 01, 10, 11 | met2, bottom |
| READY | output | CMOS | high once REFOUT has settled after PD falls | met2, bottom |

The datasheet gives each pin's position.

## Macro

![Drawn macro](doc/img/refbuf_macro_layout.png)

The macro is 187 by 215.5 um (40,298 um2), with 2,629 fF of extracted wiring capacitance (run AD). layout/refbuf.tcl places the drawn core, the kicker, the level block, the routed sequencer (its GDS read as a cell) and the READY clamp, and joins them with short straight tracks. INP crosses straight from the level block to the input pair, the kicker sits in the corner under the core's bias tracks, and the sequencer sits under the level block inside a p-tap ring with an n-well ring on the sides that face the analog blocks. VDD and VSS are full-height met4 straps, and nothing in the macro or its LEF is on met5, which stays free for the integrator's grid. Magic writes the LEF abstract (build/layout/refbuf.lef).

## Results

Every analog block is drawn in Magic from the kit's generators: the OTA core (bias mirror, both stages, Cc and Rz), the kicker and the level block. Every bench simulates them as extracted, and each block also has a configuration of its own with one row on the block alone. The whole macro has a configuration too (signoff/refbuf_macro.toml), which runs the frame on its extraction at every corner, with the sequencer's cells as drawn in it. The sequencer goes through the stock OpenROAD flow on sky130hd. Its routed netlist runs on the kit's cell transistors, each cell extracted from the kit's own layout, in the supply, power-down, frame, wake, power-up and level-change (hg) benches at every corner, and is co-simulated through Verilator in a frame of its own (cosim). A Python model of the core and the level block, fed by runs of the extracted blocks at each corner, predicts the settling, the wake and the level change.

Every row of the specification and every own row is met at the locked corners, with every planted fault caught, and all five configurations end SIGNOFF PASS (run AD). signoff/pending holds two misses at crossings of the ranges outside the locked corners (below), and the macro's Liberty view, Verilog stub and wrapper flow, which are not built yet.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Open-loop DC gain | at least 64 dB | 70.2 dB | ff_hot, REFIN 0.3 V | extracted |
| Phase margin, kicker off and on | at least 55 deg | 66.6 deg | ff_hot, kick 1 | extracted |
| Gain margin, kicker off and on | at least 10 dB | 15.6 dB | ff_hot, kick 1 | extracted |
| Closed-loop peaking, kicker off and on | at most 2 dB | under 1e-10 dB | every corner | extracted |
| Rising step settling to 1 mV | at most 150 ns | 80.0 ns | ss_hot | extracted |
| Falling step settling to 1 mV | at most 150 ns | 71.3 ns | ff_hot | extracted |
| Supply current, kicker off | at most 500 uA | 206 uA | tt | cells |
| Power-down current | at most 1000 nA | 179 nA | ff_hot | cells |
| PD falling to settled and READY high | at most 2000 ns | 572 ns | ss_cold | cells |
| The same, within the wake budget | at most 1000 ns | 572 ns | ss_cold | cells |
| PD falling to REFOUT within 1 mV | at most 2000 ns | 311 ns | ss_cold, REFIN 0.55 V | cells |
| Wake with KICK held low over the kicked wake | at least 1.1 | 1.27 | ss_cold, worse clock phase | cells |
| Offset sigma, 30 samples | at most 2.5 mV | 1.31 mV | ss_cold, REFIN 0.55 V | extracted |
| Whole circuit, step each way, typical | at most 150 ns | 65.1 ns | tt | cells |
| Whole circuit, step each way | at most 150 ns | 80.0 ns | ss_hot | cells |
| REFOUT error once READY is high | at most 1000 uV | 103 uV | ff_hot | cells |
| Co-simulated frame: wake, steps, error at READY | 2000 ns, 150 ns, 1000 uV | 571 ns, 80.0 ns, 102 uV | ss_cold, ss_hot, ff_hot | cosim |
| Power-up, PD held: REFOUT over the whole ramp | at most 50 mV | 45.3 mV | ss_cold, 200 ns ramp | cells |
| Power-up, PD held: READY above 0.6 V of supply | at most 10 % | 4.8 % | ff_hot, 200 ns ramp, flops at 1 | cells |
| Power-up: READY after REFOUT settled | at least 0 ns | 244 ns | ss_hot | cells |
| Second level: ratio against k/8, every code | within 1 % | 0.34 % | ss_hot | extracted |
| Second level: HG change to 1 mV from its CLK edge | at most 150 ns | 113 ns | ss_hot, REFIN 0.55 V, to 4/8 | cells |
| Second level: REFIN current, HG low and in power-down | at most 10 nA | 0.30 nA | ff_hot | cells |
| Second level: DC gain at 4/8, REFIN 0.3 V | at least 54 dB | 56.8 dB | ff_hot | extracted |
| Second level: phase margin at 4/8, kicker off and on | at least 55 deg | 63.2 deg | ff_hot, kick 1 | extracted |
| Second level: wake into 4/8 | at most 1000 ns | 572 ns | ss_cold | cells |
| Second level: REFOUT error once READY is high, HG landing late in a wake | at most 1000 uV | 156 uV | ff_hot, REFIN 0.55 V | cells |
| Second level: wake with HG landing on the fifth or sixth edge | at most 2000 ns | 752 ns | ss_cold | cells |
| Model against extracted settling | at most 15 % | 1.6 % | ff_hot | model |
| Model against the analog wake | at most 25 % | 10.0 % | ss_hot | model |
| Model against the level change | at most 15 % | 1.5 % | ss_cold | model |
| Sequencer bench failures, unknown outputs, early READY | 0, 0, 0 | 0, 0, 0 | Icarus | RTL |
| Routed sequencer: violations, setup, hold slack | 0, at least 0, at least 0 | 0, 75.9 ns, 0.207 ns | slow and fast Liberty, 5 % derate | routed layout |
| Output noise, 1 Hz to 10 MHz (stretch, from .noise) | at most 150 uVrms | 106 uVrms | ff_hot | extracted |
| Output noise at 4/8 (stretch, from .noise) | at most 150 uVrms | 118 uVrms | ff_hot | extracted |
| Settling in every mismatch sample (stretch) | at most 150 ns | 80.3 ns | ss_cold | extracted |
| Drawn core alone: DC gain | at least 64 dB | 70.2 dB | ff_hot | extracted |
| Drawn kicker alone: VBP first within 1 mV, KICK held low over a 250 ns kick | at least 1.3 | 1.48 | ss_cold, REFIN 0.55 V | extracted |
| Drawn level block alone: INP slope against k/8, every code | within 1 % | 0.39 % | ss_hot | extracted |
| Whole macro drawn: PD falling to settled and READY high | at most 2000 ns | 572 ns | ss_cold, REFIN 0.3 V | macro |

The figures are from run AD, `bash .ci/run` on a fresh clone of commit 87b50e2 on 2026-12-26, whose `signoff run` of signoff/refbuf.toml, signoff/refbuf_ota.toml, signoff/refbuf_kicker.toml, signoff/refbuf_level.toml and signoff/refbuf_macro.toml each ended SIGNOFF PASS with zero DRC errors and an LVS match for every drawn block and the macro. Cells means the extracted blocks with the routed sequencer on the kit's cell transistors, cosim the same with the sequencer in Verilator, and macro the whole drawn macro extracted, with the sequencer's cells as drawn in it. The power-up rows run with ramps of 200 ns and 20 us from 0.3 V, a bench current that follows the supply, and every flop started at 0 and at 1. A ramp from 0 V fails the 50 mV limit on REFOUT, and so does the full bench current flowing while the supply ramps (ss_cold, 200 ns from 0.3 V). At ss_cold a ramp from 0 V of 200 ns or less also fails the 10 % limit on READY. doc/datasheet.rst gives every row with its corner, source and run, and the design review defines the runs.

Outside the locked corners, at ss, 1.62 V, -40 C with low resistors and capacitors, REFOUT reaches 55.3 mV during the 200 ns ramp with PD held, above the 50 mV of its row. At ff, 1.62 V, 85 C the DC gain at 4/8 with REFIN 0.3 V is 49.8 dB, under the 54 dB of its row. Both come from run Z, `make crossings` at commit bc64aef with every analog block extracted, in which every other row held at the four crossings. Both stand in signoff/pending, and the design notes give the causes.

The drawn core is 24,473 um2 with 1,349 fF of extracted wiring capacitance, the kicker 2,561 um2 with 3.5 fF on VBP and 3.0 fF on VBT, and the level block 1,508 um2 with 5.6 fF on INP (run AD, from the extracted layouts).

![Drawn core](doc/img/refbuf_layout.png)

![Drawn kicker](doc/img/refbuf_kicker_layout.png) ![Drawn level block](doc/img/refbuf_level_layout.png)

doc/datasheet.rst has the pins, operation, the model and the plots. doc/design_review.rst holds the review tables and doc/design_notes.rst the design failures met so far, with the runs at the crossings of the ranges.

## Build and test

On a fresh machine with the tools below:

    make          # builds every view and runs the whole circuit once at typical
    make test     # pytest, the sequencer bench, every signoff configuration, then signoff/pending

`make test` runs the three drawn blocks' configurations (signoff/refbuf_ota.toml, signoff/refbuf_kicker.toml, signoff/refbuf_level.toml), then signoff/refbuf.toml and last the whole macro's, signoff/refbuf_macro.toml. It prints the figures shown beside the blocks' rows: VBT's speed-up, the release steps, and the wiring on VBP, VBT and INP. pytest reads the built macro's GDS and LEF and fails on any shape on met5 or via4.

Other targets: `make flow` takes the sequencer through the stock OpenROAD flow into build/flow and writes its routed netlist for ngspice, `make layout` draws the core, the kicker, the level block and then the macro with its LEF into build/layout (`make layout-ota`, `make layout-kicker`, `make layout-level` and `make layout-macro` redraw one each), `make sizes` prints the gm/ID sizing table, `make plots` redraws the datasheet plots from the last `make signoff`, `make layout-png` redraws the layout pictures, `make gmid-plots` redraws the gm/ID curves, `make signoff-schematic` runs the rows with every drawn block and the sequencer's cells back on their netlists, and `make crossings` runs the block benches and the drawn blocks' own rows at the crossings of the ranges from the configurations in sweeps/ (outside CI, 41 min on 8 cores in run Z).

## CI time

`.ci/run` on a fresh clone of commit 87b50e2 with an empty HOME took 65 min 50 s of wall time on this machine's 8 cores (run AD), and ended SIGNOFF PASS for all five configurations. The refbuf configuration took 2940 s for its rows and 52 s for its ten faults, the three drawn blocks' configurations under 20 s each, faults included, and the macro's configuration about 11 min, of which its frame took 628 s. The rest went to the gm/ID sweeps, the OpenROAD flow, the Verilator builds, the layout, pytest and the sequencer's benches. For about 14 min in the second half of the refbuf rows, six runs of the stock flow on the sequencer (two threads each, a synthesis study, not kept) ran beside it, so those rows' time is overstated by an amount that was not measured.

The refbuf rows cost about 350 CPU minutes (hg 129, power-up 82, frame 71 and wake 41) and the macro's frame 75, against about 134 and 32 in run AA, read from the run folders' file times. Three things moved them.

- The hg bench simulates two more wakes, with 6.2 us of record against 3.7 us.
- This machine ran slower than in run AA. The macro's frame, whose deck is unchanged, took up to 10.3 min a run against 4.6 min, far more than the sequencer's share below.
- The re-routed sequencer has 68 cells against 56. Side by side, a wake bench at tt took 252 s on it against 230 s on the earlier routed netlist (two ``signoff sim`` runs in a scratch configuration, not kept), so it costs about a tenth.

At run AD's CPU minutes the whole of CI would take about 4 hours on 2 cores, over the 120-minute limit. That is an estimate, not a run.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Magic, Yosys, OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` (sky130hd platform), the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and KLayout's Python module for the layout pictures (under `$PYTHON_EXE`, and beside matplotlib under `python3` for the macro's picture with its block names). `.ci/run` installs the Python packages and checks for the rest.

It also needs `signoff`, the sign-off command that judges the project against its locked limits. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
