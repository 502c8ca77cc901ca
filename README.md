# gayal-refbuf

gayal-refbuf is a power-gated reference buffer hard macro on SKY130 for the column ADC bank of a CMOS image sensor. A two-stage Miller OTA in unity gain copies REFIN (0.3 to 0.55 V behind 1 kOhm) onto REFOUT, which drives the comparator inputs, modelled as 50 ohm of res_generic_po into 5 pF of cap_mim_m3_1. It powers down between frames. On wake-up a kicker runs the bias at four times its current, and a small clocked sequencer raises READY once REFOUT has settled.

Every device is sized by gm/ID from tables that the project sweeps itself in ngspice (gmid/).

```
 IBIAS ---> [bias mirror, PD buffer ] --VBN, VBC--> [kicker 3 legs] <-- KICK
 PD ------> [and PD switches         ] --VBP------------------+
                 | PDI                                        |
 REFIN ---> INP [stage 1: PMOS pair  ] OUT1 [stage 2: NMOS CS   ] --+--> REFOUT
            INN [NMOS mirror, tail   ] ---> [PMOS load, Cc + Rz ]   |
             ^                                                      |
             +------------------- unity-gain feedback --------------+
 CLK, PDI -> [sequencer refbuf_seq] --> KICK, READY
```

## Results

The OTA core (bias mirror, both stages, Cc and Rz) is drawn in Magic and every bench simulates it as extracted by signoff. The kicker and the sequencer's kit output buffers stay netlists, which is why signoff words each row of refbuf.toml "met on the schematic". The sequencer runs as RTL in Verilator co-simulation.

| Row | Limit | Schematic | Extracted core | Where (extracted) |
|---|---|---|---|---|
| Open-loop DC gain | at least 64 dB | 70.2 dB | 70.2 dB | ff_hot, REFIN 0.3 V |
| Phase margin, kicker off and on | at least 55 deg | 67.5 deg | 67.3 deg | ff_hot, kick 0, REFIN 0.55 V |
| Gain margin, kicker off and on | at least 10 dB | 14.5 dB | 15.1 dB | ss_hot, kick 1, REFIN 0.55 V |
| Closed-loop peaking, kicker off and on | at most 2 dB | under 1e-10 dB | under 1e-10 dB | every corner |
| Rising step settling to 1 mV | at most 150 ns | 82.0 ns | 82.9 ns | ss_hot |
| Falling step settling to 1 mV | at most 150 ns | 74.3 ns | 71.4 ns | ss_hot |
| Supply current, kicker off | at most 500 uA | 198 uA | 198 uA | tt |
| Power-down current (sequencer logic not on transistors yet) | at most 1000 nA | 158 nA | 159 nA | ff_hot |
| PD falling to settled and READY high | at most 2000 ns | 1126 ns | 1171 ns | ss_cold |
| PD falling to REFOUT within 1 mV | at most 2000 ns | 684 ns | 690 ns | ss_hot, REFIN 0.55 V |
| Offset sigma, 30 samples | at most 2.5 mV | 1.34 mV | 1.27 mV | ss_cold, REFIN 0.55 V |
| Offset sigma, 300 samples | | 1.04 mV (run B) | 1.17 mV (run F) | ss_cold, REFIN 0.55 V |
| Whole circuit, step each way, typical | at most 150 ns | 64.7 ns | 66.3 ns | tt |
| Whole circuit, step each way | at most 150 ns | 82.0 ns | 82.9 ns | ss_hot |
| REFOUT error once READY is high | at most 1000 uV | 0.01 uV | 0.02 uV | ff_hot |
| Input pair VSD above Vdsat | at least 50 mV | 224 mV | 224 mV | ff_hot, REFIN 0.3 V |
| Tail VSD above Vdsat, kicker off and on | at least 50 mV | 126 mV | 126 mV | ss_cold, kick 1, REFIN 0.55 V |
| PD rising to READY falling | at most 10 ns | 3.3 ns | 5.6 ns | ss_hot |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | 0, 0 | Icarus |
| Output noise, 1 Hz to 10 MHz (stretch, from .noise) | at most 150 uVrms | 105 uVrms | 106 uVrms | ff_hot |
| Settling in every mismatch sample (stretch) | at most 150 ns | 79.8 ns | 83.1 ns | ss_cold |
| Drawn core alone: DC gain | at least 64 dB | | 70.2 dB (run E) | ff_hot, REFIN 0.3 V |

Unless marked, the schematic column is run C and the extracted column run D, both on 2026-12-25.

- Run C is `make signoff-schematic`, the rows of signoff/refbuf.toml on the OTA's schematic.
- Run D is `signoff run signoff/refbuf.toml` (`make signoff`), which ended SIGNOFF OPEN, with only the pending rows failing.
- Run E is `signoff run signoff/refbuf_ota.toml`, which ended SIGNOFF PASS: zero DRC errors, an LVS match, and the DC gain met at every corner.
- Run F is `signoff sim signoff/refbuf.toml offset --corner ss_cold --samples 300` on the extracted core, and run B the same on the schematic design before the review of the whole circuit.

The drawn core is 24,119 um2 with 1,308 fF of extracted wiring capacitance (run E, from the extracted layout).

![Drawn core](doc/img/refbuf_layout.png)

The model and the sequencer's OpenROAD flow are not built yet. signoff/pending lists them with every other open item, and CI prints that list.

doc/datasheet.rst has the pins, operation, budgets and plots. doc/design_review.rst holds the review tables and doc/design_notes.rst the design failures met so far, with the runs at the crossings of the ranges.

## Build and test

On a fresh machine with the tools below:

    make          # builds every view and runs the whole circuit once at typical
    make test     # pytest, the sequencer bench, both signoff configurations, then signoff/pending

Other targets: `make layout` draws the core into build/layout, `make sizes` prints the gm/ID sizing table, `make plots` redraws the datasheet plots from the last `make signoff`, `make layout-png` redraws the layout picture, `make gmid-plots` redraws the gm/ID curves, `make signoff-schematic` runs the rows on the OTA's schematic, and `make crossings` runs the block benches at the crossings of the ranges (outside CI).

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Magic, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and KLayout's Python module under `$PYTHON_EXE` for the layout picture. `.ci/run` installs the Python packages and checks for the rest.

It also needs `signoff`, the sign-off command that judges the project against its locked limits. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
