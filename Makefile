# ==============================================================================
# Makefile : KETLD build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LANES   := $(filter-out %.limits.toml,$(CONFIGS))
SWEEP   := tt ss_cold ss_hot
GDS     := build/gds/ketld_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

.PHONY: all setup test patterns layout plot signoff sweep clean

all: test signoff

# ------------------------------------------------------------------------------
# Setup and tests
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# bench source patterns, generated and committed
patterns:
	$(PYTHON) benches/pattern.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/ketld_core.py
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r layout/ketld_core.py -rd out=$@

# drawing of the core, generated and committed
plot: $(GDS)
	$(KLAYOUT) -zz -r layout/plot_core.py -rd gds=$(GDS) -rd png=doc/ketld_core_layout.png

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: setup layout
	@status=0; for config in $(LANES); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Recorded runs, not in CI
# ------------------------------------------------------------------------------
# HD3 at all 32 codes, about 5 minutes a corner, corners in parallel
sweep: setup
	@for corner in $(SWEEP); do \
	  signoff sim signoff/ketld.toml sweep --corner $$corner --out build/sweep/$$corner > build/sweep_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) benches/sweep_report.py $(foreach corner,$(SWEEP),build/sweep/$(corner)/spec/sweep/$(corner))

clean:
	rm -rf build
