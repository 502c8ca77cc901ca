Design notes
============

Each design failure met so far, with its cause and its fix. Runs A to E, K, L and M are those of the design review, and run N is ``signoff sim signoff/refbuf.toml model --corner tt`` on a copy with the second circuit fault applied (not kept). Run F is ``signoff sim signoff/refbuf.toml offset --corner ss_cold --samples 300`` on the extracted core and run G is ``make crossings``, both at commit 31e645a. Runs O, Q and T are those of the design review (the wake and power-up repairs), and run T replaces run G for the core. Run V is ``signoff run signoff/refbuf.toml`` with the second reference level (commit 6457a34), runs Y and Z are those of the design review with the kicker and the level block drawn, and runs AA to AD those of the design review with the whole macro drawn. Run I is ``signoff run signoff/refbuf.toml`` on the first drawn core (commit b4cdf26), and run J the same on the schematic just before the core was drawn (commit 02d5f10). Runs A, B, C, H and J are on the schematic, and runs D to G, I, O, Q and T on the extracted core. Figures marked P come from prototype decks run by hand in ngspice at the locked corners, outside the project, and were not kept. Those marked D come from single-device or single-inverter DC runs of the same kind. The pd figure before the lvt fix is from ``signoff sim signoff/refbuf.toml pd --corner ff_hot`` on the design of that time.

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

In power-down OUT1 is clamped to VSS, and the common source needs OUT1 near 0.65 V to sink the load current. When PD falls, REFOUT starts below REFIN, so the pair steers its current into the mirror diode and holds OUT1 at VSS. The load PMOS charges REFOUT through REFIN and on, and stage 1 can lift OUT1 only after REFOUT has passed REFIN. OUT1 then has to climb 0.65 V with the tail's 20 uA, while REFOUT couples it up through Cc. REFOUT peaks 121 to 227 ns after PD falls, at 0.64 to 0.82 V with REFIN at 0.3 V and 0.82 to 0.98 V at 0.55 V, and then slews back at about I_tail / Cc (run O, frame bench). It is within 1 mV after 311 ns at most.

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

The block benches and the drawn blocks' own rows run once through ``make crossings`` at four corners beyond the locked ones, with every analog block extracted: ss_cold_hv (ss, 1.98 V, -40 C, high R and C), ff_hot_lv (ff, 1.62 V, 85 C, low R and C), ss_passives_low (ss, 1.62 V, -40 C, low R and C) and ff_passives_high (ff, 1.98 V, 85 C, high R and C). The configurations are sweeps/crossings.toml, sweeps/kicker_crossings.toml and sweeps/level_crossings.toml, which add those corners to the ones under signoff/. Run Z is that run at commit bc64aef. It took 41 min on 8 cores, one bench at a time. Every row held except two (below). The worst of each:

======================  ======  ==========  ===============  ===============  ================
Row                     Unit    ss_cold_hv  ff_hot_lv        ss_passives_low  ff_passives_high
======================  ======  ==========  ===============  ===============  ================
dc_gain                 dB      74.04       68.22            73.70            70.19
phase_margin            deg     79.0        65.8             69.4             74.6
gain_margin             dB      17.0        15.1             17.0             16.2
peaking                 dB      < 1e-10     < 1e-10          < 1e-10          < 1e-10
pair_headroom           mV      462         169              405              225
tail_headroom           mV      425         362              127              664
settle_rise             ns      74.1        51.2             51.1             82.5
settle_fall             ns      66.0        73.2             57.9             73.8
settle_rise_mismatch    ns      79.7        69.1             56.3             87.0
settle_fall_mismatch    ns      69.9        76.6             61.9             76.9
noise                   uVrms   70.5        109.7            75.8             101.7
pd_current              nA      3.1         143.3            1.9              175.5
pd_ready_fall           ns      3.9         5.6              5.6              4.2
pd_refout               mV      < 0.001     0.005            < 0.001          0.005
pd_ibias                mV      12.9        22.4             14.6             19.3
wake                    ns      526         526              572              525
wake_settle             ns      249         211              311              209
kick_speedup                    1.39        1.33             1.26             1.40
function                ns      73.8        73.9             58.9             81.6
frame_ready_fall        ns      3.2         4.0              3.9              3.3
ready_settled           uV      46.0        108.3            40.7             118.8
powerup_refout_ramp     mV      46.5        28.0             55.3 (missed)    26.7
powerup_ready_ramp      %       0.31        2.09             0.31             5.11
powerup_wake            ns      472         472              572              471
level_ratio             %       0.22        0.27             0.45             0.34
level_settle            ns      78.3        89.1             75.9             105.8
level_dc_gain           dB      68.88       49.80 (missed)   68.23            57.00
level_phase_margin      deg     74.9        64.2             66.9             69.6
level_noise             uVrms   80.6        122.9            82.8             116.9
level_wake              ns      471         471              572              470
kicker_vbp_speedup              1.76        1.89             1.48             2.00
level_block_ratio       %       0.24        0.24             0.43             0.41
======================  ======  ==========  ===============  ===============  ================

The kicked DC gain at ff_hot_lv, REFIN 0.3 V, is 68.22 dB, the same as unkicked, against 62.5 dB with the first kicker (run T). Against run T (commit 0ea7152, before the level block, with the kicker as a netlist and the sequencer's cells from the kit's SPICE) the largest moves are in powerup_ready_ramp, from 1.74 to 5.11 % at ff_passives_high and from 3.24 to 2.09 % at ff_hot_lv, which the flops' extracted capacitance sets (see the sequencer's cells below).

The first pass of run Z stopped the frame bench at ss_cold_hv, because the kicker's GDS was being redrawn in the same tree while it started, and signoff found no layout. That bench was run again alone (``signoff sim sweeps/crossings.toml frame --corner ss_cold_hv``) on the same GDS, and its figures are in the table.

powerup_refout_ramp misses at ss_passives_low: REFOUT reaches 55.3 mV during the 200 ns ramp (run Z), against 50 mV, where run T gave 53.0 mV and run X 54.0 mV with the level block as a netlist. This is the case of the ramp notes above at the low-capacitance end of the passives, where the 5 pF load is smaller against the pair's coupling to its n-well. A 16 by 16 um PDI capacitor with a 40 um clamp took the schematic figure there from 44.6 to 40.9 mV, and 20 by 20 um from 44.6 to 39.5 mV (P), an extracted figure near 48 mV at best for about three times the capacitor's area, so it was not built. The case is listed here, in the datasheet and in signoff/pending, and it is not a row of the locked corners.

level_dc_gain misses at ff_hot_lv: 49.80 dB with HG high at 4/8 and REFIN 0.3 V, against 54 dB (run Z), as in the second level's notes below.

Model against the extracted core
--------------------------------

The model bench first took its replicas' capacitances and gm from the operating point and solved a linear nodal model with a tanh pair. It put the falling step at 61.4 ns against the extracted 51.9 ns at tt, 18 % long, and the rising step 2 % out (``signoff sim signoff/refbuf.toml model --corner tt`` during development, not kept). Two effects were missing.

- The load's and the tail's gate-drain capacitances kick VBP and VBT by up to 1.8 mV during a step. VBP recovers through its diode over about 50 ns, and the load current follows, which leaves a 0.2 mV tail on REFOUT (a copy of the settle deck on the extracted core that also saved VBP and VBT, once at tt, not kept). VBP and VBT are now nodes of the model, with their diodes and couplings measured like the rest.
- As the pair steers its current away from the mirror diode, the diode's gm falls with its current, so the mirror output keeps sinking current from OUT1 for several nanoseconds after the diode side has turned off (6.9 uA from the mirror output 4 ns into the falling step, with 0.4 uA left in the diode side, in a schematic copy of the settle bench that saved the device currents, not kept). A linear mirror cannot show it. Each device law is now a DC sweep of the replica about its operating point, interpolated monotonically.

The model was then within 9.4 % at tt, 3.2 % at ss_cold, 6.3 % at ss_hot and 3.8 % at ff_hot (run K), and with the wake-up work below it was within 8.8, 3.0, 5.6 and 3.0 % (run O). The worst case was then the falling step at tt, where the model undershot by 0.7 mV against the extracted 0.25 mV and entered the 1 mV band 4.9 ns early. With each input device's channel capacitances following its own state (Model of the second level, below) it is within 0.9, 1.2, 1.0 and 1.0 % (run V).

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

With the level select of this revision the routed block has 56 cells besides its tap and fill cells, among them 12 flops and the hand-placed and2b_1 clock gate (build/flow/refbuf_seq.spice, written by ``make flow``). Its worst setup slack is 76.99 ns and hold slack 0.21 ns, at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 % derate, and it has no routed violation (run V). At 1.60 V the cells are slower at -40 C than at 100 C (77.36 against 77.66 ns of setup slack in run K), and at 1.95 V faster, so both timing corners are cold.

Routed sequencer in co-simulation
---------------------------------

The frame co-simulates the routed netlist (6_final.v) through Verilator, with cell models that Yosys writes from the kit's typical Liberty. The kit's own Verilog models could not serve.

- With ``--timing``, vlnggen's link failed on a missing verilated_timing.o, and ngspice still exited 0. Without it, Verilator 5.046 builds the models but turns the kit's flop primitives into blocking assignments. In a netlist without delays, sync[1] then took sync[0]'s new value on the same edge and every wake came one clock early (four failures in the co-simulation smoke test, and 1,329 in the sequencer bench run in Verilator, both on the routed netlist during development and not kept). Verilator drops delays on primitive instances, so UNIT_DELAY did not help.
- Verilator stops on PINMISSING, because the routed netlist leaves unused cell outputs open (the tie cell's LO), so that warning is switched off.

``make seq-smoke`` runs the smoke test on the routed netlist and on the RTL and requires the same figures from both.

Routed sequencer on transistors
-------------------------------

The supply, pd, frame, wake and power-up benches run the routed netlist on the kit's sky130_fd_sc_hd transistors, with each net's routed capacitance from the SPEF, and the co-simulated frame is the cosim bench. The frame was shortened from 10.5 to 5.6 us for this, since the wake now ends within about 0.6 us, and a frame on cells takes under a minute of CPU time a run. At ss_cold the frame on cells gives READY 570.9 ns after PD falls against 571.2 ns co-simulated, and the same 82.87 ns settling at ss_hot (run O). The buffered PD (PDI) resets the logic, so its input is always full swing.

With the logic on transistors the power-down current at ff_hot was 254 nA (run K), of which the clock gate's inverted input switching with CLK took about 91 nA (run M). With the gate rebuilt (below) it is 171 nA (run O). The row's limit is 1000 nA.

Kicker
------

The first kicker added three legs to the VBP diode and nothing else. With the sequencer's KICK the analog wake took 669 to 713 ns, and with KICK held low 255 to 361 ns (review finding R7). The kicked loop sat 0.8 to 1.5 mV off its final value, because the load ran at four times the tail's ratio, and when KICK fell OUT1 had to move the common source's VGS back through Cc on the tail current, which dipped REFOUT by 14 to 19 mV for about 250 ns.

These options were run on the extracted core of commit 2241134 with kicker netlists of each kind, KICK held for a set time from PD falling, REFIN 0.3 and 0.55 V, at tt, ss_cold and ff_hot (P). Times are PD falling to REFOUT staying within 1 mV.

============================================  ==========  ==========  ===============  ==========================================
Kicker                                        KICK low    Best kick   Long kick        Notes
============================================  ==========  ==========  ===============  ==========================================
VBP legs only (the first kicker)              255-361 ns  183-273 ns  667-713 ns       release dips REFOUT 14 to 19 mV
Tail and load legs, four times each           268-373 ns  217-263 ns  741-762 ns       tail headroom below zero at ss_cold (P3)
Speed-up diodes, gates always on VBP and VBT  312-403 ns  193-261 ns  kick + 20 ns     extra gate area slows the unkicked wake
Switched speed-up diodes, first cut           267-372 ns  202-303 ns  kick + 16-31 ns  release moves REFOUT 2 to 5 mV
Switched speed-up diodes, slow release        267-372 ns  200-295 ns  200-295 ns       built, release moves REFOUT under 0.7 mV
============================================  ==========  ==========  ===============  ==========================================

Best kick is the shortest wake over kicks of 50 to 300 ns, and long kick the wake with a 550 or 600 ns kick. For the built kicker both are its wake with any kick of 200 ns or more.

A kick of the stage currents moves the common source's VGS, and the loop can only move OUT1 back through Cc on the tail current, so every release of such a kick disturbs REFOUT by about Cc ΔV_OUT1 / (τ gm1), 10 to 20 mV here, whatever its timing. The wake's slow part is not the stages but VBP, several pF of load gates that one 10 uA leg pulls down from VDD. The built kicker therefore kicks the bias nodes only. Three more legs feed three more units of each bias diode, which are switched onto VBP and VBT, so a kicked bias node carries four times the current and gm at exactly its 1x voltage, and the stages keep their currents. The kicked loop is the unkicked loop, so no compensation needs to change. Diodes whose gates stay on the bias nodes worked as well, but their gate area slowed the wake with KICK held low by 5 to 10 %, so the diodes are switched in with their drains and gates together.

Release of the kick
-------------------

With the diodes switched out and the legs turned off together, REFOUT still left the 1 mV band for about 20 ns at the release (P).

- The legs' mirror devices go from saturation to triode as their cascodes turn off, and their gates take charge from VBN. VBN dipped 15 to 18 mV and every 1x leg with it, so VBT rose 16 to 25 mV and REFOUT moved 1.9 to 3.5 mV. The legs now fade out over about 100 ns on 0.3 uA drawn from VBN, after the switches have opened, and VBN moves by under 2.5 mV.
- The switches' PMOS halves dropped their channel charge onto VBT, up to 25 mV at ff_hot, where VBT is near 1.5 V. Each PMOS is now half as wide, with a dummy of half its width on the bias side driven the other way.
- An NMOS-only switch gave no speed-up at all, because the bias nodes start at VDD, where it is off.

The release now moves REFOUT by 0.2 to 0.65 mV (P), so the kick may end at any time after the bias nodes have settled. The sequencer ends it after four gated clock edges, 250 to 350 ns after the buffered PD falls (one period later if the gate's first edge is lost), later than the 200 ns that ss_cold needs (P).

Holding the macro down from a low supply
----------------------------------------

The power-up bench ramps VDD from 0.3 V to its corner value in 200 ns and in 20 us, with PD, CLK and the bench current following the supply, and starts every flop at 0 and at 1 through .ic lines on the slave latches (flow/start_state.py writes them from the routed netlist). It starts at 0.3 V, where the latches already hold their state, and CLK stays low through the 20 us ramp. Below about 0.9 V at slow and cold the standard-Vt devices do nothing while the lvt load and pair already conduct, so every device on the PD path after the first inverter and every clamp and pull-up that must act during a ramp is now lvt, 1 um long where it is off while awake. These failures were met on the way (schematic, P unless a run is named).

- With the lvt pull-ups and sinks alone, REFOUT sat at 0.25 to 0.42 V during the 200 ns ramp. At a 0.3 V supply the standard-Vt REFOUT clamp (2/0.15 um) and the load's leakage were both near 66 nA at ff_hot. The clamp is now lvt, 20/0.15 um.
- The bench's ideal bias current first pushed the IBIAS pin above the supply at 0.3 V. The bench source now runs out of headroom at the supply, as a mirror on the same supply would.
- During the 200 ns ramp PDI lagged the supply by up to half at ss_cold, because the second PMOS's gate capacitance coupled PDB up with VDD before any device conducted. A keeper on PDB (lvt NMOS on PDI) was tried first. It held the buffer in power-down with PD at 0.3 VDD at ff_hot, where the loop bench then read a loop gain of -325 dB, so it was removed. A MIM from PDI to VDD now makes PDI follow the ramp at 0.9 of the supply or better. READY then stays under 1 % of the supply at ss_cold instead of 15 %.
- That capacitor and the lvt second PMOS slowed PD rising to READY falling to 8.5 to 13 ns at ss_hot, against the 10 ns limit. The first inverter was doubled again at the same lengths (4/0.5 over 1.68/3 um), which moves the trip point by under 0.01 VDD (0.38 to 0.48 VDD, D) and gives 7.2 ns on the extracted core at ss_hot (``signoff sim signoff/refbuf.toml pd --corner ss_hot``).
- The READY clamp was tried at 1/0.5, 1/0.15, 2/0.15 and 2/0.5 um. The narrow one let READY reach 6.4 % of the supply at ff_hot with the flops at 1, and the short ones coupled PDI's rise into READY, up to 12 % at ss_cold. It is 2/0.5 um.
- On the extracted core REFOUT reached 51.2 mV in the 200 ns ramp at ss_cold with the flops at 0, against the 50 mV row. About 34 of the 41 mV seen on the schematic come from INN, whose gate couples REFOUT to the pair's n-well and so to VDD (P, the same run with the pair's well on its tail read 7 mV). The lvt clamp conducts microamps only from about 0.6 V of supply at -40 C, so a wider clamp alone bought little. The clamp doubled to 20 um and the PDI capacitor grew from 8 by 8 to 12 by 12 um, which gives 43.7 mV extracted (``signoff sim signoff/refbuf.toml powerup --corner ss_cold``).
- In the 20 us ramp at ss_cold the bench current still reaches the mirror while the supply is near 0.5 V, because the lvt sink barely conducts there, and VBN follows the supply. VBP then sits 42 mV under the supply and REFOUT reaches 25 mV (same command).

The 20 us ramp costs about 25 s of CPU time a run with CLK held low, so it runs in CI at every corner beside the 200 ns ramp.

Sequencer counts and clock gate
-------------------------------

The counts are now N_KICK 2 and N_WAIT 2. KICK rises with PD falling, because its flop leaves reset high and the output is gated by PD, and it stays low in power-down. READY rises 4.5 to 5.5 periods after the buffered PD falls, one period later where the gate's first edge is lost.

- A keep attribute on an inverted PD did not stop the mapper from building the clock gate as a nor2b_1 again, whose own inverter on CLK switched in power-down. The gate is now an and2b_1 placed by hand under SYNTHESIS (A_N on PD, B on CLK), in which nothing toggles while PD is high. The power-down current at ff_hot fell from 254 nA (run K) to 171 nA (``signoff sim signoff/refbuf.toml pd --corner ff_hot``).
- With fewer cells, pdngen stopped with PDN-0185 again at CORE_UTILIZATION 30. It is now 20.
- The co-simulation smoke test now checks that KICK stays low in power-down and rises with PD falling.

Redrawn core
------------

The bias block grew from 54.4 to 57.4 um in height for the lvt second PMOS (4/1 um) and the doubled first inverter, and the core from 24,119 to 24,473 um2 (run Q). The logic devices moved to an n-well of their own, 1.4 um above the diodes' well (nwell.2a asks 1.27 um), with a tap strip under the VDD rail. VBT is now a port of the core. These failures were met while drawing.

- With the bias block at 57.2 um, xbufp2's diffusion top met the VDD rail's bottom edge, and LVS shorted PDI to VDD through the generator's metal1. The block is 57.4 um high.
- The first REFOUT clamp of 10 um was drawn with its source as one 4.4 by 9 um metal1 plate, which counts as wide metal and sat 0.165 um from the drain strip (m1.3ab in KLayout, met1.3a and met1.3b in Magic). The source now reaches the VSS ring through 1 um bars.
- The 20 um clamp's two fingers first had their source bars placed from the cell's bounding box, not from the diffusion's left edge where the script places a device, so LVS found an extra net. The generator puts the gate contacts of two 0.15 um fingers at opposite ends, so a short poly bar joins them, and the lone top contact left behind broke metal1's minimum area (m1.6 and met1.6) until it was grown to 0.29 by 0.385 um.
- At 12 by 12 um the PDI capacitor would have been 1.27 um from the metal3 landing on the PDI lane, against 1.34 um (capm.11), so it moved 0.5 um to the right.

Model wake-up
-------------

- The replicas of model/core_params.sp still copied the first kicker's cascodes. They now copy the diode switches that hang on VBP and VBT while unkicked.
- Under signoff's ngspice settings every DC point of the whole follower with the kicker restarted with gmin stepping, about 30 s a REFIN level. The operating point moved to a deck of its own (model/core_op.sp), and the replicas are swept alone at that point. A model bench run now takes 26 to 29 s at a corner against 67 s (``signoff sim signoff/refbuf.toml model`` at each corner during development, extracted, not kept).
- The output conductances, taken at the operating point, drove REFOUT and OUT1 up from VSS while every device was off. They now scale with each device's current.
- Capacitances taken at the operating point overstated the gate charge below threshold about twice, and the bias start came out twice too slow. The nodes' capacitances are now taken along their swing.
- Scaling a node's own capacitance without its couplings made the capacitance matrix indefinite, and the solver ran away. The couplings now scale with the diagonal, and the solver stops with an error after 200,000 evaluations.
- With the pair's gate-source coupling held at its operating-point value through the falling slew after the overshoot, the wake at tt was 21.5 % off (the same kind of development run, not kept). The tail's couplings now follow the devices, which gives 5.2 % (run O).
- The first-stage current read from device currents went negative below -0.2 V at ss_cold. It is read from the sweep source.
- The model's PD lag is 15 to 20 % short (1 to 7 ns), because it lets PDI fall once PDB passes the trip point while the transistors' PDI waits on PDB's slope. That is at most about 2.5 % of the wake, and it was left.


Second reference level
----------------------

For high-gain readout the level block (ip/refbuf_level.spice) sits between REFIN and the OTA's INP. A string of eight res_high_po_1p41 units runs from REFIN to VSS through an NMOS foot switch, and five NMOS switches pass REFIN itself or the tap at 7/8, 6/8, 5/8 or 4/8 onto INP.

- A unit is 6.02 kOhm at tt, 27 C (ngspice run of gmid/resistors.py, schematic device), so the string is 48.2 kOhm and the 4/8 tap sees 12 kOhm. With INP's 0.41 to 0.46 pF (the pair's n-well is at VDD) that is 5 to 7 ns over the corners, well inside the 150 ns of a level change, and its thermal noise makes 39 to 50 uVrms of the output noise (run V, model bench).
- The top unit is 1 kOhm short, so the specified 1 kOhm source completes it and every tap is k/8 of the source. The ratio then moves by about 0.2 % for each 100 ohm that a real source differs. The corners move the string but not the bench's ideal source, which gives the 0.03 to 0.34 % of the ratio row (run V).
- The foot is 20/0.15 um (38 to 54 ohm), which moves the 4/8 tap by about 0.1 %. Off, it leaks 0.3 nA at ff_hot from REFIN, and the REFIN pin draws at most 0.29 nA with HG low and in power-down.
- The sequencer registers HG and GSEL on CLK and changes the one-hot selects on that edge. Each switch has a driver that closes it in 0.5 to 0.8 ns and opens it 1.6 to 2.6 ns after its select falls, through a 0.42/8 um pull-down, so the new path makes before the old one breaks (scratch decks at the four corners, P).

These failures were met on the way.

- The string's bottom net was first named ``foot``, the same net as the FOOT pin in a case-blind netlist. The string then ended on the gate line of the foot switch, and the loop bench at 4/8 read a tail headroom of -5 mV at tt (``signoff sim signoff/refbuf.toml loop --corner tt --at k=4``). The net is now ``bottom``, and the model bench fails if INP does not sit at the string's own ratio.
- The first sequencer held the old select until the next falling edge of CLK, a make-before-break of half a period. INP then stayed near the old level for 50 ns and the OTA started its step only at the break. HG rising to 4/8 with REFIN at 0.55 V took 135 ns at tt and 154 ns at ss_hot, against 88 and 108 ns with a 1 ns overlap (extracted core with the selects driven from sources, P), and 136 ns at tt in the hg bench on cells (``signoff sim signoff/refbuf.toml hg --corner tt --at vref=0.55`` on that design, extracted, not kept). The selects now change together, and the overlap comes from the drivers.
- With every driver device 0.15 um long, the five drivers leaked about 55 nA each at ff_hot, and the power-down current rose from 171 to 419 nA (``signoff sim signoff/refbuf.toml pd --corner ff_hot`` on that design, extracted). A copy of that run with the level block on its own supply put 262 nA in the block and 12 nA in the sequencer (P). At 0.35 um a driver leaks 0.02 nA (P), and the row reads 174.6 nA (run V).
- The kit's resistor formula (contact and sheet resistance of the model file) gives 6.25 kOhm for a 24.95 um unit, but ngspice's continuous models give 6.02 kOhm at tt, 27 C. The sizing now takes each resistor's end and body resistance from an ngspice run of two lengths (gmid/resistors.py), and a test holds every drawn resistor within 1 % of its designed value.

- The hg bench's measurement first read the level before and after a change at the clock edges, where HG had already moved, and so named several changes after the wrong code. Its synthetic test in tests/test_measure.py failed on it. The level is now read just before and after the change of HG itself.

At ff, 1.62 V, 85 C with HG high at 4/8 and REFIN 0.3 V, REFOUT sits at 0.15 V, the common source runs with 0.15 V across it and the DC gain falls to 49.8 dB, against the 54 dB of its row at the locked corners (``signoff sim signoff/crossings.toml loop --corner ff_hot_lv --at k=4 --at vref=0.3`` with the level block as a netlist, and 49.80 dB drawn in run Z). The pair keeps 42 mV above its Vdsat there. This crossing lies outside the locked corners and stands in signoff/pending. A deeper gain at the lowest level needs a cascoded first stage or a longer common source. At the four crossings the level ratio stays within 0.45 % of k/8 and every level change settles within 105.8 ns (run Z, extracted, cells), against 0.45 % and 104.7 ns with the level block as a netlist.

Model of the second level
-------------------------

The model takes the string's units, the foot and the mux switches from replicas at the corner (model/level_params.sp), INP's capacitance from an AC run of the block and the extracted core, and times each switch from the gates in its own transistor run of a level change (model/level.sp, HG rising and falling at 4/8 with REFIN 0.3 and 0.55 V). INP then follows the source through each switch state in turn, and the core's nodal equations carry the step. The tap's noise is 4kT R_tap through the closed loop, added to the OTA's own.

- The first cut missed at ff_hot by 24.3 % (HG falling at REFIN 0.55 V, 70.4 ns against 53.3 ns). The transistors overshot by 1.22 mV, just outside the 1 mV band, and the model by 0.87 mV. The model held the input pair's channel capacitances at their operating point, about 220 fF at 0.1 V below it against 790 fF at 0.05 V above, so the device that turns off in a large step kept coupling the rising tail into INP and OUT1. The pair sweep (model/core_params.sp) now records the nine capacitances among drain, gate and source, and each input device follows its own state. The error is 1.4 % at ff_hot, and the same change brought the step comparison from 8.8 to 0.9 % at tt (``signoff sim signoff/refbuf.toml model`` at each corner, extracted, before and after).
- The model's own loop gain, broken at INN's transconductance, crosses 0 dB at 12.2 MHz at ff_hot with REFIN 0.55 V against 10.7 MHz in the loop bench. Broken as the bench breaks it, with INN's gate capacitance carried across the break, the model gives 10.75 MHz, and its closed loop from REFIN to REFOUT matches the bench's within 0.01 dB at 10 MHz, so the difference is where the loop is broken and not a fault of the model. ``closed_loop`` and the noise use the model's own break.

Drawn kicker and level block
----------------------------

The kicker and the level block are drawn by layout/refbuf_kicker.tcl and layout/refbuf_level.tcl from the kit's generators, each with a make target of its own (``make layout-kicker``, ``make layout-level``) that redraws only its GDS. Both take their layout keys in signoff/refbuf.toml, so every bench there simulates them extracted, and each has a configuration of kind analog (signoff/refbuf_kicker.toml, signoff/refbuf_level.toml) with one row on the block alone, in a deck of its own that includes the core's schematic. Run Y of the design review gives the figures below.

- The kicker is 50.8 by 50.4 um, 2,561 um2 against a budget of 4,000 um2. The six speed-up diode units sit in one row between dummies, drawn as the core's diode units (one 25.61/2 um finger, gate contact at the bottom), and the six legs below them as the core's 1x legs, with a dummy column at each end inside a p-tap ring. The diode switches and their half-width dummies sit left of the diodes. The enable logic, the cascode gate switch and the slow release share the bottom left corner with an n-well of their own. VBP, VBT, VBN, VBC and PDI leave on the left edge, which faces the core, and KICK enters on metal3 at the bottom. Extraction puts 3.5 fF of wiring on VBP and 3.0 fF on VBT against 50 fF each, and 300 fF on all nets together.
- The level block is 52 by 29 um, 1,508 um2 against 3,000 um2. The string is ten equal res_high_po_1p41 bars along x at the generator's 1.89 um pitch, with the dummy at each end tied to VSS, joined at alternate ends so that each tap is one join. The top unit is the same bar with its body 4.34 um shorter at the REFIN end. The foot switch sits at the string's bottom end, the five switches in a row at the INP port on the right edge, and the ten driver devices in a row on their own n-well strip along the bottom edge, where SELECT8 to SELECT4 enter. INP carries 5.6 fF of wiring against 30 fF, and the block 103 fF in all.

=========================================  ========  ======  =======  ======  ======
Block row, worse REFIN                     Limit     tt      ss_cold  ss_hot  ff_hot
=========================================  ========  ======  =======  ======  ======
VBP first within 1 mV, held over kicked    >= 1.3    1.830   1.479    1.696   2.025
VBP first within 1 mV, kicked (ns)                   163.7   217.2    186.6   152.3
VBP first within 1 mV, KICK held low (ns)            299.6   321.3    316.4   308.4
VBT, held over kicked                                0.892   0.882    0.869   0.938
VBP after the release (mV)                           1.92    1.30     1.81    2.46
VBT after the release (mV)                           2.23    2.07     2.20    6.77
INP slope against k/8, worst code (%)      <= 1      0.078   0.255    0.393   0.247
=========================================  ========  ======  =======  ======  ======

The kick is 250 ns from PD falling, the sequencer's shortest, with REFIN at 0.3 and 0.55 V. On the schematic kicker the VBP ratio was 1.51 at ss_cold and 2.08 at ff_hot, and VBT's 0.91 to 0.97 (``signoff sim signoff/refbuf_kicker.toml kicker --schematic`` at those corners, not kept), so the drawing costs about 2 % of the speed-up. VBT gains nothing from its half of the kick, as the review found (R13).

These failures were met while drawing.

- The level block's foot (four 5/0.15 um fingers) has its gate contacts at alternate ends, and the lone bottom pads were under metal1's minimum area (met1.6). A metal1 bar now joins them.
- The foot's diffusion sat 0.495 um from the resistor bars, against 0.525 um (rpm.3, rpm.6 and nsd.5a). The string moved right and the foot with it.
- The level block's tap ring put its implant 0.125 um outside the cell, which grew the bounding box to 1,522 um2. The ring is inset by 0.13 um, and the top dummy bar then sat 0.455 um from the ring's diffusion against 0.48 um (poly.9), so the string moved down 0.1 um.
- The kicker's NMOS switch of the VBT row was first placed with the wrong sign and overlapped the VBP row's, which shorted VBP to VBT in the extraction. Each now sits against its own row's bias edge.
- The kicker's midpoint switches at 1.1 um pitch broke poly.2, and at 1.2 um they pass.
- Metal3 runs 0.3 um wide that ended at their centre points left notches at L corners and beside the via2 pads (m3.1 and m3.2). They are 0.4 um wide with square ends.
- The kicker's pass PMOS brought its n-well within 0.34 um of the pass NMOS's diffusion (diff/tap.9), so it moved up 0.15 um.
- The kicker's VSS tap up the left edge put its implant 0.075 um outside the cell, so the block's left edge was not its pins' edge. The tap moved 0.08 um right, and the area fell from 2,565 um2 (``signoff run signoff/refbuf_kicker.toml`` at commit 340efa1, extracted) to 2,561 um2 (run Y).
- netgen cannot tell the kicker's six leg midpoints apart, nor the three string joins below 4/8 (it merges xr1 to xr4 in series), so extraction named those nets by position and the pd bench stopped on v(xrefbuf.xkicker.midp1). The midpoints and the joins now carry labels in the drawing.
- With the level block drawn, the poly_noise row read 4 at every corner. The two dummy bars have both ends on VSS and make no noise at any node, which a silent resistor model also gives. The noise deck now writes ngspice's flattened listing, and the measurement takes a silent resistor for a dummy only where the instance around it touches one outside node and nothing outside touches its inner nodes. Its tests hold a dummy, a silent resistor and a resistor whose inner node a gate also reaches.
- The kicker's measurement first asked KICK to rise after PD falls. Both edges start together in the deck, and KICK crosses half the supply 0.2 ns before PD, which swings only to 0.3 VDD (the first ``signoff sim signoff/refbuf_kicker.toml kicker --corner tt --schematic``, which gave no figure, not kept). It now asks for one pulse of KICK that ends after PD has fallen.
- A [[goal]] sees only the rows' and the cells' figures, not a bench's, so a goal on the wiring could not run. The area budgets are goals, and the wiring on VBP, VBT and INP is printed by the block benches at every corner and by ``make test`` after the blocks' runs, without a bound.

Sequencer cells from their layouts
----------------------------------

Every kit cell of the routed sequencer, and the co-simulation's buf_2 output buffers, is listed in signoff/refbuf.toml with parasitics = "c". signoff then extracts each from the kit's layout with its capacitance, simulates that netlist, and drops the decks' own include of the kit's SPICE library. A cell left out of the list is simulated from the kit's SPICE and named in a note, and the rows that use it read "met on the schematic", which the cosim rows did until buf_2 was listed. flow/spice_netlist.py now stops if the routed netlist uses a cell that the list lacks.

- The extracted cells name the flops' inner nodes without the trailing # of the kit's SPICE, so the power-up deck's .ic lines stopped with a syntax error. flow/start_state.py now writes the extracted names, and a second file with the kit's names for the schematic twin.
- Against the kit's SPICE (run V), the supply current rose from 201.7 to 204.1 uA, from the cells' drawn capacitance switching with the 10 MHz clock, and READY during a 200 ns ramp with every flop at 1 from 2.3 to 4.7 % of the supply at ff_hot, against 10 % (run Y).
- KICK at READY's rise moved from 0.001 to 0.019 mV, which signoff took for a figure printed without its unit's prefix. The frame bench lists it in as_printed.
- The refbuf rows took 801 s against 686 s on 8 cores (run Y against run W).

Sequencer on a grid of its own
------------------------------

The stock sky130hd grid gave the routed sequencer three met5 straps and its supply pins on met5, where an integrator's grid runs (design review, D3). flow/pdn.tcl now lays met1 follow-pin rails and vertical met4 straps 1.6 um wide, VDD at 7.5 and 27.9 um and VSS at 17.7 and 38.1 um from the die's left edge, and the straps are the block's supply pins. MAX_ROUTING_LAYER is met4, so no signal uses met5 either. The die is fixed at 46 by 65.28 um, with the core one row in from the top and bottom and six sites in from the sides (22 rows of 88 sites, 33 % used by the routed cells, from the flow's report in run AD), and flow/pins.tcl puts every pin on the edge that faces the block it serves: the selects on top under the level block's ports, the string enable on the left, and CLK, HG, GSEL, READY, PD and KICK on the bottom.

CORE_MARGIN went with CORE_UTILIZATION. The flow reads it only when it sizes the die from the utilisation, and its 2 um was there only for the stock grid's met5 straps (PDN-0185). flow/check.sh and ``make layout`` both stop on any met5 or via4 shape (layout/metals.py). The flow also writes refbuf_seq_lvs.spice, the routed netlist without its SPEF capacitors, which the macro's LVS reads.

- After the re-route, clock-tree synthesis built its three clock buffers from clkbuf_16, where it used clkbuf_8 before. The cell list of signoff/refbuf.toml follows.
- Magic's full rules found 24 licon.8a errors (poly overlap of a poly contact) in the sequencer's clkdlybuf4s15_1 cells, in the first DRC of the macro (``signoff run signoff/refbuf_macro.toml --only project,lock,drawn,goals`` while drawing, not kept). The flow streams its final GDS from its own copy of the library, which draws that cell's poly differently from the kit's GDS. The kit's cell alone gives only the tap-distance and n-well tap errors that every tapless cell gives (a Magic run by hand, not kept). flow/run.sh now hands the flow the kit's GDS, and every cell of the final GDS then matches the kit's.

With the restart of the wait count (Level change late in a wake, below) the setup slack is 75.90 ns at the slow Liberty and the hold slack 0.2065 ns at the fast one, on the same hold path (sync[0] to sync[1]) as before the re-route, with no routed violation (run AD).

Drawn macro
-----------

layout/refbuf.tcl reads the GDS of the three drawn blocks and of the routed sequencer and places them in a 187 by 215.5 um outline (40,298 um2 from the extracted layout in run AD, against 31,545 um2 of blocks from their outlines). The core sits on the right. The level block sits left of it with its INP level with the core's, so INP is one straight metal2 track 4.5 um long. The core's outline leaves a 64 by 58 um corner empty under its bias tracks, and the kicker fills it, so VBC, VBN, VBP and VBT each drop 36 to 58 um on metal2 (the track lengths that layout/refbuf.tcl draws) beside the bias block into the kicker's left edge. The sequencer sits under the level block inside a p-tap ring, with an n-well ring on the two sides that face the level block and the core. Its selects run straight up into the level block, and KICK and PDI leave its bottom edge and run right under the core on metal3. REFOUT leaves INN beside the level block, runs along the core's top edge and comes down its right side to OUT.

REFIN, REFOUT and IBIAS enter on the top edge, and CLK, PD, HG, GSEL1, GSEL0 and READY on the bottom edge, under the sequencer except PD, which rises straight to the core's PD track. The supplies are six full-height met4 straps, the sequencer's four carried on past its die and a VSS and a VDD strap on the right, joined by metal1 bars along the bottom (VSS, over a substrate tap) and the top (VDD). Magic writes the LEF with every other metal under one obstruction a layer.

- The router's pin wires start 0.34 um inside the die edge, and the first tracks ended 0.3 um in. CLK, HG, GSEL0, READY, KICK, three of the five selects and the string enable were open, and the first ``signoff extract signoff/refbuf_macro.toml`` found 373 nets in the layout against 364 (a run while drawing, not kept). The tracks now reach 1 um into the die.
- With the tracks 0.8 um in, CLK's pin wire widens 0.835 um in, which left a 0.035 um notch (m2.2), and the string enable's 0.4 um track beside its 0.3 um pin wire left steps (m3.2), both in the same first DRC of the macro, not kept. The tracks now reach past the widening, and the string enable's track has its pin wire's width.
- IBIAS first rose 0.8 um from REFOUT's descent, beside it for 106 um. It now rises at the macro's right edge, with both right-hand supply straps between the two.

The planted fault macro_vbn_on_vbp_track straps the kicker's VBN drop to the next track up, the core's VBP track, and the macro's LVS refuses it.

Level change late in a wake
---------------------------

The sequencer first raised READY on its fixed count from the release of its reset, whatever the level did. HG that rose just before the sixth edge of a wake, the one that raised READY, put the change on READY's own edge, and READY rose as REFOUT started its step: 273.9 to 275.5 mV from the new level with REFIN at 0.55 V at the four corners (run AB). With the change one edge earlier REFOUT was still 2.2 mV off at ss_hot, because a level change takes up to 112.8 ns. Nothing in the specification or the datasheet asks HG to hold still during a wake. The hg bench had woken only into 4/8 with HG already high, and the sequencer bench compared READY with a reference model that had the same fixed count, so neither saw it.

A level change that lands after the kick and before READY now sends the wait count back to its start, so READY rises two edges after the last such change. The kick keeps its clocked count, READY keeps its fixed count when the level holds, and a change once READY is high still leaves READY alone. In the hg bench READY now rises 200.7 to 201.8 ns after the edge of the late change (run AD, cells), and in every wake of the hg bench REFOUT stays within 155.6 uV of its final value from READY on (run AD, ff_hot, in the wake into 4/8), against 1000 uV. The late wakes take 750.5 to 751.6 ns from PD falling to READY.

- The late wakes need the change on the edge meant for it at every corner, but the buffered PD lags the pin by 2.4 ns at ff_hot and 47 ns at ss_cold (run AB). PD falls as CLK does, so that the buffered PD falls inside the low phase at every corner and the next rising edge is the first of the wake. The measurement counts the edges from the buffered PD and fails if the change lands on another edge, or if the buffered PD falls within 1 ns of a clock edge.
- Written as a comparison of the two 5-bit level codes, the restart took the routed block from 56 to 84 cells, with 19 cell types new to it (``make flow``, not kept). Both codes are one-hot, so they differ exactly when no bit is set in both, and written so the block has 68 cells and 14 new types. The die stays 46 by 65.28 um, now 33 % used (the flow's report in run AD), and the macro keeps its outline.
- The two late wakes add 2.5 us to the hg bench's record. In run AD its 8 runs took 129 CPU minutes, against 24 in run AA, part of which is this machine running slower than then (the README's CI time).
- The first cut of the hg measurement refused every record, because its check that each wake ends before the next one starts was written the wrong way round. Its synthetic test in tests/test_measure.py failed on it before any bench run, and the check was turned round.
- A planted fault, seq_ready_ignores_level, takes the restart out again. The sequencer bench then counts 84 early READY rises and 766 failures against the reference model (Icarus, on a patched copy by hand, not kept), and signoff's fault check catches it in run AD.

Model through the level block's direct path
-------------------------------------------

The settle deck first drove INP from REFIN behind 1 kOhm alone, while in the macro REFIN passes the level block's direct switch. With the block in the path the rising step at ff_hot settles in 66.28 ns (runs AC and AD), against 49.87 ns without it (run AA), because the switch and the block's capacitance at INP raise the overshoot to 1.20 mV (run AD), just outside the 1 mV band, and the last exit from the band moves out by 16 ns. The model, still fed the 1 kOhm source alone, gave 50.37 ns, 24.0 % off (run AC). At the other corners and on the falling step it stayed within 4.7 %.

The model's steps now see the source through the closed SELECT8 switch, taken at the step's final level, with the block's own capacitance at INP in that state, both from the model bench's runs of the block and its switch replica at the same corner. Over the corners the switch replica is 571 to 1,621 ohm at REFIN 0.55 V and the extracted block adds 24 to 37 fF at INP, and the model is within 1.6 % of the extracted settling at every corner, 65.22 against 66.28 ns rising at ff_hot (run AD). The circuit is unchanged, and both step rows hold with the block in the path.
