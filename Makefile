VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
BENCHES := sp_tx sp_rx p1db settle function idd shunt_off
CONFIG := signoff/hurpi.toml

.PHONY: all benches table test pytest signoff tables crossings picture generated models osdi gds core venv clean

all: table

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

models: venv
	$(PYTHON) tools/junction_models.py

osdi: build/osdi/hurpi_shunt.osdi

build/osdi/hurpi_shunt.osdi: models/hurpi_shunt.va
	mkdir -p build/osdi
	openvaf $< -o $@

benches: generated models osdi core
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

table: benches
	$(PYTHON) tools/results_table.py $(BENCHES) > doc/results_tt.md

test: generated models osdi core pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# every configuration under signoff/
signoff:
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) ;; *) signoff run $$config || status=1 ;; esac; \
	done; \
	exit $$status

generated: venv
	$(PYTHON) benches/function_bursts.py
	$(PYTHON) benches/p1db_steps.py
	git diff --exit-code -- benches/function_bursts.inc benches/p1db_steps.inc benches/p1db_measure.inc

gds: venv
	$(PYTHON) tools/layout_core.py

core: gds models
	signoff extract signoff/hurpi_core.toml hurpi_core -D core_netlist= --to build/magic
	$(PYTHON) tools/core_netlist.py

tables: models osdi
	$(PYTHON) tools/sweep_shunts.py

crossings: generated models osdi core
	$(PYTHON) tools/crossings.py

picture: gds
	klayout -zz -r tools/layout_png.py

clean:
	rm -rf build
