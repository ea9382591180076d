weighcorner: design review table
================================

The plan was reviewed before design by reviewers who had only the specification and the plan (findings
R1 to R12), and a second time by reading only (cases S1 to S4). The first cut changed the plan in the places
that doc/plan_changes.md lists; that changed plan was reviewed by one reviewer who had only the
specification, the plan and that list, by hand calculation with no simulation (findings C1 to C5); after
the next changes (the feedforward capacitor, the hold switches, the Miller capacitor) by another such reviewer
(findings D1 to D7). The first cut itself was reviewed as built (findings V1 to V8), and the change to loops
that see the threshold by a fresh reviewer by hand (W1 to W6). The second cut's changes (doc/plan_changes.md,
"Changes to the plan in the second cut", before its last re-sizing) were reviewed by one more fresh reviewer
who had only the specification, the plan and that list, by hand and with small decks of its own (X1 to X5).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. "Run" names a bench of ``signoff/weighcorner.toml`` (``signoff sim signoff/weighcorner.toml BENCH ...``)
or a make target whose output is committed under ``doc/runs/``. Figures of rows R1 to D7 are the first cut's,
schematic; rows V1 onwards say schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - serious
     - A tangency of two loop curves is a PTAT-scaled threshold: against the die's own threshold the
       switching point drifts 2.4 to 3 mV/K, so a typical die reads slow at 20 C and fast at 30 C.
     - The main function is read at 25 C (rows main_tt, main). Not fixed: the switching points drift
       2.3 mV/K (sw at tt, 1.8 V: range ST -4.4, +7.4 and +19.1 mV at 20, 25 and 30 C; range TF -19.5, -7.8
       and +3.8 mV). Attempts so far (loop topologies, a study of six reference loops) are in doc/failures.md; the
       rows code_tt and code stand in signoff/pending.
     - ``make doc/runs/r1_drift.txt`` (sw at tt, 20, 25 and 30 C); rows code_tt and code.
   * - R2
     - serious
     - With V3 a plain fraction of VOUT - Vth, M4 sits far below threshold at the switching point, carries
       nA, and the V2 and V3 poles fall to kHz.
     - Not met. The first cut makes V3 with two diodes in series (V3 carries about half of VOUT), M4 mirrors
       the lower one; the switching point still sits near VOUT = 0.67 V with V3 at 0.32 V, I(M4) 0.020 uA and
       a V2 pole of 268 kHz (loopop at tt). The cause
       (the switching point is where ln I1 and ln I4 grow at the same rate, which a weakly inverted stack
       meets just above threshold) and the attempts are in doc/failures.md.
     - bench loopop (I(M4), V3, the V2 pole by AC injection, the V3 pole estimated from the operating
       point): ``make doc/runs/r2_loopop.txt``.
   * - R3
     - serious
     - On the kit's NMOS knob ss and ff are exactly +-15 mV from tt: the half window is 7.5 mV and the
       first budget overspent it.
     - The budget follows the review: sigma of each switching point <= 1.6 mV, placement <= 0.5 mV, supply
       shift <= 0.5 mV. Not met yet: a 30-sample run at tt, 1.8 V gave a sigma of about 3.4 mV for range ST,
       and the switching point moves about 10 mV between 1.62 and 1.98 V.
     - bench sw at tt, ss and ff with 30 samples; rows margin_st and margin_tf.
   * - R4
     - serious
     - Near a switching point the collapse passes a saddle-node bottleneck of about 1/fc; a slow loop keeps
       a die 7.5 mV past its point high beyond the sequencer's wait and it reads wrong.
     - Partly: a feedforward capacitor from VOUT to V3 keeps the slow V3 node in step with VOUT, so the OA's
       Miller capacitor is 0.5 pF and stab printed a crossover of 0.66 to 1.1 MHz 8 mV beyond the switching
       point (tt, ss, ff, sf); settle at tt printed 3.7 us. The loop-node poles themselves stay slow (R2, C3).
       The sequencer's wait T_W is 8 us (a count parameter of rtl/wc_seq.sv).
     - benches settle (rows settle, start) and code (row main_tt); ``make doc/runs/r4_collapse.txt``: a die
       2, 4 and 8 mV faster than range ST's point collapses (OUT through VDDA/2) 6.1, 5.1 and 4.0 us after
       release at 1.62 V and 5.4, 4.3 and 1.8 us at 1.98 V (tt), against the 3 us R4 asks at 7.5 mV.
   * - R5
     - serious
     - A sweep that decides after a fixed short settle is wrong within a few mV of the step, which biases the
       measured switching point.
     - The sw bench decides as the sequencer does (OUT at T_W and T_W + T_S, both must read right; see S1),
       so its step is where the product's reading flips. The extractor counts a point whose two samples
       disagree as a wrong reading.
     - ``make doc/runs/r5_wait2x.txt`` (sw with the wait doubled): at tt, 1.8 V the switching points moved
       +1.7 mV (ST) and +1.1 mV (TF) against ``doc/runs/r11_sign.txt``, not the < 0.2 mV asked: the bottleneck
       still lasts several microseconds near the step (R4); tests/test_swpoint.py (late collapse).
   * - R6
     - serious
     - 5,400 transients of several seconds each overrun CI on two cores.
     - One ngspice session a sw run, a bisection of 12 points a range with a 50 ns time step: 12.2 s of CPU
       at tt (``doc/runs/r11_sign.txt``). A whole ``signoff run`` took 15 minutes on 8 cores (110 CPU-minutes);
       .ci/run prints its own duration.
     - sw prints cpu_s; .ci/run prints its duration.
   * - R7
     - serious
     - The forcer fights the OA's second stage and stalls VOUT near 0.1 V.
     - FORCE holds the OA's second stage off (its gate to VSSA) and the forcer is slew-limited: VOUT at the
       end of force was 1.37 and 1.39 V at sf and 1.33 and 1.35 V at ss (1.62 V, 20 C, both ranges), against an
       upper point of about 0.75 V; both read code 2 with the sequencer.
     - bench code prints vout_force_tf and vout_force_st: ``make doc/runs/r7_force.txt`` (sf and ss, 1.62 V,
       20 C).
   * - R8
     - serious
     - The loops' current passes the OA's output pfet; at ss, 1.62 V, -40 C the output stage cuts off.
     - The output pfet carries about 20 uA at tt and 15 uA at ss (51 unit fingers), far above the loops'
       1 to 2 uA near the switching point.
     - bench stab prints i2_ua (the second-stage nfet current at the operating point).
   * - R9
     - serious
     - Releasing PD lets the output pfet kick VOUT above the zero state's basin before the second stage
       conducts; slow dies latch high with no force.
     - PD holds the OA's second stage on; HOLD keeps VOUT at 0 until T_PU after PD falls. The Schmitt
       buffer itself put out a 1 us high at power-up (its input node was held low in power-down); fixed
       (doc/failures.md).
     - bench noforce (row no_false_high): ``make doc/runs/r9_noforce.txt``: VOUT peaks of 1.4 to 2.2 mV at sf and
       ss, -40, 25 and 125 C, in both orders.
   * - R10
     - moderate
     - A fixed knob shift in stab can leave the circuit railed or without its high state at ss -40 C or
       ff 125 C, and the bench measures nothing.
     - stab finds the switching point at its own corner and places the die 8 and 36 mV beyond it; it fails
       when VOUT is not in the high state.
     - bench stab (row pm) prints the shifts and vout_op.
   * - R11
     - moderate
     - Wiring the extra M2 part to the wrong RANGE level swaps the ranges; only tt shows it.
     - Range TF (RANGE = 0) switches the extra part in, with the reason beside the device.
     - bench sw at tt: sw_st_mv = +7.4 > 0 > sw_tf_mv = -7.8 (``make doc/runs/r11_sign.txt``); row main_tt.
   * - R12
     - moderate
     - The kit's knob shifts each nfet_01v8 by its own geometry factor and moves the OA's and the Schmitt's
       nfets too, so it is not one uniform delvto on the loop devices.
     - Kept, and said so: the knob is how the kit moves its corners, so distances to the corners are exact
       on it.
     - bench vth prints the loop geometry's threshold at every corner.
   * - S1
     - serious
     - A margin search whose decision time grows near the step counts late-collapsing dies as right, while
       the sequencer, which samples at a fixed T_W, reads them wrong.
     - Fixed: the sw bench decides from OUT at T_W and T_W + T_S after release, the sequencer's own counts
       (T_W = 8 us).
     - bench sw; tests/test_swpoint.py.
   * - S2
     - serious
     - If a reset redraws the mismatch at every bisection point, the margin rows understate sigma.
     - Fixed: signoff's header fixes the seed, and the sw bench checks at every point that M1's delvto lies
       on one line in the knob (it fails otherwise).
     - bench sw (the check runs in every sw run).
   * - S3
     - serious
     - With a drift of 1.3 mV/K a typical die at 20 C lies within about 1 mV of its switching point, which no
       wait resolves.
     - Still open: the first cut drifts about 3 mV/K (R1); rows code_tt and code stand in signoff/pending.
     - rows code_tt and code; ``make doc/runs/r1_drift.txt``.
   * - S4
     - moderate
     - A start held high for longer than a measurement restarts it, or an old code is read as new.
     - Fixed: start passes a two-flop synchroniser and acts on its rising edge; code, valid and invalid hold
       until the next accepted start, which clears them.
     - bench seq, row seq_bench, and ``make seq-test`` (tests/rtl/tb_wc_seq.sv: a start held for three
       measurements, a start while busy).
   * - C1
     - serious
     - With the loop crossover at 40 to 110 kHz 8 mV beyond the switching point, a die 7.5 mV on the collapse
       side needs about 9 to 26 us to pass the bottleneck near VOUT = 0.67 V: past the sequencer's 8 us wait
       and the 5 us settle row.
     - Fixed in the later change: with the feedforward capacitor and a 0.5 pF Miller capacitor the crossover
       is 0.66 to 1.1 MHz and settle at tt 3.7 us. The sequencer's reading and the sw bench decide at the same
       T_W, so the measured switching points include whatever delay is left.
     - benches settle, stab (fc_khz), code; ``make doc/runs/r4_collapse.txt``.
   * - C2
     - serious
     - The OA's bias follows VDDA (0.70 : 1 : 1.35 at 1.62, 1.8, 1.98 V), so the loop's speed, and with it the
       point where the sequencer's fixed-time decision flips, moves with the supply by more than the 0.5 mV
       budget.
     - Partly: the switching points now move 1.0 mV (ST) and 0.75 mV (TF) between 1.62 and 1.98 V at tt (first
       10.5 and 9.3 mV, then 3.4 and 2.9 mV after retuning, then this with the feedforward capacitor and a
       faster OA), still above the 0.5 mV budget. A bias that does not follow VDDA is the next step.
     - bench sw at tt, 1.62 and 1.98 V (rows margin_st, margin_tf).
   * - C3
     - serious
     - At I(M3) = I(M4) of about 0.02 uA the V2 node is about 1.3 MOhm; with the OA's input pair on it its pole
       is below 1 MHz, so no smaller Miller capacitor restores the crossover.
     - Not fixed (the same cause as R2): the loops switch in weak inversion.
     - bench loopop (``make doc/runs/r2_loopop.txt``).
   * - C4
     - moderate
     - The forcer draws 250 to 300 uA at the end of force against its 100 uA budget; two pulses add 6 to
       15 uA to the mean supply current of a measurement.
     - Not fixed: the loops draw that current at the forced level (1.3 to 1.45 V). idd_active at tt printed
       26 uA against 50 uA, so the row holds; a current cap on the forcer is the fix to try with the loops'
       next sizing.
     - bench idd (row idd_active); bench code prints VOUT at the end of force.
   * - C5
     - moderate
     - M3 carries 0.02 uA at W/L 1.3 (inversion coefficient about 0.03): it is not the strongly inverted device
       of the plan, and in weak inversion the reference loop's threshold content largely cancels.
     - Not fixed (the same cause as R2). The sensitivity S of the first cut is about 0.5 in the open loop.
     - bench loopop; the model, once built, prints S with per-loop parts.
   * - D1
     - serious
     - A 1.6 pF Miller capacitor cuts the crossover about 3 times, below 400 kHz, and puts settle at 3.7 to 6 us.
     - Fixed: back to 0.5 pF once a power-up without force no longer needed a slow OA (D3, D4); a whole run with
       1.6 pF had printed settle 6.05 us (doc/failures.md).
     - benches settle, stab.
   * - D2
     - serious
     - With I(M4) about 20 nA the V2 node pole (0.5 to 1.9 MHz) is not 3 times the crossover at 36 mV.
     - Not fixed (the same cause as R2). stab printed phase margins of 63 to 96 degrees with 0.5 pF.
     - bench stab (row pm); bench loopop.
   * - D3
     - serious
     - With both hold switches tying V1 and V2 to VSSA, releasing HOLD together with PD repeats the coupling
       kick and drives OUT high.
     - Fixed: V1 is lifted to about VDDA - Vth while HOLD is high, V2 tied to VSSA; noforce (both orders)
       printed at most 0.007 % at tt, ss and ff.
     - bench noforce (row no_false_high).
   * - D4
     - serious
     - With V1 = V2 = 0 at HOLD's release, the OA's random offset decides whether VOUT rises before the slow
       loops can push back.
     - Fixed as D3: F starts about -1 V and stays negative while V1 leaks down (every loop device is off at
       VOUT = 0). Not yet run on mismatch samples.
     - bench noforce; a mismatch run of noforce is still to be made.
   * - D5
     - serious
     - I(M4) is 25 times short of R2's 0.5 uA and the drift, 2.4 to 3 mV/K, flips a bit at 20 and 30 C.
     - Not fixed (R1, R2); rows code_tt and code stand in signoff/pending.
     - ``make doc/runs/r1_drift.txt``; rows code_tt and code.
   * - D6
     - moderate
     - In weak inversion each loop device moves F by about 0.77 of its threshold, so a sensitivity S of 0.3
       needs four times the loop area for the 1.2 mV sigma split.
     - Not fixed: a 30-sample run at tt printed a sigma of about 3.4 mV for range ST (first cut); the margin rows
       stand in signoff/pending.
     - bench sw with 30 samples (rows margin_st, margin_tf).
   * - D7
     - minor
     - The force pulses (250 to 450 uA) add 7.5 to 15 uA to a measurement's mean current.
     - Kept: idd_active printed 26 uA at tt against 50 uA.
     - bench idd (row idd_active).
   * - V1
     - serious
     - The first cut's loop devices were single wide instances; split into the instances a layout draws, the
       switching points moved by up to 7.6 mV (the kit's delvto and bins depend on each instance's width), and the
       benches read device names that a flat extracted netlist does not have.
     - Fixed: every core device is written as the instance the layout draws (the narrow loop devices, every
       finger of the wide devices and the OA's units); the core is drawn (layout/wc_core.tcl) and every bench
       simulates its extraction. sw reads a probe device of its own; stab flattens wc_core and breaks the loop
       at the OA's output by nets (benches/wcnet.py).
     - ``make flat-check`` (sw, stab and settle on a hand-written extraction-like wc_core print the schematic's
       figures); tests/test_wcnet.py; every row of ``signoff run signoff/weighcorner.toml`` on the extracted core.
   * - V2
     - serious
     - The sigma of each switching point was 3.5 to 4.3 mV, the OA's offset 79 % of its variance, because the
       knob moved F by only 0.51 per mV.
     - Fixed by the lever (W1 to W6 below): the hump moves about 2.3 mV per knob mV; the OA's pair and mirror
       were re-sized for their share. Sigma 1.11 to 1.27 mV, and 1.81 mV in range TF at ff, 1.98 V (30 samples,
       extracted); margin_st 2.49 mV and margin_tf 3.28 mV at worst. The OA's share of the variance fell from
       79 % to about 19 % (doc/runs/sens.txt, schematic).
     - ``make sens`` (doc/runs/sens_first_cut.txt, doc/runs/sens.txt); rows margin_st, margin_tf.
   * - V3
     - serious
     - Drift 2.3 mV/K: the 20 and 30 C rows failed at tt.
     - Fixed by the same lever: sw at tt, 1.62 V printed 0.65 (range ST) and 0.59 mV/K (range TF) on the
       schematic of the integrated loops; on the extracted core at 1.62 V 0.64 / 0.59 (tt), 0.69 / 0.61 (ss),
       0.69 / 0.59 mV/K (ff), ranges ST / TF (doc/runs/r1_drift.txt); rows code_tt and code met (.ci/run on
       commit 6204cf2).
     - ``make doc/runs/r1_drift.txt`` (sw at tt, ss and ff, 20, 25 and 30 C); rows code_tt and code.
   * - V4
     - serious
     - The pm row's cases sat 160 to 190 mV from the corner's own die at -40 C; that die at sf, -40 C, 1.62 V
       had 43.7 deg and a second stage at 0.86 uA.
     - Fixed: stab also runs the corner's own die in each range where it reads high; the OA's output stage is
       biased from a beta multiplier whose current rises when cold (19.5 uA or more in every stab case).
     - bench stab (row pm; the wc_core row pm on the extracted core); ``make doc/runs/crossings.txt``.
   * - V5
     - serious
     - The start row could not fail: settle timed OUT to whichever rail it ended on.
     - Fixed: settle times OUT to the expected rail's band and checks VOUT in the high case against the upper
       root of F; at -40 and 125 C it places the die between that temperature's switching points, so one range
       holds high and one collapses.
     - planted fault fault_circuit (the OA's bias left dead), caught by row start in CI.
   * - V6
     - serious
     - ``set ng_nomodcheck`` hid a model stop (pfet W 0.42 L 20 in the kit's ss section).
     - Fixed: the Schmitt's loads are W 0.42 L 15; the project's configurations unset ng_nomodcheck after
       signoff's own start-up file sets it, so every run keeps the kit's model checks.
     - ``make geomcheck`` (every geometry of cells/ in tt, ss, ff, sf, fs at -40, 25, 125 C) in ``make test``.
   * - V7
     - moderate
     - sw held PD low from the operating point while the sequencer powers up first (0.75 mV at ss).
     - Fixed: sw powers up with the sequencer's counts (PD, then HOLD after T_PU); range ST's points go
       straight to ST's try, which moved no point by more than 0.01 mV against a TF try before each.
     - bench sw; ``make doc/runs/sw_order.txt``.
   * - V8
     - moderate
     - Placement: the switching points sat 1 to 1.7 mV on the fast side at 1.62 V and moved 1.5 mV with the
       supply.
     - Centred on the mismatch mean at 1.62 V on the extracted core (M2A, M2B): -0.17 and +0.42 mV from the
       windows' middles (doc/runs/centre.txt). Not met: the supply shift of range ST, +1.67 mV between the
       30-sample means at 1.62 and 1.98 V (range TF +0.10 mV), extracted; both margin rows hold at both supplies.
     - ``make doc/runs/centre.txt``; bench sw at tt, 1.62 and 1.98 V.
   * - W1
     - serious
     - Many narrow instances in parallel act as one device with a lower threshold, so the mismatch mean sits
       1 to 2 knob mV slow of the nominal run.
     - Each range is centred on the mean of its mismatch run, not on the nominal point.
     - ``make doc/runs/centre.txt`` (mean less nominal, mean less the window's middle).
   * - W2
     - serious
     - A 2.0 mV sigma budget dropped the allowance for the 13 % to which 30 samples know a sigma.
     - Budget kept at 1.6 mV.
     - rows margin_st, margin_tf.
   * - W3
     - serious
     - About 860 narrow instances would be needed for a 1 mV sigma: far over CI's time.
     - M1 and M4 only, 48 instances each (M5 wide); 32 + 32 gave a sigma of 1.69 / 1.60 mV (rejected).
     - sw's cpu_s; .ci/run prints its time.
   * - W4
     - serious
     - The larger loop gain lowers the phase margin of the knob-0 die at -40 C.
     - Found worse: near the tangency the coupling onto the weakly biased V2 made a right-half-plane zero
       (31.9 deg at tt on the merged loops and OA). Fixed with a smaller M3, the OA's pair at 2 units a side and
       a smaller feedforward capacitor; stab's cases by hump height (4 and 18 mV) plus the corner's own die.
     - bench stab at every corner (row pm) and at the crossings (``make doc/runs/crossings.txt``).
   * - W5
     - moderate
     - With h near 2 the first cut's range part moves the point about 3 mV, not 15.
     - Range TF's part M2B is 1.78 times M2A.
     - bench sw, both ranges; ``make doc/runs/r1_drift.txt``.
   * - W6
     - moderate
     - The ss and ff sections also move the narrow devices' width and length, which the knob does not.
     - The margin rows measure each corner's distance in its own section (sw at ss and ff); see X2.
     - bench vth; rows margin_st, margin_tf at ss and ff.
   * - X1
     - serious
     - The reference branch carries 15 to 40 nA at the hump, so V2 is the slowest loop node, below the
       crossover (second review of the changed plan).
     - Partly: the failing stability came from coupling onto V2 (W4) and is fixed; I(M4) stays tens of nA, so
       R2's 0.5 uA is not met (doc/runs/r2_loopop.txt).
     - bench stab (row pm); bench loopop.
   * - X2
     - moderate
     - For the narrow instances ss and ff sit about +18.5 and -17.8 knob mV from tt, not +-15, so points placed
       at +-7.5 give margin away on the tt side.
     - The margin rows take each corner's distance in its own section; the placement is judged by the rows
       at tt, ss and ff together.
     - rows margin_st, margin_tf at tt, ss and ff.
   * - X3
     - moderate
     - The 20 and 30 C rows run nominal dies, 1 to 2 mV fast of the centred mean, which leaves less room for
       drift than the plan's 1.3 mV/K.
     - Drift measured on nominal runs: 0.59 to 0.69 mV/K at tt, ss and ff (extracted); rows code_tt and code
       met at every corner, 20 and 30 C, both supplies.
     - rows code_tt, code; ``make doc/runs/r1_drift.txt``.
   * - X4
     - moderate
     - CI's CPU: sw and code alone exceeded 200 CPU-minutes at the plan's costs.
     - The benches' own cost cut (sw's search, KLU, code's step): see the README for the measured run.
     - .ci/run prints its time.
   * - X5
     - minor
     - The settle budget no longer closes with margin once the soft release's ramp is added.
     - The release ramp is 0.2 pF (10 x 10 um, about 0.45 us; 0.13 pF let VOUT undershoot past the unstable
       root at ss, -40 C with nominal passives) and the Miller capacitor 0.45 pF; the Schmitt buffer's
       falling threshold was raised above the slow tail of a hot collapse. settle 3.30 us at worst (tt,
       25 C), start 3.89 us (ss, 125 C), extracted (doc/failures.md).
     - rows settle, start (.ci/run on commit 77cbfd4); make doc/runs/crossings.txt.
   * - Y1
     - minor
     - The behavioural view's default T_COLLAPSE and T_LATE read 0 in Icarus 13: OUT fell at release.
     - Defaults as reals in the view's 1 ns unit.
     - bench seq (row seq_bench): two views at their defaults, release to OUT low.
