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

All figures come from the schematic (transistor netlists with junction areas and estimated wire loads). No layout is drawn yet, so none is from an extracted layout. The sequencer runs as RTL in Verilator co-simulation, with its outputs driven through kit buffers on transistors.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| Open-loop DC gain | at least 64 dB | 70.2 dB | ff_hot, REFIN 0.3 V | R1 |
| Phase margin, kicker off and on | at least 55 deg | 68.6 deg | ff_hot, kick 0, REFIN 0.55 V | R1 |
| Rising step settling to 1 mV | at most 150 ns | 81.8 ns | ss_hot | R1 |
| Falling step settling to 1 mV | at most 150 ns | 73.1 ns | ss_hot | R1 |
| Supply current, kicker off | at most 500 uA | 188 uA | tt | R1 |
| Power-down current (sequencer logic not on transistors yet) | at most 1000 nA | 156 nA | ff_hot | R1 |
| PD falling to settled and READY high | at most 2000 ns | 1126 ns | every corner | R1 |
| Offset sigma, 30 samples | at most 2.5 mV | 0.84 mV | ss_cold, REFIN 0.55 V | R1 |
| Offset sigma, 300 samples | | 1.04 mV | ss_cold, REFIN 0.55 V | R2 |
| Whole circuit, step each way, typical | at most 150 ns | 64.6 ns | tt | R1 |
| Whole circuit, step each way | at most 150 ns | 81.8 ns | ss_hot | R1 |
| REFOUT error once READY is high | at most 1000 uV | 0.04 uV | ff_hot | R1 |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | R1 |
| Output noise, 1 Hz to 10 MHz (stretch, from .noise) | at most 150 uVrms | 105 uVrms | ff_hot | R1 |
| Settling in every mismatch sample (stretch) | at most 150 ns | 79.1 ns | ss_cold | R1 |

- R1 is `signoff run signoff/refbuf.toml` (`make signoff`) on 2026-12-25 at the four locked corners, which ended SIGNOFF OPEN.
- R2 is `signoff sim signoff/refbuf.toml offset --corner ss_cold --samples 300` on the same design.

The model, the sequencer's OpenROAD flow and the drawn core are not built yet. signoff/pending lists them with every other open item, and CI prints that list.

doc/datasheet.rst has the pins, operation, budgets and plots. doc/design_review.rst holds the review table and doc/design_notes.rst the design failures met so far.

## Build and test

On a fresh machine with the tools below:

    make          # builds every view and runs the whole circuit once at typical
    make test     # pytest, the sequencer bench, signoff run signoff/refbuf.toml, then signoff/pending

Other targets: `make sizes` prints the gm/ID sizing table, `make plots` redraws the datasheet plots from the last `make signoff`, and `make gmid-plots` redraws the gm/ID curves.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest. `.ci/run` installs the Python packages and checks for the rest.

It also needs `signoff`, the sign-off command that judges the project against its locked limits. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
