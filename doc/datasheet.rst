gayal-refbuf datasheet
======================

gayal-refbuf buffers a bench reference onto the heavily loaded reference line of a column ADC bank. It settles a 0.25 V step to within 1 mV in under 150 ns, powers down between frames, and flags READY once its output has settled after a wake-up.

Every figure below names its source. All come from the schematic, that is the transistor netlists of ip/ with junction areas and estimated wire capacitances, simulated with the SKY130 models at the locked corners. None comes from an extracted layout or from the model yet.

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

Awake, the OTA runs in unity gain with the kicker off. The bias mirror copies IBIAS into a 10 uA leg that sets VBP, and the tail (20 uA) and the output stage (150 uA) are mirrored from it.

When PD falls, the sequencer leaves reset with KICK high, so three more legs run the bias at four times its current from the first instant. A two-flop synchroniser releases a saturating counter on the second CLK edge. KICK falls four cycles later and READY rises six cycles after that, 1.05 to 1.15 us after PD falls depending on the clock phase (sequencer bench in R1, Icarus). The counter stops at its terminal count, so KICK never returns while READY is high.

When PD rises, READY falls within 10 ns without a clock edge (3.5 to 8.0 ns in R1), the bench current is diverted to VSS, REFOUT and every internal node are clamped, and the clock is stopped by a plain gate ahead of the flip-flops.

Before READY rises, REFOUT overshoots during the wake-up, to 0.70 to 0.84 V for some tens of nanoseconds (R1, frame bench, all corners). The comparators must not use the reference before READY.

Performance
-----------

R1 is ``signoff run signoff/refbuf.toml`` on 2026-12-25, at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with REFIN at 0.3 and 0.55 V. R2 is ``signoff sim signoff/refbuf.toml offset --corner ss_cold --samples 300``. All are schematic.

=====================================  ===========  ==================  ==========  ===
Parameter                              Limit        Least to worst      Unit        Run
=====================================  ===========  ==================  ==========  ===
DC loop gain                           >= 64        75.9 to 70.2        dB          R1
Phase margin, kicker off and on        >= 55        88.7 to 68.6        deg         R1
Unity-gain frequency, kicker off                    9.2 to 12.5         MHz         R1
Rising 0.25 V step to 1 mV             <= 150       45.9 to 81.8        ns          R1
Falling 0.25 V step to 1 mV            <= 150       52.2 to 73.1        ns          R1
Supply current, kicker off, tt                      188                 uA          R1
Power-down current, ff_hot             <= 1000      156                 nA          R1
PD falling to settled and READY high   <= 2000      1126                ns          R1
Offset sigma, ss_cold, 30 samples      <= 2.5       0.83 to 0.84        mV          R1
Offset sigma, ss_cold, 300 samples                  1.02 to 1.04        mV          R2
Offset mean, ss_cold, 300 samples                   0.06 to 0.08        mV          R2
Output noise, 1 Hz to 10 MHz           <= 150       72.5 to 104.6       uVrms       R1
Input pair VSD above Vdsat             >= 50        614 to 225          mV          R1
READY fall after PD rises              <= 10        3.5 to 8.0          ns          R1
=====================================  ===========  ==================  ==========  ===

The noise figure is an estimate from ``.noise`` of the awake circuit, since ngspice has no periodic noise analysis. The offset is untrimmed.

The power-down figure has no sequencer logic in it, because the sequencer is co-simulated. At ff_hot in R1's pd bench, the load PMOS leaks 124 nA, the tail 17 nA and the PD input buffer 15 nA. The routed sequencer is expected to add about 150 nA of leakage.

Plots
-----

.. figure:: img/refbuf_loop.png

   Loop gain broken at INN, kicker off (solid) and on (dashed), at the four corners (R1).

.. figure:: img/refbuf_settle.png

   Rising step at REFOUT, kicker off, at the four corners (R1).

.. figure:: img/refbuf_frame.png

   Frame bench at tt: two wakes, a step each way, power-down during a falling step and a 500 ns PD pulse (R1).

``make plots`` draws these three from the runs of the last ``make signoff``. ``make gmid-plots`` draws the gm/ID curves (gmid_idw.png, gmid_ft.png, gmid_gain.png) from the project's own sweeps.

Sizing
------

Each device is sized by gm/ID at its own VDS from tables that gmid/ sweeps at tt, ss and ff. ``make sizes`` prints the table below (its figures are table look-ups at tt, not simulations of the circuit), and a test fails if any W, L or nf in ip/ differs from it.

=============  ==============  ======  =====  ======  ====  =====================================
Device         Model           gm/ID   L um   W um    ID    Why
=============  ==============  ======  =====  ======  ====  =====================================
Input pair     pfet_01v8_lvt   13      3      105     10    315 um2 a side for offset
Mirror load    nfet_01v8       20      2      38.8    10    weak inversion leaves the pair VSD
Tail           pfet_01v8_lvt   10      2      51.2    20    twice the VBP diode
Common source  nfet_01v8       21.7    0.5    470     150   short for a small C1, VGS of the mirror
Load           pfet_01v8_lvt   10      2      383     150   15 times the VBP diode
=============  ==============  ======  =====  ======  ====  =====================================

ID is in uA. Cc is a 1.8 pF cap_mim_m3_1 and Rz a res_high_po of about 2.0 kOhm, both nominal values from the kit's model equations.
