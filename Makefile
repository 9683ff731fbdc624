# pyrite-steer: build, tables, benches and tests. Everything generated goes under build/.
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all tables sizes decoder test signoff convert clean

all: tables decoder

tables: build/tables/tt_1p20V_27C/pmos.csv

build/tables/tt_1p20V_27C/pmos.csv: sizing/sweep.py signoff/dac.limits.toml
	$(PYTHON) sizing/sweep.py

sizes: tables
	$(PYTHON) sizing/size.py

clean:
	rm -rf build
