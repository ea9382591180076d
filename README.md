# weighcorner

weighcorner is a MOS-only NMOS-threshold corner monitor IP for SKY130 (sky130A), for a production tester
that reads the die's corner at 25 C as a two-bit code. Two self-biased loops of nfet_01v8 devices and a
two-stage OA form a bistable: forced high and released, its output stays at an upper operating point when
the die's NMOS threshold lies above a switching point, and collapses to zero when it lies below. A range pin
moves the switching point between "slow against typical" (range ST) and "typical against fast" (range TF),
so two readings give the code: 0 fast, 1 typical, 2 slow. No reference voltage, current or oscillator is
used. The method is that of "Metal-Oxide-Semiconductor-Only Process Corner Monitoring Circuit" (Mirzoyan,
Khachatryan), section III.

The loops read the threshold of their narrow devices: M1 and M4, whose thresholds raise F = V2 - V1, are each
48 separate instances of W 0.42 L 0.5, which the kit's corners and mismatch move about 2.2 times as far as a
wide device. The hump of F then moves about 2.3 mV per mV of the kit's NMOS knob (the first cut's wide loops:
0.51), which divides every offset and the drift by that much. The core (both loops and the OA) is drawn by a
short Magic script and every bench simulates its extraction.

## Block diagram

```
             RANGE                     PD    FORCE  HOLD
               |                        |      |      |
   +-----------v-------+  V1  +---------v------v--+   |   VOUT   +------------+
   | wc_loop_sense     |----->| INN   wc_oa        |---+----+---->| wc_schmitt |--> OUT
   | M1 (48 narrow)    |  V2  | INP   two-stage    |       |      +------------+     |
   | over M2; M2B in TF|  +-->|       Miller, pfet |  +----v------+                 |
   +------^------------+  |   +--------------------+  | wc_forcer |                 |
          |    +----------+--------+   XREL: V1-V2    | pfet up   |                 |
          |    | wc_loop_ref       |   tied in FORCE, | nfet hold |                 |
          |    | M5/M6 stack -> V3 |   ramped off     +-----------+                 |
          |    | M3 over M4 (48)   |                                                |
          |    +------^------------+                                                |
          +-----------+------------------------ VOUT                                |
   wc_seq (SystemVerilog): clk rst_n start -> pd hold force range; samples OUT -> code valid invalid busy
```

wc_core = wc_loop_sense + wc_loop_ref + wc_oa, with the hold switches and the soft release (cells/wc_core.spice;
drawn by layout/wc_core.tcl); wc_analog = wc_core + wc_forcer + wc_schmitt, the analog macro
(cells/wc_analog.spice). wc_seq runs from the same supply at 50 MHz.

## Ports

wc_analog (cells/wc_analog.spice):

| port | direction | level | function |
|---|---|---|---|
| OUT | out | 0 / VDDA logic | high when the die is slower than the selected range's switching point |
| PD | in | 0 / VDDA | power-down, high = off: no supply path |
| HOLD | in | 0 / VDDA | high holds VOUT at 0 (V2 low, V1 high) |
| FORCE | in | 0 / VDDA | high lifts VOUT to near VDDA and holds the OA's second stage off |
| RANGE | in | 0 / VDDA | 1 = range ST (slow against typical), 0 = range TF (typical against fast) |
| VDDA | supply | 1.62 to 1.98 V | |
| VSSA | supply | 0 V | |

wc_seq (rtl/wc_seq.sv):

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 50 MHz; every time is a count parameter |
| rst_n | in | 1 | asynchronous reset, low active: pd = hold = 1 |
| start | in | 1 | rising edge starts a measurement while idle (two-flop synchroniser) |
| out | in | 1 | wc_analog's OUT (two-flop synchroniser) |
| pd | out | 1 | to wc_analog PD |
| hold | out | 1 | to wc_analog HOLD |
| forcep | out | 1 | to wc_analog FORCE (`force` is a SystemVerilog keyword) |
| range | out | 1 | to wc_analog RANGE |
| code | out | 2 | 0 fast, 1 typical, 2 slow; held until the next accepted start |
| valid | out | 1 | code is valid |
| invalid | out | 1 | a failed force, an unsettled or inconsistent reading, or T_MAX passed |
| busy | out | 1 | a measurement is running |

wc_analog, behavioural view (rtl/wc_analog.sv; not synthesisable, supplies left out), for the sequencer's bench
and for SoC integrators:

| port | direction | function |
|---|---|---|
| OUT | out | low in PD and while HOLD; high while forced; after release high when the die is slower than the selected range's point, else low T_COLLAPSE later |
| PD | in | high: power-down, OUT low |
| HOLD | in | high: VOUT held at 0, OUT low |
| FORCE | in | high: VOUT lifted, OUT high (unless FORCE_FAILS) |
| RANGE | in | 1 range ST, 0 range TF; read at release and at each change while released |

| parameter | type | default | meaning |
|---|---|---|---|
| SLOW_ST | bit | 0 | die slower than range ST's point (slow die) |
| SLOW_TF | bit | 0 | die slower than range TF's point (typical or slow die) |
| T_COLLAPSE | realtime | 3.30 us | release to OUT low (row settle, tt, 25 C, extracted core) |
| FORCE_FAILS | bit | 0 | FORCE does not lift VOUT |
| N_LATE | int | 0 | the first N_LATE collapsing releases after PD falls take T_LATE |
| T_LATE | realtime | 8.25 us | between wc_seq's two samples at its default counts |

T_COLLAPSE and T_LATE are reals in the view's time unit, 1 ns: an override is a number of ns, whatever the
time unit of the module that gives it (3.30us written in a module of unit 1 ps is 3300000.0 there, 3.3 ms here).

## The sequencer as logic

The bench seq (`signoff sim signoff/weighcorner.toml seq`, or `make seq-test`) runs tests/rtl/tb_wc_seq.sv in
Icarus: one sequencer and one behavioural macro for each case: each code, an inconsistent reading, a failed
force, unsettled readings, T_MAX in each range, held and repeated starts, and reset in four phases, with
per-cycle checks of the outputs' order. Two more behavioural macros, with their default times and driven by
the bench, are held to the release-to-OUT-low times of the table above (T_COLLAPSE; T_LATE at N_LATE 1's first
collapse). It prints `failures` and `unknown_outputs` (x or z on any output at any clock edge after reset is
first asserted).

The bench flow (benches/flow.py, `make flow`) takes rtl/wc_seq.sv through the kit's stock OpenROAD flow (ORFS,
sky130hd, 50 MHz, die 90 x 90 um, repaired at ss -40 C 1.60 V and ff -40 C 1.95 V: near 1.6 V the kit's cells
are slower cold than hot). OpenSTA then reads the routed design with its extraction, one corner a session: the
slow corner with max RC, the fast with min RC, a 5 % derate early and late, read back from the session. One
run takes about 2.3 CPU-minutes (104 s on 2 cores).

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 77cbfd4 with an empty HOME (the whole
`signoff run` of both configurations; 24 minutes on 8 cores, 153 CPU-minutes: 149.8 user and 3.1 system, printed by .ci/run) unless the row names another run.
`.ci/run` on clean clones of commits 76eb417 and eeeb4df (the datasheet's generator changed, and wcdeck.seq_counts
reads more names on request; no circuit or bench figure) gave the same figures, row by row, and both verdicts
SIGNOFF PASS: 18.6 minutes on 8 cores and 116.6 CPU-minutes (114.2 user, 2.5 system), then 20.4 minutes and
130.0 CPU-minutes (127.4 user, 2.6 system), the machine otherwise idle both times. `.ci/run` on a clean clone of
commit e106a08 (the behavioural view's default times, the seq bench's check of them, the words of row
idd_active; no circuit or analog bench changed) gave the same figures row by row (tools/harvest.py against
doc/runs/signoff_run.txt, cpu_s aside) and both verdicts SIGNOFF PASS, but took 48.8 minutes on 8 cores and
325.8 CPU-minutes (321.6 user, 4.2 system), over the project's budget of 200; `.ci/run` on a fresh clone of
4c6dd01 (the same check written shorter) gave the same again in 41.5 minutes and 266.1 CPU-minutes (262.4 user,
3.7 system), also over it. On that machine one sw run (tt,
1.62 V, 25 C, alone on an idle machine) took 28.3 CPU-s against 18.6 in the run of 77cbfd4, and the seq bench
2.6 s against 2.3 s before its new check. wc_core, the drawn core, is
simulated from its extraction in every row (signoff's notes list only wc_forcer, wc_schmitt and the kit's
standard cells as simulated from their SPICE; its table still labels the rows "on the schematic", as those
blocks are not drawn). Rows that the specification marks "transistors" are judged on the same netlists; rows
marked model are the Python model's, and the seq and flow rows are logic. Verdicts: signoff/wc_core.toml
SIGNOFF PASS; signoff/weighcorner.toml SIGNOFF PASS. signoff/pending is empty.

| row | figure | limit | result | where (worst) |
|---|---|---|---|---|
| main_tt | code.ok | 1 | met: 1 | tt, 25 C, 1.62 and 1.98 V |
| main | code.ok | 1 | met: 1 | every corner, 25 C, 1.62 and 1.98 V |
| code_tt | code.ok | 1 | met: 1 | tt, 20 and 30 C, both supplies |
| code | code.ok | 1 | met: 1 | every corner, 20 and 30 C, both supplies |
| margin_st | sw.dist_st_mv, mean - 3 sigma | >= 0 mV | met: 2.66 mV | ss, 1.98 V, 30 samples |
| margin_tf | sw.dist_tf_mv, mean - 3 sigma | >= 0 mV | met: 2.95 mV | tt, 1.98 V, 30 samples |
| settle | settle.t_us | <= 5 us | met: 3.30 us | tt, 25 C |
| pm | stab.pm_deg | >= 50 deg | met: 69.0 deg | ss |
| pm (wc_core.toml) | stab.pm_deg | >= 50 deg | met: 69.0 deg | ss; wc_core alone, extracted |
| start | settle.t_us | <= 5 us | met: 3.89 us | ss, 125 C |
| no_false_high | noforce.out_peak_pct | <= 10 % | met: 0.0119 % | tt, -40 C |
| idd_active | idd.active_ua | <= 50 uA | met: 45.9 uA | tt, 1.8 V, 27 C |
| idd_pd | idd.pd_na | <= 200 nA | met: 11.7 nA | ff, 1.98 V, 125 C |
| code_1v5 (stretch) | code.ok | 1 | met: 1 | every corner, 1.5 V, 20 and 30 C |
| model_agree | model.sw_err_mv | <= 5 mV | met: 1.76 mV | fs, 25 C (model) |
| miss_1v62 (stretch) | model.miss_ppm | <= 100 ppm | met: 3.37 ppm | ss, 1.62 V (model) |
| model_margin (project) | model.margin_sigma | >= 3 | met: 4.50 | ss (model) |
| seq_bench | seq.failures | 0 | met: 0 | Icarus, logic |
| seq_reset | seq.unknown_outputs | 0 | met: 0 | Icarus, logic |
| seq_route | flow.route_violations | 0 | met: 0 | ORFS sky130hd, logic |
| seq_derate | flow.derate_pct | >= 5 % | met: 5 % | logic |
| seq_setup_slow | flow setup slack | >= 0 ns | met: 13.09 ns | slow Liberty, max RC, 5 % derate |
| seq_hold_slow | flow hold slack | >= 0 ns | met: 0.680 ns | slow Liberty, max RC, 5 % derate |
| seq_setup_fast | flow setup slack | >= 0 ns | met: 15.28 ns | fast Liberty, min RC, 5 % derate |
| seq_hold_fast | flow hold slack | >= 0 ns | met: 0.207 ns | fast Liberty, min RC, 5 % derate |
| DRC, LVS, extraction of wc_core | | 0 errors, match | met | signoff/wc_core.toml |
| fault_layout | LVS | caught | met | signoff/wc_core.toml |
| fault_circuit | start | caught | met (caught) | signoff/weighcorner.toml |
| fault_logic | seq_bench | caught | met (caught) | signoff/weighcorner.toml |
| fault_circuit_model | model_margin | caught | met (caught) | signoff/weighcorner.toml |

The switching points, from the same run's sw bench (30 mismatch samples a point, extracted core, knob mV):

| corner, supply | range ST mean | range ST sigma | range TF mean | range TF sigma |
|---|---|---|---|---|
| tt, 1.62 V | +7.84 | 1.39 | -7.27 | 1.41 |
| tt, 1.98 V | +8.39 | 1.40 | -7.21 | 1.42 |
| ss, 1.62 V | -7.41 | 1.40 | -23.37 | 1.41 |
| ss, 1.98 V | -6.94 | 1.43 | -23.30 | 1.44 |
| ff, 1.62 V | +23.40 | 1.38 | +8.66 | 1.40 |
| ff, 1.98 V | +23.96 | 1.39 | +8.73 | 1.41 |

At ss and ff the points are taken in the corner's own model section relative to its die, so the windows are
those of the narrow devices (design review X2). Targets of the design that are not rows: sigma <= 1.6 mV (met:
1.44 mV at worst); centring at tt, 1.62 V within 0.5 mV of the window's middle (met: +0.18 and +0.03 mV with the
release ramp of 8 x 8 um, doc/runs/centre.txt at commit 459eeda; not run again since); supply shift <= 0.5 mV
(range ST +0.55 mV at tt, not met; range TF +0.06 mV). The release ramp of 10 x 10 um raised the sigma from
1.22 / 1.24 mV (doc/runs/centre.txt) to 1.39 / 1.41 mV at tt, 1.62 V, with the same samples (doc/failures.md).

The model (weighcorner/model.py, bench model; figures per corner and supply in doc/datasheet.md): the model's
switching point lies 0.4 to 2.1 mV above the transistors' (it is the static point; the transistors' decision at
T_W reads a slowly collapsing die high); h 2.27 to 2.35 hump mV per knob mV; sigma 1.29 to 1.32 mV, of which
the noise estimate (.noise, an estimate) is 0.03 mV; the nearest die, range ST at ss, lies 4.5 model sigma away.

Recorded runs (make targets, outputs in doc/runs/, each naming its command and commit): the sensitivity tables
of the first cut (doc/runs/sens_first_cut.txt: root sum 3.52 / 3.56 mV, the OA's mirror and pair 79 % of the
variance, schematic) and of the core before the Schmitt and range-ST changes (doc/runs/sens.txt, schematic: root
sum 1.37 / 1.26 mV against a 30-sample sigma of 1.53 / 1.50 mV; M1 and M4 73 to 75 % of the variance, the OA's
pair 14 %, its mirror 4 to 5 %); the centring (doc/runs/centre.txt, extracted, commit 459eeda: mean less
nominal +2.21 / +2.14 mV); the drift (doc/runs/r1_drift.txt, extracted, 1.62 V, 20 to 30 C, commit 459eeda:
0.66 / 0.59 mV/K at tt, 0.66 / 0.61 at ss, 0.64 / 0.59 at ff, ranges ST / TF); the crossings
(doc/runs/crossings.txt, extracted, at the release ramp of 10 x 10 um: settle and start 1.19 to 3.79 us, stab 62.3
to 90.5 deg, every row met; noforce on 30 samples at each crossing at most 0.0103 %); noforce on 30 mismatch
samples at sf, -40 C (doc/runs/noforce_mismatch.txt: at most 0.0123 %); the order of sw's tries
(doc/runs/sw_order.txt). CPU: one sw run 15.5 to 33.9 s of CPU on the extracted core (the same CI run), one code run 56 s (code at tt, 1.62 V, 25 C, timed by /usr/bin/time while make datasheet shared the machine); one model run 47 to 67 s (sw's search included); one flow run about 2.3
CPU-minutes.

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`): it runs every bench at every corner of the
  locked limits and judges each figure, and for the drawn core runs DRC, LVS and extraction. Its last line is
  the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands
  in signoff/pending.
- The sky130A kit under `$PDK_ROOT` (its combined ngspice models, the sky130_fd_sc_hd cells, Magic's tech files
  and device generators, the KLayout and netgen set-up).
- ngspice 45 with XSPICE's d_cosim and its Icarus Verilog interface (ivlng), Icarus Verilog, Magic, netgen,
  KLayout, GNU make, Python 3.11 with venv (the packages of requirements.txt are installed into .venv by make).

## Use

On a fresh machine, from the repository's root:

- `make run`: sets up (the sequencer for d_cosim, the Python packages, the drawn core) and runs the whole
  monitor at the typical corner, 1.8 V and 25 C; it prints `ok`, the `code` and both bits.
- `make test`: sets up and runs the tests: pytest (the switching-point extractor, the benches' netlist and
  search helpers), the sequencer's self-checking Icarus bench, the kit model check of every cell geometry
  (`make geomcheck`), and `signoff run` whole on each configuration in signoff/ (signoff/weighcorner.toml: every
  row; signoff/wc_core.toml: the drawn core's DRC, LVS, extraction and its phase-margin row), then prints
  signoff/pending. `.ci/run` installs what is missing and calls it, and prints its time.

`signoff sim signoff/weighcorner.toml sw --corner tt` runs one bench at one corner while designing.

Longer runs than CI holds are make targets whose outputs are committed under doc/runs/ (each names its
command and commit, failures too):

| target | what it runs |
|---|---|
| `make sens` | the sensitivity tables: each core transistor group's threshold shifted alone, S, its sigma, its share, the root sum against a 30-sample sigma (the first cut's cells and today's) |
| `make records` | the crossings (settle, stab, noforce at ss and sf cold at 1.62 V, ff and fs hot at 1.62 V, passives against transistors), the centring (mismatch mean against nominal and window), the drift (tt, ss, ff at 20, 25, 30 C), noforce on 30 mismatch samples |
| `make review-runs` | the design review's runs (R1 to R11) |
| `make flat-check` | sw, stab and settle on the schematic and on an extraction-like flat wc_core |
| `make layout-png` | doc/wc_core_layout.png |
| `make doc/runs/seq_view_slip.txt` | the seq bench on a copy with the behavioural view's default times as time literals, which Icarus 13 reads as 0 (its check of the view's times must fail) |

## Layout of the repository

- cells/: one block a file (wc_loop_sense, wc_loop_ref, wc_oa, wc_core, wc_forcer, wc_schmitt, wc_analog).
- layout/wc_core.tcl: the Magic script that draws wc_core from the kit's device generators (make layout).
- rtl/: wc_seq.sv (the sequencer; every time a count parameter) and wc_seq_cosim.sv (its d_cosim wrapper).
- benches/: ngspice decks (code, noforce, idd, vth, loopop) and command benches (sw, stab, stab_core, settle,
  sens, collapse, model, seq, flow), with their shared pieces (wcdeck, wchump, wcnet, wc_drivers.spice).
- weighcorner/: swpoint.py (the switching-point extractor) and model.py (the switching-point model), product
  code, with tests in tests/.
- rtl/wc_analog.sv: the behavioural view of the analog macro; tests/rtl/: the sequencer's self-checking bench.
- flow/: the sequencer's ORFS configuration and constraints.
- signoff/: the configurations, the locked limits (a copy of the lock) and the pending list.
- tools/: record.sh (the recorded runs), records.toml (their crossing corners), centre.py, geomcheck.py,
  harvest.py and datasheet.py (make datasheet).
- tests/faults/: the planted faults (patches that signoff applies to a copy).
- doc/: the datasheet and its plots, the design review table, the design failures met, the plan changes, the
  recorded runs and the layout picture.

## Datasheet

doc/datasheet.md (made by `make datasheet` from the runs it names; do not edit by hand): what the monitor is
and how it decides, the pin and code tables, the tester procedure, the electrical table with each figure's
source, the margin in sigma per range and corner, the model's figures, and plots of the loop curves, the
switching points against temperature, a force and release, and the layout.

