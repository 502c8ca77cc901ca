Design notes
============

Each design failure met so far, with its cause and its fix. Runs A to E, K, L and M are those of the design review, and run N is ``signoff sim signoff/refbuf.toml model --corner tt`` on a copy with the second circuit fault applied (not kept). Run F is ``signoff sim signoff/refbuf.toml offset --corner ss_cold --samples 300`` on the extracted core and run G is ``make crossings``, both on this revision. Run I is ``signoff run signoff/refbuf.toml`` on the first drawn core (commit b4cdf26), and run J the same on the schematic just before the core was drawn (commit 02d5f10). Runs A, B, C, H and J are on the schematic, and runs D to G and I on the extracted core. Figures marked P come from prototype decks run by hand in ngspice at the locked corners, outside the project, and were not kept. Those marked D come from single-device or single-inverter DC runs of the same kind. The pd figure before the lvt fix is from ``signoff sim signoff/refbuf.toml pd --corner ff_hot`` on the design of that time.

Loop polarity of the first prototype
------------------------------------

The first loop-gain run showed 180 deg of phase at DC. INN sat on the output side of the pair, so INN to REFOUT was non-inverting through the common-source stage and the loop was positive feedback. The operating point had found the unstable balance. INN now drives the diode side. The loop measurement refuses a loop gain whose phase at the lowest frequency is more than 45 deg from zero.

Gain at REFIN 0.3 V, ff_hot
----------------------------

With the pair's n-well at its tail, as planned, the DC gain at ff_hot and REFIN 0.3 V stayed at 61 to 64 dB over every sizing tried, against 64 dB (P). The lvt PMOS has so little VSG at 85 C that the pair keeps only 0.22 to 0.26 V of VSD, where its gm/gds is near 40 (P). Longer pairs, a deeper weak-inversion mirror and an lvt mirror each moved it by a dB or two. Tying the pair's own n-well to VDD lets the body effect raise VSG where it is needed, adding about 0.22 V of pair VSD at low REFIN and high temperature while taking about 0.06 V from the tail at REFIN 0.55 V, slow and cold (P). The worst gain is now 70.2 dB (run A).

Kicked phase margin and C1
--------------------------

With the common source at the mirror's density and length (L 1 um, W 338 um), C1 grew to about 1.6 pF and the phase margin with the kicker on fell to 16 to 32 deg (P), because the pole near 1/(Rz C1) stays put while the kicked unity-gain frequency rises fourfold. The common source is now at L 0.5 um with gm/ID 21.7, which puts its VGS on the mirror diode's (L 2 um, gm/ID 20). The gm/ID tables give the two VGS within 5 mV of each other at every corner, and the offset mean over 300 samples is under 0.1 mV (run B of the datasheet).

Mirror offset
-------------

The kit's mismatch coefficients are a device's own, so a matched pair differs by 1.41 times as much. An lvt NMOS mirror (5.46 mV um) would have needed about 130 um2 a side to keep the offset sigma near 1 mV. The mirror is nfet_01v8 at L 2 um and 78 um2 a side, and its higher VGS is covered by the n-well change above.

PD input trip point
-------------------

A first PD inverter with a standard-Vt PMOS of 0.42/4 um and an NMOS of 0.42/1 um tripped at 0.33 to 0.36 VDD (D), too close to a 0.3 VDD low. A PMOS of 1/0.5 um against an NMOS of 0.42/6 um trips at 0.40 to 0.52 VDD over tt, ss_cold, ss_hot, ff_hot and ff, -40 C, and draws 15 nA with PD at 0.7 VDD at ff_hot (D).

lvt leakage in power-down
-------------------------

The first pd run at ff_hot drew 573 nA. The KICK inverter's PMOS, a pfet_01v8_lvt of 1/0.35 um, was off with 1.98 V across it and leaked 407 nA. Short lvt PMOS leak about 0.4 uA/um at ff, 85 C, against 6 nA/um at L 1 um and a few pA for pfet_01v8 (D). Logic PMOS are now standard Vt, and the kicker's pass PMOS stays lvt at L 1 um. run A gives 156 nA, of which the load PMOS leaks 124 nA.

Settling measurement
--------------------

The settling measurement takes the final value at the end of its window. A signal still moving at that point would look settled just before it, so the measurement now fails unless the last quarter of the window stays inside the band. A tone that never settles is one of its test cases.

Bench load resistor
-------------------

The load was first drawn as res_generic_po of 2 by 2.1 um, which the kit's model makes 52.1 ohm at tt (D), not 50 ohm, because of the poly width correction. It is now 2 by 2.02 um (50.1 ohm). run A was run after the change.

Kicked loop on the Rz-Cc zero
-----------------------------

With the tail mirrored from the VBP diode, the kicker's fourfold current also reached the tail. The pair's gm rose about 3.5 times and the kicked crossover moved from 12 MHz onto the zero of Rz and Cc near 45 MHz. The loop gain then stayed within a few dB of 0 dB from 20 to 63 MHz, with a gain margin of 4.7 to 6.7 dB at ff_hot and ss_cold (run H). The phase margin passed only because it was read at the first 0 dB crossing. The tail now mirrors its own diode (VBT), fed by its own 1x leg, and the kicker reaches only the VBP diode and so the second stage. Kicked, the gain margin is 15.1 dB or more and the phase margin 77.8 deg or more (run D).

Loop measurement
----------------

The inductor that opened the loop at INN also removed the pair's gate capacitance from REFOUT at AC, so the loop was measured into a lighter load than the closed loop drives. Middlebrook's double injection reads the loop with both sides loaded. The inductor break read the phase margin up to 3.8 deg high on the same circuit (run H, figures in the design review).

Overshoot during a wake
-----------------------

In power-down OUT1 is clamped to VSS, and the common source needs OUT1 near 0.65 V to sink the load current. When PD falls, REFOUT starts below REFIN, so the pair steers its current into the mirror diode and holds OUT1 at VSS. The kicked load PMOS (600 uA) charges REFOUT through REFIN and on, and stage 1 can lift OUT1 only after REFOUT has passed REFIN. OUT1 then has to climb 0.65 V with the tail's 20 uA, while REFOUT couples it up through Cc. REFOUT peaks 85 to 128 ns after PD falls, at 0.76 to 0.87 V with REFIN at 0.3 V and 0.81 to 0.92 V at 0.55 V, and then slews back at about I_tail / Cc (run D, frame bench). It is within 1 mV after 690 ns at most.

No order of the power-down release removes it. OUT1 starts at VSS in every order, a later release of the load only delays the same start, and clamping OUT1 high in power-down would conduct from OUT1 through the pair into the clamped tail. A precharge of OUT1 to the common source's VGS would need a reference of its own, so it was not built. READY gates the reference, so the overshoot costs no row.

Drawn core
----------

The core was drawn as three blocks, each a Magic script from the kit's generators, and placed by layout/refbuf_ota.tcl with a metal3 channel between the bias block and the stages. Run E gives zero DRC errors, an LVS match of 33 devices and 10 ports, 24,119 um2 and 1,308 fF of wiring capacitance. The floorplan leaves the area above the second stage and beside the bias block empty, about half of the bounding box.

These failures were met while drawing.

- Tap-ring corners (licon.2 and mcon.2 in Magic's rules, ct.2 in KLayout's): the contact rows of two sides met diagonally at each corner. The rows now stop 0.25 to 0.3 um short of the corners.
- Metal3 landing for cz (capm.11 and capm.2b_a): it was 0.7 um from the capacitor. It moved to 1.6 um from the capacitor's edge and 1.4 um from the bottom plate.
- Via1 on the generators' 0.23 um source and drain stripes (via.4a and via.5a): a 0.26 um via1 overhung its metal1. The metal1 under each via column is now 0.32 um wide.
- li.5 on the substrate tap strip under the bias block's VSS rail: the local interconnect ended with the contact row. It now runs 0.08 um past both ends.
- met2.5 at the bias block's VDD pin: the last via of the row overhung the pin's metal2. The row now ends inside the pin.
- The cascode resistor came out of extraction as res_generic_po. The GDS had been written in the same Magic session as a full DRC run, which dropped the resistor marker (86/20). The GDS is now written from a session that runs no DRC.
- The two bias diodes were first drawn as two fingers of 12.81 um each, while the load repeats a 25.61 um unit 15 times and the tail twice. The kit's models put 0.2 to 0.6 mV of VGS between the two forms (D), a systematic error of 0.2 to 0.6% in both mirror ratios. Each diode is now one 25.61 um unit between dummies, and the bias block grew from 41.6 to 54.4 um.
- PD rising to READY falling took 14.7 ns at ss_hot on the extracted core (run I), against the 10 ns limit and 7.7 ns on the schematic (run J). The first PD inverter's 0.42/6 um NMOS had to discharge 8 fF of drawn PDB wiring and 1.3 fF of coupling to PD (run I's extracted netlist). Doubling both devices of that inverter at the same lengths gave 9.2 ns (``signoff sim signoff/refbuf.toml pd --corner ss_hot`` on that layout), and the wider NMOS also lowered the trip point by 0.01 VDD (D). The inverter is now 2/0.5 over 0.84/3 um, which trips at 0.38 to 0.49 VDD (D) and gives 5.6 ns at ss_hot (run D).
- The buffered PD now lags the pin by up to 24 ns at ss_cold, against 14 ns on the schematic (copies of the frame deck that also saved PDI, run once each way and not kept). In the frame's first wake PD falls 30 ns into CLK's high phase, so the clock gate's extra edge is lost and READY comes one period later, at 1171 ns (run D). The wake row allows 2000 ns.

Measurements met on the way
---------------------------

- The loop measurement raised an error when the phase passed -180 deg above 0 dB, so a loop with its Miller capacitor returned to VSS gave no figure at all, which a fault check counts as a crash. A crossing above 0 dB now gives a negative gain margin, and a test covers it.
- signoff maps a probe through a listed leaf (v(xota.xstage1.tail)) onto the extracted core, but not one that first passes the macro's own level (xrefbuf.xota.xbias.min), where ngspice stopped with "no such vector". The pd bench names those nets as extracted (xrefbuf.xota.xbias_min), and the schematic twin turns them back.

Extracted against schematic
---------------------------

Every bench now runs the extracted core, with the kicker and the sequencer's kit output buffers from their netlists. Against the schematic of the same revision (run C), the worst DC gain moved by under 0.01 dB, the phase margin by 0.2 deg, the rising settling by 0.9 ns (to 82.9 ns), and the falling settling shortened by 2.9 ns (to 71.4 ns). The offset over 300 samples on the extracted core is 1.16 to 1.17 mV sigma with a mean of 0.06 to 0.09 mV (run F), against 1.02 to 1.04 mV and 0.06 to 0.08 mV on the schematic before the review (run B). The extracted core draws each matched device as its own units, so its mismatch draws differ from the schematic's.

Crossings of the ranges
-----------------------

The block benches (loop, settle, noise, pd and frame) ran once through ``make crossings`` at four corners beyond the locked ones, with the extracted core: ss_cold_hv (ss, 1.98 V, -40 C, high R and C), ff_hot_lv (ff, 1.62 V, 85 C, low R and C), ss_passives_low (ss, 1.62 V, -40 C, low R and C) and ff_passives_high (ff, 1.98 V, 85 C, high R and C). Every row held at every crossing (run G). The worst of each:

======================  ======  ==========  =========  ===============  ================
Row                     Unit    ss_cold_hv  ff_hot_lv  ss_passives_low  ff_passives_high
======================  ======  ==========  =========  ===============  ================
dc_gain                 dB      74.04       68.22      73.70            70.19
phase_margin            deg     79.5        66.9       70.6             75.2
gain_margin             dB      15.5        15.4       17.1             14.6
peaking                 dB      < 1e-10     < 1e-10    < 1e-10          < 1e-10
pair_headroom           mV      462         169        405              225
tail_headroom           mV      425         362        126              664
settle_rise             ns      74.2        51.3       51.2             82.5
settle_fall             ns      66.0        73.1       57.9             73.8
settle_rise_mismatch    ns      79.1        69.0       56.2             87.0
settle_fall_mismatch    ns      69.6        75.5       60.6             77.5
noise                   uVrms   70.3        109.0      75.3             101.2
pd_current              nA      0.11        135.6      0.08             159.2
pd_ready_fall           ns      3.5         4.7        5.5              3.4
pd_refout               mV      < 0.001     0.053      < 0.001          0.047
pd_ibias                mV      6.6         9.1        8.1              7.7
wake                    ns      1126        1126       1171             1126
wake_settle             ns      641         691        679              700
function                ns      74.2        73.1       57.9             82.5
frame_ready_fall        ns      2.7         3.4        3.6              2.8
ready_settled           uV      < 0.1       < 0.1      < 0.1            < 0.1
======================  ======  ==========  =========  ===============  ================

The lowest gain is at ff_hot_lv, where the pair's VSD margin falls to 169 mV at REFIN 0.3 V. No block stopped working at a crossing, so none became a row.

Model against the extracted core
--------------------------------

The model bench first took its replicas' capacitances and gm from the operating point and solved a linear nodal model with a tanh pair. It put the falling step at 61.4 ns against the extracted 51.9 ns at tt, 18 % long, and the rising step 2 % out (``signoff sim signoff/refbuf.toml model --corner tt`` during development, not kept). Two effects were missing.

- The load's and the tail's gate-drain capacitances kick VBP and VBT by up to 1.8 mV during a step. VBP recovers through its diode over about 50 ns, and the load current follows, which leaves a 0.2 mV tail on REFOUT (a copy of the settle deck on the extracted core that also saved VBP and VBT, once at tt, not kept). VBP and VBT are now nodes of the model, with their diodes and couplings measured like the rest.
- As the pair steers its current away from the mirror diode, the diode's gm falls with its current, so the mirror output keeps sinking current from OUT1 for several nanoseconds after the diode side has turned off (6.9 uA from the mirror output 4 ns into the falling step, with 0.4 uA left in the diode side, in a schematic copy of the settle bench that saved the device currents, not kept). A linear mirror cannot show it. Each device law is now a DC sweep of the replica about its operating point, interpolated monotonically.

The model is now within 9.4 % at tt, 3.2 % at ss_cold, 6.3 % at ss_hot and 3.8 % at ff_hot (run K). The worst case is the falling step at tt, where the model undershoots by 0.7 mV against the extracted 0.25 mV and enters the 1 mV band 4.9 ns early.

The first solver (Radau) took 459 s for one slew-limited test core (a pytest run during development), because the clipped device laws of the test cores had sharp knees and the nodes' time constants were in picoseconds. The step response now uses LSODA at a relative tolerance of 1e-5 and an absolute one of 0.1 uV, and the test cores' knees are rounded over 2 % of their current. The tests take 5 s, and the model's figures at the four corners moved by under 0.1 ns.

The second circuit fault (tests/faults/ota_load_five_units.patch) draws the output stage's load with 5 units of the VBP diode instead of 15. On a patched copy at tt (run N), the model bench read 52.0 uA of load current against 155.9 uA, a common-source gm of 1.19 mS against 3.37 mS and a second pole of 21.2 MHz against 63.8 MHz, and the extracted settling grew to 159.8 ns rising and 111.4 ns falling, which the model followed within 2.4 %. signoff's fault check catches it on the phase margin row (run K), which fell to 47 deg at ff_hot in a loop run on the same patched copy (not kept).

Model bench measurements
------------------------

- The deck for REFIN 0.55 V first set the level with a .param ahead of the deck's own, which ngspice overrides, so both operating points were at 0.3 V. The bench now rewrites the deck's own line.
- After ``reset``, ngspice had dropped the device currents from the saved vectors, and a DC sweep then returned its last point at every step. The currents are saved again after the last reset.
- ``wrdata core_y$k.dat`` stopped the run with "k.dat: no such variable", because ngspice reads the dot as part of the name. The files have no extension.

Second circuit fault
--------------------

Three slips were tried before the load's unit count (run by hand on copies, not kept).

- Cc drawn at 30 by 60 um: the kit's generator caps a MIM side at 30 um and drew 30 by 30, so LVS failed on the area, not a row.
- Cc at 30 by 15 um: the strap to the bottom plate then missed the plate, and the loop's operating point failed with the plate open.
- One tail unit instead of two: the rising step at ss_hot on the schematic took 129 ns, inside the 150 ns row, so no locked row caught it.

Sequencer through the stock flow
--------------------------------

- pdngen stopped with PDN-0185 at CORE_UTILIZATION 30, because the core snapped to 10 rows (27.2 um), below the roughly 29 um that the platform's met5 straps need. CORE_MARGIN 2 gives an eleventh row.
- The flow's make rules do not follow config.mk, so a changed setting reused an old floorplan. flow/run.sh now clears the design's logs, objects, reports and results before every run.
- The router's last DRC report is empty when the design is clean, and fill cells are placed after it is written. The flow bench counts violations by checking the final database again with the detailed router's checker, and fails unless that count agrees with the report it writes.
- The netlist writer first left the taps' supplies open, because the DEF names supply pins with a wildcard. It now reads the wildcard.

The routed block has 21 synthesised cells, 3 clock buffers, a dummy clock load, 3 port buffers, 13 taps and 88 fill cells (the flow's own reports of the run that run K checked). Its worst setup slack is 77.33 ns and hold slack 0.21 ns, both at the fast (ff, -40 C, 1.95 V) or slow (ss, -40 C, 1.60 V) Liberty with a 5 % derate, and it has no routed violation (run K). At 1.60 V the cells are slower at -40 C than at 100 C (77.36 against 77.66 ns of setup slack), and at 1.95 V faster, so both timing corners are cold.

Routed sequencer in co-simulation
---------------------------------

The frame co-simulates the routed netlist (6_final.v) through Verilator, with cell models that Yosys writes from the kit's typical Liberty. The kit's own Verilog models could not serve.

- With ``--timing``, vlnggen's link failed on a missing verilated_timing.o, and ngspice still exited 0. Without it, Verilator 5.046 builds the models but turns the kit's flop primitives into blocking assignments. In a netlist without delays, sync[1] then took sync[0]'s new value on the same edge and every wake came one clock early (four failures in the co-simulation smoke test, and 1,329 in the sequencer bench run in Verilator, both on the routed netlist during development and not kept). Verilator drops delays on primitive instances, so UNIT_DELAY did not help.
- Verilator stops on PINMISSING, because the routed netlist leaves unused cell outputs open (the tie cell's LO), so that warning is switched off.

``make seq-smoke`` runs the smoke test on the routed netlist and on the RTL and requires the same figures from both.

Routed sequencer on transistors
-------------------------------

The supply, pd and power-up benches and the frame at typical (frame_cells) run the routed netlist on the kit's sky130_fd_sc_hd transistors, with each net's routed capacitance from the SPEF. At typical the frame on transistors gives READY 1125.4 ns after PD falls against 1126.2 ns co-simulated, the same 66.33 ns settling, and READY falling 2.46 ns after PD rises against 3.04 ns (run K). The buffered PD (PDI) resets the logic, so its input is always full swing.

The power-down current at ff_hot rose from 159 to 254 nA with the logic on transistors (run K). With CLK running and PD high, the routed block alone draws 97.5 nA at ff, 1.98 V, 85 C, against 6.6 nA with CLK stopped (run M). The clock gate is a nor2b_1 whose inverted input takes CLK, and that input's own inverter switches at 10 MHz in power-down. The row's limit is 1000 nA.

Power-up
--------

The power-up bench ramps VDD from 0 to its corner value in 2 us, with PD, CLK and the bench current following the supply, and releases PD 2 us later. Once the supply has ramped the macro is held down as in power-down (REFOUT within 0.33 mV of VSS), and after PD falls READY rises 436 to 482 ns after REFOUT has settled to 1 mV (run K).

While VDD is below about 1 V the hold is not complete. The PD buffer and every power-down switch are standard Vt, and below about 0.9 V they conduct less than the lvt pair, load and tail. The bench current then runs the bias mirror (VBN near 0.6 V), VBP lags the supply on its load gates (about 4 pF) behind the 1/0.35 um pull-up, and the load PMOS lifts REFOUT to 0.68 to 0.83 V for about 0.5 us. READY reaches 37 to 38 % of the supply at that time, below half, and returns to VSS once the supply passes about 0.8 V (run K, powerup.refout_ramp_mv and ready_ramp_pct). We have not changed the circuit for this. An lvt PD buffer would leak in the awake state, as the kicker's inverter did, and a wider VBP pull-up would not help below its own threshold. The datasheet states it.
