# ---------------------------------------------------------------------------
# Makefile    Winlux build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIG  := signoff/winlux.toml
BUILD   := build

.PHONY: all rtl gds stimulus test chain signoff pending clean

all: rtl

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
rtl: $(BUILD)/rtl/winlux_test.vvp

$(BUILD)/rtl/winlux_test.vvp: rtl/winlux_test.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s winlux_test -o $@ $<

gds: $(BUILD)/gds/winlux_core.gds

$(BUILD)/gds/winlux_core.gds: layout/winlux_core.py
	$(PYTHON_EXE) layout/winlux_core.py $@

stimulus:
	$(PYTHON) -m winlux.stimulus benches/stimulus/chain_bits_25m.inc 40
	$(PYTHON) -m winlux.stimulus benches/stimulus/chain_bits.inc

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
chain: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
