# ==============================================================================
# Makefile : KETLD build, tests and sign-off
# ==============================================================================

PYTHON       ?= python3
CONFIGS      := $(wildcard signoff/*.toml)
LANES        := $(filter-out %.limits.toml,$(CONFIGS))
SWEEP        := tt ss_cold ss_hot ff_cold
DOUBLER      := tt ss_cold ss_hot
CURVES       := thd_swing/tt pam4/tt ac/tt ac/ss_hot ac/ss_cold ac/ff_cold
ARRAY_CURVES := array_ac/tt array_ac/ss_hot array_ac/ff_cold
JOBS         ?= 2
GDS          := build/gds/ketld_core.gds
KLAYOUT      := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

.PHONY: all setup test patterns layout model plot signoff trim_record sweep iref overdrive coil_q doubler power_up kicked swing_hold pam4_samples attribution tables device_table curves array_curves clean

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
	$(PYTHON) benches/array_pattern.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/ketld_core.py
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r layout/ketld_core.py -rd out=$@

# ------------------------------------------------------------------------------
# Lane model
# ------------------------------------------------------------------------------
# The model bench compiles its own copy; this one is for use outside it.
model: build/model/ketld.osdi

build/model/ketld.osdi: model/ketld.va
	@mkdir -p $(@D)
	openvaf model/ketld.va -o $@

# ------------------------------------------------------------------------------
# Layout drawing
# ------------------------------------------------------------------------------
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

# Datasheet tables of the last make signoff, each configuration's rows with
# their typical and worst figures. RUN names the run in the tables.
TABLES := ketld ketld_crossed ketld_core ketld_array

tables: device_table
	@mkdir -p doc/tables
	$(foreach config,$(TABLES),$(PYTHON) benches/datasheet_table.py signoff/$(config).toml "$(RUN)" doc/tables/$(config)_electrical.rst &&) true

# device table of the core, generated from its netlist and committed
device_table:
	@mkdir -p doc/tables
	$(PYTHON) benches/device_table.py cells/ketld_core.spice doc/tables/ketld_core_devices.rst

# trim codes on the model and the transistors, and the code's effect, from
# the last make signoff and the committed sweep
trim_record:
	$(PYTHON) benches/trim_report.py build/signoff/ketld "$(RUN)"

RUN ?= make signoff at commit $(shell git rev-parse --short HEAD)

# ------------------------------------------------------------------------------
# Recorded runs, not in CI
# ------------------------------------------------------------------------------
# HD3 at all 32 codes, about 8 minutes a corner, corners in parallel
sweep: setup layout
	@for corner in $(SWEEP); do \
	  signoff sim signoff/ketld.toml sweep --corner $$corner --out build/sweep/$$corner > build/sweep_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) benches/sweep_report.py $(foreach corner,$(SWEEP),build/sweep/$(corner)/spec/sweep/$(corner))

# One recorded run: its log starts with the command, and its exit status is
# kept beside it. Arguments: the record's name, the command, the folder.
define logged_run
	@mkdir -p $(@D)
	@echo "$(1) $*"
	@echo '$$ $(strip $(2))' > $@
	@$(2) >> $@ 2>&1; echo $$? > $(3)/$*.status
endef

# IREF 10 % low and high at the locked corners, JOBS runs at a time. Each
# log starts with the command that made it, which the report reads back. A
# failed run leaves its log and exit status, and the report fails it.
IREF_DIR         ?= build/iref
IREF_CORNERS     := tt ss_hot ss_cold ff_cold
IREF_VALUES      := 1.8e-4 2.2e-4
IREF_BENCHES     := pam4 vce headroom psrr
IREF_AT_vce      := --at vdd=3.15
IREF_AT_headroom := --at vdd=2.85
IREF_RUNS        := $(foreach corner,$(IREF_CORNERS),$(foreach value,$(IREF_VALUES),\
                      $(foreach bench,$(IREF_BENCHES),$(corner)/$(value)/$(bench))))

# psrr takes its 20 mismatch samples at ss_cold only
iref_sim = signoff sim signoff/ketld.toml $(word 3,$(1)) --corner $(word 1,$(1)) --at iref=$(word 2,$(1)) \
  $(IREF_AT_$(word 3,$(1))) $(if $(filter psrr,$(word 3,$(1))),--samples $(if $(filter ss_cold,$(word 1,$(1))),20,0)) \
  --out $(IREF_DIR)/$(word 1,$(1))/$(word 2,$(1))/$(word 3,$(1))

iref: setup layout
	rm -rf $(IREF_DIR)
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach run,$(IREF_RUNS),$(IREF_DIR)/$(run).log)
	$(PYTHON) benches/tolerance_report.py iref $(IREF_DIR) $(IREF_RUNS)

$(IREF_DIR)/%.log:
	$(call logged_run,iref,$(call iref_sim,$(subst /, ,$*)),$(IREF_DIR))

# The vce bench at twice the input swing and the overdrive bench, both at
# the locked corners and 3.15 V, JOBS runs at a time. The overdrive runs are
# the longest, so they go first.
OVERDRIVE_DIR              ?= build/overdrive
OVERDRIVE_CORNERS          := tt ss_hot ss_cold ff_cold
OVERDRIVE_RUNS             := $(foreach corner,$(OVERDRIVE_CORNERS),$(corner)/overdrive) \
                              $(foreach corner,$(OVERDRIVE_CORNERS),$(corner)/vce)
OVERDRIVE_AT_vce           := --at vdd=3.15 --at vin_ppd=0.8
OVERDRIVE_AT_overdrive     := --at vdd=3.15

overdrive_sim = signoff sim signoff/ketld.toml $(word 2,$(1)) --corner $(word 1,$(1)) \
  $(OVERDRIVE_AT_$(word 2,$(1))) --out $(OVERDRIVE_DIR)/$(word 1,$(1))/$(word 2,$(1))

overdrive: setup layout
	rm -rf $(OVERDRIVE_DIR)
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach run,$(OVERDRIVE_RUNS),$(OVERDRIVE_DIR)/$(run).log)
	$(PYTHON) benches/tolerance_report.py overdrive $(OVERDRIVE_DIR) $(OVERDRIVE_RUNS)

$(OVERDRIVE_DIR)/%.log:
	$(call logged_run,overdrive,$(call overdrive_sim,$(subst /, ,$*)),$(OVERDRIVE_DIR))

# Swing setting chosen at 27 C and held at 0 C and 85 C at the locked
# process corners (ss_hot stands for ss), and the pam4 pattern at every
# setting at tt, JOBS runs at a time. The run at every setting is the
# longest, so it goes first. signoff passes KETLD_ALL_SETTINGS on to the
# bench, which then runs every setting with no search.
SWING_HOLD_DIR     ?= build/swing_hold
SWING_HOLD_CORNERS := tt ss_hot ff_cold
SWING_HOLD_TEMPS   := 0 85
SWING_HOLD_RUNS    := tt/settings $(foreach corner,$(SWING_HOLD_CORNERS),\
                        $(foreach temp,$(SWING_HOLD_TEMPS),$(corner)/$(temp)))

swing_hold_sim = $(if $(filter settings,$(word 2,$(1))),KETLD_ALL_SETTINGS=1) signoff sim signoff/ketld.toml \
  swing_hold --corner $(word 1,$(1)) $(if $(filter settings,$(word 2,$(1))),,--at temp=$(word 2,$(1))) \
  --out $(SWING_HOLD_DIR)/$(word 1,$(1))/$(word 2,$(1))

swing_hold: setup layout
	rm -rf $(SWING_HOLD_DIR)
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach run,$(SWING_HOLD_RUNS),$(SWING_HOLD_DIR)/$(run).log)
	$(PYTHON) benches/swing_hold_report.py $(SWING_HOLD_DIR) $(SWING_HOLD_RUNS)

$(SWING_HOLD_DIR)/%.log:
	$(call logged_run,swing_hold,$(call swing_hold_sim,$(subst /, ,$*)),$(SWING_HOLD_DIR))

# Every coil at Q 5 and Q 20: the array's AC runs at three corners and the
# victim bench at ss_hot, JOBS runs at a time. The victim runs are the
# longest, so they go first.
COIL_DIR         ?= build/coil_q
COIL_VALUES      := 5 20
COIL_RUNS        := $(foreach value,$(COIL_VALUES),ss_hot/$(value)/array_victim) \
                    $(foreach corner,tt ss_hot ff_cold,$(foreach value,$(COIL_VALUES),$(corner)/$(value)/array_ac))

coil_sim = signoff sim signoff/ketld_array.toml $(word 3,$(1)) --corner $(word 1,$(1)) --at coil_q=$(word 2,$(1)) \
  --out $(COIL_DIR)/$(word 1,$(1))/$(word 2,$(1))/$(word 3,$(1))

coil_q: setup layout
	rm -rf $(COIL_DIR)
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach run,$(COIL_RUNS),$(COIL_DIR)/$(run).log)
	$(PYTHON) benches/tolerance_report.py coil_q $(COIL_DIR) $(COIL_RUNS)

$(COIL_DIR)/%.log:
	$(call logged_run,coil_q,$(call coil_sim,$(subst /, ,$*)),$(COIL_DIR))

# doubler alone against its base drive, about 2 minutes a corner
doubler: setup
	rm -rf build/doubler
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach corner,$(DOUBLER),build/doubler/$(corner).log)
	$(PYTHON) benches/doubler_report.py $(foreach corner,$(DOUBLER),build/doubler/$(corner))

build/doubler/%.log:
	@mkdir -p $(@D)
	@echo "doubler $*"
	@signoff sim benches/doubler.toml doubler --corner $* --out build/doubler/$* > $@ 2>&1; \
	  echo $$? > build/doubler/$*.status

# VCC before IREF and after it, at 3.15 V, under a minute a corner
power_up: setup layout
	@mkdir -p build; rm -rf build/power_up
	@for corner in ff_cold ss_hot; do \
	  signoff sim signoff/ketld.toml power_up --corner $$corner --at vdd=3.15 --out build/power_up/$$corner > build/power_up_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) benches/record.py power_up build/power_up/ff_cold build/power_up/ss_hot

# kicks into the followers and the bias lines at ff_cold, about 3 minutes
kicked: setup layout
	@mkdir -p build; rm -rf build/kicked
	-signoff sim signoff/ketld.toml kicked --corner ff_cold --out build/kicked/ff_cold > build/kicked_ff_cold.log 2>&1
	$(PYTHON) benches/record.py kicked build/kicked/ff_cold

# The pam4 bench at ss_hot with 20 mismatch samples, JOBS runs at a time,
# about 8 minutes on 8 cores. A sample whose run fails stays in the table
# and fails the target.
SAMPLES_DIR ?= build/pam4_samples

pam4_samples: setup layout
	@mkdir -p build; rm -rf $(SAMPLES_DIR)
	-signoff sim signoff/ketld.toml pam4 --corner ss_hot --samples 20 -j $(JOBS) --out $(SAMPLES_DIR) > $(SAMPLES_DIR).log 2>&1
	$(PYTHON) benches/samples_report.py $(SAMPLES_DIR)

# The decks of the last make pam4_samples at the seeds given, rerun with one
# group of ATTRIBUTION_GROUPS held at nominal at a time, and with each group
# of ATTRIBUTION_ALONE drawn alone at code 31, JOBS runs at a time, about
# 2 minutes a run and code. The defaults are the samples under 0.95 of the
# present record at its worst code. Each seed's copy with nothing held must
# print exactly its sample's figures, and a failed run fails the target.
ATTRIBUTION_DIR    ?= build/attribution
ATTRIBUTION_SEEDS  ?= 17 18
ATTRIBUTION_CODES  ?= 31
ATTRIBUTION_ALONE  ?=
ATTRIBUTION_GROUPS ?= reference multiplier helpers tail dac_sources pre_sinks pre_signal \
                      core_q1q2 core_q3q4 core_q5q6 bias all

attribution: setup
	$(PYTHON) benches/attribution.py $(SAMPLES_DIR) $(ATTRIBUTION_DIR) --seeds $(ATTRIBUTION_SEEDS) \
	  --codes $(ATTRIBUTION_CODES) --alone $(ATTRIBUTION_ALONE) --groups $(ATTRIBUTION_GROUPS) -j $(JOBS)

# Datasheet curves (AC at four corners, PAM4 eye, THD against swing), JOBS
# runs at a time, about 2 minutes. The longest runs are listed first.
curves: setup layout
	rm -rf build/curves
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach run,$(CURVES),build/curves/$(run).log)
	$(PYTHON) benches/curves_report.py build/curves

# One curve run, BENCH/CORNER under the folder. Arguments: the record's
# name, the configuration, the folder.
define curve_run
	@mkdir -p $(@D)
	@echo "$(1) $*"
	@signoff sim $(2) $(notdir $(@D)) --corner $(notdir $*) --out $(3)/$* > $@ 2>&1; \
	  echo $$? > $(3)/$*.status
endef

build/curves/%.log:
	$(call curve_run,curves,signoff/ketld.toml,build/curves)

# Array curves (lane 2 driven alone, its response at three corners and its
# crosstalk at two), JOBS runs at a time, about a minute a run
array_curves: setup layout
	rm -rf build/array_curves
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach run,$(ARRAY_CURVES),build/array_curves/$(run).log)
	$(PYTHON) benches/array_curves_report.py build/array_curves

build/array_curves/%.log:
	$(call curve_run,array_curves,signoff/ketld_array.toml,build/array_curves)

clean:
	rm -rf build
