# ---------------------------------------------------------------------------
# Makefile    Winlux build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIG  := signoff/winlux.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build

.PHONY: all rtl gds plots datasheet-plots datasheet crossed rates stimulus test chain flow signoff pending clean

all: rtl gds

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

plots: gds
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/gds/winlux_core.gds doc/plots/layout.png

# Reads the run folders of the last whole run of signoff/winlux.toml
datasheet-plots:
	$(PYTHON) doc/plots/make_plots.py $(BUILD)/signoff/winlux doc/plots

# After make test: the datasheet's tables from the same run, named by RUN
RUN ?= signoff run of make test
datasheet:
	$(PYTHON) doc/make_datasheet.py "$(RUN)" doc

stimulus:
	$(PYTHON) -m winlux.stimulus benches/stimulus/chain_bits_25m.inc 40
	$(PYTHON) -m winlux.stimulus benches/stimulus/chain_bits.inc
	$(PYTHON) -m winlux.stimulus cid benches/stimulus/cid_bits.inc
	$(PYTHON) -m winlux.stimulus cid benches/stimulus/cid_bits_100m.inc 10
	$(PYTHON) -m winlux.stimulus cid benches/stimulus/cid_bits_50m.inc 20
	$(PYTHON) -m winlux.stimulus cid benches/stimulus/cid_bits_25m.inc 40
	$(PYTHON) -m winlux.stimulus prbs7 benches/stimulus/prbs7_bits.inc

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
chain: rtl gds
	@echo "chain: the whole receiver on one PRBS7 period at tt, one run of about two minutes"
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0

flow:
	$(PYTHON) -m winlux.logicflow $(BUILD)/flow

# Every configuration is run whole, and a failed one fails the target at the end.
# The unit tests run beside the sign-off, and their report follows it.
test: rtl gds
	status=0; \
	$(PYTHON) -m pytest -q tests > $(BUILD)/pytest.log 2>&1 & tests=$$!; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	wait $$tests || status=1; \
	echo; echo "pytest:"; cat $(BUILD)/pytest.log; \
	exit $$status

# Crossed corners, by hand and outside CI: each block's shortest bench and p1db
CROSSED := ff_hot_low,ff_hot_low_rchigh,ff_cold_rchigh,ss_cold_high,ss_cold_rclow,ss_hot_rclow,sf_cold,fs_hot,ss_hot_high,fs_cold_rchigh
JOBS    ?= 3
crossed: rtl gds
	$(SIGNOFF) sim corners/crossed.toml tia_poles stability sink s2d_gain degen_caps core_ac bias psrr \
	  ambient p1db chain startup pair_bias pair_ambient pair_stability pair_startup pair_chain pair_noise \
	  --corner $(CROSSED) --samples 0 -j $(JOBS) --out $(BUILD)/crossed

# The 100 and 50 Mb/s settings on the long-run pattern, by hand and outside CI
rates: rtl gds
	$(SIGNOFF) sim corners/rates.toml cid_100 cid_50 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	  --samples 0 -j 4 --out $(BUILD)/rates

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
