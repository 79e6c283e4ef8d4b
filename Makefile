# rxfe: benches, layout, sign-off, tests and the capacitance budget

PYTHON ?= python3
CONFIG := signoff/rxfe.toml
CELLS := core ocl ptat rxfe
GDS := $(CELLS:%=build/layout/%.gds)

.PHONY: deps sim check test model layout logic rules signoff pending stimulus sens budget budget-check picture crossings opramp datasheet eye31 bathtub sensitivity overload-sweep clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: ac and prbs at the typical corner, on the drawn core
sim: deps layout logic
	signoff sim $(CONFIG) ac prbs --corner tt

# what CI runs
check: deps model layout logic rules test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# the behavioural model; the model bench compiles its own copy in its run folder
model:
	mkdir -p build/model
	openvaf model/rxfe.va -o build/model/rxfe.osdi

# always rebuilt: it takes a second, and a planted fault patches the script in a copy
layout:
	$(PYTHON) -m layout.core build/layout/core.gds
	$(PYTHON) -m layout.ocl build/layout/ocl.gds
	$(PYTHON) -m layout.ptat build/layout/ptat.gds
	$(PYTHON) -m layout.rxfe build/layout/rxfe.gds

# the loss-of-signal logic for d_cosim; the logic bench compiles its own copies
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/los_ctrl_cosim rtl/los_ctrl_cosim.sv rtl/los_ctrl.sv

rules: layout
	for gds in $(GDS); do $(PYTHON) -m layout.rules $$gds || exit 1; done

signoff: layout logic
	signoff run signoff/core.toml
	signoff run signoff/ocl.toml
	signoff run signoff/ptat.toml
	signoff run signoff/rxfe_macro.toml
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

stimulus:
	$(PYTHON) -m measure.prbs

sens: deps
	$(PYTHON) -m budget.sens

budget: deps
	$(PYTHON) -m budget.solve

# each drawn leaf with its own configuration, then the macro
LEAVES := core ocl ptat

budget-check: deps layout
	for cell in $(LEAVES); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/rxfe_macro.toml rxfe
	$(PYTHON) -m budget.check $(foreach cell,$(LEAVES),--extracted $(cell)=build/extracted/$(cell).spice) \
		--macro build/extracted/rxfe.spice

# records outside CI: the crossings of the ranges, and the operating point against a power-up
crossings: deps layout
	signoff run records/crossings.toml
	$(PYTHON) records/crossings_table.py build/signoff/crossings

opramp: deps
	signoff run records/opramp.toml

# records outside CI, on the behavioural model with fresh parameter cards
eye31 bathtub sensitivity: deps model layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-doc.txt
	$(PYTHON) -m records.model_records $@

overload-sweep: deps model layout
	$(PYTHON) -m records.model_records overload

# from the last whole run of 'make signoff'; plots need matplotlib, which CI does not install
datasheet: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-doc.txt
	PYTHONPATH=. $(PYTHON) doc/datasheet.py

picture: layout
	for cell in $(CELLS); do $(PYTHON) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build
