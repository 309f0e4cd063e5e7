PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
BENCHES := sp_tx sp_rx p1db settle function idd shunt_off
CONFIG := signoff/hurpi.toml

.PHONY: all benches table test pytest signoff tables generated clean

all: table

benches: generated
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

table: benches
	$(PYTHON) tools/results_table.py $(BENCHES) > doc/results_tt.md

test: generated pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

generated:
	$(PYTHON) benches/function_bursts.py
	$(PYTHON) benches/p1db_steps.py
	git diff --exit-code -- benches/function_bursts.inc benches/p1db_steps.inc benches/p1db_measure.inc

tables:
	$(PYTHON) tools/sweep_shunts.py

clean:
	rm -rf build
