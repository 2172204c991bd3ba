# =============================================================================
# Makefile           dolmen-gauss builds, benches and checks
# =============================================================================

PYTHON  ?= python3
CORNER  ?= typ
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Runs outside sign-off simulate the drawn biquad's extracted layout too
export DG_EXTRACTED := build/pex

# rtl.mk has rules of its own, so the default goal is named here
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
include rtl/rtl.mk

.PHONY: all deps pulse check test signoff headroom review crossings mismatch model-records plots layout pex clean

# -----------------------------------------------------------------------------
# Main job: the pulse bench at one corner
# -----------------------------------------------------------------------------
all: pulse

pulse: deps rtl pex
	$(PYTHON) benches/pulse.py --corner $(CORNER) | $(PYTHON) benches/table.py pulse $(CORNER)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
check: test signoff

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl pex
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# -----------------------------------------------------------------------------
# Design runs outside sign-off
# -----------------------------------------------------------------------------
headroom: deps
	$(PYTHON) benches/headroom.py --corner slow_cold --corner crossing --corner typ

review: deps rtl pex
	$(PYTHON) benches/review.py --corner $(CORNER)
	$(PYTHON) benches/bq2_q.py

# records too long for CI, written to doc/crossings.md and doc/mismatch.md
crossings: deps rtl pex
	$(PYTHON) benches/records.py crossings

mismatch: deps rtl pex
	$(PYTHON) benches/records.py mismatch

# the model at every code, against level, over a long noise band and under
# excess phase, written to doc/model.md
model-records: deps rtl pex
	$(PYTHON) benches/model_records.py

# datasheet curves: their bench runs into PLOT_RUNS, then the PNG files
PLOT_RUNS ?= build/plots

plots: deps rtl pex
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots/run_benches.py $(PLOT_RUNS)
	$(PYTHON) doc/plots/make_plots.py $(PLOT_RUNS)

# -----------------------------------------------------------------------------
# Layout of the closed-loop biquad, written to build/layout
# -----------------------------------------------------------------------------
GDS := build/layout/dg_bq2.gds
PEX := build/pex/dg_bq2.spice

layout: $(GDS)

$(GDS): layout/dg_bq2.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r layout/dg_bq2.py

# Magic's extraction through signoff, then its small internal couplings
# lumped (layout/lump_pex.py); both configurations simulate build/pex
pex: $(PEX)

$(PEX): $(GDS) layout/extract.toml layout/lump_pex.py circuits/dg_bq2.spice circuits/dg_gm.spice circuits/dg_cm.spice circuits/dg_capbank.spice
	$(SIGNOFF) extract layout/extract.toml dg_bq2
	@mkdir -p build/pex
	$(PYTHON) layout/lump_pex.py build/extracted/dg_bq2.spice $@

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	@for tool in ngspice iverilog $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

clean:
	rm -rf build
