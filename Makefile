# Mirnull: build, benches and tests

SIGNOFF ?= signoff
CONFIG  := signoff/mirnull.toml
CORNER  ?= tt

.PHONY: all rtl test window long crossings signoff check pending clean

all: rtl

rtl: build/rtl/control_cosim.vvp

build/rtl/control_cosim.vvp: rtl/control.sv benches/control_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# one whole-circuit window at a corner, printing the decisions
window: rtl
	$(SIGNOFF) sim $(CONFIG) window --corner $(CORNER)

# whole-circuit benches that CI has no CPU time for, at typical by default (CORNER=tt,ss_hot,ff_cold
# for all three); record what they print
LONG := testmode window_stretch interferer interferer_4m convert
long: rtl
	$(SIGNOFF) sim benches/long.toml $(LONG) --corner $(CORNER)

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

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# everything CI runs: build, own tests, the whole sign-off, and the open items
check: rtl
	python3 -m pytest -q tests
	@$(MAKE) -s pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
