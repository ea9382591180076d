# weighcorner: build and check targets.
#   make / make rtl   build/wc_seq.vvp, the sequencer for ngspice's d_cosim (simulation="ivlng")
#   make seq-test     the sequencer's self-checking Icarus bench around the macro's behavioural model (benches/seq.py)
#   make run          set-up, then the whole monitor at tt (1.8 V, 25 C) reads its code (signoff sim, bench code)
#   make test         set-up, then the tests: pytest, the sequencer's bench, and `signoff run` whole on each
#                     configuration in signoff/ (the last line of each is signoff's verdict)
#   make flat-check   sw, stab and settle at tt on the schematic, then again on an extraction-like flat wc_core
#   make layout       wc_core drawn by Magic from the kit's generators (layout/wc_core.tcl) into build/layout/
#   make layout-png   doc/wc_core_layout.png, a picture of that layout
#   make datasheet    doc/datasheet.md and doc/plots/ from doc/runs/signoff_run.txt and short runs of its own
#   make geomcheck    every MOS geometry of cells/ through the kit's model check in tt ss ff sf fs (-40, 25, 125 C)
#   make flow         the sequencer through the kit's stock OpenROAD flow and OpenSTA at slow and fast (benches/flow.py, into build/flow)
#   make venv         the Python packages the project imports, in .venv (requirements.txt)
#   make clean        remove what these targets build

IVERILOG ?= iverilog
IVFLAGS  := -g2012 -Wall

BUILD    := build
RTL      := rtl/wc_seq.sv
COSIM    := rtl/wc_seq_cosim.sv

.PHONY: all rtl seq-test clean venv run test pytest signoff review-runs sens geomcheck flat-check datasheet
.DEFAULT_GOAL := all

all: rtl

# --- RTL ----------------------------------------------------------------------------------------
rtl: $(BUILD)/wc_seq.vvp

# The d_cosim model loads this file: top module wc_seq_cosim (one input, one output vector).
$(BUILD)/wc_seq.vvp: $(COSIM) $(RTL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s wc_seq_cosim -o $@ $(COSIM) $(RTL)

# the same script as signoff's bench seq, in build/seq; --strict fails on any failure or unknown output
seq-test:
	python3 benches/seq.py --strict

$(BUILD):
	mkdir -p $@

# --- Python (the extractor, the command benches, their tests) ----------------------------------
PY := .venv/bin/python
venv: .venv/installed
.venv/installed: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# --- the main job and the tests ------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

run: rtl venv layout
	signoff sim signoff/weighcorner.toml code --corner tt --at vdd=1.8 --at temp=25

pytest: venv
	$(PY) -m pytest -q tests

geomcheck: venv
	$(PY) tools/geomcheck.py

# Design review V1: the command benches on a flat wc_core (devices renumbered, x1/n as x1_n) made from the schematic
# by tools/run_flat.py; each pair of runs must print the same figures. signoff sim's status also counts the rows
# (a missed row, such as pm at tt, fails it), so the schematic run must only have printed its figures.
FLAT_BENCHES := sw stab settle
flat-check: rtl venv
	@for b in $(FLAT_BENCHES); do \
	  signoff sim signoff/weighcorner.toml $$b --corner tt --samples 0 --at temp=25 --out build/flat_check/$$b >/dev/null; \
	  d=$$(ls -d build/flat_check/$$b/spec/$$b/*/ | head -1); \
	  grep -q '^cpu_s = ' $$d/command.log || { echo "flat-check: $$b printed no figures at tt"; exit 1; }; \
	  echo "== $$b, schematic:"; grep ' = ' $$d/command.log; \
	  echo "== $$b, flat:"; $(PY) tools/run_flat.py $$d benches/$$b.py build/flat_check/$$b.flat 2>/dev/null || exit 1; \
	done

signoff: rtl venv layout
	@st=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || st=1; done; \
	  echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$st

test: pytest seq-test geomcheck signoff

# --- design-review runs, longer than CI holds; their outputs are committed under doc/runs/ --------
SIM := signoff sim signoff/weighcorner.toml
REC := tools/record.sh
REVIEW_RUNS := doc/runs/r1_drift.txt doc/runs/r2_loopop.txt doc/runs/r4_collapse.txt doc/runs/r5_wait2x.txt \
               doc/runs/r7_force.txt doc/runs/r9_noforce.txt doc/runs/r11_sign.txt doc/runs/sw_order.txt
review-runs: $(REVIEW_RUNS)

# R1: the switching points at tt, ss and ff, 20, 25 and 30 C, 1.62 V (drift against the die, mV/K)
doc/runs/r1_drift.txt: rtl venv layout
	$(REC) $@ $(SIM) sw --corner tt,ss,ff --samples 0 --at vdd=1.62 --at temp=20,25,30
# R2: I(M4), V3 and the V2 and V3 poles at the hump of the open loops
doc/runs/r2_loopop.txt: rtl venv layout
	$(REC) $@ $(SIM) loopop --corner tt
# R4: the collapse time of range ST for dies 2, 4 and 8 mV past its switching point, tt, 1.62 and 1.98 V
doc/runs/r4_collapse.txt: rtl venv layout
	$(REC) $@ $(SIM) collapse --corner tt --at vdd=1.62,1.98
# R5: the switching points with the sequencer's wait T_W doubled (compare with r11_sign.txt)
doc/runs/r5_wait2x.txt: rtl venv layout
	WC_WAIT_FACTOR=2 $(REC) $@ $(SIM) sw --corner tt --samples 0 --at vdd=1.8 --at temp=25
# R7: VOUT at the end of each force, sf and ss at 1.62 V and 20 C, with the sequencer
doc/runs/r7_force.txt: rtl venv layout
	$(REC) $@ sh -c '$(SIM) code --corner sf --at vdd=1.62 --at temp=20; $(SIM) code --corner ss --at vdd=1.62 --at temp=20'
# R9: power-up without force at sf and ss, -40, 25 and 125 C
doc/runs/r9_noforce.txt: rtl venv layout
	$(REC) $@ sh -c '$(SIM) noforce --corner sf --at temp=-40,25,125; $(SIM) noforce --corner ss --at temp=-40,25,125'
# sw runs range ST's points straight after power-up; the sequencer runs range TF's try first. Both orders, with a
# 0.01 mV bracket, at tt and ss, 1.62 and 1.98 V, 25 C, nominal and three samples: range ST's points must agree.
SW_ORDER_RUN = $(SIM) sw --corner tt,ss --at vdd=1.62,1.98 --at temp=25 -j 3
doc/runs/sw_order.txt: rtl venv layout
	$(REC) $@ sh -c 'for o in alone sequencer; do for n in 0 3; do \
	  WC_SW_ORDER=$$o WC_SW_BRACKET=0.01 $(SW_ORDER_RUN) --samples $$n --out build/sw_order/$$o/s$$n; done; done; \
	  $(PY) tools/swcompare.py build/sw_order/sequencer build/sw_order/alone'
# R11 and R6: the signs of the switching points at tt (sw_st_mv > 0 > sw_tf_mv) and one sw run's CPU time
doc/runs/r11_sign.txt: rtl venv layout
	$(REC) $@ $(SIM) sw --corner tt --samples 0 --at vdd=1.8 --at temp=25

# The seq bench on a copy whose behavioural view is that of $(VIEW_SLIP), with its default times as time literals
# that Icarus 13 reads as 0: the bench's check of the view's own collapse times must fail there.
VIEW_SLIP := 35a0e6a
doc/runs/seq_view_slip.txt:
	rm -rf build/view_slip && mkdir -p build/view_slip
	git archive HEAD | tar -x -C build/view_slip
	git show $(VIEW_SLIP):rtl/wc_analog.sv > build/view_slip/rtl/wc_analog.sv
	cd build/view_slip && $(REC) $(CURDIR)/$@ python3 benches/seq.py --strict

# --- recorded runs of tools/records.toml (the project's configuration with crossing corners and a
# --- mismatch row for noforce): make records
RSIM := signoff sim tools/records.toml
CROSSINGS := x_ss_cold_low:-40 x_sf_cold_low:-40 x_ff_hot_low:125 x_fs_hot_low:125 x_ff_rc_high:125 x_ss_rc_low:-40
NOFORCE_WORST ?= --corner sf --at temp=-40   # the first cut's worst (doc/runs/r9_noforce.txt); the crossings run 30 samples at six more
.PHONY: records
records: doc/runs/crossings.txt doc/runs/noforce_mismatch.txt doc/runs/centre.txt doc/runs/r1_drift.txt
# each block's shortest benches (settle: core, forcer and Schmitt; stab: the loop; noforce: start-up) once at
# each crossing, at the crossing's own temperature
doc/runs/crossings.txt: rtl venv layout
	$(REC) $@ sh -c 'for x in $(CROSSINGS); do c=$${x%%:*}; t=$${x#*:}; \
	  $(RSIM) settle stab noforce --corner $$c --at temp=$$t --out build/records/$$c; done'
# no false high on 30 mismatch samples at noforce's worst corner of the nominal runs (design review D4)
doc/runs/noforce_mismatch.txt: rtl venv layout
	$(REC) $@ $(RSIM) noforce --samples 30 $(NOFORCE_WORST)
# each range's mismatch mean against its nominal point and its window's middle, tt, 1.62 V (design review W1)
doc/runs/centre.txt: rtl venv layout
	$(REC) $@ sh -c '$(SIM) sw --corner tt --samples 0 --at vdd=1.62 --at temp=25 --out build/centre/nominal; \
	  $(SIM) sw --corner tt --samples 30 --at vdd=1.62 --at temp=25 --out build/centre/mismatch; \
	  python3 tools/centre.py build/centre/nominal build/centre/mismatch'

# --- sensitivity tables: each core transistor group's threshold shifted alone (bench sens), with the sigma
# --- of a 30-sample sw run beside the root sum; tt, 1.62 V, 25 C. The first cut's table runs today's
# --- benches on the cells of commit $(FIRST_CUT) in a copy under build/first_cut.
FIRST_CUT := ae7555a
SENS_RUN = $(REC) $(CURDIR)/$@ sh -c 'signoff sim signoff/weighcorner.toml sens --schematic --corner tt --samples 0 \
             --at vdd=1.62 --at temp=25; cat build/signoff/weighcorner.sim.sens/spec/sens/*/command.log; \
             signoff sim signoff/weighcorner.toml sw --schematic --corner tt --samples 30 --at vdd=1.62 --at temp=25'
sens: doc/runs/sens.txt doc/runs/sens_first_cut.txt
doc/runs/sens.txt: rtl venv layout
	$(SENS_RUN)
doc/runs/sens_first_cut.txt: rtl venv
	rm -rf build/first_cut && mkdir -p build/first_cut
	git archive HEAD | tar -x -C build/first_cut
	git archive $(FIRST_CUT) cells | tar -x -C build/first_cut
	ln -s $(CURDIR)/.venv build/first_cut/.venv
	cd build/first_cut && $(SENS_RUN)

# --- the datasheet: doc/datasheet.md and doc/plots/ from the runs it names -----------------------------
# doc/runs/signoff_run.txt gathers the figures of the last whole `signoff run signoff/weighcorner.toml` (make test
# leaves it in build/signoff/weighcorner); make datasheet adds its own short runs (vth, settle, model, sw from -40 to 85 C).
DS_SIM := signoff sim signoff/weighcorner.toml
doc/runs/signoff_run.txt: venv
	$(REC) $@ $(PY) tools/harvest.py build/signoff/weighcorner
datasheet: rtl venv layout
	rm -rf build/datasheet
	$(DS_SIM) vth --corner tt,ss,ff,sf,fs --at temp=25 --out build/datasheet/vth
	$(DS_SIM) settle --corner tt,ss,ff --at temp=25 -j 3 --out build/datasheet/settle
	$(DS_SIM) model --corner tt,ss,ff,sf,fs -j 3 --out build/datasheet/model
	$(DS_SIM) sw --corner tt,ss,ff --samples 0 --at temp=-40,0,25,50,85 -j 3 --out build/datasheet/swtemp
	$(PY) tools/datasheet.py

clean:
	rm -f $(BUILD)/wc_seq.vvp
	rm -rf $(BUILD)/seq
	rm -rf $(BUILD)/layout

# --- layout: wc_core drawn by Magic from the kit's device generators (layout/wc_core.tcl) ---------------------
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := cells/wc_loop_sense.spice cells/wc_loop_ref.spice cells/wc_oa.spice cells/wc_core.spice
.PHONY: layout layout-png
layout: build/layout/wc_core.sch.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/wc_core.tcl > build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log; exit 1; }
	@grep '^wc_core:' build/layout/magic.log

# The schematic that LVS reads (signoff/wc_core.toml): wc_core's four files in one, without their estimated wire
# loads (the ideal C lines), which the drawn wiring replaces.
build/layout/wc_core.sch.spice: $(CORE_CELLS)
	@mkdir -p build/layout
	cat $(CORE_CELLS) | grep -v -i '^[[:space:]]*\.include' > $@

# A picture of the drawn core (KLayout in batch mode, the kit's layer colours); committed as doc/wc_core_layout.png.
layout-png: layout
	klayout -b -r layout/png.py -rd gds=build/layout/wc_core.gds -rd png=doc/wc_core_layout.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# --- the sequencer through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, sky130hd), then OpenSTA at the slow
# --- and fast Liberty corners with a 5 % derate: the signoff bench flow, run here into build/flow ------------------
.PHONY: flow
flow: venv
	$(PY) benches/flow.py build/flow
