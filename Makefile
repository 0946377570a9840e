PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells cases main crossings layout rules generated test signoff check clean

all: cells

cells: cells/f0dac.sp cells/qdac.sp cells/vddda23.sp benches/supply_branches.sp

cells/f0dac.sp cells/qdac.sp: tools/make_dacs.py
	$(PYTHON) tools/make_dacs.py

cells/vddda23.sp: cells/ota.sp cells/dda.sp tools/make_vddda23.py
	$(PYTHON) tools/make_vddda23.py

layout: cells/vddda23.sp
	$(PYTHON) tools/draw_vddda23.py

# own measure of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) tools/layout_rules.py build/gds/vddda23.gds vddda23 --judge

benches/supply_branches.sp: cells/*.sp tools/make_supply_branches.py
	$(PYTHON) tools/make_supply_branches.py

cases:
	$(PYTHON) tests/cases/make_cases.py

# whole circuit at the typical corner
main: cells
	signoff sim signoff/biquad.toml func --corner tt

CROSSINGS := fast_hot_low slow_cold_high ss_bcs ff_wcs
CROSSING_BENCHES := ota dda bias f0dac qdac ac stab trim

# block benches at the crossings of the ranges, outside CI
crossings: cells
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim tools/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner -j 3 || status=$$?; \
	done; \
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.rst && exit $$status

generated:
	$(PYTHON) tools/make_dacs.py --check
	$(PYTHON) tools/make_vddda23.py --check
	$(PYTHON) tools/make_supply_branches.py --check

test: generated
	$(PYTHON) -m pytest -q tests

signoff: cells layout
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit $$?; done

check: test rules signoff

clean:
	rm -rf build
