# dhavala-iq
CONFIG := signoff/dhavala_iq.toml
CORNER ?= tt

.PHONY: setup test ac bench bench_names signoff cases layout render

# Python packages live in a virtual environment under build/, because a distribution's
# own python3 refuses a plain pip install. Every target runs with it first on PATH, so
# the benches' post steps that signoff starts use it too.
VENV := build/venv
SYSTEM_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(SYSTEM_PATH)

# matplotlib is for the tests of the datasheet's plots
setup: $(VENV)/installed

$(VENV)/installed:
	PATH="$(SYSTEM_PATH)" python3 -m venv --clear $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib
	touch $@

bench_names:
	@case " $(BENCHES) $(DATASHEET_ONLY) " in *" $(BENCH) "*) ;; *) echo "BENCH must be one of: $(BENCHES) $(DATASHEET_ONLY)"; exit 1 ;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER must be one of: $(CORNERS) (the crossings run through runs/crossings.toml)"; exit 1 ;; esac

# measurement code tests
test: setup
	python3 -m pytest -q tests

# the whole filter's ac bench at one corner: fc, bandwidth and image rejection
ac: setup $(GDS)
	signoff sim $(CONFIG) ac --corner $(CORNER) --samples 0

# any one bench at one corner: make bench BENCH=thd CORNER=ss_cold, into a folder of its own
# The datasheet's own benches run from runs/datasheet.toml.
BENCHES := ac noise thd wake supply loop startup model
DATASHEET_ONLY = $(filter-out $(BENCHES),$(DATASHEET_BENCHES) trim_table)
CORNERS := tt ss_cold ff_hot
bench: bench_names setup $(GDS)
	signoff sim $(if $(filter $(BENCH),$(BENCHES)),$(CONFIG),runs/datasheet.toml) $(BENCH) --corner $(CORNER) --samples 0 --out build/bench/$(BENCH)/$(CORNER)

signoff: setup $(GDS)
	signoff run $(CONFIG)

cases: setup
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

# Benches and records draw the cell only when it is missing or older than its script,
# so that a second make started beside a running simulation never deletes its GDS.
GDS := build/layout/iq_integrator.gds
$(GDS): layout/iq_integrator.tcl
	$(MAKE) layout

# README and doc/layout.md tables from the last signoff run of each configuration
.PHONY: results
results: setup
	signoff extract signoff/iq_integrator.toml iq_integrator
	python3 doc/results.py

# picture of the drawn cell for the docs, from the GDS, with a Python that has KLayout's module
PYTHON_EXE ?= /opt/eda/bin/python3
render: layout
	$(PYTHON_EXE) layout/render.py build/layout/iq_integrator.gds doc/iq_integrator_layout.png

# runs outside CI, recorded in doc/design_notes.md
CROSSINGS := ss_cold_low,ff_hot_low_supply,ff_cold_low,ss_hot_high,ff_cold_rhigh_clow,ss_hot_rlow_chigh,tt_rhigh_clow,tt_rlow_chigh
JOBS ?= 4

.PHONY: crossings common_mode
crossings: setup $(GDS)
	for bench in ac noise thd wake supply; do \
	  signoff sim runs/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/$$bench \
	    || echo "$$bench: signoff sim failed or judged a row beyond its corners; doc/datasheet.py fails on any figure it lacks"; \
	done

common_mode: setup $(GDS)
	for level in 0.8 1.0; do for bench in ac thd; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --at input_cm=$$level --out build/common_mode/$$bench.$$level || exit 1; \
	done; done

# mismatch records at tt: 100 seeds of the ac bench, and the 20 seeds of CI's ac run
# for the transient benches
.PHONY: mismatch mismatch_transient
mismatch: setup $(GDS)
	signoff sim runs/mismatch.toml ac --corner tt --samples 100 -j $(JOBS) --out build/mismatch/ac

mismatch_transient: setup $(GDS)
	for bench in wake thd supply; do \
	  signoff sim runs/mismatch.toml $$bench --corner tt --samples 20 -j $(JOBS) --out build/mismatch/$$bench || exit 1; \
	done

# model records, outside CI: the model bench at the three corners; 10,000 model draws
# with spreads from 20 transistor seeds, against the 100 seeds of make mismatch; the
# model's fc at every code against the ac bench at every corner and crossing
.PHONY: model model_mismatch model_trim
# each model bench runs its block runs as four ngspice processes of its own
MODEL_JOBS ?= 2
model: setup $(GDS)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j $(MODEL_JOBS) --out build/model/corners

model_mismatch: setup $(GDS)
	signoff sim runs/mismatch.toml model --corner tt --samples 0 --out build/model/nominal
	signoff sim runs/mismatch.toml model --corner tt --samples 20 -j $(MODEL_JOBS) --out build/model/seeds
	python3 -m dhavala_iq.records mismatch build/model/nominal build/model/seeds build/mismatch/ac build/model/mismatch

TRIM := build/model/trim
model_trim: setup $(GDS)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j $(MODEL_JOBS) --out $(TRIM)/corners_model
	signoff sim runs/datasheet.toml trim_table --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out $(TRIM)/corners_table
	signoff sim runs/crossings.toml model --corner $(CROSSINGS) --samples 0 -j $(MODEL_JOBS) --out $(TRIM)/crossings_model
	signoff sim runs/crossings.toml trim_table --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(TRIM)/crossings_table
	python3 -m dhavala_iq.records trim $(TRIM) $(TRIM)/corners_model $(TRIM)/corners_table $(TRIM)/crossings_model $(TRIM)/crossings_table

# each block's own deck at the three corners, outside CI, each run in a folder of its own
# with the corner's section on its .lib line; the figures go into doc/design_notes.md
BLOCK_DECKS := bias vi_input output_stage
.PHONY: blocks
blocks: setup
	for deck in $(BLOCK_DECKS); do for corner in $(CORNERS); do \
	  mkdir -p build/block/$$deck/$$corner; \
	  sed -e "s|^\.lib corners\.lib tt|.lib $(CURDIR)/benches/block/corners.lib $$corner|" \
	      -e "s|\.\./\.\./cells/|$(CURDIR)/cells/|" benches/block/$${deck}_tb.sp > build/block/$$deck/$$corner/deck.sp; \
	  echo build/block/$$deck/$$corner; \
	done; done | xargs -P $(JOBS) -I{} sh -c 'cd {} && ngspice -b deck.sp > run.log 2>&1 || echo "{}: ngspice failed"'
	python3 -m dhavala_iq.records blocks build/block

# fc at the code that each process keeps at 27 C and 1.8 V, over temperature and supply,
# and the trimmed filter against the reference current, outside CI
.PHONY: drift reference
drift: setup $(GDS)
	signoff sim runs/drift.toml ac --corner tt,ss,ff --samples 0 -j $(JOBS) --out build/drift/chosen
	for process in tt ss ff; do \
	  code=$$(python3 -m dhavala_iq.records code build/drift/chosen/spec/ac/$$process) || exit 1; \
	  signoff sim runs/drift.toml ac --corner $$process --samples 0 -j $(JOBS) --at temp=-40,27,85 \
	    --at vdd=1.62,1.8,1.98 --at fixed_code=$$code --out build/drift/$$process || exit 1; \
	done
	python3 -m dhavala_iq.records drift build/drift

# At the ends of the iref range a trim search can find no code, which fails that run
# and signoff sim. The record then reads each run's log and fails on anything else.
reference: setup $(GDS)
	-signoff sim runs/drift.toml ac --corner tt,ss_cold --samples 0 -j $(JOBS) --at iref_ua=7,8,9,10,11,12,13 --out build/reference
	python3 -m dhavala_iq.records reference build/reference

# datasheet: the crossings, the drift and reference records, then runs/datasheet.toml at
# the specification's corners, outside CI, then the plots, the generated figure table in
# doc/datasheet/ and the tables of doc/datasheet.md. The mismatch section also reads
# make mismatch, the model's draws and the sign-off run's loop bench, which this target
# does not run.
DATASHEET_CORNERS := tt,ss_cold,ff_hot
DATASHEET_BENCHES := response noise_density thd wake supply group_delay supply_rejection thd_level \
  output_load input_noise selectivity trim_levels supply_split
# the ends of vdd/2 +- 0.1 V over the supply range
DATASHEET_INPUT_CM := 0.71,1.09
DATASHEET_JOBS ?= 2

.PHONY: datasheet datasheet_runs datasheet_plots datasheet_setup
datasheet: datasheet_setup
	$(MAKE) crossings JOBS=$(DATASHEET_JOBS)
	$(MAKE) drift reference JOBS=$(DATASHEET_JOBS)
	$(MAKE) datasheet_runs
	python3 doc/datasheet.py

# the datasheet's own benches at the corners; trim_levels, the longest, goes first
datasheet_runs: datasheet_setup $(GDS)
	for bench in trim_levels $(filter-out trim_levels,$(DATASHEET_BENCHES)); do \
	  signoff sim runs/datasheet.toml $$bench --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out build/datasheet/$$bench \
	    || echo "$$bench: signoff sim failed or judged a row beyond its corners; doc/datasheet.py fails on any figure it lacks"; \
	done
	signoff sim runs/datasheet.toml thd --corner $(DATASHEET_CORNERS) --at input_cm=$(DATASHEET_INPUT_CM) --samples 0 -j $(DATASHEET_JOBS) --out build/datasheet/thd_common_mode

datasheet_plots: datasheet_setup
	python3 doc/datasheet.py

datasheet_setup: setup
