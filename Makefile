# ---------------------------------------------------------------------------
# Makefile    build, main job and checks of brusram
# ---------------------------------------------------------------------------

PYTHON  := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv check test levels

all: venv
	signoff sim signoff/brusram.toml trim --corner tt --at temp=27

venv: .venv/.done

.venv/.done: requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

check: test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

levels: levels/array.sp levels/brusram.sp cells/row_decoder.sp

levels/array.sp levels/brusram.sp: levels/make_levels.py
	$(PYTHON) levels/make_levels.py

cells/row_decoder.sp: cells/make_row_decoder.py
	$(PYTHON) cells/make_row_decoder.py
