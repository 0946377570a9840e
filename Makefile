PYTHON ?= python3
DRAWN := vddda23
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells cases main crossings layout rules klvs flow generated test signoff check clean

all: cells

cells: cells/f0dac.sp cells/qdac.sp cells/vddda23.sp benches/supply_branches.sp build/ctrl/biquad_ctrl.sp

cells/f0dac.sp cells/qdac.sp: tools/make_dacs.py
	$(PYTHON) tools/make_dacs.py

cells/vddda23.sp: cells/ota.sp cells/dda.sp tools/make_vddda23.py
	$(PYTHON) tools/make_vddda23.py

layout: cells/vddda23.sp
	$(PYTHON) layout/vddda23.py

# own measure of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/vddda23.gds vddda23 --judge

# the kit's KLayout LVS deck on every drawn leaf, beside signoff's Magic and netgen
klvs: layout
	@status=0; for cell in $(DRAWN); do $(PYTHON) layout/klvs.py $$cell || status=1; done; exit $$status

build/ctrl/biquad_ctrl.sp: rtl/biquad_ctrl.sv tools/make_ctrl_netlist.py
	$(PYTHON) tools/make_ctrl_netlist.py

# stock OpenROAD flow on the control logic, timed at slow and fast
flow:
	$(PYTHON) flow/run.py build/ctrl_flow

benches/supply_branches.sp: cells/*.sp tools/make_supply_branches.py
	$(PYTHON) tools/make_supply_branches.py

cases:
	$(PYTHON) tests/cases/make_cases.py

# whole circuit at the typical corner
main: cells layout
	signoff sim signoff/biquad.toml func --corner tt

CROSSINGS := fast_hot_low slow_cold_high ss_bcs ff_wcs
CROSSING_BENCHES := ota dda bias f0dac qdac ac stab trim supply startup wake

# block benches and the power-up benches at the crossings of the ranges, outside CI
crossings: cells layout
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim tools/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner -j 3 || status=$$?; \
	done; \
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.rst && exit $$status

# mismatch set of 200 fixed seeds, and the large-signal range at tt, outside CI
.PHONY: mismatch range wakeup
MISMATCH_CORNERS := tt slow fast
MISMATCH_SAMPLES := 200

mismatch: cells layout
	@status=0; for corner in $(MISMATCH_CORNERS); do \
	  signoff sim signoff/biquad.toml ac trim --corner $$corner --samples $(MISMATCH_SAMPLES) -j 3 \
	    --out build/mismatch/$$corner || status=$$?; \
	done; \
	$(PYTHON) tools/mismatch_table.py build/mismatch doc/mismatch.rst $(MISMATCH_CORNERS) \
	  --samples $(MISMATCH_SAMPLES) && exit $$status

# wake-up from power-down at slow and Q code 3 over the 20 seeds, outside CI, and seed 90 by rerunning
# the deck of seed 1 with that seed, since a run of samples always starts at seed 1
WAKE_SEED90 := build/wakeup/seed_90

wakeup: cells layout
	signoff sim tools/records.toml wake --corner slow --samples 20 -j 4 --out build/wakeup
	rm -rf $(WAKE_SEED90) && cp -r build/wakeup/spec/wake/slow_qcode1_3_qcode2_3_sample_1 $(WAKE_SEED90)
	sed -i 's/^\.option seed=1 /.option seed=90 /' $(WAKE_SEED90)/run.sp
	grep -q '^\.option seed=90 ' $(WAKE_SEED90)/run.sp
	cd $(WAKE_SEED90) && SPICE_USERINIT_DIR=$(CURDIR)/build/wakeup/spice PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	$(PYTHON) tools/measure.py wake $(WAKE_SEED90)

range: cells layout
	@status=0; signoff sim tools/records.toml range noise --corner tt -j 3 --out build/range || status=$$?; \
	$(PYTHON) tools/range_table.py table build/range doc/range.rst doc/extracted/thd_vs_amplitude.png && exit $$status

# model testbench in Icarus and in Verilator, which must print the same figures and refuse the same
# bad parameter files and an unconnected temperature; and the f0 code
# to choose at each corner and temperature, from the parameter files of the model bench's runs
.PHONY: model codes
MODEL_PARAMS ?= tests/cases/model_params_tt.txt
MODEL_RUNS ?= build/signoff/biquad/spec/model

model:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/model_tb.vvp model/biquad_model.sv tb/model_tb.sv
	vvp -n build/model/model_tb.vvp +params=$(MODEL_PARAMS) > build/model/icarus.log
	verilator --binary --timing -Wall -j 2 --top-module model_tb -Mdir build/model/verilator -o model_tb \
	  model/biquad_model.sv tb/model_tb.sv > build/model/verilator_build.log
	build/model/verilator/model_tb +params=$(MODEL_PARAMS) > build/model/verilator.log
	grep '^model ' build/model/icarus.log > build/model/icarus.txt
	grep '^model ' build/model/verilator.log > build/model/verilator.txt
	test $$(wc -l < build/model/icarus.txt) -eq 33
	diff build/model/icarus.txt build/model/verilator.txt
	@for params in tests/cases/model_params_bad_*.txt; do \
	  vvp -n build/model/model_tb.vvp +params=$$params > build/model/bad_icarus.log 2>&1 && { echo "$$params: Icarus ran"; exit 1; }; \
	  build/model/verilator/model_tb +params=$$params > build/model/bad_verilator.log 2>&1 && { echo "$$params: Verilator ran"; exit 1; }; \
	  grep '^biquad_model: error' build/model/bad_icarus.log > build/model/bad_icarus.txt || { echo "$$params: no error"; exit 1; }; \
	  grep '^biquad_model: error' build/model/bad_verilator.log | diff build/model/bad_icarus.txt - || exit 1; \
	  ! grep -h '^model ' build/model/bad_icarus.log build/model/bad_verilator.log || exit 1; \
	done; echo "every bad parameter file stopped both simulators with the same errors"
	verilator --binary --timing -Wall -Wno-UNUSEDSIGNAL -j 2 --top-module model_tb -GTEMP_PORT=0 \
	  -Mdir build/model/verilator_unconnected -o model_tb model/biquad_model.sv tb/model_tb.sv > build/model/verilator_unconnected_build.log
	! build/model/verilator_unconnected/model_tb +params=$(MODEL_PARAMS) > build/model/unconnected.log 2>&1
	grep -q 'temp_c reads -1000 C' build/model/unconnected.log

# a corner whose parameter file is missing, as on a fresh clone, gets its own run of the model bench
$(MODEL_RUNS)/%/model_params.txt: | cells layout
	signoff sim signoff/biquad.toml model --corner $* --out build/codes/$*
	mkdir -p $(@D) && cp build/codes/$*/spec/model/$*/model_params.txt build/codes/$*/spec/model/$*/codes.csv $(@D)/

codes: $(foreach corner,tt slow fast,$(MODEL_RUNS)/$(corner)/model_params.txt)
	$(PYTHON) tools/code_table.py doc/code_table.rst $(foreach corner,tt slow fast,$(corner)=$(MODEL_RUNS)/$(corner)/model_params.txt)

generated:
	$(PYTHON) tools/make_dacs.py --check
	$(PYTHON) tools/make_vddda23.py --check
	$(PYTHON) tools/make_supply_branches.py --check

test: generated
	$(PYTHON) -m pytest -q tests

signoff: cells layout
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit $$?; done

check: test rules klvs model signoff

clean:
	rm -rf build
