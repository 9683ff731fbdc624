# pyrite-steer: build, tables, benches and tests. Everything generated goes under build/,
# except the committed, generated sources named below (each says what made it).
PYTHON ?= python3
export TMPDIR := /tmp
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT := tt_1p20V_27C

.PHONY: all tables sizes decoder decoder10 decoder-check latch-design latch-setup stimulus test check signoff pending convert clean

all: tables decoder decoder10

# gm/ID tables of sg13_lv nmos and pmos at the four locked corners (and pmos at dac10_switch's own
# 1.45 um fingers), and the delay table
tables: build/tables/$(TT)/pmos.csv build/tables/$(TT)/pmos_f1.45.csv build/tables/$(TT)/delay.csv

build/tables/$(TT)/pmos.csv: sizing/sweep.py signoff/dac.limits.toml
	$(PYTHON) sizing/sweep.py

build/tables/$(TT)/pmos_f1.45.csv: sizing/sweep.py signoff/dac.limits.toml
	$(PYTHON) sizing/sweep.py --fingers-only

build/tables/$(TT)/delay.csv: sizing/delay.py sizing/design/delay_cells.sp signoff/dac.limits.toml
	$(PYTHON) sizing/delay.py

# the size table of every sg13_lv device, from the tables
sizes: tables
	$(PYTHON) sizing/size.py

# the decoder: SystemVerilog -> kit cells (yosys) -> SPICE netlist of kit-cell instances
decoder: build/decoder/dac_decoder.sp build/decoder/dac_decoder.vvp

build/decoder/dac_decoder.sp: rtl/dac_decoder.sv flow/synth_decoder.ys flow/decoder_spice.py
	DECODER=dac_decoder yosys -q -c flow/synth_decoder.ys
	$(PYTHON) flow/decoder_spice.py

# the same RTL compiled for d_cosim (Icarus), played by the ramp bench in place of the kit cells
build/decoder/dac_decoder.vvp: rtl/dac_decoder.sv benches/decoder_cosim.v
	@mkdir -p build/decoder
	iverilog -g2012 -o $@ benches/decoder_cosim.v rtl/dac_decoder.sv

# the 10-bit's decoder: the same RTL at the 5 + 5 split, its kit-cell netlist and its d_cosim model
# (benches/dac10_decoder_cosim.inc)
decoder10: build/decoder/dac10_decoder.sp build/decoder/dac10_decoder.vvp

build/decoder/dac10_decoder.sp: rtl/dac_decoder.sv flow/synth_decoder.ys flow/decoder_spice.py
	DECODER=dac10_decoder yosys -q -c flow/synth_decoder.ys
	$(PYTHON) flow/decoder_spice.py --top dac10_decoder

build/decoder/dac10_decoder.vvp: rtl/dac_decoder.sv benches/decoder_cosim.v
	@mkdir -p build/decoder
	iverilog -g2012 -P dac_decoder_cosim.SEG_BITS=5 -P dac_decoder_cosim.BIN_BITS=5 -o $@ benches/decoder_cosim.v rtl/dac_decoder.sv

# the decoder's logic bench and reset test in Icarus (the logic bench of signoff/dac.toml), once
.PHONY: logic
logic:
	$(PYTHON) tb/run_logic.py --dir build/logic

# design-time checks of the digital path (not part of make check: a few minutes each)
decoder-check: decoder
	sh flow/decoder_gate_check.sh
	$(PYTHON) flow/decoder_spice_check.py --corner $(TT)

# the latch's setup and hold time against clk falling (the decoder's output constraints,
# flow/orfs/constraint.sdc; docs/design/latch.md)
latch-setup:
	$(PYTHON) sizing/sim.py sizing/design/latch_setup.sp --corner ss_1p08V_0C
	$(PYTHON) sizing/sim.py sizing/design/latch_setup.sp --corner ss_1p08V_100C

latch-design: tables
	$(PYTHON) sizing/size.py --check
	$(PYTHON) sizing/sim.py sizing/design/latch_op.sp --corner $(TT)
	$(PYTHON) sizing/sim.py sizing/design/latch_op.sp --corner ss_1p08V_0C
	$(PYTHON) sizing/sim.py sizing/design/latch_tran.sp --corner $(TT)
	$(PYTHON) sizing/sim.py sizing/design/latch_tran.sp --corner ss_1p08V_0C

# the 10-bit's array and bias blocks (docs/design/dac10_blocks.md): sizes against the netlists, then their
# design decks at the locked corners and at the R1 corner ss_bcs_1p08V_100C (a few minutes)
R1_CASE := --corners sizing/crossings.toml --corner ss_bcs_1p08V_100C
.PHONY: dac10-blocks
dac10-blocks: tables
	$(PYTHON) sizing/size.py --check
	$(PYTHON) sizing/size_bias10.py --check
	$(PYTHON) sizing/sim.py sizing/design/unit10_headroom.sp $(R1_CASE)
	$(PYTHON) sizing/sim.py sizing/design/bias10_op.sp $(R1_CASE)
	$(PYTHON) sizing/sim.py benches/loop10.sp $(R1_CASE)
	@for c in tt_1p20V_27C ss_1p08V_100C ss_1p08V_0C ff_1p32V_0C; do \
	  $(PYTHON) sizing/sim.py sizing/design/unit10_headroom.sp --corner $$c || exit 1; \
	  $(PYTHON) sizing/sim.py sizing/design/bias10_op.sp --corner $$c || exit 1; \
	  $(PYTHON) sizing/sim.py sizing/design/array10_load.sp --corner $$c || exit 1; \
	  $(PYTHON) sizing/sim.py benches/loop10.sp --corner $$c || exit 1; done
	$(PYTHON) sizing/sim.py sizing/design/array10_sigma.sp --corner $(TT) --seed 1
	$(PYTHON) sizing/sim.py sizing/design/array10_sigma.sp --corner ss_1p08V_0C --seed 1

# the decoder through the kit's stock OpenROAD flow ($FLOW_HOME, ihp-sg13g2), timed at the slow and
# fast Liberty corners with a 5% derate: prints setup_slack_ns, hold_slack_ns, route_violations
# (build/flow; `signoff run` runs the same script as the bench flow)
.PHONY: decoder-flow
decoder-flow:
	$(PYTHON) flow/orfs_decoder.py --out build/flow

# the drawn array: build/layout/dac_array.gds (kit PCells through KLayout, gdstk) and its picture
.PHONY: layout check-layout cs-cap extracted
layout: build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.py layout/pcell.py spice/dac_unit.sp sizing/array_map.py
	$(PYTHON) layout/dac_array.py --png docs/dac_array.png

# the drawn array's placement against the slot map: positions, dummy ring, gradient error per slot
# (KLayout's Python module, in the image's $PYTHON_EXE)
KPYTHON ?= $(PYTHON_EXE)
check-layout: layout
	$(KPYTHON) layout/check_placement.py build/layout/dac_array.gds

# the extracted array as the converter's benches simulate it: Magic's netlist with each device's
# fingers merged and the shorted dummies left out (layout/merge_fingers.py)
extracted: build/extracted/dac_array_sim.spice

build/extracted/dac_array_sim.spice: build/layout/dac_array.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/dac_array.toml dac_array
	$(PYTHON) layout/merge_fingers.py build/extracted/dac_array.spice $@

# cs wiring capacitance per unit of slot current in the extracted array (design review R3)
cs-cap: layout
	$(SIGNOFF) extract signoff/dac_array.toml dac_array
	$(PYTHON) layout/cs_cap.py build/extracted/dac_array.spice

# committed, generated sources: rewrite them (tests check that they equal their generator's output)
stimulus:
	$(PYTHON) benches/stimulus.py

# unit tests: measurements, sizes against the netlists, generated files, slot map, decoder netlist
test: all layout
	$(PYTHON) -m pytest -q tests

# the project's sign-off: every configuration in signoff/, whole; only SIGNOFF PASS is signed off
signoff: all layout extracted
	@set -e; for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config; done

pending:
	@echo "== signoff/pending: figures not met and parts not built yet"; cat signoff/pending

# the README's test command: unit tests, then sign-off, then the open items
check: test check-layout signoff pending

# the 10-bit converter's convert10 bench at typical, outside CI (sizing/convert10.toml; docs/design/dac10_top.md)
.PHONY: convert10
convert10: all
	$(SIGNOFF) sim sizing/convert10.toml convert10 --corner $(TT) -j 1 --out build/convert10

# the main job: the whole converter's convert bench at the typical corner, printing its figures
convert: all
	$(SIGNOFF) sim signoff/dac.toml convert --corner $(TT)

# the model bench at typical, both of its row seeds: block decks at the corner and seed, then the
# model's INL, DNL and SFDR (docs/design/model.md)
.PHONY: model
model:
	$(SIGNOFF) sim signoff/dac.toml model --corner $(TT) -j 2 --out build/model/$(TT)

clean:
	rm -rf build

# mismatch of the array with its bias chain and switches (benches/array.sp): 30 seeds at typical and
# ss 0 C, mean and 3 sigma of DNL, INL and full scale (outside make check; a few minutes)
MISMATCH_CORNERS := tt_1p20V_27C ss_1p08V_0C
.PHONY: mismatch
mismatch:
	@set -e; for c in $(MISMATCH_CORNERS); do \
	  $(SIGNOFF) sim signoff/dac_array.toml array -j 2 --samples 30 --corner $$c --out build/mismatch/$$c; \
	  $(PYTHON) -m measure.spread build/mismatch/$$c/spec/array --samples 30 | tee build/mismatch/$$c.md; \
	done

# ---- CORNER CROSSINGS (outside make check): each block's shortest bench once at each case of
# sizing/crossings.toml, two runs at once, each in build/crossings/CASE/BENCH with its log beside
# it; sizing/crossings.py collects the figures into docs/design/crossings.md. The loop, rout and
# array benches take seconds a case, startup (the whole top) about ten minutes; glitch and step take
# minutes a run.
CROSS_CONFIG := sizing/crossings.toml
CROSS_CASES := ss_1p08V_0C ff_1p08V_100C ss_1p32V_100C ss_bcs_1p08V_100C ss_bcs_1p08V_0C \
  ff_wcs_1p32V_0C ff_wcs_1p32V_100C tt_1p08V_drv1p32V_27C tt_1p32V_drv1p08V_27C
CROSS_DRV_CASES := tt_1p08V_drv1p32V_27C tt_1p32V_drv1p08V_27C
CROSS_BIAS_RUNS := $(foreach c,$(CROSS_CASES),$(foreach b,loop startup rout array,$(c)/$(b)))
CROSS_CONV_RUNS := $(foreach c,$(CROSS_CASES),$(c)/glitch) $(foreach c,$(CROSS_DRV_CASES),$(c)/step)
# $(call CASE_RUN,PARALLEL,CONFIG,FOLDER): each CASE/BENCH line of standard input as one signoff sim
CASE_RUN = xargs -P $(1) -n 1 sh -c 'c=$${0%%/*}; b=$${0\#*/}; log=$(3)/$$c/$$b.log; \
  mkdir -p $(3)/$$c; echo "start: $$(date -u +%Y-%m-%dT%H:%M:%SZ)" > $$log; \
  $(SIGNOFF) sim $(2) $$b --corner $$c -j 1 --out $(3)/$$c/$$b >> $$log 2>&1; \
  rc=$$?; echo "end: $$(date -u +%Y-%m-%dT%H:%M:%SZ) exit $$rc" >> $$log; echo "== $$c $$b"; tail -n 4 $$log'
CROSS_RUN = $(call CASE_RUN,2,$(CROSS_CONFIG),build/crossings)
.PHONY: crossings crossings-bias crossings-converter crossings-doc
crossings: crossings-bias crossings-converter
	$(MAKE) crossings-doc

crossings-bias: decoder extracted
	@printf '%s\n' $(CROSS_BIAS_RUNS) | $(CROSS_RUN)

crossings-converter: decoder extracted
	@printf '%s\n' $(CROSS_CONV_RUNS) | $(CROSS_RUN)

crossings-doc:
	$(PYTHON) sizing/crossings.py $(CROSS_CONFIG) build/crossings docs/design/crossings.md $(CROSS_BIAS_RUNS) $(CROSS_CONV_RUNS)

# ---- MINIMUM CLOCK (outside make check; design review R8, C1 and G2): the macro in test mode with its
# clock slowed and stopped high and low (benches/min_clock.py's plans and RUNS): the slow clock at
# ff, 1.32 V, 100 C, the two stops there and at ss, 1.08 V, 0 C, three runs at a time, each in
# build/min_clock/BENCH_CORNER with its log beside it; measure/min_clock.py writes the figures into
# docs/design/min_clock.md and the stop curves into docs/min_clock.png
MIN_CLOCK_CONFIG := sizing/min_clock.toml
MIN_CLOCK_RUNS := min_clock_slow:ff_1p32V_100C min_clock_high:ff_1p32V_100C min_clock_low:ff_1p32V_100C \
  min_clock_high:ss_1p08V_0C min_clock_low:ss_1p08V_0C
.PHONY: min-clock min-clock-doc
min-clock: decoder extracted
	@rm -rf build/min_clock; mkdir -p build/min_clock
	@printf '%s\n' $(MIN_CLOCK_RUNS) | xargs -P 3 -n 1 sh -c 'bench=$${0%%:*}; corner=$${0#*:}; \
	  run=$${bench}_$$corner; log=build/min_clock/$$run.log; \
	  echo "start: $$(date -u +%Y-%m-%dT%H:%M:%SZ)" > $$log; \
	  $(SIGNOFF) sim $(MIN_CLOCK_CONFIG) $$bench --corner $$corner -j 1 --out build/min_clock/$$run >> $$log 2>&1; \
	  rc=$$?; echo "end: $$(date -u +%Y-%m-%dT%H:%M:%SZ) exit $$rc" >> $$log; echo "== $$run"; tail -n 12 $$log'
	$(MAKE) min-clock-doc

min-clock-doc:
	$(PYTHON) -m measure.min_clock doc build/min_clock docs/design/min_clock.md --png docs/min_clock.png

# ---- SUPPLY SWEEP (outside make check): the step and glitch benches at the corners of the package window
# (0 and 0.5 ohm, 0.5 and 1 nH a pin) at typical, ss 1.08 V 100 C and ff 1.32 V 0 C, and at typical with
# 2 nH (sizing/supply_sweep.toml), six runs at once, each in build/supply_sweep/CASE/BENCH with its log
# beside it; sizing/crossings.py collects the figures into docs/design/supply_sweep.md
SWEEP_CONFIG := sizing/supply_sweep.toml
SWEEP_CASES := $(foreach c,tt_1p20V_27C ss_1p08V_100C ff_1p32V_0C,$(foreach r,r0 r0p5,$(foreach l,l0p5n l1n,$(c)_$(r)_$(l)))) \
  tt_1p20V_27C_r0p5_l2n
SWEEP_RUNS := $(foreach c,$(SWEEP_CASES),$(c)/step $(c)/glitch)
.PHONY: supply-sweep supply-sweep-doc
supply-sweep: decoder extracted
	@printf '%s\n' $(SWEEP_RUNS) | $(call CASE_RUN,6,$(SWEEP_CONFIG),build/supply_sweep)
	$(MAKE) supply-sweep-doc

supply-sweep-doc:
	$(PYTHON) sizing/crossings.py $(SWEEP_CONFIG) build/supply_sweep docs/design/supply_sweep.md $(SWEEP_RUNS)

# ---- ALTERNATING CODES (outside make check; design review H2): the step deck with codes 255 and 0 in turn
# every clock (benches/alternating.sp) at the four locked corners, four runs at once, each in
# build/alternating/CASE/alternating with its log beside it; sizing/crossings.py collects the figures
# into docs/design/alternating.md
ALT_CONFIG := sizing/alternating.toml
ALT_RUNS := $(foreach c,tt_1p20V_27C ss_1p08V_100C ss_1p08V_0C ff_1p32V_0C,$(c)/alternating)
.PHONY: step-alternating step-alternating-doc
step-alternating: decoder extracted
	@printf '%s\n' $(ALT_RUNS) | $(call CASE_RUN,4,$(ALT_CONFIG),build/alternating)
	$(MAKE) step-alternating-doc

step-alternating-doc:
	$(PYTHON) sizing/crossings.py $(ALT_CONFIG) build/alternating docs/design/alternating.md $(ALT_RUNS)

# ---- HELD CODE (outside make check; design review T2): the step bench on dac_top and on its variant
# with the data and clock receivers on their own pair (sizing/design/dac_top_rx.sp) at ff 1.32 V 0 C and
# typical, two runs at once (sizing/held_code.toml); figures in docs/design/held_code10.md
.PHONY: held-code
held-code: decoder extracted
	$(SIGNOFF) sim sizing/held_code.toml step step_rx -j 2 --out build/held_code

# ---- RAMP REFERENCE (outside make check; design review H1): the ramp deck's 20 ps reference
# (benches/ramp_ref.sp) at the four locked corners and both seeds of the dnl and agreement rows, eight
# runs on eight cores; sizing/reference.py sets each figure beside the ramp's of signoff/dac.toml's
# run in the same tree (DECK_RUNS, from make check) in docs/design/ramp_reference.md and fails if one
# differs by more than 0.005 LSB
REF_CONFIG := sizing/ramp_ref.toml
DECK_RUNS ?= build/signoff/dac/spec/ramp
.PHONY: ramp-reference ramp-reference-doc
ramp-reference: decoder extracted
	mkdir -p build
	$(SIGNOFF) sim $(REF_CONFIG) ramp_ref -j 8 --out build/ramp_ref > build/ramp_ref.log 2>&1; \
	  rc=$$?; tail -n 30 build/ramp_ref.log; exit $$rc
	$(MAKE) ramp-reference-doc

ramp-reference-doc:
	$(PYTHON) sizing/reference.py $(DECK_RUNS) build/ramp_ref/spec/ramp_ref docs/design/ramp_reference.md 0.005 \
	  dnl_lsb inl_lsb inl_diff_lsb
