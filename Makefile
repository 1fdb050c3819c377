CONFIG := signoff/sdm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= idle
CORNER ?= typical

RECORDS := build/records
MODEL_RUNS := $(RECORDS)/model/spec/model
SIGNOFF_RUN ?= build/signoff/sdm

.PHONY: all setup idle sim test unit signoff tables layout layout-png crossings records procedure datasheet clean

all: idle

setup:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# main job: the idle bench at typical
idle: setup layout
	signoff sim $(CONFIG) idle --corner typical

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit: layout
	python3 -m pytest -q tests

# drawn core: sdm_core with sdm_ota_int and sdm_ota
layout:
	python3 layout/sdm_core.py

layout-png: layout
	python3 layout/render.py build/layout/sdm_core.gds doc/sdm_core_layout.png 900 700

signoff: layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

tables:
	python3 sizing/make_tables.py

# runs outside CI and rewrites doc/crossings.rst
crossings: layout
	python3 crossings/run.py

# long records from the model, outside CI; the model bench at the three corners and its
# block runs over supply and temperature
$(MODEL_RUNS)/typical/params.json: | layout
	signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot -j 3 --out $(RECORDS)/model

# The sweep's runs print only the model's frequency, so signoff finds the model rows unmeasured
# and exits 1. model/records.py reads every run and fails on one that printed nothing.
$(RECORDS)/sweep/spec/model: | layout
	-MODEL_BLOCKS_ONLY=1 signoff sim $(CONFIG) model --corner typical --at temp=-40,27,85 --at vdd=3.0,3.3,3.6 -j 3 --out $(RECORDS)/sweep

records: $(MODEL_RUNS)/typical/params.json $(RECORDS)/sweep/spec/model
	python3 -m model.records $(MODEL_RUNS)/typical/params.json $(RECORDS)/sweep

# tester limits from the model and the mismatch samples of a whole signoff run (SIGNOFF_RUN)
procedure: $(MODEL_RUNS)/typical/params.json
	python3 -m model.procedure $(SIGNOFF_RUN) $(MODEL_RUNS)/typical/params.json \
		$(MODEL_RUNS)/slow_cold/params.json $(MODEL_RUNS)/fast_hot/params.json

datasheet: records layout-png
	python3 -m model.plots $(RECORDS)/records.json $(SIGNOFF_RUN)

clean:
	rm -rf build
