Design notes
============

Each design failure met so far, with its cause and its fix. Every figure here is from the schematic. Those marked P come from prototype decks run by hand in ngspice at the locked corners, outside the project, and were not kept. Those marked D come from single-device or single-inverter DC runs of the same kind. R1 is the signoff run of the datasheet, and the earlier pd figure is from ``signoff sim signoff/refbuf.toml pd --corner ff_hot`` before the fix.

Loop polarity of the first prototype
------------------------------------

The first loop-gain run showed 180 deg of phase at DC. INN sat on the output side of the pair, so INN to REFOUT was non-inverting through the common-source stage and the loop was positive feedback. The operating point had found the unstable balance. INN now drives the diode side. The loop measurement refuses a loop gain whose phase at the lowest frequency is more than 45 deg from zero.

Gain at REFIN 0.3 V, ff_hot
----------------------------

With the pair's n-well at its tail, as planned, the DC gain at ff_hot and REFIN 0.3 V stayed at 61 to 64 dB over every sizing tried, against 64 dB (P). The lvt PMOS has so little VSG at 85 C that the pair keeps only 0.22 to 0.26 V of VSD, where its gm/gds is near 40 (P). Longer pairs, a deeper weak-inversion mirror and an lvt mirror each moved it by a dB or two. Tying the pair's own n-well to VDD lets the body effect raise VSG where it is needed, adding about 0.22 V of pair VSD at low REFIN and high temperature while taking about 0.06 V from the tail at REFIN 0.55 V, slow and cold (P). The worst gain is now 70.2 dB (R1).

Kicked phase margin and C1
--------------------------

With the common source at the mirror's density and length (L 1 um, W 338 um), C1 grew to about 1.6 pF and the phase margin with the kicker on fell to 16 to 32 deg (P), because the pole near 1/(Rz C1) stays put while the kicked unity-gain frequency rises fourfold. The common source is now at L 0.5 um with gm/ID 21.7, which puts its VGS on the mirror diode's (L 2 um, gm/ID 20). The gm/ID tables give the two VGS within 5 mV of each other at every corner, and the offset mean over 300 samples is under 0.1 mV (R2 of the datasheet).

Mirror offset
-------------

The kit's mismatch coefficients are a device's own, so a matched pair differs by 1.41 times as much. An lvt NMOS mirror (5.46 mV um) would have needed about 130 um2 a side to keep the offset sigma near 1 mV. The mirror is nfet_01v8 at L 2 um and 78 um2 a side, and its higher VGS is covered by the n-well change above.

PD input trip point
-------------------

A first PD inverter with a standard-Vt PMOS of 0.42/4 um and an NMOS of 0.42/1 um tripped at 0.33 to 0.36 VDD (D), too close to a 0.3 VDD low. A PMOS of 1/0.5 um against an NMOS of 0.42/6 um trips at 0.40 to 0.52 VDD over tt, ss_cold, ss_hot, ff_hot and ff, -40 C, and draws 15 nA with PD at 0.7 VDD at ff_hot (D).

lvt leakage in power-down
-------------------------

The first pd run at ff_hot drew 573 nA. The KICK inverter's PMOS, a pfet_01v8_lvt of 1/0.35 um, was off with 1.98 V across it and leaked 407 nA. Short lvt PMOS leak about 0.4 uA/um at ff, 85 C, against 6 nA/um at L 1 um and a few pA for pfet_01v8 (D). Logic PMOS are now standard Vt, and the kicker's pass PMOS stays lvt at L 1 um. R1 gives 156 nA, of which the load PMOS leaks 124 nA.

Settling measurement
--------------------

The settling measurement takes the final value at the end of its window. A signal still moving at that point would look settled just before it, so the measurement now fails unless the last quarter of the window stays inside the band. A tone that never settles is one of its test cases.

Bench load resistor
-------------------

The load was first drawn as res_generic_po of 2 by 2.1 um, which the kit's model makes 52.1 ohm at tt (D), not 50 ohm, because of the poly width correction. It is now 2 by 2.02 um (50.1 ohm). R1 was run after the change.
