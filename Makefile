VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
BENCHES := sp_tx sp_rx p1db settle function idd shunt_off
CONFIG := signoff/hurpi.toml

.PHONY: all benches table test pytest signoff tables crossings picture budget plots ratings datasheet generated models osdi gds driver macro antenna wires pins core units logic flow permit venv clean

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

benches: generated models osdi core driver
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

table: benches
	$(PYTHON) tools/results_table.py $(BENCHES) > doc/results_tt.md

test: generated models osdi core units driver macro antenna wires pins pytest signoff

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

driver: venv
	$(PYTHON) tools/layout_driver.py

# the macro's top cell and its lef abstract, written by magic from the gds
macro: venv
	$(PYTHON) tools/layout_macro.py build/gds/hurpi.gds --lef build/lef/hurpi.lef

# magic's antenna check on the top cell, which holds the core and the driver, failing on any violation
antenna: macro
	$(PYTHON) tools/antenna.py build/gds/hurpi.gds hurpi --dir build/antenna

# the top cell's own wiring on the driver's nets, from the extractions, against the committed cells/hurpi_wires.spice
wires: macro driver core
	signoff extract signoff/hurpi_macro.toml hurpi --to build/magic/macro
	signoff extract signoff/hurpi_driver.toml hurpi_driver --to build/magic/driver
	$(PYTHON) tools/macro_wires.py build/magic/macro/hurpi.spice build/magic/rc/hurpi_core.spice build/magic/driver/hurpi_driver.spice
	git diff --exit-code -- cells/hurpi_wires.spice

# the datasheet's pin table from the lef, against the committed doc/macro_pins.rst
pins: macro
	$(PYTHON) tools/macro_pins.py build/lef/hurpi.lef
	git diff --exit-code -- doc/macro_pins.rst

# capacitance only for the whole switch's transients, resistance and capacitance for the core's own rows
core: gds models
	signoff extract signoff/hurpi.toml hurpi_core -D core_netlist= --to build/magic/c
	signoff extract signoff/hurpi_core.toml hurpi_core -D core_netlist= --to build/magic/rc
	$(PYTHON) tools/core_netlist.py build/magic/c/hurpi_core.spice build/extracted/hurpi_core_wells.spice --merge
	$(PYTHON) tools/core_netlist.py build/magic/rc/hurpi_core.spice build/extracted/hurpi_core_rc.spice

# each shunt unit drawn alone, and the schematic units under other names for the unit_ron testbench
units: venv
	$(PYTHON) tools/layout_units.py
	mkdir -p build/units
	{ echo '* written by make units from cells/hurpi_tx_shunt.spice and cells/hurpi_rx_shunt.spice, renamed'; \
	  sed -E 's/^(\.(subckt|ends) hurpi_[rt]x_shunt)\b/\1_schematic/' cells/hurpi_tx_shunt.spice cells/hurpi_rx_shunt.spice; \
	} > build/units/shunt_schematics.spice

tables: models osdi
	$(PYTHON) tools/sweep_shunts.py

crossings: generated models osdi core driver
	$(PYTHON) tools/crossings.py

# the body-resistor line of the schematic core, against the extraction's in the budget testbench of signoff run
budget: generated models osdi core driver
	signoff sim $(CONFIG) budget --corner tt,ss_hot --schematic -j 2 --out build/budget_schematic

picture: gds macro
	klayout -zz -rd cell=hurpi_core -r tools/layout_png.py
	klayout -zz -rd cell=hurpi -r tools/layout_png.py

# logic view: icarus testbench, and the stock openroad flow into build/flow
logic: venv
	$(PYTHON) tools/logic_bench.py

flow: venv
	$(PYTHON) tools/flow.py

# the permits' rise and fall, and the driver with its pins back within a permit's fall, into build/permit
PERMIT := build/permit
permit: models osdi
	mkdir -p $(PERMIT)
	printf '%s\n' '# written by make permit' 'include = "signoff/hurpi.toml"' '' \
	  '[[bench]]' 'name = "permit_tran"' 'deck = "benches/blocks/permit_tran.sp"' 'minutes = 10' '' \
	  '[[bench]]' 'name = "driver_window"' 'deck = "benches/blocks/driver_window.sp"' 'minutes = 10' \
	  > $(PERMIT)/permit.toml
	signoff sim $(PERMIT)/permit.toml permit_tran driver_window --corner tt,ss_hot,ss_cold,ff_hot -j 2 \
	  --out $(PERMIT)/signoff

# the datasheet's plots, each from its own runs under build/plots
PLOTS := build/plots
plots: generated models osdi core driver
	mkdir -p $(PLOTS)
	$(PYTHON) -c 'from hurpi import provenance; print(provenance.tree(".", "doc"))' > $(PLOTS)/tree.txt
	signoff sim $(CONFIG) sp_tx sp_rx --corner tt,ss_hot -j 2 --out $(PLOTS)/sp
	signoff sim $(CONFIG) p1db --corner tt --out $(PLOTS)/p1db
	signoff sim $(CONFIG) settle --corner tt --out $(PLOTS)/settle
	$(PYTHON) tools/plot_sparameters.py $(PLOTS)/sp --tree $(PLOTS)/tree.txt
	$(PYTHON) tools/plot_compression.py $(PLOTS)/p1db --tree $(PLOTS)/tree.txt
	$(PYTHON) tools/plot_settling.py $(PLOTS)/settle --tree $(PLOTS)/tree.txt

# input power at the tx devices' voltage rating, p1db at every corner into build/ratings
ratings: generated models osdi core driver
	$(PYTHON) tools/ratings.py

# electrical tables of the datasheet from build/signoff, as the last signoff run left it
datasheet: venv
	@test -n "$(COMMIT)" || { echo "give the signoff run's commit: make datasheet COMMIT=abc1234"; exit 1; }
	$(PYTHON) tools/datasheet_tables.py --commit $(COMMIT)

clean:
	rm -rf build
