CONFIG := signoff/sdm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= idle
CORNER ?= typical

.PHONY: all setup idle sim test unit signoff tables layout layout-png crossings clean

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

clean:
	rm -rf build
