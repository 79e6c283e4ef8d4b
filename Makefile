# rxfe: benches, layout, sign-off, tests and the capacitance budget

PYTHON ?= python3
CONFIG := signoff/rxfe.toml
GDS := build/layout/core.gds

.PHONY: deps sim check test layout rules signoff pending stimulus sens budget budget-check picture clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: ac and prbs at the typical corner, on the drawn core
sim: deps layout
	signoff sim $(CONFIG) ac prbs --corner tt

# what CI runs
check: deps layout rules test signoff pending

test:
	$(PYTHON) -m pytest -q tests

layout: $(GDS)

$(GDS): layout/core.py
	$(PYTHON) layout/core.py $@

rules: layout
	$(PYTHON) -m layout.rules $(GDS)

signoff: layout
	signoff run signoff/core.toml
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

budget-check: deps layout
	signoff extract signoff/core.toml core
	$(PYTHON) -m budget.check --netlist build/extracted/core.spice

picture: layout
	$(PYTHON) layout/picture.py $(GDS) doc/core_layout.png

clean:
	rm -rf build
