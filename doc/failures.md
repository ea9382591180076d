# Design failures met, with cause and fix

Each entry names what was run (schematic unless said otherwise) and what was changed.

## Loops: the switching point sits near VOUT = Vth + 0.1 V, deep in weak inversion
- Seen: open-loop sweeps of V1(VOUT) and V2(VOUT) (a scratch explorer: three copies of the loops at three knob
  values in one DC sweep, tt 25 C) for the plan's reference loop (M5 diode over M6 triode), a two-diode stack,
  a three-diode stack with a tap, a shunted stack and a stack on V1: after optimising the sizes for a switching
  point at +7.5 mV, every hump of F = V2 - V1 sat at VOUT = 0.63 to 0.70 V with V3 = 0.2 to 0.39 V, I(M4) of 8 to
  100 nA and less than 1 uA in both loops.
- Cause: F = VGS1(I1) - VGS3(I4), so the switching point is where ln I1 and ln I4 grow at the same rate with VOUT
  at equal current densities in M1 and M3. A reference stack of weakly inverted diodes makes ln I4 grow at about
  1/(2 n VT) = 15 /V, which the sense loop matches only where it leaves weak inversion, near VOUT = Vth + 0.1 V.
  Design review R2 says the same from the square law.
- Fix: none complete. The first cut keeps the two-diode stack (M5 over M6, M4 mirroring M6), with short channels
  (L 0.74 to 1) for current per gate area: about 2 uA in the loops at the switching point. R2 stays open (see the
  pending list); the attempts are recorded in the design review table. A study of six more reference loops (M4's
  source on a divider node, a source resistance under M4, a shared source resistance, a shunt beside M6, a long M6)
  moved the hump to 0.85 V at best, with I(M4) 0.17 uA, beta4/beta3 203 and a V3 pole near 20 kHz.

## Release from the forced level: slow dies collapsed
- Seen: closed-loop transients (loops, OA, a pfet forcer; tt 25 C): with the OA's first-cut Miller capacitor
  (0.45 pF, unity gain about 13 MHz) a die 40 to 60 mV slower than its switching point still collapsed after release.
- Cause: V3 lags VOUT (its stack carries nA, so its pole is near 20 kHz) and V2 is kicked below V1 while the OA
  brings VOUT down from the forced level; the loop overshoots below the unstable crossing.
- First fix: the OA's Miller capacitor raised to about 5 pF (MIM 50 x 50 um), so the loop crossover stayed
  below the loop-node poles. Cost: the release and the collapse were slow (settle 6.4 us at tt against 5 us), and
  the decision at T_W moved the measured switching point with VDDA (sw at tt: ST +2.2 mV at 1.62 V, +12.7 mV at
  1.98 V). Retuning the loops (L 0.5 in the reference stack) and the Miller capacitor (2.45 pF) brought that to
  3.4 mV (ST) and 2.9 mV (TF).
- Then seen: the sw bench at ss, 1.62 V, 25 C never read high, even 32 mV slower than the switching point, in all
  30 mismatch samples of a whole `signoff run`, while the code bench at the same corner read right. A single
  transient showed the difference: with PD low from the operating point at t = 0 (the OA's bias settled, as in
  the sw bench) VOUT fell from the forced 1.17 V through the upper operating point and collapsed; with PD falling
  at 0.1 us (the bias still settling at the force, as in the code bench) it held at 0.74 V.
- Cause: the same lag of V3; how far VOUT overshot depended on how fast the OA was at that moment.
- Fix: a feedforward capacitor from VOUT to V3 (MIM 14 x 14 um, about 0.4 pF, about V3's own capacitance to
  ground), so that V3 follows about half of a step of VOUT at once, its slope in DC. With it the same transient
  held high for 0.2, 0.4 and 0.8 pF, and the OA's Miller capacitor could come back down: with 0.5 pF (16 x 16 um)
  the sw bench at tt moved the switching points 1.0 mV (ST) and 0.75 mV (TF) between 1.62 and 1.98 V, and stab
  printed a phase margin of 63 to 96 degrees and a crossover of 0.66 to 1.1 MHz at tt, ss, ff and sf.

## Schmitt buffer: OUT high for 1 us at power-up
- Seen: noforce at tt (1.8 V, -40, 25 and 125 C): OUT reached 100 % of VDDA about 1 us after PD fell, with VOUT at
  11 mV.
- Cause: in power-down the Schmitt held its internal node A at VSSA; after PD fell the starved pfet loads (0.05 to
  0.16 uA) took about 1 us to lift A, and OUT = NOR(A, PD) was high meanwhile.
- Fix: A is held at VDDA in power-down (a pfet with its gate at PD inverted). noforce at tt then printed
  out_peak_pct = 0.008 %.

## Schmitt buffer: rising threshold too close to the upper operating point
- Seen: the first cut's VT+ was 0.48 to 0.73 V over corners, while the upper operating point near the switching
  point is about 0.68 to 0.77 V at tt.
- Cause: the plan's upper point (0.9 to 1.37 V) was not reached: the loops switch near VOUT = 0.68 V (above).
- Fix: the input nfets ten times wider (W 10 and 20, L 1), which lowers both thresholds by about 80 mV.

## Power-up without force: OUT high again after the OA was made faster
- Seen: a whole `signoff run` with the Miller capacitor at 0.5 pF: noforce printed OUT at 100 to 107 % of VDDA in
  11 of 15 runs (every corner at -40 and 25 C), VOUT 0.5 to 1.1 V after HOLD fell.
- Cause: at VOUT = 0 both loops are off and V1, V2 float. When PD fell, the OA's tail coupled them to about
  -0.3 V through the input pair; they recovered unequally, and at HOLD's release V2 > V1 drove VOUT up. With
  1.6 pF and more the OA was too slow to follow before the loops took over.
- Attempts: (1) two equal switches tying V1 and V2 to VSSA while HOLD is high: the sequencer's order passed at tt,
  but the case with HOLD released together with PD still drove OUT high (the switches open on the same edge),
  and with V1 = V2 the OA's own offset decides; (2) the same with 1.6 pF: tt and ff passed, ss at -40 C did not,
  and settle rose to 6.05 us; (3) V1 lifted to about VDDA - Vth instead of tied to VSSA while HOLD is high (a
  design review of the changed plan proposed it): the OA then holds VOUT at 0 after HOLD falls whatever its
  offset, since V1 leaks down only slowly with every loop device off; with 0.5 pF noforce printed at most
  0.007 % at tt, ss and ff, and settle at tt 3.7 us.

## One wide device for many fingers changed the OA's bias
- Seen: the OA's 51 output fingers (W 4, L 1) written as one device of W 204 to save simulation time: the sw
  bench's switching points at tt moved by 4 to 5 mV.
- Cause: the kit's models are binned by width; a W 204 device falls in another bin than the W 4 reference
  finger, so the mirror ratio was no longer 51.
- Fix: one instance with nf=51 (the model bins on the 4 um finger), and likewise nf=8 for the tail; the
  switching points came back to the 51-finger figures, and a code run took about a third less CPU.

## Schmitt loads stopped the ss section's model check
- Seen: `make geomcheck` (every geometry of cells/ at an op in the kit's tt, ss, ff, sf and fs sections, -40, 25
  and 125 C): pfet_01v8 W 0.42 L 20 stops with "Pclm = -0.00102 is not positive" in ss; the configuration had hidden
  it with ng_nomodcheck, so every ss row simulated a bad parameter.
- Fix: ng_nomodcheck removed; the Schmitt's main load is eight W 0.42 L 15 in series (thresholds within 1 mV).

## Benches that read device names stopped on split devices
- Seen: with M1 split into instances, sw stopped with "no such device m.xdut.xcore.xsense.xm1" (its same-die check
  read M1's delvto), and stab edited the line "XOA V2 V1 VOUT" that a flat extracted wc_core does not have.
- Fix: sw reads a probe nfet of the bench's own; stab flattens wc_core and breaks the loop at the OA's output by
  nets (benches/wcnet.py); `make flat-check` runs sw, stab and settle on a hand-written extraction-like wc_core
  with renumbered devices and prints the schematic's figures.

## stab's operating point fell to the zero state at ss, -40 C
- Seen: stab at ss, the case at a 4 mV hump: the op went through gmin stepping to VOUT 2.3 mV while the settled
  transient sat at 0.613 V.
- Cause: the kit buffers' inner nodes had no nodeset.
- Fix: the op and ac runs drive the macro's pins from DC sources.

## settle passed with the OA's bias dead
- Seen: a copy of wc_oa with the bias nfets' gates on VSSA, settle at ss, -40 C: OUT stayed high in range TF, so
  the old bench (time to whichever rail OUT ended on) printed a pass; VOUT sat at 0.357 V, not its operating point
  (0.591 V).
- Fix: settle times OUT to the expected rail's band and checks VOUT in the high case against the upper root of F;
  the same copy then read the whole wait (8.5 us) at -40, 25 and 125 C.

## The code bench spent most of its time on the clock
- Seen: code at tt took 46 s of CPU, 85 % of it in the clock path (PULSE corners restart the time step; two
  buffer stages).
- Fix: the clock is a sine through a kit inverter (about 350 ps edges): 18 s, same figures.

## OA bias: a threshold-referenced bias did not fit 1.62 V
- Seen: a self-biased bias of an nfet follower over a threshold nfet with a triode nfet resistor (scratch bench, OA
  alone, tt 25 C): 1.09 uA at 1.62 V against 0.64 uA at 1.8 V, a node at the rail; at -40 C railed at every supply.
- Cause: a pfet diode (about 1.0 V), a VGS and a drain voltage stacked do not fit in 1.62 V.
- Fix: beta multipliers with the resistor at the bottom of the stack (wc_oa's cores A and B).

## OA: one bias for everything oscillated when cold
- Seen: one MOS-resistor bias core, the first cut's nulling nfet (L 15, gate VDDA) and 0.5 pF; a copy of the stab
  bench at ss, 1.62 V, -40 C with the knob-0 die: crossover 29 MHz, no phase margin; the search at tt read +335 mV
  because the high state oscillated.
- Cause: the pair's gm doubled when cold, and above the nulling zero the OA's gain flattens at gm1 Rz.
- Fix: the tail from a constant-gm core (core A, kit resistor); a smaller nulling resistance.

## OA: mirror of long units lost the high state at ff
- Seen: mirror units W 1 L 16: a release at ff, 1.98 V, 125 C collapsed, and stab at ff found no high state up to
  +512 mV in range ST.
- Cause: the mirror's node is slow (large gate area, small gm).
- Fix: units W 2 L 8 (input-referred offset 0.99 mV instead of 0.83).

## OA: nulling nfet reached megohms at ff
- Seen: nulling nfet W 1 L 3 with its gate at VDDA, stab at ff, 1.62 V, 125 C: 18 to 22 deg, and the +384 mV
  search die oscillated.
- Cause: with the knob raising its threshold the nfet's resistance reached megohms.
- Fix: a kit res_high_po of about 60 kOhm.

## OA: core B's start-up kick lifted VOUT at power-up
- Seen: kick nfet W 0.42 L 1, noforce at sf, 25 C with HOLD released with PD: VOUT peak 88 to 97 mV (R9 asks
  < 0.1 V).
- Cause: the kick pulled PB to 0.53 V and the output pfet burst.
- Fix: kick at L 10: 12 to 17 mV.

## OA: core A started too slowly when hot
- Seen: core A started by a constant injection of about 1/80 of core B, start-up at ss, 1.62 V, 125 C: up to
  4.4 us against T_PU = 2 us.
- Fix: a current comparator against a small copy of core B: 0.4 us or less at every section, -40 and 125 C.

## OA: bias units as one nf device followed the knob
- Seen: the bias cores' eight K units as one nf=8 device, stab at ss and ff: the second stage's current fell from
  39 to 16.8 uA at ss and rose from 27.7 to 38.6 uA at ff.
- Cause: the knob shifts a wide nf device by another geometry factor than the unit diode.
- Fix: K as eight unit instances.

## OA: a 1.2 pF Miller capacitor missed the settle row
- Seen: MIM 24 x 24 um (about 1.2 pF), settle at tt: 5.06 us against 5 us.
- Fix: 22 x 22 um (about 1 pF) with the 60 kOhm nulling resistor: 4.65 us, phase margin 60.5 to 74.5 deg (stab at
  tt, ss, sf, ff).

## Narrow loops: the release from force collapsed slow dies at 1.98 V
- Seen: a trial of the lever (M1, M4, M5 as 120 narrow instances, loop currents about seven times lower) with the
  OA's output pfet as the only force: sw at tt +10.2 / -8.0 mV at 1.62 V against +16.5 / -5.0 mV at 1.98 V; the
  reference loop ran at 3 nA and could not follow VOUT down from the forced 1.37 to 1.45 V.
- Attempts (transients and sw at tt, schematic): a clamp forcer (an nfet diode during FORCE) forced VOUT to 0.80 to
  0.94 V, but after release the output pfet pushed VOUT to 1.3 V while the OA's N1 recovered, and a delayed clamp
  release wound the OA up: dies collapsed at both supplies. A ramped boost (an extra M2 part switched by a ramp)
  held at 1.98 V, but dies near the point took 10 to 40 us to collapse (sw +0.14 against an open-loop +11.8 mV).
  Feedforward capacitors from VOUT to V1 or V2 (0.2 to 0.8 pF) still collapsed; one to V2 left stab at 40 deg. A
  supply-independent ramp (a diode-referenced gate and a clamp on REL) still followed VDDA.
- Cause: VOUT falls from the forced level through the upper point faster than the weakly biased loop nodes follow;
  F dips below zero during the fall.
- Fix: a soft release in wc_core: XREL ties V1 to V2 while FORCE is high and its gate ramps off in about 1 us, so
  the OA first sees F = 0 and then a growing share of it. The loops' current was raised without more instances: a
  stronger M2 lowers V1 to about 0.17 V and puts 0.4 to 1 uA through M1; the V3 stack is one wide M5 over M6.

## Narrow loops: collapse time set by the sense loop's current
- Seen: collapse of a die 4 knob mV past its point (transients, tt): over 30 us for the 120-instance trial, 9.3 us
  with five times M1, 1.46 us with everything five times, 2.2 us with 100 M1 instances and a ten times wider
  M5/M6 stack.
- Fix: the current per M1 instance raised four to twenty times by a lower V1 (above), at no cost in instances.

## Narrow loops: a weak M3 let V2 fall to zero at a high VOUT
- Seen: M3 with V2 at 0.15 V at the hump: sw +23 / -3.9 mV (1.62 V), +42 / +11 mV (1.98 V).
- Fix: a stronger M3 (W 5 L 17) and a higher V3.

## Release ramp: W 0.42 L 20 had no operating point at ss
- Seen: sw at ss failed (NaN) with the ramp's pull-down nfets W 0.42 L 20.
- Fix: W 0.5 L 20 (the geometry passes `make geomcheck`).

## Narrow loops: fewer instances missed the sigma
- Seen: 40 + 40 instances: sw sigma 1.9 / 1.62 mV (10 samples); open-loop runs of 45 samples found no split of the
  area between M1 and M4 below about 1.2 mV; 48 + 48 gave 1.13 / 1.16 mV (sw, 10 samples, tt, 1.62 V).

## Loops and OA together: a right-half-plane zero near the tangency
- Seen: the reworked loops and the reworked OA, merged: stab at tt 31.9 deg (the die at a 4 mV hump, crossover
  463 kHz); at ss and at sf, -40 C, 1.62 V the 4 mV die collapsed 30 us after release (schematic).
- Cause: V2 carries about 30 nA (12 nA at -40 C). Above about 300 kHz the coupling onto it dominates (from VOUT
  through M3's gate, 0.31 pF at L 17, and from V1 through the input pair's tail): V2 followed VOUT at 0.69 of its
  swing and V1 at 0.53, above V2's DC slope of 0.42, so F = V2 - V1 changed sign at high frequency and the loop
  lost 60 to 75 deg between 0.2 and 1 MHz. The OA's own phase was +96 deg at the crossover.
- Attempts: a capacitor from V2 to ground (0.1 to 0.5 pF) lifted the margin to 105 to 113 deg but moved sw at tt
  from +6.05 to -10.6 and -28 mV (VOUT could only follow V2 as M4's few nA discharged it); XREL at W 20 did not help.
- Fix: M3 W 2.2 L 7.5 (less gate coupling onto V2), the OA's input pair at 2 units a side, the feedforward
  capacitor 9 x 9 um (14 x 14 let V3 overshoot and held dies high, sw +3.80 against a DC point of +7.85; 7 x 7
  let the 4 mV die collapse at ss). stab then printed 70 to 90 deg at every corner and the crossings named in
  the review (schematic).

## Release ramp held VOUT at the forced level when hot
- Seen: settle at ss, 125 C: 5.96 us (a smaller Miller capacitor gave 5.86 us).
- Fix: the ramp's MIM 12 x 12 um (about 0.3 pF, was 0.8 pF): 4.65 us.

## Extraction moved the switching points
- Seen: sw at tt, 1.62 V on the extracted core: +4.55 / -9.80 mV against the schematic's +6.05 / -9.42 (the
  wiring on VOUT is 415 fF, on V1, V2 and V3 about 100 fF, against estimates of 10 to 20 fF); the supply shift of
  range ST grew from 0.19 mV (schematic) to 1.4 mV (extracted).
- Fix: the ranges re-centred on the extracted core (M2A W 2.32, M2B W 4.72) so that the margin at tt, 1.62 V and
  at ss, 1.98 V, the two worst places of range ST, came out alike (sw with 10 samples at tt and nominal runs at
  tt, ss and ff, 1.62 and 1.98 V). The supply shift itself stays above the plan's 0.5 mV.

## sw's fewer instances and the CPU budget
- Seen: sw took about 25 s of CPU with 48 + 48 narrow instances (schematic); M1 and M4 as single devices in a
  probe took 13.8 s. 32 + 32 instances took 21.6 s but the sigma rose to 1.69 / 1.60 mV.
- Fix: the bench's own cost instead: range ST's search starts from TF's step and steps outwards, TF's span is
  +-40 mV, KLU (sw at 15 to 18 s on the extracted core, tt, 1.62 V).

## stab on the extracted core: the hump search did not converge at ff
- Seen: `signoff run signoff/wc_core.toml` at ff (125 C, 1.98 V): "hump search sw1 did not converge (last knob
  112 mV, hump 55.6 mV)"; each evaluation of a debug copy printed the knob 112 mV at -37.9 mV in the bracket's
  widening and at +53.7 mV later.
- Cause: the search's later sweeps covered only +-0.1 V around the last hump's VOUT, and on the extracted core at
  ff, 125 C F has two local maxima: the window held the lower one, so the hump was not one function of the knob.
- Fix: whole sweeps until the bracket is 4 mV narrow, and a bisection every third step inside it. stab on the
  extracted core then printed 92.5 deg at ff and 92.2 deg at tt.

## Row start missed at ss: slow release when cold, a slow tail when hot
- Seen: the whole `signoff run` of commit 62756c3 (extracted core): start 6.62 us at ss, -40 C and 5.60 us at ss,
  125 C (settle: the die midway between that temperature's switching points, range ST collapsing); settle at
  tt, 25 C 4.04 us.
- Cause, cold: the OA's crossover with the 1 pF Miller capacitor. Cause, hot: VOUT falls to about 0.4 V within
  about 2 us, then the loops are off, F is near zero and VOUT creeps to the Schmitt buffer's falling threshold
  (about 0.26 V at ss, 125 C, 1.62 V): 3 us more (a transient of settle at ss, 125 C).
- Attempts (settle at ss and tt, -40, 25 and 125 C, extracted): Miller 15 x 15 um: 2.74 and 5.67 us at ss;
  release ramp 8 x 8 um: 7.47 and 5.41 us; both: 2.63 and 5.22 us, settle at tt 2.49 us. Kept: both. Open: the
  hot tail (a higher falling threshold of the Schmitt buffer, or a pull-down of VOUT once F is negative near
  zero).
- Fix (fourth attempt): the Schmitt buffer's input nfets W 4 and W 8 (were 10 and 20) raise both thresholds by
  about nVT ln 2.5: the falling threshold at ss, 125 C, 1.62 V from 0.263 to 0.313 V (a DC sweep of the buffer
  alone, schematic), 0.221 to 0.269 V in the kit section with fast NMOS and slow PMOS at 125 C. settle at every
  corner, -40, 25 and 125 C (extracted core): start at most 3.71 us (ss, 125 C), settle at tt 1.72 us; at the
  crossing fs, 125 C, 1.62 V 3.66 us (was 5.21); the planted fault fault_circuit then reads the whole wait,
  8.5 us (a patched copy with its layout remade, ss and tt, -40 and 125 C).
- Side effect: with OUT falling earlier, range ST's switching point as the sequencer reads it moved +1.6 mV at
  tt, 1.62 V (sw, extracted core: +5.30 to +6.90 mV; range TF unchanged), since dies near the point collapse
  through a bottleneck longer than the wait (design review R5). Re-centred with M2A W 2.56 (was 2.32; W 2.40
  gave -0.48 mV on ST, -0.16 mV on TF): nominal +5.47 / -9.61 mV at tt, 1.62 V, the targets +5.47 / -9.56 from the
  mismatch mean's +2.03 / +2.06 mV shift.

## fault_circuit did not reach the simulated core
- Seen: the planted fault patched only cells/wc_oa.spice, while every row simulates wc_core as extracted from
  build/layout/wc_core.gds, which the drawing table in layout/wc_core.tcl makes; signoff copies the built
  layout with the project, so the patched copy would have simulated the unpatched drawing.
- Fix: the patch puts the slip in the cell file and in the drawing table alike (a designer who wrote it wrong
  in both), and the [[fault]] entry remakes the copy's layout (build = "make layout"); a patched copy's
  layout drew and extracted (270 cells).

## Sequencer bench: Icarus 13 and the macro model's late collapses
- Seen: the bench's first run (Icarus 13.0) counted 45 010 unknown outputs while every output printed 0 or 1.
  Cause: in Icarus 13.0 `$isunknown` of a two-bit concatenation reads 1 (`$isunknown({b, b})` with b = 0);
  three-bit concatenations, variables and literals read right. Fix: a reduction xor (`^v === 1'bx`) in the
  bench and the model.
- Seen: case LATE_ONCE made no retry and LATE_TF retried only once. Cause: the arguments of a task started in
  `fork ... join_none` were evaluated when the child ran, after the parent had already counted the collapse;
  Icarus also refuses an `automatic` variable there. Fix: a delayed nonblocking assignment of the change number
  (`due <= #(delay) gen`), whose delay is evaluated at once.
- Seen: LATE_ST (a typical die, both range ST tries late) read valid code 1. Cause: the range change from TF to
  ST while OUT was high started a collapse and used up the first late count. Fix: only a release (FORCE
  falling) takes a late count.
- Seen: a `case` on a string in a bench task gave `VVP ERROR: %cmp/u operand width mismatch`, and every branch
  compared unequal. Fix: integer phase codes.
- Open: slips of wc_seq.sv tried on scratch copies were caught by the bench (eleven by failures, one by the reset
  test), but the first sample taken from the first synchroniser flop instead of the second only moves the
  sample one cycle, and the bench cannot tell it apart.

## Behavioural view: its default collapse times read 0 in Icarus
- Seen: rtl/wc_analog.sv with its own defaults, forced for 0.5 us in range ST and released, dropped OUT at the
  release itself, 0 us against T_COLLAPSE 3.30 us, and with N_LATE 1 also 0 us against T_LATE 8.25 us
  (Icarus 13.0). From an instance, `.T_COLLAPSE(3.30us)` gave the right times.
- Cause: the defaults were time literals (3.30us, 8.25us) in the parameter port list, which Icarus 13.0
  evaluates as 0 there; in the module's body, or as plain reals, they read right. The seq bench overrode T_LATE
  and kept T_COLLAPSE at its default, and every collapse still came before wc_seq's samples, so no check could
  tell 0 from 3.30 us.
- Check added first: the seq bench drives two more views with their default times (N_LATE 0 and 1) and holds
  release to OUT low to 3.30 us, and to 8.25 us at N_LATE 1's first collapse (1 ns tolerance). On the old view
  it counted 4 failures, each reading 0.000 us (`make doc/runs/seq_view_slip.txt`, which runs the bench on a copy
  with that view).
- Fix: the defaults written as reals in the view's unit, 1 ns (3300.0, 8250.0). `python3 benches/seq.py
  --strict`: 161 checks, 0 failures, 0 unknown outputs. No circuit changed.

## Flow: the kit's hot slow view is not the slowest at 1.60 V
- Seen: the first flow runs repaired and timed the slow corner at ss 100 C 1.60 V (routed wc_seq, max RC, 5 %
  derate). Timing the same routed design with the other slow views gave worst setup 13.08 ns at ss -40 C
  1.60 V, 13.82 ns at ss 100 C 1.60 V and 14.20 ns at ss -40 C 1.76 V; at the fast end hold was 0.208 ns at ff
  -40 C 1.95 V, 0.222 ns at ff 100 C 1.95 V and 0.278 ns at ff 100 C 1.65 V.
- Cause: temperature inversion: near 1.6 V the kit's cells are slower cold than hot.
- Fix: the flow's slow corner is ss -40 C 1.60 V (flow/config.mk); the fast one stays ff -40 C 1.95 V. The rerun
  gave setup 13.09 ns and hold 0.680 ns at slow, with 257 cells (252 before).
- Open: OpenSTA lists three drivers without parasitics, the clock tree's dummy loads clkload0 to clkload2,
  whose outputs are unconnected; nothing checks that every other net is annotated.

## Comments moved from the netlists and decks
- benches/code.sp: KLU took about a quarter less CPU than the default solver, with the same code and VOUT at the
  end of each force within 0.1 mV (tt, ss, ff, sf and fs, 1.62 V, 25 C, schematic); a 2 ns largest step took the
  clock's edges without rejected steps.
- benches/noforce.sp: KLU took about a third less CPU, with the same figures (tt, -40 to 125 C).
- benches/cosim_smoke.sp: with the bridge's in_low and in_high at 0.6 and 1.2 V, the counts read in the deck's
  event print ran 20 % short, as Icarus counted each 0->x->1 on the clock ramp as two rising edges.
  zero); row start stands in signoff/pending.

## The model: a hump at VOUT = 0, the curves' CPU, and the decision the model does not see
- Seen: the model bench at tt (extracted core) failed at knob -40 mV with "F's largest value lies at the sweep's
  end (VOUT 0.0000 V)": below the switching point F's largest value is F(0), the zero state, not the hump.
  Fix: the hump is the largest local maximum inside the sweep.
- Seen: the loop curves took 33.8 s of CPU (ten sweeps of 161 points, PD high): under the project's ngspice
  settings (ngbehavior=hsa) a DC point cost about 17 ms, with dynamic gmin stepping at several points of each
  sweep, against about 1.5 ms in plain ngspice on the same deck. Shifting all of the OA's groups (about 40) both
  ways cost 50 to 120 ms an operating point. Fix: curves at 20 mV steps (their humps only place the first point;
  a Newton step on a 5 mV window ends it), and of the OA only the groups of its first stage, the others taken as
  S = 0 (in the run with every group, tt, each of them held under 0.01 % of the variance). One model run: 50 to
  69 s of CPU, sw's search (18 to 30 s) included (the runs below, at commit 8d14af3).
- Seen: `signoff sim signoff/weighcorner.toml model --corner tt,ss,ff,sf,fs -j 3` (extracted core): the model's
  switching point, the static tangency, lies above the transistors' in every case, in range ST by 1.7 to 3.4 mV
  at each corner's supply and 2.8 to 4.3 mV at 1.62 V, in range TF by 0.5 to 0.9 mV. Cause: a die whose hump lies
  a few mV below the OA's level has no high state, but its collapse takes longer than the sequencer's wait, so the
  decision at T_W still reads it high; range ST's lower loop currents make it slower. sw at tt with four times the
  wait (WC_WAIT_FACTOR=4) moved to +8.968 / -8.672 mV, within 0.06 / 0.10 mV of the model's +9.025 / -8.568 mV
  (1.8 V, 25 C). The model has no term for the decision's time. Row model_agree holds (3.36 mV at worst, ss), but at ss the model places range ST's point
  3.4 mV nearer the slow die than the transistors do, and predicts 674.5 ppm there (stretch row miss_1v62), where
  sw's mismatch runs give the die about 6.5 sigma (README, ss at 1.62 V).
- Seen: .noise at the OA's input integrated from 100 kHz to 1 GHz gave 1.39 mV (tt): white noise far above the
  loops' band. The estimate takes the input density at 1/T_W (0.34 uV/rtHz at tt, flicker lies below about
  10 kHz) averaged over the wait T_W: 0.06 to 0.08 mV, 0.03 mV on the knob.

## fault_circuit_model barely reached its row
- Seen: the first planted slip for the model, the OA input pair's unit written W 1.5 for W 15, caught row
  model_margin at ss with 2.131 sigma on the core of its time; after range ST was re-centred (M2A W 2.56) the
  same patch on a scratch copy gave 2.995 sigma at ss (`signoff sim signoff/weighcorner.toml model --corner
  ss`, extracted core): a catch by 0.005 sigma, which any small change of the model could lose.
- Cause: the pair holds 13 % of the variance; a tenth of its area raises sigma by about a third, and the
  nearest die at ss has 4.5 sigma.
- Fix, first try: M2A written W 5.26 for W 2.56 (digits swapped), in the cell and the drawing table. On a
  scratch copy (`signoff sim signoff/weighcorner.toml model --corner tt,ss,ff --at temp=25`, extracted core)
  model_margin read -1.79 at tt; but the whole `.ci/run` (clean clone of commit 0d9077a) did not count it
  caught: the slip also moved range TF's point at sf to -41.3 mV, outside sw's search (+-40 knob mV), and the
  run that errs left the row unjudged.
- Cause, second: sw's span left sf's range TF point (-36.5 mV) 3.5 mV from its edge. sw now spans +-80 mV:
  the bisection keeps its grid (80 / 2^9 = 160 / 2^10 mV), so one point more a run and the same figures (sw at
  sf, 25 C: ST -20.764, TF -36.484 mV before and after). The model's curves were not widened: at +80 knob mV
  and 1.62 V F's upper root passes the sweep's end, and at -80 mV at fs F has no hump.
- Fix: the planted slip is M2B written W 2.72 for W 4.72 (a wrong digit), which moves range TF's point towards
  the slow die, inside every search. On a scratch copy (`signoff sim signoff/weighcorner.toml model --corner
  tt,ss,ff,sf,fs -j 4`, extracted core) range TF's point at tt moved to -4.14 mV (transistors) and
  model_margin read 1.14 at tt, 4.50 at ss and above 11 elsewhere; model_agree held (1.32 mV at worst), and
  every run gave its figures.

## The cold crossing's stab case collapsed after release
- Seen: `make doc/runs/crossings.txt` (extracted core; at commits 459eeda and 3a1c941): at ss, -40 C, 1.62 V with
  nominal resistors and capacitors, stab's die with a 4 mV hump in range ST read VOUT 0.3065 V 30 us after
  release, so no phase margin was measured; the locked ss corner (passives high) held, 68.9 deg. A scratch rerun
  with other saved nodes held high at 0.767 V after dipping to 0.661 V with F at -2.6 mV 0.9 us after release.
- Cause: the release ramp of about 0.3 us (0.13 pF) let VOUT undershoot from the forced level to near the
  unstable root, which lies close to the upper one when the hump is only 4 mV: a marginal case, not a lost
  high state.
- Attempts (stab at that crossing, settle at tt and ss, 25 and 125 C, extracted, scratch copies):
  release ramp 12 x 12 um (0.29 pF): held, 69.63 deg; start 4.14 us at ss, 125 C; settle at tt, 25 C 3.59 us.
  Ramp 10 x 10 um (0.2 pF): held, 69.62 deg; start 3.89 us at ss, 125 C; settle at tt, 25 C 3.30 us. sw at tt,
  1.62 V, 25 C read the same points with 12 x 12 as with 8 x 8 (+5.471 / -9.609 mV).
- Fix: ramp 10 x 10 um, in the cell and the drawing table. `make doc/runs/crossings.txt` then met every row at
  every crossing: stab 62.3 to 90.5 deg (69.62 deg at ss, -40 C, 1.62 V), settle and start 1.19 to 3.79 us.
  The collapse of the typical die in range ST now takes 3.3 us against 1.7 us (settle at tt, 25 C): the softer
  release starts it nearer the hump, where F is small; the wait T_W is 8 us.
- Side effect: the whole `.ci/run` of commit 0d9077a (extracted core, 30 mismatch samples, the same seeds)
  gave a sigma of 1.39 / 1.41 mV for ranges ST / TF at tt, 1.62 V, against 1.22 / 1.24 mV with the 8 x 8 ramp
  (doc/runs/centre.txt, commit 459eeda), and 1.38 to 1.44 mV at every corner and supply: the slower release
  lets a die near its point decide later, where its collapse time varies more with the samples' devices.
  margin_st 2.66 mV and margin_tf 2.95 mV at worst still hold; the design target of 1.6 mV holds.
