# dhavala-iq
CONFIG := signoff/dhavala_iq.toml
CORNER ?= tt

.PHONY: setup test ac bench signoff cases layout render

# matplotlib is for the tests of the datasheet's plots
setup:
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# measurement code tests
test: setup
	python3 -m pytest -q tests

# the whole filter's ac bench at one corner: fc, bandwidth and image rejection
ac: setup layout
	signoff sim $(CONFIG) ac --corner $(CORNER) --samples 0

# any one bench: make bench BENCH=thd CORNER=ss_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: layout
	signoff run $(CONFIG)

cases:
	python3 -m tests.cases.make_cases

# the drawn integrator pair: build/layout/iq_integrator.mag and .gds
# Magic reads an existing .mag on load, so every old cell goes first.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/iq_integrator.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/iq_integrator.tcl > magic.log 2>&1
	grep "^iq_integrator:" build/layout/magic.log
	test -s build/layout/iq_integrator.gds || { tail -20 build/layout/magic.log; exit 1; }

# picture of the drawn cell for the docs, from the GDS, with a Python that has KLayout's module
PYTHON_EXE ?= /opt/eda/bin/python3
render: layout
	$(PYTHON_EXE) layout/render.py build/layout/iq_integrator.gds doc/iq_integrator_layout.png

# runs outside CI, recorded in doc/design_notes.md
CROSSINGS := ss_cold_low,ff_hot_low_supply,ff_cold_low,ss_hot_high,ff_cold_rhigh_clow,ss_hot_rlow_chigh,tt_rhigh_clow,tt_rlow_chigh
JOBS ?= 4

.PHONY: crossings common_mode
crossings: layout
	for bench in ac noise thd wake; do \
	  signoff sim runs/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/$$bench || exit 1; \
	done

common_mode: layout
	for level in 0.8 1.0; do for bench in ac thd; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --at input_cm=$$level --out build/common_mode/$$bench.$$level || exit 1; \
	done; done

# mismatch records at tt: 100 seeds of the ac bench, and the 20 seeds of CI's ac run
# for the transient benches
.PHONY: mismatch mismatch_transient
mismatch: layout
	signoff sim runs/mismatch.toml ac --corner tt --samples 100 -j $(JOBS) --out build/mismatch/ac

mismatch_transient: layout
	for bench in wake thd supply; do \
	  signoff sim runs/mismatch.toml $$bench --corner tt --samples 20 -j $(JOBS) --out build/mismatch/$$bench || exit 1; \
	done

# model records, outside CI: the model bench at the three corners; 10,000 model draws
# with spreads from 20 transistor seeds, against the 100 seeds of make mismatch; the
# model's fc at every code against the ac bench at every corner and crossing
.PHONY: model model_mismatch model_trim
model: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/model/corners

model_mismatch: layout
	signoff sim runs/mismatch.toml model --corner tt --samples 0 --out build/model/nominal
	signoff sim runs/mismatch.toml model --corner tt --samples 20 -j $(JOBS) --out build/model/seeds
	python3 -m dhavala_iq.records mismatch build/model/nominal build/model/seeds build/mismatch/ac build/model/mismatch

TRIM := build/model/trim
model_trim: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out $(TRIM)/corners_model
	signoff sim $(CONFIG) ac --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out $(TRIM)/corners_ac
	signoff sim runs/crossings.toml model --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(TRIM)/crossings_model
	signoff sim runs/crossings.toml ac --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(TRIM)/crossings_ac
	python3 -m dhavala_iq.records trim $(TRIM) $(TRIM)/corners_model $(TRIM)/corners_ac $(TRIM)/crossings_model $(TRIM)/crossings_ac

# datasheet: the crossings, then runs/datasheet.toml at the specification's corners,
# outside CI, then the plots and the generated figure table in doc/datasheet/. The
# spread plot also reads make mismatch and the model's draws, which this target does
# not run. The layout is drawn once, by make crossings, before any simulation starts.
DATASHEET_CORNERS := tt,ss_cold,ff_hot
DATASHEET_BENCHES := response noise_density thd wake supply group_delay supply_rejection thd_level
DATASHEET_SUPPLIES := 1.62,1.98
# the ends of vdd/2 +- 0.1 V over the supply range
DATASHEET_INPUT_CM := 0.71,1.09
DATASHEET_JOBS ?= 2

.PHONY: datasheet datasheet_plots datasheet_setup
datasheet: datasheet_setup
	$(MAKE) crossings JOBS=$(DATASHEET_JOBS)
	for bench in $(DATASHEET_BENCHES); do \
	  signoff sim runs/datasheet.toml $$bench --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out build/datasheet/$$bench || exit 1; \
	done
	signoff sim runs/datasheet.toml response --corner tt --at vdd=$(DATASHEET_SUPPLIES) --samples 0 -j $(DATASHEET_JOBS) --out build/datasheet/response_supply
	signoff sim runs/datasheet.toml thd --corner $(DATASHEET_CORNERS) --at input_cm=$(DATASHEET_INPUT_CM) --samples 0 -j $(DATASHEET_JOBS) --out build/datasheet/thd_common_mode
	python3 doc/datasheet.py

datasheet_plots: datasheet_setup
	python3 doc/datasheet.py

datasheet_setup:
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy matplotlib
