# Mirnull: build, benches and tests

SIGNOFF ?= signoff
CONFIG  := signoff/mirnull.toml
CORNER  ?= tt

.PHONY: all rtl test window long signoff check pending clean

all: rtl

rtl: build/rtl/control_cosim.vvp

build/rtl/control_cosim.vvp: rtl/control.sv benches/control_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# one whole-circuit window at a corner, printing the decisions
window: rtl
	$(SIGNOFF) sim $(CONFIG) window --corner $(CORNER)

# benches too long for CI (stretch rows, the interferer and the convert-mode frame), at typical;
# record what they print
LONG := window_stretch interferer interferer_4m convert
long: rtl
	$(SIGNOFF) sim benches/long.toml $(LONG) --corner $(CORNER)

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
