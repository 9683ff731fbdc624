# pyrite-steer: build, tables, benches and tests. Everything generated goes under build/,
# except the committed, generated sources named below (each says what made it).
PYTHON ?= python3
export TMPDIR := /tmp
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT := tt_1p20V_27C

.PHONY: all tables sizes decoder decoder-check latch-design stimulus test check signoff pending convert clean

all: tables decoder

# gm/ID tables of sg13_lv nmos and pmos at the four locked corners, and the delay table
tables: build/tables/$(TT)/pmos.csv build/tables/$(TT)/delay.csv

build/tables/$(TT)/pmos.csv: sizing/sweep.py signoff/dac.limits.toml
	$(PYTHON) sizing/sweep.py

build/tables/$(TT)/delay.csv: sizing/delay.py sizing/design/delay_cells.sp signoff/dac.limits.toml
	$(PYTHON) sizing/delay.py

# the size table of every sg13_lv device, from the tables
sizes: tables
	$(PYTHON) sizing/size.py

# the decoder: SystemVerilog -> kit cells (yosys) -> SPICE netlist of kit-cell instances
decoder: build/decoder/dac_decoder.sp

build/decoder/dac_decoder.sp: rtl/dac_decoder.sv flow/synth_decoder.ys flow/decoder_spice.py
	yosys -q -c flow/synth_decoder.ys
	$(PYTHON) flow/decoder_spice.py

# design-time checks of the digital path (not part of make check: a few minutes each)
decoder-check: decoder
	sh flow/decoder_gate_check.sh
	$(PYTHON) flow/decoder_spice_check.py --corner $(TT)

latch-design: tables
	$(PYTHON) sizing/size.py --check
	$(PYTHON) sizing/sim.py sizing/design/latch_op.sp --corner $(TT)
	$(PYTHON) sizing/sim.py sizing/design/latch_op.sp --corner ss_1p08V_0C
	$(PYTHON) sizing/sim.py sizing/design/latch_tran.sp --corner $(TT)
	$(PYTHON) sizing/sim.py sizing/design/latch_tran.sp --corner ss_1p08V_0C

# committed, generated sources: rewrite them (tests check that they equal their generator's output)
stimulus:
	$(PYTHON) benches/stimulus.py

# unit tests: measurements, sizes against the netlists, generated files, slot map, decoder netlist
test: all
	$(PYTHON) -m pytest -q tests

# the project's sign-off: every configuration in signoff/, whole; only SIGNOFF PASS is signed off
signoff: all
	@set -e; for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config; done

pending:
	@echo "== signoff/pending: figures not met and parts not built yet"; cat signoff/pending

# the README's test command: unit tests, then sign-off, then the open items
check: test signoff pending

# the main job: the whole converter's convert bench at the typical corner, printing its figures
convert: all
	$(SIGNOFF) sim signoff/dac.toml convert --corner $(TT)

clean:
	rm -rf build
