Design review
=============

The plan was reviewed before any design work, from the requirements and the plan alone, and it was corrected without easing any requirement. A second review then read the whole circuit once it met every binding row on schematic transistors. This page keeps every finding with the test or run that now covers it. Figures marked P or D come from prototype decks or single-device and single-inverter DC runs made by hand outside the project (schematic, not kept), as in the design notes. The failing cases of F1 to F14 and S1 to S3 are stated as the reviews worked them, by hand from the kit's model files, except where a mark names a run.

The runs named below are these, all on 2026-12-25.

- Run A is ``signoff run signoff/refbuf.toml`` on the schematic design at commit 1126170, and run B the 300-sample offset run of that design. Both came before the second review.
- Run H is ``signoff sim signoff/refbuf.toml loop`` at ff_hot and ss_cold on the circuit of commit 1126170, once with that commit's inductor break and once with the double-injection deck.
- Run C is ``make signoff-schematic``, the same rows on the schematic of this revision.
- Run D is ``signoff run signoff/refbuf.toml`` (``make signoff``) on this revision, every bench with the extracted core.
- Run E is ``signoff run signoff/refbuf_ota.toml``, the drawn core alone.
- Run K is ``signoff run signoff/refbuf.toml`` at commit 31e645a, with the model bench, the routed sequencer on transistors in the supply, pd, power-up and typical frame benches, and the co-simulated routed netlist in the frame at every corner. It ended SIGNOFF PASS.
- Run L is ``bash .ci/run`` on a fresh clone of commit 31e645a with an empty HOME, which gave the same rows as run K and ended SIGNOFF PASS for both configurations.
- Run M is a set of decks run by hand on the routed sequencer alone at ff, 1.98 V, 85 C (not kept).
- Run O is ``signoff run signoff/refbuf.toml`` at commit ceff173, after the wake and power-up repairs below. It ended SIGNOFF PASS.
- Run Q is ``signoff run signoff/refbuf_ota.toml`` at the same commit, the redrawn core alone.
- Run U is ``bash .ci/run`` on a fresh clone of commit 82bd262 with an empty HOME, which ended SIGNOFF PASS for both configurations in 7 min 20 s on 8 cores.
- Run V is ``signoff run signoff/refbuf.toml`` at commit 6457a34, which adds the second reference level. It ended SIGNOFF PASS.
- Run X is ``signoff sim signoff/crossings.toml powerup --corner ss_passives_low --at ramp=200n --at start=0,1`` at commit 1de7ad6, the one crossing miss of run T run again with the level block in place.
- Run W is ``bash .ci/run`` on a fresh clone of commit 1f6852a (run V's circuit with its documents) with an empty HOME, which ended SIGNOFF PASS for both configurations in 14 min 34 s on 8 cores.
- Run T is ``make crossings`` at commit 0ea7152, whose circuit differs from run O's only in the kicker's enable pull-down (0.42 against 2 um wide).

Runs Y and Z are on 2026-12-26, with the kicker and the level block drawn.

- Run Y is ``bash .ci/run`` on a fresh clone of commit bc64aef with an empty HOME. Its ``signoff run`` of signoff/refbuf.toml, signoff/refbuf_ota.toml, signoff/refbuf_kicker.toml and signoff/refbuf_level.toml each ended SIGNOFF PASS, and the figures named run Y come from those four runs.
- Run Z is ``make crossings`` at commit bc64aef, the block benches and the two drawn blocks' own rows at the crossings of the ranges.

Run AA is on 2026-12-26, with the whole macro drawn.

- Run AA is ``bash .ci/run`` on a fresh clone of commit e2856b4 with an empty HOME. Its ``signoff run`` of signoff/refbuf.toml, signoff/refbuf_ota.toml, signoff/refbuf_kicker.toml, signoff/refbuf_level.toml and signoff/refbuf_macro.toml each ended SIGNOFF PASS, and the figures named run AA come from those five runs.

Runs AB to AD are on 2026-12-26, for the two findings on the landed macro at the end of this page.

- Run AB is ``signoff sim signoff/refbuf.toml hg`` at each locked corner at commit 7cb83b4, where the hg bench first took the wakes with a late level change, before the sequencer was mended.
- Run AC is ``signoff sim signoff/refbuf.toml model`` at each locked corner at commit 958eb2f, where the settle deck first took the level block, before the model was mended.
- Run AD is ``bash .ci/run`` on a fresh clone of commit 87b50e2 with an empty HOME. Its ``signoff run`` of signoff/refbuf.toml, signoff/refbuf_ota.toml, signoff/refbuf_kicker.toml, signoff/refbuf_level.toml and signoff/refbuf_macro.toml each ended SIGNOFF PASS, and the figures named run AD come from those five runs.

Runs A, B, C and H are on the schematic, runs D, E, K, O, Q, T, V and X on the extracted core, runs Y, Z, AB and AC on every analog block extracted, and runs AA and AD on every analog block and the whole macro extracted, with the sequencer's kit cells extracted from their layouts. Runs F (300-sample offset on the extracted core) and G (``make crossings``) are described in the design notes.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - A pfet_01v8 pair needs about 1.25 V of VSG at ss, 1.62 V, -40 C, but REFIN = 0.55 V leaves 1.07 V, so the tail drops out.
     - serious
     - Every analog PMOS is pfet_01v8_lvt (logic PMOS, see N3).
     - dc_gain, phase_margin and settle rows at ss_cold and REFIN 0.55 V; the pair_headroom row from the loop bench.
   * - F2
     - At 20 um2 a side an lvt pair alone gives 3.4 mV of offset sigma, above 2.5 mV.
     - serious
     - Pair of 315 um2 a side (W 105 um, L 3 um) and a nfet_01v8 mirror of 78 um2 a side (N2).
     - offset_sigma row at both REFIN values (0.84 mV in run A, 1.27 mV in run D); 1.04 mV over 300 samples in run B, 1.17 mV in run F on the extracted core.
   * - F3
     - At REFIN = 0.3 V, ff, 1.98 V, 85 C, a mirror at gm/ID 8 leaves the diode-side pair device in triode.
     - serious
     - Mirror in weak inversion (gm/ID 20). This alone still left the gain at 61 dB, so the pair's n-well also moved to VDD (N1).
     - dc_gain row at ff_hot, REFIN 0.3 V (70.2 dB in run A and in run D); pair_headroom row (224 mV or more in run D).
   * - F4
     - Tables swept only at VDS = VDD/2 overstate the gain of the common source at REFOUT = 0.3 V.
     - serious
     - VDS (0.2, 0.3, 0.5, 0.9 V) is a table axis and every device is sized at its own VDS, the common source at 0.3 V.
     - tests/test_sizes.py (ID/W and gm/gds move with VDS), tests/test_gmid.py, dc_gain at REFIN 0.3 V, phase_margin at kick 1 and REFIN 0.3 V.
   * - F5
     - p2 without C1 overstated the phase margin, which came out near 53 deg with Rz = 1 kOhm.
     - serious
     - C1 (about 1.2 pF) is budgeted and Rz of about 2.0 kOhm puts the zero near p2, checked kicked and not.
     - phase_margin row at every corner, kick 0 and 1, both REFIN values (67.3 deg worst in run D). The phase margin alone did not cover the kicked loop, which sat near 0 dB over a decade (R5). The gain_margin and peaking rows now do.
   * - F6
     - A raw PD pin at a legal 0.3 VDD low half-opens the NMOS clamps at ff, 85 C.
     - serious
     - A two-inverter PD buffer in refbuf_bias drives every switch and the sequencer reset.
     - Every awake bench drives PD at 0.3 VDD through 100 ohm.
   * - F7
     - With VBN and VBC low, each cascode midpoint floats between two off devices.
     - serious
     - An NMOS clamp on PDI holds each of the six midpoints (input, the VBP and VBT legs, three kicker legs).
     - pd_midpoints row (under 0.1 uV in run A and in run D).
   * - F8
     - No bench entered power-down from operation, so a wrong clamp phase, a missing IBIAS diversion or a clock-bound READY could not show.
     - serious
     - The pd bench wakes first and then raises PD. The frame bench raises PD during a falling step with CLK high, applies a 500 ns PD pulse and wakes again.
     - pd_refout, pd_ibias, pd_midpoints, pd_ready_fall and frame_ready_fall rows; wake and ready_settled over both wakes.
   * - F9
     - A single sample of the READY error misses a wrapping counter and a KICK that falls with READY.
     - serious
     - The figure is the largest error from READY rising to the first step, the counter saturates, and KICK must be low when READY rises.
     - ready_settled and kick_at_ready rows, the sequencer bench, and the seq_counter_wraps fault.
   * - F10
     - The wake row was to stay on the co-simulated RTL.
     - serious
     - The sequencer now goes through the stock OpenROAD flow. Its routed netlist runs on the kit's cell transistors in the supply, pd and power-up benches and in a frame at typical, which gives READY 1125.4 ns after PD falls against 1126.2 ns co-simulated (run K). The frame at every corner co-simulates the same routed netlist through Verilator, with cell models from the kit's Liberty, because the kit's Verilog models advance the synchroniser a clock early in Verilator (design notes).
     - wake_cells, function_cells and ready_settled_cells rows at tt; supply_current, pd_current and the power-up rows on cells; wake at every corner on the co-simulated routed netlist (run K).
   * - F11
     - A mirror at gm/ID 8 and a common source at 12 differ in VGS by 0.13 V, about 2 mV at the input.
     - minor
     - The mirror (L 2 um) and the common source (L 0.5 um) are sized to the same VGS instead of the same density and length (N4). The tables put the two within 5 mV of each other at every corner.
     - Offset mean of run B, 0.06 to 0.08 mV.
   * - F12
     - Logic leakage and a free-running clock eat most of the power-down budget.
     - minor
     - A plain AND on the buffered PD stops the clock in the RTL, and logic PMOS are standard Vt (N3). At ff_hot the analog part draws 156 nA.
     - pd_current row (156 nA in run A, 159 nA in run D without the sequencer, 254 nA in run K with the routed sequencer on transistors, of which about 91 nA is the clock gate's inverted input switching with CLK, run M).
   * - F13
     - Release on the second edge puts READY 1.1 to 1.3 us after PD falls, not 1.0 to 1.2 us.
     - minor
     - Taken into the timing. The plain clock gate adds an edge when the buffered PD falls with CLK high, so READY comes 10.5 to 11.5 periods after it. On the extracted core the buffered PD lags the pin by up to 24 ns at ss_cold, which can push the gate's extra edge past the end of the clock's high phase.
     - wake row (1126 ns in run A, 1171 ns in run D at ss_cold); the sequencer bench checks 10.5 to 11.5 periods.
   * - F14
     - The plan's CI budget mixed CPU and wall time.
     - minor
     - The CI log prints its own wall time.
     - .ci/run; 13 min 48 s on 8 cores at commit 9c2a1f1, a fresh clone with an empty HOME.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Power-up with PD low leaves every flip-flop unreset, so READY can start high while the bias is still rising. In Icarus both outputs stay X for 20 clocks (a scratch bench around rtl/refbuf_seq.sv, not kept).
     - serious
     - The pin table and the datasheet require PD high from VDD rising until VDD, IBIAS and CLK are valid.
     - The sequencer's reset test, and the power-up bench on the routed sequencer: READY rises 436 ns or more after REFOUT has settled and never reaches half the supply while PD is held (powerup_ready_order and powerup_ready_ramp rows, run K). See also R6.
   * - S2
     - A legal PD high of 0.7 VDD leaves VSG = 0.59 V on the first PD inverter's PMOS at ff, 1.98 V, 85 C. With the plan's lvt device of 1/0.35 um the inverter draws 20 uA (D).
     - serious
     - The first inverter is a standard-Vt pfet_01v8 of 2/0.5 um with an NMOS of 0.84/3 um. It trips at 0.38 to 0.49 VDD and draws 31 nA at 0.7 VDD (D). The pd bench drives PD to 0.7 VDD. The first sizes, 1/0.5 over 0.42/6, were too slow once the PDB wire was drawn (design notes).
     - pd_current and pd_ready_fall rows.
   * - S3
     - The frame raised PD during a falling step that it also had to measure, so only one step direction was judged at each REFIN value.
     - serious
     - Both steps now settle before the next event and the frame judges the worse. A separate falling step follows, and PD rises 20 ns into it.
     - function and function_tt rows; the frame tests in tests/test_measure.py.

Findings from the first-cut simulations
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - With the pair's n-well at its tail, the pair keeps only 0.22 to 0.26 V of VSD at REFIN 0.3 V, ff_hot, where an lvt PMOS has a gm/gds near 40. The DC gain was 61 to 64 dB with the sizings tried (P).
     - serious
     - The pair's own n-well is tied to VDD. Body effect adds about 0.22 V to the pair's VSD at that corner and about 0.06 V at REFIN 0.55 V, ss_cold, where the tail needs the room (P, same devices with the well at the tail and at VDD). The gain is now 70.2 dB or more (run A).
     - dc_gain and pair_headroom rows.
   * - N2
     - The kit's mismatch for nfet_01v8_lvt is 5.46 mV um a device against 3.36 for nfet_01v8, and the mirror's gm is 1.5 times the pair's. An lvt mirror would need about 130 um2 a side.
     - serious
     - The mirror is nfet_01v8 of 78 um2 a side.
     - offset_sigma row and run B.
   * - N3
     - A pfet_01v8_lvt of L 0.35 um leaks 0.41 uA/um at ff, 85 C. The kicker's KICK inverter alone drew 407 nA in power-down (pd bench at ff_hot before the fix).
     - serious
     - PMOS in logic (PD buffer, KICK inverter, VBP pull-up) are standard Vt. The pass PMOS of the kicker stays lvt, to pass VBC at ss_cold, but at L 1 um (6 nA/um).
     - pd_current row.
   * - N4
     - The common source at the mirror's density and length (L 1 um) needs W = 340 um, C1 reaches 1.6 pF, and the phase margin with the kicker on fell to 16 to 32 deg (P).
     - serious
     - The common source is at L 0.5 um (C1 near 1.2 pF), with gm/ID 21.7 so that its VGS equals the mirror's.
     - phase_margin, gain_margin and peaking rows at kick 1 (R5), offset mean of run B. Run A's 74 deg at kick 1 hid a gain margin of 5.2 to 6.9 dB.
   * - N5
     - gm/ID 20 is out of reach for the pfet_01v8_lvt pair: 10 uA needs W of about 2100 um at L 2 um at tt (gm/ID tables).
     - minor
     - The pair runs at gm/ID 13, L 3 um (W 105 um), which also gives the offset its area.
     - ``make sizes``.
   * - N6
     - REFOUT overshoots to 0.70 to 0.84 V during a wake (run A), because the load PMOS turns on before OUT1 reaches the common source's threshold.
     - minor
     - None, see R3. Nothing may use the reference before READY, and the datasheet says so.
     - wake_settle row, frame bench waveform (datasheet plot).

Review of the whole circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The loop bench opened the loop at INN with an inductor, so at AC REFOUT no longer carried the pair's INN gate (about 1 pF), and the phase margin was taken on a lighter output than the closed loop has.
     - serious
     - The loop bench now uses Middlebrook's double injection between REFOUT and INN, which keeps the loading on both sides. On the same circuit (run H) the inductor break gave 68.9 and 68.6 deg at ff_hot with the kicker off (REFIN 0.3 and 0.55 V) and 74.9 and 74.3 deg kicked, where double injection gives 67.6, 67.2, 73.1 and 72.4 deg. At ss_cold the two gave 80.8, 80.4, 76.2 and 88.7 deg against 79.8, 79.3, 72.4 and 86.4 deg. The inductor break read up to 3.8 deg high, and double injection is kept.
     - phase_margin, gain_margin and peaking rows; tests/test_measure.py checks the double-injection formula against a loaded loop whose gain is known.
   * - R2
     - Nothing showed the tail source out of triode at REFIN 0.55 V, slow and cold. With the kicker on it was in triode there: VSD 191 mV against a Vdsat of 249 mV as filed, and 57 mV below Vdsat in run H. The cascode mirror's bottom device kept 48 mV above Vdsat at ff_hot (scratch operating-point bench on commit 1126170, not kept), not the 0.1 V that its comment gave.
     - serious
     - The tail now mirrors its own diode (VBT), fed by a 1x leg that the kicker does not reach (R5), so its current no longer rises fourfold. The cascode resistor grew from 26 to 32 um, which keeps the bottom device 90 mV (ff_hot) to 185 mV (ss_cold) out of triode, and its comment now gives those figures (scratch operating-point bench, not kept).
     - tail_headroom row at kick 0 and 1, both REFIN values: 126 mV worst in run D (ss_cold, kick 1, REFIN 0.55 V).
   * - R3
     - The wake figure was the counter's 1126 ns at every corner, so no figure showed the analog wake, and REFOUT overshot to 0.70 to 0.84 V before READY rose.
     - minor
     - The time from PD falling to REFOUT staying within 1 mV is now its own row, 690 ns at most in run D. The overshoot (0.76 to 0.92 V in run D) was traced in the design notes. No order of the power-down release removes it, because OUT1 starts at VSS in every order and only the pair's current can lift it once REFOUT has passed REFIN, so the order was left as it is.
     - wake_settle row.
   * - R4
     - The tests wrote their inputs inline.
     - minor
     - Inputs written by the project are in tests/cases/, read by the tests.
     - tests/test_gmid.py and tests/test_measure.py.
   * - R5
     - With the kicker on, the loop gain stayed near 0 dB from 20 to 63 MHz, the gain margin was 5.2 to 6.9 dB and the smallest abs(1 + T) 0.37 to 0.51, as filed with the inductor break. Double injection on the same circuit (run H) gave gain margins of 4.7 to 6.7 dB at ff_hot and ss_cold, abs(1 + T) of 0.50 to 0.51 at ff_hot, and 4.0 dB of closed-loop peaking at ss_cold. The kicker's fourfold current reached the tail, so the pair's gm rose about 3.5 times and the crossover moved onto the Rz-Cc zero. The phase margin row read the first 0 dB crossing and passed (76 deg at ss_cold). F5 and N4 named the phase margin as the cover of the kicked loop.
     - serious
     - The tail is fed from its own unkicked diode (R2), so only the second stage and the bias nodes are kicked, and the kicked crossover stays below the zero. The phase margin is now the worst over every 0 dB crossing, and gain margin and closed-loop peaking are own rows. Run D gives a gain margin of 15.1 dB or more and peaking under 1e-10 dB, kicked and not.
     - gain_margin and peaking rows at kick 0 and 1; phase_margin now 67.3 deg worst (ff_hot, kick 0), 77.8 deg or more kicked (run D).
   * - R6
     - With PD held high while VDD ramps from 0 in 2 us, the standard-Vt PD buffer and switches conduct less than the lvt signal devices below about 0.9 V. The bias runs from the bench current, VBP lags the supply, and the load lifts REFOUT to 0.68 to 0.83 V for about 0.5 us. READY reaches 38 % of the supply (run K).
     - minor
     - None at first, for reasons that a later review showed wrong. Reopened and fixed as R6 of the review of the landed design, below.
     - powerup_ready_order, powerup_wake, powerup_ready_ramp and powerup_refout_held rows; powerup.refout_ramp_mv is printed at every corner.

Review of the landed design
---------------------------

A later review read the landed design of commit 2241134, with its waveforms and emulations of the kicker, and found that its wake path did not do what it is for. Its minor items are fixed as well: the power-up and frame decks' comments on the clock phase, a comment in the stage 1 layout, the merged logic and diode n-wells of the bias block (now two wells 1.4 um apart), and the clock gate's inverted input (below).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R6
     - Reopened. With PD held through a 2 us ramp, REFOUT reached 0.68 to 0.83 V, VBN about 0.7 V and READY 38 % of the supply until VDD passed about 1.05 V at ss_cold, and the sequencer reset to KICK high, so the kicker ran during the ramp. The reason given for leaving it did not hold, because an lvt PMOS at L 1 um leaks only about 6 nA/um at ff, 85 C.
     - serious
     - The second PD inverter's PMOS, the VBP and VBT pull-ups, the bench-current sink, the VBN and REFOUT clamps and the kicker's gate on PD are lvt, 1 um long where they are off while awake. A 12 by 12 um MIM from PDI to VDD makes PDI follow a fast ramp before any PMOS conducts. KICK is low in power-down at the sequencer and is gated by PDI inside the kicker, and READY has an lvt clamp on PDI. The first PD inverter stays standard Vt and was doubled for speed (design notes).
     - powerup_refout_ramp (at most 50 mV) and powerup_ready_ramp (at most 10 % above 0.6 V of supply) at every corner, with 200 ns and 20 us ramps and every flop started at 0 and at 1: 43.7 mV and 1.8 % worst (run O). At the crossing ss_passives_low REFOUT reaches 53.0 mV in the 200 ns ramp (run T, listed in the design notes).
   * - R7
     - The kicker made the wake slower. With the sequencer's KICK REFOUT settled to 1 mV 669 to 713 ns after PD fell, against 255 to 361 ns with KICK held low, because the kicked loop sat 0.8 to 1.5 mV off and the release dipped REFOUT 14 to 19 mV.
     - serious
     - The kick charges the bias nodes only. Three more legs feed three more units of each bias diode, switched onto VBP and VBT, so a kicked bias node has four times the current and gm at its 1x voltage and the stages keep their currents. The switches open first and the legs fade out over about 100 ns, so the release moves REFOUT by under 1 mV. N_KICK and N_WAIT are 2 and 2. The options tried are in the design notes.
     - kick_speedup (at least 1.1) at every corner, both REFIN ends and the worse clock phase: 1.27 to 1.42 (run O). wake_fast (at most 1000 ns): 571 ns worst (run O). The loop rows at kick 1, where the DC gain equals the unkicked one.
   * - R8
     - The model's wake-up charged the bias at a kicked tail current that does not exist, slewed REFOUT up without the overshoot, put READY at 12 periods, and took no parameter from a run. Offset and noise took none either.
     - serious
     - The wake-up follows the circuit: the PD buffer's lag, IBIAS and VBN charging through the cascode resistor, the kicked bias nodes with their switches, and the loop's start from 0 V on the nodal model, with READY from the sequencer's counts. Offset comes from the pair's and mirror's areas with the kit's mismatch coefficients and the replicas' gm ratio, and noise from a .noise run's input-referred density. Every parameter comes from the model bench's runs at the same corner.
     - model_wake (within 25 % of the transistors at every corner): 10.9 % worst, at ss_hot (run O). model_settle stays met (8.8 %). tests/test_model.py checks the wake on a known case and the READY window against the counts.
   * - R9
     - The locked wake row read the frame with the sequencer in Verilator at three of four corners.
     - serious
     - The frame bench runs the routed sequencer on kit cells at every corner, and the co-simulated frame is a bench of its own (cosim) with its own rows.
     - wake, function and ready_settled rows on cells (run O); cosim_wake, cosim_function and cosim_ready_settled.
   * - R10
     - With PD high, the clock gate (a nor2b_1 on CLK's inverted input) switched its own inverter at 10 MHz, 91 nA of the 254 nA power-down current at ff_hot.
     - minor
     - The gate is an and2b_1 placed by hand in synthesis, with CLK on its true input.
     - pd_current: 171 nA (run O).

Review of the plan for the wake, power-up, second level and drawn macro
-----------------------------------------------------------------------

P1 and P2 concern the second reference level, built after the wake and power-up repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - A second level at REFIN x 2/8 took REFOUT to 0.075 V, where the common source's gm/gds falls to about 8 and the DC gain to 27.5 to 37.9 dB.
     - serious
     - The second level is REFIN x k/8 with k = 7 to 4, 0.15 to 0.48 V. Gain, phase margin and settling at 4/8 with REFIN 0.3 V are rows of their own.
     - level_dc_gain: 56.8 dB worst (ff_hot). level_phase_margin: 63.2 deg worst, kicker off and on. level_settle: 109.9 ns worst, every code both ways. level_wake: 571 ns (all run V). At ff, 1.62 V, 85 C the gain is 49.8 dB, a crossing in signoff/pending.
   * - P2
     - No string met both the ratio row and the 150 ns level change, because INP presents about 0.3 pF and the 4/8 tap sees a quarter of the string.
     - serious
     - The string is 48.2 kOhm (eight 6.02 kOhm units), its top unit 1 kOhm short for the source, and the ratio is the slope between REFIN 0.3 and 0.55 V. The 4/8 tap's 12 kOhm against INP's 0.41 to 0.46 pF is 5 to 7 ns.
     - level_ratio: 0.34 % worst (ss_hot). level_settle: 109.9 ns worst (ss_hot, REFIN 0.55 V, HG rising to 4/8). level_refin_load: 0.29 nA (ff_hot). The planted level_tap_one_off fault is caught by level_ratio at 19.7 to 20.2 % (all run V).
   * - P3
     - A four-fold tail kick starves the tail at ss_cold with REFIN 0.55 V (-73 mV of headroom), and the tail reaches only 3.4 times its current.
     - serious
     - The tail's current is not kicked at all. Only its bias node is charged faster, through three more units of the tail diode at the same voltage.
     - tail_headroom at kick 0 and 1: 126.6 mV worst, equal kicked and not (run O).
   * - P4
     - A clocked kick of the stage currents reaches 1.25 times at no more than some corners, because its best length differs by corner and the release swings REFOUT by about 15 mV.
     - serious
     - With the bias-only kick the release is clean, so any kick longer than about 200 ns gives the full speed-up, and the clocked 250 to 350 ns kick does at both clock phases. KICK is gated by the buffered PD inside the kicker.
     - kick_speedup at both clock phases: 1.27 worst, the two phases within 0.003 of each other (run O).
   * - P5
     - The CI budget did not hold the added runs (frame on cells at every corner about 44 CPU minutes, power-up on cells with the clock running about 125).
     - serious
     - The frame was shortened from 10.5 to 5.6 us, and a frame on cells costs under 1 CPU minute. The 20 us ramp runs with CLK held low in about 25 s, so it stays in CI at every corner. The README gives the measured CI time.
     - The CI log's own timing: 7 min 20 s on 8 cores (run U, README).


Minor items of this review that the second level touches: the tap's noise, about 117 uVrms in the band at 100 kOhm, is 39 to 50 uVrms with the 48 kOhm string (run V, model bench, model), and the whole output noise with HG high at 4/8 is 83 to 118 uVrms against the 150 uVrms stretch limit (level_noise, run V, extracted with the block's netlist). The setup and hold of HG and GSEL belong to the Liberty view of the drawn macro, which is not built yet, and the sequencer's timing with HG and GSEL constrained is covered by flow_setup_slack and flow_hold_slack: 76.99 and 0.21 ns (run V, routed layout).

Review of the landed second level and the plan for the drawn blocks
-------------------------------------------------------------------

The review of the landed second level (R11 to R13) read the design at commit 481506c with its waveforms and the block benches at the crossings. The review of the plan for the drawn kicker, level block, macro and views (D1 to D5) read the plan against the landed design and signoff's behaviour. D3 is repaired with the drawn macro. D1 concerns the macro's Liberty view, which is not built yet and stands in signoff/pending as refbuf_views.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - REFOUT overshoots by 0.27 to 0.52 V on every wake, to 0.99 V at ss_cold with REFIN 0.55 V, and about 100 ns of the 309 ns analog wake is the return. Holding VBP at VDD for 40 to 160 ns after PD falls made it worse.
     - minor
     - None in this work. It is later work on the wake path, with a first stage that holds OUT1 near its operating point at release or a wake that starts the loop closed. READY stays low through it, and the datasheet states it.
     - wake_settle: 311.3 ns worst, ss_cold with REFIN 0.55 V, where REFOUT peaks at 0.99 V 229 ns after PD falls (run Y, frame bench). The datasheet states the overshoot.
   * - R12
     - signoff/crossings.toml sat among the configurations that CI runs whole, and CI did not run it.
     - minor
     - The crossings moved to sweeps/ with their corners in a file of their own, and two more configurations there run the drawn blocks' own rows at the crossings. ``make crossings`` runs all three, and the schematic twin moved beside them.
     - Run Z, recorded in the design notes with its misses, which stand in signoff/pending.
   * - R13
     - The VBT half of the kick buys nothing. VBT first comes within 1 mV at 116 to 162 ns held low against 118 to 168 ns kicked, the release moves it 1.6 to 5.5 mV, and with the VBT switches held open the analog wake was 2 to 30 ns shorter and the overshoot 36 to 91 mV lower.
     - minor
     - None in this work, because the specification asks for the bias mirror at four times its current. The kicker is drawn as it is, and the finding goes to the later work on the wake path with R11.
     - VBT's ratio and both release steps are printed beside the kicker's row: 0.87 to 0.94, and 2.1 to 6.8 mV on VBT (run Y).
   * - D2
     - Once the level block had its layout key, level_tap_one_off (a netlist patch) would no longer reach the simulated extraction, so the faults check would fail.
     - serious
     - The fault patches ip/refbuf_level.spice and layout/refbuf_level.tcl alike, with build = "make layout". A second fault draws one tap from the wrong join in the layout alone.
     - faults of signoff/refbuf.toml (level_tap_one_off caught by level_ratio) and of signoff/refbuf_level.toml (level_tap_wrong_join caught by LVS), run Y.
   * - D3
     - The routed sequencer carried three 48.3 by 1.6 um met5 straps and its VDD and VSS pins on met5. The stock grid's met5 stripes over a macro would land within spacing of a strap in about half of all placements, or the LEF would have to block met5.
     - serious
     - The sequencer is routed on a grid of its own (met1 rails, met4 straps that are its supply pins, signals up to met4). The macro's supplies are full-height met4 straps, and nothing in it is on met5. ``make layout`` and the flow check stop on any met5 or via4 shape.
     - tests/test_metals.py: planted met5 and via4 shapes in a GDS stream and met5 in a LEF pin and obstruction are found, and the built macro's GDS and LEF hold none (run AA). The flow bench's met5 check on the sequencer's GDS (run AA). The wrapper through the stock flow belongs to the views.
   * - D4
     - The kicker's first planned row, kicked VBP and VBT within 10 mV of unkicked, was a DC point that a kicker that never kicks also passes.
     - serious
     - The row is a transient of the extracted kicker beside the core's schematic with a 250 ns kick from PD falling: VBP's first arrival within 1 mV of its final value with KICK held low over the same kicked, at least 1.3 at every corner and both REFIN ends. A planted fault holds the enable low in the netlist and the drawing.
     - kicker_vbp_speedup: 1.479 worst, ss_cold, REFIN 0.55 V (run Y). kicker_enable_stuck_low is caught by it at 1.00.
   * - D5
     - The kicker's netlist carried ideal wire capacitors, which LVS refuses, and the level bench instantiated the core and the kicker without including them.
     - serious
     - The kicker's schematic drops its wire estimates. Each block's row has a deck of its own (benches/kicker.sp, benches/level_block.sp) that includes the core's schematic. The flow writes a second sequencer netlist without its SPEF capacitors (build/flow/refbuf_seq_lvs.spice), which the macro's schematic lists, while the benches keep the one with capacitors.
     - LVS match and the row at every corner in signoff/refbuf_kicker.toml and signoff/refbuf_level.toml (run Y), and in signoff/refbuf_macro.toml with the sequencer's LVS netlist (run AA).

Minor items of the plan's review: each block has its own layout target (``make layout-ota``, ``make layout-kicker``, ``make layout-level``), so a redraw keeps the other blocks' GDS, and ``make signoff-schematic`` swaps every drawn block, and the sequencer's extracted kit cells, back to their netlists. The CI estimate for the views configuration belongs to the views.


Findings on the landed macro
----------------------------

Two faults were found after run AA, each by a case that no bench had run. Runs AB and AC show them, and run AD covers the repairs (definitions at the top of this page).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - HG landing on READY's edge, or the edge before, left REFOUT 275 or 2.2 mV off at READY (run AB).
     - serious
     - A late level change restarts the wait count.
     - level_ready_settled: 155.6 uV worst (run AD).
   * - L2
     - Through the level block's direct switch, the model missed the rising step at ff_hot by 24 % (run AC).
     - serious
     - The model's steps carry the switch and the block's INP capacitance.
     - model_settle: 1.60 % worst (run AD).
