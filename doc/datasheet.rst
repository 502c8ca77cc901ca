gayal-refbuf datasheet
======================

gayal-refbuf buffers a bench reference onto the heavily loaded reference line of a column ADC bank. It settles a 0.25 V step to within 1 mV in under 150 ns, powers down between frames, and flags READY once its output has settled after a wake-up.

Every figure below names its source. Unless marked, they come from run D on the extracted core: the OTA (bias mirror, both stages, Cc and Rz) is drawn in Magic, and signoff simulates its extracted netlist with the SKY130 models at the locked corners, beside the kicker's netlist and the sequencer's co-simulated RTL. None comes from the model yet.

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

PD must be held high from the moment VDD starts to rise until VDD, IBIAS and CLK are valid. The buffered PD is the sequencer's only reset, so a power-up with PD low leaves KICK and READY undefined (both are X in RTL simulation), and READY could then report a settled reference while the bias is still rising.

Operation
---------

Awake, the OTA runs in unity gain with the kicker off. The bias mirror copies IBIAS into two 10 uA legs. One sets VBT, from which the tail (20 uA) is mirrored, and the other sets VBP, from which the output stage (150 uA) is mirrored.

When PD falls, the sequencer leaves reset with KICK high, so three more legs run the VBP diode, and so the output stage, at four times its current from the first instant. The tail's leg is not kicked, which keeps the kicked loop's crossover below the zero of Rz and Cc. A two-flop synchroniser releases a saturating counter on the second CLK edge. KICK falls four cycles later and READY rises six cycles after that, 10.5 to 11.5 periods after the buffered PD falls depending on the clock phase (sequencer bench, Icarus). The buffered PD lags the pin by up to 24 ns, so READY comes 1126 to 1171 ns after PD falls (run D). The counter stops at its terminal count, so KICK never returns while READY is high.

When PD rises, READY falls within 10 ns without a clock edge (3.4 to 5.6 ns in run D), the bench current is diverted to VSS, REFOUT and every internal node are clamped, and the clock is stopped by a plain gate ahead of the flip-flops.

Before READY rises, REFOUT overshoots during the wake-up. It peaks 85 to 128 ns after PD falls, at 0.76 to 0.92 V, and stays within 1 mV of REFIN from 690 ns at the latest (run D, frame bench, all corners). The comparators must not use the reference before READY.

Performance
-----------

Run D is ``signoff run signoff/refbuf.toml`` on 2026-12-25 with the extracted core, at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with REFIN at 0.3 and 0.55 V. Run F is ``signoff sim signoff/refbuf.toml offset --corner ss_cold --samples 300`` on the same netlist.

=====================================  ===========  ==================  ==========  ===
Parameter                              Limit        Least to worst      Unit        Run
=====================================  ===========  ==================  ==========  ===
DC loop gain                           >= 64        75.9 to 70.2        dB          D
Phase margin, kicker off               >= 55        79.2 to 67.3        deg         D
Phase margin, kicker on                >= 55        89.5 to 77.8        deg         D
Gain margin, kicker off and on         >= 10        17.0 to 15.1        dB          D
Closed-loop peaking, kicker off, on    <= 2         < 1e-10             dB          D
Unity-gain frequency, kicker off                    8.7 to 11.8         MHz         D
Rising 0.25 V step to 1 mV             <= 150       49.9 to 82.9        ns          D
Falling 0.25 V step to 1 mV            <= 150       51.9 to 71.4        ns          D
Supply current, kicker off, tt                      198                 uA          D
Power-down current, ff_hot             <= 1000      159                 nA          D
PD falling to settled and READY high   <= 2000      1126 to 1171        ns          D
PD falling to REFOUT within 1 mV       <= 2000      667 to 690          ns          D
Offset sigma, ss_cold, 30 samples      <= 2.5       1.26 to 1.27        mV          D
Offset sigma, ss_cold, 300 samples                  1.16 to 1.17        mV          F
Offset mean, ss_cold, 300 samples                   0.06 to 0.09        mV          F
Output noise, 1 Hz to 10 MHz           <= 150       73.2 to 105.6       uVrms       D
Input pair VSD above Vdsat             >= 50        614 to 224          mV          D
Tail VSD above Vdsat, kicker off, on   >= 50        876 to 126          mV          D
READY fall after PD rises              <= 10        3.4 to 5.6          ns          D
=====================================  ===========  ==================  ==========  ===

The noise figure is an estimate from ``.noise`` of the awake circuit, since ngspice has no periodic noise analysis. The offset is untrimmed.

The power-down figure has no sequencer logic in it, because the sequencer is co-simulated. At ff_hot on the schematic before the review (run A of the design review), the load PMOS leaked 124 nA, the tail 17 nA and the PD input buffer 15 nA. The buffer's first PMOS is now twice as wide and draws about 31 nA at a 0.7 VDD high (single-inverter DC run). The routed sequencer is expected to add about 150 nA of leakage.

Layout
------

The core is 24,119 um2, with 1,308 fF of extracted wiring capacitance (run E, ``signoff run signoff/refbuf_ota.toml`` on the extracted layout, which passes DRC, LVS and its DC gain row). The bias block sits at the bottom, and a metal3 channel above it carries VBT, VBP, PDI and the supplies to the first stage (left) and the second stage (right). Each side of the input pair is four units of 26.27/3 um in two rows, A B B A over B A A B, with dummies at the row ends, so both sides share one centroid. The mirror load is interdigitated, A B B A between dummies. The bias legs, the tail (two units) and the output load (15 units) repeat one unit each, and the two bias diodes are single units of the load's 25.61/2 um. Guard rings surround the pair, the mirrors and the output devices, and the MIM capacitor sits at the far right, away from the pair.

.. figure:: img/refbuf_layout.png

   The drawn core (``make layout-png``).

Plots
-----

.. figure:: img/refbuf_loop.png

   Loop gain by double injection at INN, kicker off (solid) and on (dashed), at the four corners (run D).

.. figure:: img/refbuf_settle.png

   Rising step at REFOUT, kicker off, at the four corners (run D).

.. figure:: img/refbuf_frame.png

   Frame bench at tt: two wakes, a step each way, power-down during a falling step and a 500 ns PD pulse (run D).

``make plots`` draws these three from the runs of the last ``make signoff``. ``make gmid-plots`` draws the gm/ID curves (gmid_idw.png, gmid_ft.png, gmid_gain.png) from the project's own sweeps.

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
