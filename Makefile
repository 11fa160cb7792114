# Mirnull: build, benches and tests

SIGNOFF ?= signoff
CONFIG  := signoff/mirnull.toml
CORNER  ?= tt

.PHONY: all rtl model layout extract floorplan flow datasheet test window long reach crossings signoff check pending clean

all: rtl

rtl: build/rtl/control_cosim.vvp model

build/rtl/control_cosim.vvp: rtl/control.sv benches/control_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# The model bench runs about a million slots a run, which Icarus takes 25 s over and Verilator under
# 2 s, so that bench runs the same sources built by Verilator; the window bench and the tests use Icarus.
MODEL_SOURCES := model/mirnull_model.sv model/model_tb.sv rtl/control.sv
model: build/model/model_tb

build/model/model_tb: $(MODEL_SOURCES)
	rm -rf build/model/obj && mkdir -p build/model/obj
	verilator --binary --timing -Wno-PINMISSING --top-module model_tb -Mdir build/model/obj -o ../model_tb \
	  -j 2 $(MODEL_SOURCES)

# one drawn path: the kit's PCells from KLayout, placed and wired by gdstk
# gdstk lives in a virtual environment under build/, because the system Python refuses pip.
VENV    := build/layout/venv
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/path.gds doc/path_layout.png

$(VENV)/.gdstk:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check gdstk==1.0.2
	touch $@

build/layout/variants.json: layout/path.py $(VENV)/.gdstk
	$(VENV)/bin/python3 layout/path.py --variants $@

build/layout/devices.gds: layout/devices.py build/layout/variants.json
	$(KLAYOUT) -r layout/devices.py -rd spec=build/layout/variants.json -rd out=$@

build/layout/path.gds: layout/path.py build/layout/devices.gds
	$(VENV)/bin/python3 layout/path.py --devices build/layout/devices.gds --out $@

doc/path_layout.png: layout/snapshot.py build/layout/path.gds
	$(KLAYOUT) -r layout/snapshot.py -rd gds=build/layout/path.gds -rd png=$@

# Magic's extraction with each transistor's fingers joined, as every bench simulates it
extract: build/layout/path_extracted.spice

build/layout/path_extracted.spice: build/layout/path.gds layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml path
	python3 layout/merge_fingers.py build/extracted/path.spice $@

# the datasheet's tables and plots from one sign-off run's values.csv and the model's parameters at each
# corner; RUN names that run in every caption (e.g. VALUES=... PARAMETERS=.../parameters_{corner}.txt RUN=C5)
VALUES      ?= build/signoff/mirnull/spec/values.csv
PARAMETERS  ?= build/signoff/mirnull/spec/model/{corner}/inl/parameters.txt
RUN         ?= $(shell git rev-parse --short HEAD)
PLOT_VENV   := build/datasheet/venv

$(PLOT_VENV)/.matplotlib:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check matplotlib==3.11.2
	touch $@

datasheet: model $(PLOT_VENV)/.matplotlib
	$(PLOT_VENV)/bin/python3 model/datasheet.py --values $(VALUES) --parameters '$(PARAMETERS)' --run '$(RUN)' \
	  --out doc/datasheet

# wire estimates: the floorplan's tables for the docs, and its values against the decks
floorplan:
	python3 layout/floorplan.py --tables doc/floorplan_tables.rst --check circuits/frontend.sp benches/drive.sp

# the control through the stock ORFS flow, routed and timed at the slow and fast corners (under build/flow)
flow:
	python3 flow/flow.py

# one whole-circuit window at a corner, printing the decisions
window: rtl
	$(SIGNOFF) sim $(CONFIG) window --corner $(CORNER)

# whole-circuit benches that CI has no CPU time for, at typical by default (CORNER=tt,ss_hot,ff_cold
# for all three); record what they print
LONG := testmode testmode_low window_stretch window_polarity interferer interferer_4m convert
long: rtl
	$(SIGNOFF) sim benches/long.toml $(LONG) --corner $(CORNER)

# the walk's reach from 492 and from a moved START_CODE with +-3 sigma of offset (model)
reach: rtl
	$(SIGNOFF) sim benches/long.toml reach

# each block's short bench once at the crossings of the corner ranges, one folder a bench
# under build/crossings; offset runs without mismatch
CROSSINGS := ss_cold_3v0,ff_hot_3v0,ss_bcs,ff_wcs,ss_hot_3v6,ff_cold_3v0
SHORT := txbuf_loop dacbuf_loop bias_startup drive ota_loop offset
crossings:
	status=0; for bench in $(SHORT); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2 \
	    --out build/crossings/$$bench || status=1; \
	done; exit $$status

test: rtl
	python3 -m pytest -q tests

signoff: rtl layout extract
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/path.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# everything CI runs: build, own tests, the whole sign-off, the drawn path's, and the open items
check: rtl layout extract
	python3 -m pytest -q tests
	@$(MAKE) -s pending
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/path.toml

clean:
	rm -rf build
