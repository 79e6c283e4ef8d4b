# rxfe: benches, sign-off, tests and the capacitance budget

PYTHON ?= python3
CONFIG := signoff/rxfe.toml

.PHONY: deps sim check test signoff pending stimulus sens budget clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: ac and prbs at the typical corner
sim: deps
	signoff sim $(CONFIG) ac prbs --corner tt

# what CI runs
check: deps test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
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

clean:
	rm -rf build
