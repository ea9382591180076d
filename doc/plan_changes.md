# Changes to the plan in the first cut

The plan (the architecture and the specification) stands; these are the places where the first cut, as
built in cells/ and rtl/, differs from it or fills in what it left open. Figures are schematic (transistor
level, unextracted), from the benches named.

0. wc_core has a HOLD port (ports VOUT V1 V2 RANGE PD HOLD FORCE VDDA VSSA): while HOLD is high an nfet ties
   V2 to VSSA and another lifts V1 to about VDDA - Vth. At VOUT = 0 both loops are off and V1, V2 float; the
   OA's tail coupled them to about -0.3 V when PD fell, and their unequal recovery drove VOUT up when HOLD was
   released. With V1 high the OA holds VOUT at 0 after HOLD falls until a force lifts it.
1. wc_loop_sense has a VDDA port (ports VOUT V1 RANGE VDDA VSSA): the range inverter, and the gate of the
   always-on series switch of the base M2 part (the same size as the extra part's switch), need VDDA.
2. Reference loop: V3 comes from two diodes in series from VOUT (M5 over M6, both W/L 120 to 360, L 0.5);
   M4 (W 60, L 0.5) mirrors M6. M3 is a diode W 6.3 L 4.8. A MIM of about 0.4 pF from VOUT to V3 feeds a
   step of VOUT forward into V3, whose stack is too weak to follow it.
3. The switching point sits at VOUT of about 0.67 V at tt, not 0.9 to 1.37 V: the loops are in weak
   inversion there; V1 = V2 of about 0.19 V; I(M4) about 0.02 uA (bench loopop).
4. OA: the Miller capacitor is a MIM of 16 x 16 um (about 0.5 pF) with a nulling nfet W 1 L 15 (about
   130 kOhm). The loop crossover 8 mV beyond the switching point is 0.66 to 1.1 MHz at tt, ss, ff and sf
   (bench stab), and the switching points move about 1 mV between 1.62 and 1.98 V at tt (bench sw).
5. Forcer: a wide pfet (W 5, L 0.5) whose gate falls slowly (a starved inverter and a 0.1 pF MIM from its
   gate to VOUT); VOUT reaches 1.3 to 1.45 V at the end of force at tt, where the loops draw 250 to 300 uA.
6. Schmitt buffer: its internal node is held at VDDA in power-down; thresholds near 0.5 V.
7. Sequencer: start passes a two-flop synchroniser and acts on its rising edge; code, valid and invalid hold
   until the next accepted start; T_W = 8 us (400 counts at 50 MHz), T_MAX = 40 us.
8. The sw bench decides as the sequencer does (OUT at T_W and T_W + T_S after release), and checks that every
   point is the same mismatch sample.

# Changes to the plan in the second cut

These follow the review of the first cut (its findings V1 to V8) and the plan's own changes after the first cut
(the loops that see the threshold; its findings W1 to W6). Figures are schematic, from the benches named.

1. Loops that see the threshold. M1 and M4, whose thresholds raise F = V2 - V1, are each 48 separate nfet
   instances of W 0.42 L 0.5 (the kit's geometry factor about 2.2); M2A, M2B, M3 and M6 stay wide and M5 is one
   wide device of 36 instances (W 7 L 0.5) over M6 (W 18.6 L 1). The hump of F moves about 2.3 mV per knob mV
   (first cut 0.51). A stronger M2 lowers V1 to about 0.17 V at the hump, so M1 carries 0.4 uA (range ST) to
   1 uA (range TF) without more instances; M3 (W 2.2 L 7.5: little gate coupling onto the weakly biased V2)
   sets V2 equal to V1 there. Range TF's part M2B (W 4.72 L 19) is 2.1 times M2A (W 2.32 L 20), for its own
   15 mV step; both are centred on the extracted core's mismatch mean. The feedforward MIM from VOUT to V3 is
   9 x 9 um.
2. Soft release (wc_core). An nfet XREL ties V1 to V2 while FORCE is high; its gate REL is charged to VDDA during
   FORCE and ramps down in about 0.3 us after it (a 0.13 pF MIM discharged by four long nfets in series), so the OA
   first sees F = 0 and then a growing share of it, and brings VOUT down from the forced level to the upper point
   without slewing past it. REL is at 0 while the monitor decides.
3. OA. Input pair of 2 units a side (W 15 L 2) interdigitated between dummies; mirror of 2 units a side (W 2 L 8)
   between dummies; the tail from a constant-gm beta multiplier with a kit res_high_po (core A), the output pfet
   (55 units) from a second beta multiplier whose resistor is a triode nfet gated two diodes above VSSA (core B),
   so neither follows VDDA; a start-up kick on core B and a current comparator starting core A from it; Miller
   MIM about 0.45 pF (15 x 15 um) with a res_high_po nulling resistor (about 60 kOhm) and a 0.13 pF MIM on N1.
4. Schmitt buffer: its main load is eight pfets W 0.42 L 15 in series (W 0.42 L 20 fails the kit's ss model
   check); no model check is switched off.
5. Benches: sw powers up as the sequencer does and reads its same-die probe from a device of its own; stab places
   its cases by the hump of F (4 and 18 mV) and adds the corner's own die where it reads high, and breaks the loop
   by nets on a flattened wc_core; settle is a command bench that times OUT to the expected rail and, at -40 and
   125 C, places the die between that temperature's switching points.
6. The core is drawn (layout/wc_core.tcl: rows of units from the kit's generators, the M1 and M4 instances in
   AB BA blocks in one row between dummies, the OA's pair ABBA ABBA in its own well over its mirror, the MIMs
   apart; outline 145 x 176 um) and every row that says "extracted core" simulates its extraction. Extracted
   wiring: VOUT 415 fF, V1 110 fF, V2 96 fF, V3 131 fF (the first cut's estimates were 10 to 20 fF). Devices
   drawn with fingers extract as one device a finger, so the schematic writes them as separate instances.
