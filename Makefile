# ---------------------------------------------------------------------------
# Makefile    build, main job and checks of brusram
# ---------------------------------------------------------------------------

PYTHON  := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv check test levels layout

all: venv layout
	signoff sim signoff/brusram.toml trim --corner tt --at temp=27

venv: .venv/.done

.venv/.done: requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

check: test layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

layout: venv
	$(PYTHON) layout/column.py build/layout
	$(PYTHON) layout/write_driver.py build/layout
	$(PYTHON) layout/output_latch.py build/layout
	$(PYTHON) layout/row_decoder.py build/layout
	$(PYTHON) layout/core.py build/layout

levels: levels/array.sp levels/brusram.sp cells/row_decoder.sp

levels/array.sp levels/brusram.sp: levels/make_levels.py
	$(PYTHON) levels/make_levels.py

cells/row_decoder.sp: cells/make_row_decoder.py
	$(PYTHON) cells/make_row_decoder.py

# shipped split table from the model's block runs at every corner, supply
# end and temperature end, a design run outside make check
.PHONY: split-table
split-table: venv layout
	$(PYTHON) -m benches.table write

# split of every code on the whole macro at the same points, a design run
.PHONY: split-range
split-range: venv layout
	$(PYTHON) -m benches.splits table

# crossings of the specification's ranges, a design run outside make check
CROSSINGS := "--corner ss --at temp=0" "--corner ff --at vdd=1.08 --at temp=70"
CROSSING_BENCHES := qc wtp rsnm sa_offset code standby decoder table latch_power_up

.PHONY: crossings
crossings: venv layout
	mkdir -p build/crossings
	index=0; for crossing in $(CROSSINGS); do index=$$((index + 1)); \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/brusram.toml $$bench $$crossing -j 2 --out build/crossings/$$bench.$$index \
	      > build/crossings/$$bench.$$index.log 2>&1 || echo "$$bench at $$crossing: failed, see build/crossings/$$bench.$$index.log"; \
	  done; done
	grep -h "^row\|^[a-z_]* [a-z]" build/crossings/*.log

# datasheet plots from design runs through signoff sim, outside make check
.PHONY: plots
plots: venv layout
	$(PYTHON) doc/plot_butterfly.py
	$(PYTHON) doc/plot_qc.py
	$(PYTHON) doc/plot_model.py
	for cell in column row_decoder write_driver output_latch; do \
	  $(PYTHON) doc/plot_layout.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done
	$(PYTHON) doc/plot_layout.py build/layout/core.gds doc/core.png 480

# configured solver setting against converged runs at ss, 0 C, a design run
.PHONY: solver-error
solver-error: venv layout
	signoff sim signoff/brusram.toml solver --corner ss --at temp=0 --out build/solver
