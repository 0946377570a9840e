PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells cases main generated test signoff check clean

all: cells

cells: cells/vddda23.sp benches/supply_branches.sp

cells/vddda23.sp: cells/ota.sp cells/dda.sp tools/make_vddda23.py
	$(PYTHON) tools/make_vddda23.py

benches/supply_branches.sp: cells/*.sp tools/make_supply_branches.py
	$(PYTHON) tools/make_supply_branches.py

cases:
	$(PYTHON) tests/cases/make_cases.py

# whole circuit at the typical corner
main: cells
	signoff sim signoff/biquad.toml func --corner tt

generated:
	$(PYTHON) tools/make_vddda23.py --check
	$(PYTHON) tools/make_supply_branches.py --check

test: generated
	$(PYTHON) -m pytest -q tests

signoff: cells
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit $$?; done

check: test signoff

clean:
	rm -rf build
