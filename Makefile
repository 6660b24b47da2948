# ==============================================================================
# Makefile : KETLD build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LANES   := $(filter-out %.limits.toml,$(CONFIGS))
SWEEP   := tt ss_cold ss_hot

.PHONY: all setup test patterns signoff sweep power_up kicked clean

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
# Sign-off
# ------------------------------------------------------------------------------
signoff: setup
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

# VCC before IREF and after it, at 3.15 V, under a minute a corner
power_up: setup
	@mkdir -p build; rm -rf build/power_up
	@for corner in ff_cold ss_hot; do \
	  signoff sim signoff/ketld.toml power_up --corner $$corner --at vdd=3.15 --out build/power_up/$$corner > build/power_up_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) benches/record.py power_up build/power_up/ff_cold build/power_up/ss_hot

# kicks into the followers and the bias lines at ff_cold, about 3 minutes
kicked: setup
	@mkdir -p build; rm -rf build/kicked
	-signoff sim signoff/ketld.toml kicked --corner ff_cold --out build/kicked/ff_cold > build/kicked_ff_cold.log 2>&1
	$(PYTHON) benches/record.py kicked build/kicked/ff_cold

clean:
	rm -rf build
