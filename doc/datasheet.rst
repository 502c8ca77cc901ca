gayal-refbuf datasheet
======================

gayal-refbuf buffers a bench reference onto the heavily loaded reference line of a column ADC bank. It settles a 0.25 V step to within 1 mV in under 150 ns, powers down between frames, and flags READY once its output has settled after a wake-up.

Every figure below names its source and its run. The OTA (bias mirror, both stages, Cc and Rz) is drawn in Magic, and signoff simulates its extracted netlist with the SKY130 models at the locked corners. The kicker is simulated from its netlist. The sequencer is routed by the stock OpenROAD flow and runs either on the kit's cell transistors or co-simulated through Verilator, as each row says. The model figures come from model/refbuf_model.py, fed by runs of the extracted core at the same corner.

Pins
----

======  =========  ====================  ==========================================================
Pin     Direction  Level                 Function
======  =========  ====================  ==========================================================
VDD     supply     1.62 to 1.98 V        analog and logic supply
VSS     ground     0 V
REFIN   input      0.3 to 0.55 V         reference to copy, from a source of up to 1 kOhm
REFOUT  output     REFIN, 0 V when off   reference line, 5 pF behind 50 ohm
IBIAS   input      10 uA into the pin    bench bias current; the pin sits near 1 V awake, near VSS off
PD      input      CMOS, active high     power-down; low is at most 0.3 VDD, high at least 0.7 VDD
CLK     input      10 MHz CMOS           sequencer clock, stopped inside the macro in power-down
READY   output     CMOS                  high once REFOUT has settled after PD falls
======  =========  ====================  ==========================================================

Operating conditions
--------------------

==========================  ===================  =====
Condition                   Range                Unit
==========================  ===================  =====
Supply VDD                  1.62 to 1.98         V
Temperature                 -40 to 85            C
REFIN                       0.3 to 0.55          V
REFIN source resistance     up to 1              kOhm
IBIAS                       10                   uA
CLK                         10                   MHz
Load on REFOUT              5 pF behind 50 ohm
==========================  ===================  =====

PD must be held high from the moment VDD starts to rise until VDD, IBIAS and CLK are valid. The buffered PD is the sequencer's only reset, so a power-up with PD low leaves KICK and READY undefined (both are X in RTL simulation), and READY could then report a settled reference while the bias is still rising. With PD held, the macro is held down once VDD has ramped. Below about 1 V the standard-Vt power-down switches are weaker than the lvt signal devices, so during a 2 us ramp REFOUT rises to 0.68 to 0.83 V for about 0.5 us and READY to 38 % of the supply (run K, power-up bench, extracted core with the sequencer on cells).

Operation
---------

Awake, the OTA runs in unity gain with the kicker off. The bias mirror copies IBIAS into two 10 uA legs. One sets VBT, from which the tail (20 uA) is mirrored, and the other sets VBP, from which the output stage (150 uA) is mirrored.

When PD falls, the sequencer leaves reset with KICK high, so three more legs run the VBP diode, and so the output stage, at four times its current from the first instant. The tail's leg is not kicked, which keeps the kicked loop's crossover below the zero of Rz and Cc. A two-flop synchroniser releases a saturating counter on the second CLK edge. KICK falls four cycles later and READY rises six cycles after that, 10.5 to 11.5 periods after the buffered PD falls depending on the clock phase (sequencer bench, Icarus). The buffered PD lags the pin by up to 24 ns, so READY comes 1126 to 1171 ns after PD falls (run K). Where PD falls while CLK is high, the first edge of the gated clock comes with the release of the flip-flops' reset. That edge may be lost, which costs one clock period. The counter stops at its terminal count, so KICK never returns while READY is high.

When PD rises, READY falls within 10 ns without a clock edge (2.7 to 5.4 ns in run K), the bench current is diverted to VSS, REFOUT and every internal node are clamped, and the clock is stopped by a plain gate ahead of the flip-flops.

Before READY rises, REFOUT overshoots during the wake-up. It peaks 85 to 128 ns after PD falls, at 0.76 to 0.92 V (run D of the design review, the same circuit with the RTL co-simulated), and stays within 1 mV of REFIN from 690 ns at the latest (run K, frame bench, all corners). The comparators must not use the reference before READY.

Performance
-----------

Run K is ``signoff run signoff/refbuf.toml`` at commit 31e645a on 2026-12-25, which ended SIGNOFF PASS. It covers tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with REFIN at 0.3 and 0.55 V where a row asks. Run F is ``signoff sim signoff/refbuf.toml offset --corner ss_cold --samples 300`` on the extracted core, and run E ``signoff run signoff/refbuf_ota.toml``. Worst is the worst figure over every corner and REFIN value that the row runs.

In the source column, extracted means the extracted core with the kicker's netlist and the sequencer co-simulated (RTL-equivalent routed netlist in Verilator), cells means the same with the routed sequencer on the kit's cell transistors, and model means the Python model against the extracted core.

========================================  ==========  ==========  =====  ==================  ==========  ===
Row                                       Limit       Worst       Unit   Corner              Source      Run
========================================  ==========  ==========  =====  ==================  ==========  ===
Open-loop DC gain                         >= 64       70.19       dB     ff_hot, 0.3 V       extracted   K
Phase margin, kicker off and on           >= 55       67.29       deg    ff_hot, kick 0      extracted   K
Gain margin, kicker off and on            >= 10       15.09       dB     ss_hot, kick 1      extracted   K
Closed-loop peaking, kicker off and on    <= 2        6e-11       dB     ff_hot, kick 0      extracted   K
Rising 0.25 V step to 1 mV                <= 150      82.87       ns     ss_hot              extracted   K
Falling 0.25 V step to 1 mV               <= 150      71.38       ns     ss_hot              extracted   K
Supply current, kicker off                <= 500      201.1       uA     tt                  cells       K
Power-down current                        <= 1000     254.4       nA     ff_hot              cells       K
PD falling to settled and READY high      <= 2000     1171.2      ns     ss_cold             extracted   K
PD falling to REFOUT within 1 mV          <= 2000     690.4       ns     ss_hot, 0.55 V      extracted   K
Offset sigma, 30 samples                  <= 2.5      1.271       mV     ss_cold, 0.55 V     extracted   K
Offset sigma, 300 samples                             1.17        mV     ss_cold, 0.55 V     extracted   F
Whole circuit, step each way, typical     <= 150      66.33       ns     tt                  extracted   K
Whole circuit, step each way              <= 150      82.88       ns     ss_hot, 0.3 V       extracted   K
REFOUT error once READY is high           <= 1000     0.016       uV     ff_hot, 0.55 V      extracted   K
KICK when READY rises                     <= 100      1e-4        mV     ff_hot, 0.3 V       extracted   K
PD rising to READY falling, 0.7 VDD high  <= 10       5.43        ns     ss_hot              cells       K
PD rising to READY falling, in a step     <= 10       3.85        ns     ss_hot              extracted   K
REFOUT 1 us into power-down               <= 10       0.047       mV     ff_hot              cells       K
IBIAS 1 us into power-down                <= 50       12.2        mV     ss_hot              cells       K
Highest cascode midpoint, power-down      <= 10       5e-5        mV     ff_hot              cells       K
Input pair VSD above Vdsat                >= 50       224.5       mV     ff_hot, 0.3 V       extracted   K
Tail VSD above Vdsat, kicker off and on   >= 50       126.2       mV     ss_cold, kick 1     extracted   K
Frame on cells: wake                      <= 2000     1125.4      ns     tt                  cells       K
Frame on cells: step each way             <= 150      66.33       ns     tt                  cells       K
Frame on cells: REFOUT error at READY     <= 1000     0.001       uV     tt                  cells       K
Power-up: READY after REFOUT settled      >= 0        435.8       ns     ss_hot              cells       K
Power-up: wake                            <= 2000     1171.0      ns     ss_cold             cells       K
Power-up: READY share of supply, held     <= 50       38.3        %      ss_cold             cells       K
Power-up: REFOUT once ramped, held        <= 10       0.33        mV     ss_hot              cells       K
Model against extracted settling          <= 15       9.43        %      tt                  model       K
Sequencer bench failures                  0           0                  Icarus              RTL         K
Sequencer unknown outputs after reset     0           0                  Icarus              RTL         K
Routed sequencer DRC violations           0           0                  routed              layout      K
Setup slack, slow and fast, 5% derate     >= 0        77.33       ns     slow Liberty        layout      K
Hold slack, slow and fast, 5% derate      >= 0        0.21        ns     fast Liberty        layout      K
Poly resistors without thermal noise      0           0                  every corner        extracted   K
Output noise, 1 Hz to 10 MHz (stretch)    <= 150      105.6       uVrms  ff_hot              extracted   K
Settling, every mismatch sample (stretch) <= 150      83.09       ns     ss_cold, sample 16  extracted   K
Drawn core alone: DC gain                 >= 64       70.19       dB     ff_hot, 0.3 V       extracted   E
========================================  ==========  ==========  =====  ==================  ==========  ===

The noise figure is an estimate from ``.noise`` of the awake circuit, since ngspice has no periodic noise analysis. The offset is untrimmed. The sequencer's slack comes from OpenSTA on the routed netlist with its SPEF, one Liberty corner at a time (ss, -40 C, 1.60 V and ff, -40 C, 1.95 V), and the layout source there is the routed block, not the analog core.

The power-down current includes the routed sequencer on transistors. Its clock gate's inverted input keeps switching with CLK, which costs about 91 nA at ff_hot (run M of the design review).

Model
-----

The model (model/refbuf_model.py) solves the nodal equations of the core for a step: the tail, the mirror, OUT1, the Rz-Cc branch, REFOUT, the input and the two bias gates, each with the capacitance matrix and conductances that the model bench measures on replicas of the devices at the extracted core's operating point, with the extracted wiring capacitance added. Each signal device follows a DC sweep of its replica, so the pair and the mirror slew and cut off as the transistors do. The model also holds the textbook figures (GBW, second pole, Rz-Cc zero, slew rates), the follower's static error, the offset at the output, the output noise from an input-referred density, and a wake-up estimate.

=========  ========  ========  ========  ========  =====  ========  ========  ========
Corner     Rise      Model     Fall      Model     Error  GBW       p2        Tail
=========  ========  ========  ========  ========  =====  ========  ========  ========
tt         66.33     67.21     51.89     47.00     9.4    11.12     63.8      19.91
ss_cold    77.80     78.63     68.37     66.16     3.2    11.41     65.5      18.84
ss_hot     82.87     83.84     71.38     66.85     6.3    9.00      50.8      19.73
ff_hot     49.92     51.79     70.78     72.41     3.8    11.40     63.1      20.53
=========  ========  ========  ========  ========  =====  ========  ========  ========

Times are in ns, the error in %, GBW and p2 in MHz (textbook formulas on the measured parameters at REFIN 0.55 V), and the tail current in uA. Rise and fall are the extracted core's, from the model bench's own run of the settle deck (run K).

Layout
------

The core is 24,119 um2, with 1,308 fF of extracted wiring capacitance (run E, ``signoff run signoff/refbuf_ota.toml`` on the extracted layout, which passes DRC, LVS and its DC gain row). The bias block sits at the bottom, and a metal3 channel above it carries VBT, VBP, PDI and the supplies to the first stage (left) and the second stage (right). Each side of the input pair is four units of 26.27/3 um in two rows, A B B A over B A A B, with dummies at the row ends, so both sides share one centroid. The mirror load is interdigitated, A B B A between dummies. The bias legs, the tail (two units) and the output load (15 units) repeat one unit each, and the two bias diodes are single units of the load's 25.61/2 um. Guard rings surround the pair, the mirrors and the output devices, and the MIM capacitor sits at the far right, away from the pair.

.. figure:: img/refbuf_layout.png

   The drawn core (``make layout-png``).

Plots
-----

.. figure:: img/refbuf_settle.png

   Both 0.25 V steps at ss_hot, the worst corner, with the 1 mV band (run K, extracted).

.. figure:: img/refbuf_loop.png

   Loop gain by double injection at INN, kicker off (solid) and on (dashed), at the four corners (run K, extracted).

.. figure:: img/refbuf_noise.png

   Output noise density from ``.noise`` at the four corners (run K, extracted).

.. figure:: img/refbuf_wake.png

   Wake at ss_cold, the slowest corner, with REFIN at 0.55 V (run K, extracted, sequencer co-simulated).

.. figure:: img/refbuf_model.png

   The model against the extracted core, both steps at every corner (run K).

.. figure:: img/refbuf_powerup.png

   Power-up at tt: VDD ramps with PD held, then a wake, with the routed sequencer on transistors (run K).

.. figure:: img/refbuf_frame.png

   Frame bench at tt: two wakes, a step each way, power-down during a falling step and a 500 ns PD pulse (run K).

``make plots`` draws these from the runs of the last ``make signoff``. ``make gmid-plots`` draws the gm/ID curves (gmid_idw.png, gmid_ft.png, gmid_gain.png) from the project's own sweeps.

Sizing
------

Each device is sized by gm/ID at its own VDS from tables that gmid/ sweeps at tt, ss and ff. ``make sizes`` prints the table below (its figures are table look-ups at tt, not simulations of the circuit), and a test fails if any W, L or nf in ip/ differs from it.

=============  ==============  ======  =====  ======  ====  =====================================
Device         Model           gm/ID   L um   W um    ID    Why
=============  ==============  ======  =====  ======  ====  =====================================
Input pair     pfet_01v8_lvt   13      3      105     10    315 um2 a side for offset
Mirror load    nfet_01v8       20      2      38.8    10    weak inversion leaves the pair VSD
Tail           pfet_01v8_lvt   10      2      51.2    20    two units of the VBT diode
Common source  nfet_01v8       21.7    0.5    470     150   short for a small C1, VGS of the mirror
Load           pfet_01v8_lvt   10      2      384     150   15 units of the VBP diode
=============  ==============  ======  =====  ======  ====  =====================================

ID is in uA. Cc is a 1.8 pF cap_mim_m3_1 and Rz a res_high_po of about 2.0 kOhm, both nominal values from the kit's model equations.
