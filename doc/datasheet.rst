gayal-refbuf datasheet
======================

gayal-refbuf buffers a bench reference onto the heavily loaded reference line of a column ADC bank. It settles a 0.25 V step to within 1 mV in under 150 ns, powers down between frames, and flags READY once its output has settled after a wake-up. For high-gain readout it can also drive a second level, 7/8 to 4/8 of the reference, chosen per frame and switched within a row.

Every figure below names its source and its run. Every analog block is drawn in Magic (the OTA with its bias mirror, both stages, Cc and Rz, the kicker and the level block), and signoff simulates their extracted netlists with the SKY130 models at the locked corners. The whole macro is drawn too, with a LEF abstract, and its wake is signed off on its extraction. The sequencer is routed by the stock OpenROAD flow and runs on the kit's cell transistors, each cell extracted from the kit's layout, or co-simulated through Verilator in the cosim rows. The model figures come from model/refbuf_model.py, fed by runs of the extracted blocks at the same corner.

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
HG      input      CMOS, synchronous     low: REFOUT follows REFIN; high: REFOUT follows the second level
GSEL1   input      CMOS, static a frame  second level code, most significant bit
GSEL0   input      CMOS, static a frame  second level code, least significant bit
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

PD must be held high from the moment VDD starts to rise until VDD, IBIAS and CLK are valid. The buffered PD is the sequencer's only reset, so a power-up with PD low leaves KICK and READY undefined (both are X in RTL simulation). The PD path after the first inverter and every clamp and pull-up that acts during a ramp are lvt, and a MIM makes the buffered PD follow a fast ramp. Over 200 ns and 20 us ramps from 0.3 V, with a bench current that follows the supply and every flop started at 0 or at 1, REFOUT stays under 45.4 mV and READY under 4.8 % of the supply once the supply has passed 0.6 V (run AD, power-up bench). A ramp from 0 V fails the 50 mV limit on REFOUT, and so does the full bench current flowing while the supply ramps (ss_cold, 200 ns from 0.3 V). At ss_cold a ramp from 0 V of 200 ns or less also fails the 10 % limit on READY. The sequencer's own KICK pin is undefined below about 0.9 V, but the kicker's enable is gated by the buffered PD, so no leg conducts.

Operation
---------

Awake, the OTA runs in unity gain with the kicker off. The bias mirror copies IBIAS into two 10 uA legs. One sets VBT, from which the tail (20 uA) is mirrored, and the other sets VBP, from which the output stage (150 uA) is mirrored.

When PD falls, KICK rises with the buffered PD, and three more legs of the bias mirror feed three more units of each bias diode, switched onto VBP and VBT. The bias nodes then charge from VDD to their operating points with four times the current, and settle with four times the gm, while sitting at their 1x voltages, so the stage currents and the loop are those of the unkicked buffer. A two-flop synchroniser releases a saturating counter on the second CLK edge. KICK falls two cycles later and READY rises two cycles after that, 4.5 to 5.5 periods after the buffered PD falls depending on the clock phase (sequencer bench, Icarus). A level change that lands after KICK has fallen and before READY restarts that wait, so READY rises two cycles after the last such change. When KICK falls the switches open first and the legs fade out over about 100 ns, which moves REFOUT by under 1 mV. The buffered PD lags the pin by up to 47 ns at ss_cold (run AD, model bench, extracted), so READY comes 525 to 572 ns after PD falls (run AD, frame bench, cells). Where PD falls while CLK is high, the first edge of the gated clock comes with the release of the flip-flops' reset. That edge may be lost, which costs one clock period. The counter stops at its terminal count, so KICK never returns while READY is high.

When PD rises, READY falls within 10 ns without a clock edge (3.0 to 7.4 ns in run AD), the bench current is diverted to VSS, REFOUT and every internal node are clamped, and the clock is stopped by a plain gate ahead of the flip-flops.

Before READY rises, REFOUT overshoots during the wake-up, because OUT1 starts at VSS and only the tail's current can lift it once REFOUT has passed REFIN. It peaks 122 to 229 ns after PD falls, at 0.64 to 0.99 V, and stays within 1 mV of REFIN from 311 ns at the latest (run AD, frame bench, all corners). With KICK held low the same wake takes 273 to 396 ns, so the kicker makes it 1.27 to 1.42 times faster (run AD, wake bench). The comparators must not use the reference before READY.

The second level
~~~~~~~~~~~~~~~~

=====  =====  ==========  ===========
HG     GSEL   REFOUT      Readout gain
=====  =====  ==========  ===========
0      any    REFIN       1
1      00     7/8 REFIN   1.14
1      01     6/8 REFIN   1.33
1      10     5/8 REFIN   1.6
1      11     4/8 REFIN   2
=====  =====  ==========  ===========

The second level spans 0.15 to 0.48 V. HG and GSEL are sampled on the rising edge of CLK, and a change lands on that edge. The sequencer moves the old and the new switch select together, and the level block's drivers close the new switch within 1 ns and open the old one 1.6 to 2.6 ns later, so INP is never left floating. REFOUT is within 1 mV of the new level 113 ns after the edge at the latest (run AD, hg bench, cells). A change can take longer than a clock period, so one that lands after KICK has fallen and before READY holds READY back until two cycles after it. HG rising on the sixth edge of a wake, where READY would otherwise rise, puts READY 750 to 752 ns after PD falls, and in every wake of the hg bench REFOUT stays within 156 uV of its final value from READY on (run AD, hg bench, cells). Once READY is high, a level change leaves it alone. In power-down the direct path is forced and the string's foot switch is open, so REFIN carries no load. With HG high the string and the 1 kOhm source draw about 11 uA at 0.55 V (49.2 kOhm at tt, from the resistor lengths of ``make sizes``).

The string's top unit is 1 kOhm short, so the ratio is k/8 of a source with exactly 1 kOhm behind it. Each 100 ohm by which a real source differs moves the ratio by about 0.2 %. The offset is not trimmed, and its 1.17 mV sigma (run F) is 0.8 % of the lowest level, 0.15 V. Neither is in the ratio row, which takes the slope of REFOUT between REFIN 0.3 and 0.55 V.

Performance
-----------

Run AD is ``bash .ci/run`` on a fresh clone of commit 87b50e2 on 2026-12-26, in which ``signoff run`` ended SIGNOFF PASS for signoff/refbuf.toml, signoff/refbuf_ota.toml, signoff/refbuf_kicker.toml, signoff/refbuf_level.toml and signoff/refbuf_macro.toml. It covers tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with REFIN at 0.3 and 0.55 V where a row asks. Run F is ``signoff sim signoff/refbuf.toml offset --corner ss_cold --samples 300`` on the extracted core of an earlier revision (commit 31e645a), whose pair and mirror are unchanged. Worst is the worst figure over every corner and REFIN value that the row runs.

In the source column, cells means the extracted core, kicker and level block with the routed sequencer on the kit's cell transistors, each cell extracted from the kit's layout, extracted the extracted blocks in a bench without the sequencer, cosim the same as cells but with the routed sequencer co-simulated in Verilator, model the Python model against the extracted blocks, and macro the whole drawn macro extracted, with the sequencer's cells as drawn in it.

==========================================  ==========  ==========  =====  ===================  ==========  ===
Row                                         Limit       Worst       Unit   Corner               Source      Run
==========================================  ==========  ==========  =====  ===================  ==========  ===
Open-loop DC gain                           >= 64       70.19       dB     ff_hot, 0.3 V        extracted   AD
Phase margin, kicker off and on             >= 55       66.58       deg    ff_hot, kick 1       extracted   AD
Gain margin, kicker off and on              >= 10       15.61       dB     ff_hot, kick 1       extracted   AD
Closed-loop peaking, kicker off and on      <= 2        6e-11       dB     ss_hot, kick 0       extracted   AD
Rising 0.25 V step to 1 mV                  <= 150      79.95       ns     ss_hot               extracted   AD
Falling 0.25 V step to 1 mV                 <= 150      71.27       ns     ff_hot               extracted   AD
Supply current, kicker off                  <= 500      205.7       uA     tt                   cells       AD
Power-down current                          <= 1000     178.5       nA     ff_hot               cells       AD
PD falling to settled and READY high        <= 2000     571.6       ns     ss_cold, 0.55 V      cells       AD
The same, within the wake budget            <= 1000     571.6       ns     ss_cold, 0.55 V      cells       AD
PD falling to REFOUT within 1 mV            <= 2000     311.3       ns     ss_cold, 0.55 V      cells       AD
Kicked wake faster than KICK held low       >= 1.1      1.266              ss_cold, 0.3 V       cells       AD
Offset sigma, 30 samples                    <= 2.5      1.308       mV     ss_cold, 0.55 V      extracted   AD
Offset sigma, 300 samples                               1.17        mV     ss_cold, 0.55 V      extracted   F
Whole circuit, step each way, typical       <= 150      65.11       ns     tt                   cells       AD
Whole circuit, step each way                <= 150      80.01       ns     ss_hot, 0.3 V        cells       AD
REFOUT error once READY is high             <= 1000     102.5       uV     ff_hot, 0.55 V       cells       AD
KICK when READY rises                       <= 100      0.017       mV     ff_hot, 0.3 V        cells       AD
PD rising to READY falling, 0.7 VDD high    <= 10       7.38        ns     ss_hot               cells       AD
PD rising to READY falling, in a step       <= 10       5.47        ns     ss_hot               cells       AD
REFOUT 1 us into power-down                 <= 10       0.005       mV     ff_hot               cells       AD
IBIAS 1 us into power-down                  <= 50       25.3        mV     ss_hot               cells       AD
Highest cascode midpoint, power-down        <= 10       7e-5        mV     ff_hot               cells       AD
Input pair VSD above Vdsat                  >= 50       224.5       mV     ff_hot, 0.3 V        extracted   AD
Tail VSD above Vdsat, kicker off and on     >= 50       126.6       mV     ss_cold, 0.55 V      extracted   AD
Cosim frame: wake                           <= 2000     571.2       ns     ss_cold, 0.3 V       cosim       AD
Cosim frame: step each way                  <= 150      80.02       ns     ss_hot, 0.3 V        cosim       AD
Cosim frame: REFOUT error at READY          <= 1000     102.3       uV     ff_hot, 0.55 V       cosim       AD
Power-up: REFOUT while held, whole ramp     <= 50       45.34       mV     ss_cold, 200 ns, 0   cells       AD
Power-up: READY share of supply, held       <= 10       4.79        %      ff_hot, 200 ns, 1    cells       AD
Power-up: REFOUT once ramped, held          <= 10       0.23        mV     ss_hot, 200 ns, 0    cells       AD
Power-up: READY after REFOUT settled        >= 0        244.0       ns     ss_hot, 200 ns, 1    cells       AD
Power-up: wake                              <= 2000     572.3       ns     ss_cold, 200 ns, 0   cells       AD
Model against extracted settling            <= 15       1.60        %      ff_hot               model       AD
Model against the analog wake               <= 25       10.03       %      ss_hot               model       AD
Model, rising step, direct path             <= 15       1.60        %      ff_hot               model       AD
Model, falling step, direct path            <= 15       0.75        %      tt                   model       AD
Sequencer bench failures                    0           0                  Icarus               RTL         AD
Sequencer unknown outputs after reset       0           0                  Icarus               RTL         AD
Sequencer READY early after a level change  0           0                  Icarus               RTL         AD
Routed sequencer DRC violations             0           0                  routed               layout      AD
Setup slack, slow and fast, 5% derate       >= 0        75.90       ns     slow Liberty         layout      AD
Hold slack, slow and fast, 5% derate        >= 0        0.2065      ns     fast Liberty         layout      AD
Poly resistors without thermal noise        0           0                  every corner         extracted   AD
Output noise, 1 Hz to 10 MHz (stretch)      <= 150      106.1       uVrms  ff_hot               extracted   AD
Settling, every mismatch sample (stretch)   <= 150      80.30       ns     ss_cold, sample 20   extracted   AD
Drawn core alone: DC gain                   >= 64       70.19       dB     ff_hot, 0.3 V        extracted   AD
Drawn kicker: VBP held over kicked          >= 1.3      1.479              ss_cold, 0.55 V      extracted   AD
Drawn level block: INP against k/8          <= 1        0.39        %      ss_hot               extracted   AD
Whole macro drawn: wake                     <= 2000     571.7       ns     ss_cold, 0.3 V       macro       AD
==========================================  ==========  ==========  =====  ===================  ==========  ===

The power-up rows run at every corner with ramps of 200 ns and 20 us from 0.3 V, a bench current that follows the supply, and every flop started at 0 and at 1 (ramp and start in the corner column). A ramp from 0 V fails the 50 mV limit on REFOUT, and so does the full bench current flowing while the supply ramps (ss_cold, 200 ns from 0.3 V). At ss_cold a ramp from 0 V of 200 ns or less also fails the 10 % limit on READY. The kicked DC gain, not a row, is 70.19 dB worst, equal to the unkicked one (run AD), and 68.22 dB at ff, 1.62 V, 85 C, REFIN 0.3 V, a crossing of the ranges (run T of the design review).

The noise figure is an estimate from ``.noise`` of the awake circuit, since ngspice has no periodic noise analysis. The offset is untrimmed. The sequencer's slack comes from OpenSTA on the routed netlist with its SPEF, one Liberty corner at a time (ss, -40 C, 1.60 V and ff, -40 C, 1.95 V), and the layout source there is the routed block, not the analog core.

The drawn blocks' own rows run in decks of their own, with the core's schematic beside the block. The kicker's row is VBP's first arrival within 1 mV of its final value with KICK held low over the same with a 250 ns kick from PD falling, at both REFIN ends. The level block's row is INP's slope between REFIN 0.3 and 0.55 V against k/8 at every code, from the source ahead of 1 kOhm. The design notes give both at every corner with VBT's ratio and the release steps.

The power-down current includes the routed sequencer on transistors. Its clock gate takes CLK on its true input, so nothing inside it switches while PD is high.

At the crossing ss_passives_low (ss, 1.62 V, -40 C, low R and C), outside the locked corners, REFOUT reaches 55.3 mV during the 200 ns ramp with PD held, above the 50 mV of its row (run Z of the design review, ``make crossings``, cells). It stands in signoff/pending. The pair's gate couples REFOUT to its n-well and so to VDD, and below about 0.6 V of supply at -40 C no clamp conducts enough to take the charge away. Every other row holds at the four crossings, the drawn blocks' own rows among them (run Z, in the design notes).

Second level
~~~~~~~~~~~~

These rows run at every corner, with REFIN at 0.3 and 0.55 V where the corner column names one. The level change is the worst of HG rising and falling at every code, timed from the CLK edge that applies it. The ratio is the slope of REFOUT between REFIN 0.3 and 0.55 V against the source ahead of 1 kOhm, at every code.

==========================================  ==========  ==========  =====  ===================  ==========  ===
Row                                         Limit       Worst       Unit   Corner               Source      Run
==========================================  ==========  ==========  =====  ===================  ==========  ===
Ratio against k/8, worst code               <= 1        0.34        %      ss_hot               extracted   AD
Level change to 1 mV from its CLK edge      <= 150      112.7       ns     ss_hot, 0.55 V       cells       AD
READY falls during level changes            0           0                  every corner         cells       AD
REFIN current, HG low and power-down        <= 10       0.30        nA     ff_hot               cells       AD
DC gain at 4/8, REFIN 0.3 V                 >= 54       56.85       dB     ff_hot               extracted   AD
Phase margin at 4/8, kicker off and on      >= 55       63.23       deg    ff_hot, kick 1       extracted   AD
PD falling to settled and READY, at 4/8     <= 1000     571.6       ns     ss_cold              cells       AD
REFOUT error once READY is high, late HG    <= 1000     155.6       uV     ff_hot, 0.55 V       cells       AD
PD falling to settled and READY, late HG    <= 2000     751.6       ns     ss_cold, 0.3 V       cells       AD
Model against the level change              <= 15       1.53        %      ss_cold              model       AD
Output noise at 4/8 (stretch)               <= 150      117.9       uVrms  ff_hot               extracted   AD
==========================================  ==========  ==========  =====  ===================  ==========  ===

At ff, 1.62 V, 85 C, a crossing outside the locked corners, the DC gain at 4/8 with REFIN 0.3 V is 49.8 dB, under the 54 dB of its row (run Z, extracted), and it stands in signoff/pending. REFOUT is then at 0.15 V, which leaves the common source 0.15 V of VDS.

Model
-----

The model (model/refbuf_model.py) solves the nodal equations of the core: the tail, the mirror, OUT1, the Rz-Cc branch, REFOUT, the input and the two bias gates, each with the capacitance matrix and conductances that the model bench measures on replicas of the devices at the extracted core's operating point, with the extracted wiring capacitance added. Each step reaches INP as it does in the macro, from the 1 kOhm source through the level block's closed direct switch, taken at the step's final level, with the block's own capacitance at INP in that state, both from runs of the extracted block and its switch replica at the same corner. Each signal device follows a DC sweep of its replica from VSS past its operating point, so the pair and the mirror slew and cut off as the transistors do. The model also holds the textbook figures (GBW, second pole, Rz-Cc zero, slew rates) and the follower's static error.

The wake-up adds the PD buffer's lag (its two stages charging PDB and discharging PDI, with currents from swept replicas and capacitances taken along each node's swing), IBIAS and VBN charging through the cascode resistor, the kicked bias nodes with the speed-up diodes and their pass gates, and the loop's start from VSS on the nodal equations. READY follows the sequencer's counts, read from the RTL. The offset sigma comes from the pair's and mirror's areas, the kit's mismatch coefficients and the gm ratio of the replicas, and the noise from the input-referred density of a .noise run through the model's closed loop. Every parameter comes from runs at the same corner.

=========  ======  ======  ======  ======  =====  ======  ======  =====  =======  ======  ======  ======
Corner     Rise    Model   Fall    Model   Error  Wake    Model   Error  READY    Offset  Noise   GBW
=========  ======  ======  ======  ======  =====  ======  ======  =====  =======  ======  ======  ======
tt         65.11   65.77   51.19   50.80   1.0    225.0   232.3   4.5    454-554  1.15    92.2    11.12
ss_cold    76.43   77.56   68.12   67.98   1.5    314.9   308.8   4.1    490-590  1.15    73.8    11.41
ss_hot     79.95   81.07   70.00   70.15   1.4    232.2   223.7   10.0   456-556  1.13    104.1   9.00
ff_hot     66.28   65.22   71.27   71.45   1.6    201.7   204.8   2.2    452-552  1.14    107.2   11.40
=========  ======  ======  ======  ======  =====  ======  ======  =====  =======  ======  ======  ======

Times are in ns, errors in %, the offset sigma in mV, the output noise from 1 Hz to 10 MHz in uVrms and GBW in MHz (REFIN 0.55 V). Rise, fall and wake are the extracted blocks', from the model bench's own runs of the settle deck, in which REFIN passes the level block's direct path, and of a wake deck with a 300 ns kick and REFIN 0.55 V (run AD), and the error is the worse of the two steps, or of the two REFIN levels for the wake (the wake columns show 0.55 V). READY is the model's window after PD falls. The direct switch is 571 to 1,621 ohm at REFIN 0.55 V, from its replica, and the extracted block adds 24 to 37 fF at INP, over the corners (run AD, model bench). The noise bench gives 91.6 uVrms at tt against the model's 92.2 (both run AD, extracted), and the 300-sample offset run 1.17 mV (run F, extracted) against the model's 1.15 mV.

For the second level the model adds the string, the foot and the mux switches from replicas at the corner, INP's capacitance from an AC run, and the switch timing from the gates in its own transistor run. INP follows its source through each switch state of a level change, and the core's equations carry the step. The tap's noise, 4kT R_tap through the closed loop, is added to the OTA's own. Each input device's channel capacitances follow its own state, because a device that turns off in a large step stops coupling the tail into INP.

=========  ======  ======  ======  ======  ======  ======  ======  ======  =====  ======  ======  ======
Corner     Rise    Model   Fall    Model   Rise    Model   Fall    Model   Error  Noise   Model   Tap
           0.3 V           0.3 V           0.55 V          0.55 V
=========  ======  ======  ======  ======  ======  ======  ======  ======  =====  ======  ======  ======
tt         80.96   81.70   56.32   56.35   90.37   90.67   69.03   69.56   0.9    102.6   100.9   43.3
ss_cold    56.33   57.20   64.73   64.63   86.91   86.79   81.04   81.98   1.5    83.3    82.1    39.0
ss_hot     99.50   100.8   71.71   71.62   110.6   111.1   84.40   85.28   1.3    117.4   114.4   49.4
ff_hot     80.65   81.60   42.38   42.18   84.96   85.36   70.53   69.55   1.4    118.0   116.5   45.9
=========  ======  ======  ======  ======  ======  ======  ======  ======  =====  ======  ======  ======

Rise and fall are HG rising to 4/8 and falling back, from the clock edge to REFOUT within 1 mV, at REFIN 0.3 and 0.55 V, in the model bench's own transistor run with the selects driven from sources as the sequencer drives them (run AD). Noise is the output noise from 1 Hz to 10 MHz with HG high at 4/8 and REFIN 0.3 V, from .noise and from the model, and Tap the model's share of it from the string.

Layout
------

The core is 24,473 um2, with 1,349 fF of extracted wiring capacitance (run AD, ``signoff run signoff/refbuf_ota.toml`` on the extracted layout, which passes DRC, LVS and its DC gain row). The bias block sits at the bottom, and a metal3 channel above it carries VBT, VBP, PDI and the supplies to the first stage (left) and the second stage (right). Each side of the input pair is four units of 26.27/3 um in two rows, A B B A over B A A B, with dummies at the row ends, so both sides share one centroid. The mirror load is interdigitated, A B B A between dummies. The bias legs, the tail (two units) and the output load (15 units) repeat one unit each, and the two bias diodes are single units of the load's 25.61/2 um. The PDI capacitor (12 by 12 um) sits over the bias diodes, and the PD buffer and its PMOS switches have an n-well of their own, apart from the diodes' well. Guard rings surround the pair, the mirrors and the output devices, and the MIM capacitor sits at the far right, away from the pair.

.. figure:: img/refbuf_layout.png

   The drawn core (``make layout-png``).

The kicker is 50.8 by 50.4 um (2,561 um2, run AD). Its six speed-up diode units sit in one row between dummies, drawn as the core's diode units, and its six legs below them as the core's 1x legs, so a kicked node sits at its 1x voltage. The diode switches, each with its half-width dummy beside it, sit left of the diodes, and the enable logic and the slow release in the bottom left corner with an n-well of their own. VBP, VBT, VBN, VBC and PDI leave on the left edge, which faces the core, and KICK enters at the bottom. Extraction puts 3.5 fF of wiring on VBP and 3.0 fF on VBT (run AD).

.. figure:: img/refbuf_kicker_layout.png

   The drawn kicker (``make layout-png``).

The level block is 52 by 29 um (1,508 um2, run AD). The eight units are equal res_high_po_1p41 bars side by side at one pitch, with a dummy bar at each end tied to VSS, joined at alternate ends so that each tap is one join. The top unit is the same bar with a shorter body. The foot sits at the string's bottom, the five switches at the INP port on the right edge, and the drivers on an n-well strip of their own along the bottom, where the selects enter. INP carries 5.6 fF of wiring (run AD).

.. figure:: img/refbuf_level_layout.png

   The drawn level block (``make layout-png``).

The macro
~~~~~~~~~

The macro is 187 by 215.5 um (40,298 um2, run AD). The core sits on the right, the level block left of it with INP level with the core's INP, the kicker in the corner under the core's bias tracks, and the sequencer under the level block inside a p-tap ring, with an n-well ring on the sides that face the analog blocks. The analog pins enter on the top edge and the logic pins on the bottom edge. VDD and VSS are full-height met4 straps, which an integrator's met5 grid can drop onto, and nothing in the macro is on met5. The LEF abstract (build/layout/refbuf.lef, written by Magic) puts each pin on its own metal and every other metal under one obstruction a layer. Extraction of the whole macro gives 2,629 fF of wiring capacitance, and the frame on it, with the sequencer's cells as drawn, takes 525.5 to 571.7 ns from PD falling to a settled output and READY high, over the four corners and both REFIN ends (run AD, signoff/refbuf_macro.toml).

.. figure:: img/refbuf_macro_layout.png

   The drawn macro with its blocks (``make layout-png``).

======  ======  ======  ===================================
Pin     Metal   Edge    Centre from the lower left, um
======  ======  ======  ===================================
REFIN   met2    top     x 2.6
REFOUT  met2    top     x 140.0
IBIAS   met3    top     x 185.6
CLK     met2    bottom  x 8.33
HG      met2    bottom  x 14.31
GSEL1   met2    bottom  x 20.29
GSEL0   met2    bottom  x 26.73
READY   met2    bottom  x 34.55
PD      met2    bottom  x 114.9
VDD     met4    strap   x 11.0, 31.4, 183.6, each 1.6 wide, full height
VSS     met4    strap   x 21.2, 41.6, 181.0, each 1.6 wide, full height
======  ======  ======  ===================================

Signal pins are 0.4 um wide (0.5 um on the top edge) and 1 um deep.

Plots
-----

.. figure:: img/refbuf_settle.png

   Both 0.25 V steps at ss_hot, the worst corner for the rising step, with REFIN through the level block's direct path and the 1 mV band (run AD, extracted).

.. figure:: img/refbuf_loop.png

   Loop gain by double injection at INN, kicker off (solid) and on (dashed), at the four corners (run AD, extracted). The two lie on each other, because the kick leaves the stage currents alone.

.. figure:: img/refbuf_noise.png

   Output noise density from ``.noise`` at the four corners, first level (run AD, extracted).

.. figure:: img/refbuf_wake.png

   Wake at ss_cold, the slowest corner, with REFIN at 0.55 V and PD falling with CLK high, with the sequencer's KICK and with KICK held low (run AD, wake bench, cells). KICK is the sequencer's pin.

.. figure:: img/refbuf_model.png

   The model against the extracted blocks, both steps at every corner, REFIN through the level block's direct path (run AD).

.. figure:: img/refbuf_powerup.png

   Power-up at ss_cold: VDD ramps from 0.3 V in 200 ns with PD held and every flop started at 1, then a wake (run AD, cells). The sequencer's KICK pin floats with the supply until its cells work, while the kicker's own enable stays low.

.. figure:: img/refbuf_frame.png

   Frame bench at tt: two wakes, a step each way, power-down during a falling step and a 500 ns PD pulse (run AD, cells).

.. figure:: img/refbuf_hg.png

   Wake into 4/8, then HG falling and rising at every code at ss_hot, the corner of the slowest level change, with REFIN at 0.55 V (run AD, hg bench, cells). Each change lands on the CLK edge after HG or GSEL moves.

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

ID is in uA. Cc is a 1.8 pF cap_mim_m3_1 (nominal, from the kit's model equations) and Rz a res_high_po_1p41 of 1.99 kOhm. The level block's string is eight res_high_po_1p41 units of 6.02 kOhm, the top one 1 kOhm shorter, its foot switch 20/0.15 um and its mux switches 2/0.15 um. ``make sizes`` also prints each poly resistor's length for its designed value, from the end and body resistance of an ngspice run at tt, 27 C, and a test holds every drawn resistor within 1 % of that value.
