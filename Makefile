# ============================================================================
# Makefile  Ustra benches, tests and sign-off
# ============================================================================

RANGE    ?= high
SIGNOFF  ?= signoff
PDK_ROOT ?= /opt/pdk
CORES    ?= 2
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := ss_hot,ss_cold,ff_cold,ff_hot

ifeq ($(RANGE),high)
HIGH_RANGE := 1
else ifeq ($(RANGE),low)
HIGH_RANGE := 0
else
$(error RANGE must be high or low)
endif

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# The host interpreter is found before PATH changes. Every recipe, and the
# post scripts that signoff starts from them, then runs the environment's
# python3 with numpy and pytest.
HOST_PYTHON := $(shell command -v python3)
VENV        := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON      ?= python3

# ----------------------------------------------------------------------------
# Figure report
# ----------------------------------------------------------------------------
# signoff sim judges every row of a bench, including the other range's, so
# its exit status is not used. A run that gave no value fails the target.
FIGURES := ^(gain_db|op1db_dbm|ip1db_dbm|pae_p1db_pct|gain_expansion_db|psat_dbm|pae_6dbm_pct|i_[a-z]+_6dbm_ma|i_aux_peak_ma|vmax_nfet_v|vmax_g5v0d10v5_v|vfwd_junction_v)=
REPORT  := awk -v figures='$(FIGURES)' ' \
  / not measured: / { void = 1 } \
  /^sweep [a-z_]+ high_range=[0-9.]+( lscale=[0-9.]+)?: / { \
    corner = $$2; if ($$4 ~ /^lscale=/) corner = corner " " substr($$4, 1, length($$4) - 1); \
    split($$0, head, ": "); print ""; \
    count = split(substr($$0, length(head[1]) + 3), items, ", "); \
    for (i = 1; i <= count; i++) if (items[i] ~ figures) { \
      split(items[i], pair, "="); printf "%-19s %-20s %s\n", corner, pair[1], pair[2]; shown++ } } \
  END { if (void || !shown) { print "no figures: see the run log above" > "/dev/stderr"; exit 1 } }'

.PHONY: venv typical corners test check crossings interstage imd3 layout extracted core model twotone datasheet clean

venv: $(VENV)/.ready

$(VENV)/.ready:
	@test -n "$(HOST_PYTHON)" || { echo "python3 is not on PATH" >&2; exit 1; }
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	touch $@

# ----------------------------------------------------------------------------
# Drive sweeps
# ----------------------------------------------------------------------------

typical: venv extracted
	@mkdir -p build
	@$(SIGNOFF) sim signoff/ustra.toml sweep --corner tt --at high_range=$(HIGH_RANGE) --samples 0 \
	  --out build/typical > build/typical.log; \
	grep -h '^step:' build/typical/spec/sweep/tt_*/post.log | sed 's/^step: //'; \
	$(REPORT) build/typical.log || { cat build/typical.log; exit 1; }

corners: venv extracted
	@mkdir -p build
	@$(SIGNOFF) sim signoff/ustra.toml sweep --corner $(CORNERS) --at high_range=$(HIGH_RANGE) --samples 0 \
	  -j $(CORES) --out build/corners > build/corners.log; \
	$(REPORT) build/corners.log || { cat build/corners.log; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: venv
	OPENBLAS_NUM_THREADS=1 PYTHONPATH=python $(PYTHON) -m pytest -p no:cacheprovider tests

check: test extracted
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "Pending (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Runs outside sign-off
# ----------------------------------------------------------------------------
# Each bench once at each crossing corner of sweeps/crossings.toml, both
# ranges, then the high-range sweep at ss_cold and ff_hot with every winding
# 10 % low and 10 % high. The figures are printed and gate nothing.
CROSSINGS := ss_cold_3v6,ff_hot_3v0,ss_hot_rc_low,ff_cold_rc_high

crossings: venv extracted
	@mkdir -p build/crossings; \
	for bench in quiescent sweep stability cm_kick function; do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --at high_range=0,1 \
	    --samples 0 -j $(CORES) --out build/crossings/$$bench > build/crossings/$$bench.log; \
	  grep -E "^$$bench [a-z0-9_]+ high_range=" build/crossings/$$bench.log \
	    || { cat build/crossings/$$bench.log; exit 1; }; \
	done; \
	$(SIGNOFF) sim signoff/ustra.toml sweep --corner ss_cold,ff_hot --at high_range=1 --at lscale=0.9,1.1 \
	  --samples 0 -j $(CORES) --out build/crossings/spread > build/crossings/spread.log; \
	$(REPORT) build/crossings/spread.log || { cat build/crossings/spread.log; exit 1; }

# ----------------------------------------------------------------------------
# Interstage admittance, outside sign-off
# ----------------------------------------------------------------------------
# Per-side admittance at the driver drains and the main gates, and of each
# block alone, with the interstage resonance, at the five corners. The whole
# amplifier is the assembled core's extraction, which the deck probes by its
# flat net names, so there is no schematic view. The blocks alone are
# schematic, because the assembled core hides the layouts of its children.

interstage: venv extracted
	@mkdir -p build/interstage; \
	$(SIGNOFF) sim sweeps/ustra_sweeps.toml interstage_ac --corner tt,$(CORNERS) --at high_range=$(HIGH_RANGE) \
	  -j $(CORES) --out build/interstage/extracted > build/interstage/extracted.log; \
	grep "^interstage_ac " build/interstage/extracted.log || { cat build/interstage/extracted.log; exit 1; }

# ----------------------------------------------------------------------------
# Transistor two-tone IMD3, outside sign-off
# ----------------------------------------------------------------------------
# IMD3 at 6 dBm total output at the five corners, high range, on the extracted
# core, four drive levels from IMD3_BELOW dB below the small-signal estimate
# (1 dB brackets 6 dBm at every corner with the ladder-foot bias). Each corner
# prints imd3_6dbm_dbc and its drive levels. The corners go in parallel, and
# a run takes about 4 minutes.

IMD3_BELOW ?= 1

imd3: venv extracted
	@mkdir -p build
	@$(SIGNOFF) sim sweeps/ustra_sweeps.toml twotone --corner tt,$(CORNERS) --at high_range=1 \
	  --at nlevels=4 --at below=$(IMD3_BELOW) --samples 0 -j 5 --out build/imd3 > build/imd3.log; \
	for corner in tt $$(echo $(CORNERS) | tr ',' ' '); do \
	  echo; grep -o "^twotone $$corner .*imd3_6dbm_dbc=[-0-9.e]*" build/imd3.log \
	    | sed 's/ below=.*imd3_6dbm_dbc=/ imd3_6dbm_dbc=/' | grep . \
	    || { cat build/imd3.log; exit 1; }; \
	  sed -n 's/^level: //p' build/imd3/spec/twotone/$${corner}_*/post.log; \
	done

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl </dev/null

# The benches simulate Magic's flat extraction of ustra_core with the equal
# fingers of each transistor merged into one instance, which gives the same
# figures in an eighth of the time.
extracted: venv layout
	$(SIGNOFF) extract signoff/ustra_core.toml ustra_core
	PYTHONPATH=python $(PYTHON) -m ustra_layout.parallel build/extracted/ustra_core.spice build/extracted/ustra_core_merged.spice

core: venv
	$(MAKE) layout
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/ustra_core.toml
	$(MAKE) typical RANGE=high

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# The model bench of signoff/ustra.toml at the five corners in both ranges, on
# the extracted core. Each run's table goes to model/tables, and each run
# prints its figures. A run takes about half a minute on one core.

MODEL_CORNERS := tt,$(CORNERS)
POUT          ?= 6
CORNER        ?= tt

model: venv extracted
	@mkdir -p build model/tables
	@$(SIGNOFF) sim signoff/ustra.toml model --corner $(MODEL_CORNERS) --at high_range=0,1 \
	  --samples 0 -j $(CORES) --out build/model > build/model.log; \
	count=0; for run in build/model/spec/model/*_high_range_*; do \
	  cp $$run/*.tbl model/tables/ && count=$$((count + 1)); \
	done; \
	grep '^model [a-z_]* high_range=' build/model.log; \
	test $$count -eq 10 || { cat build/model.log; echo "make model: $$count of 10 tables written" >&2; exit 1; }

twotone: venv
	PYTHONPATH=python $(PYTHON) -m ustra_model.twotone --table model/tables/$(RANGE)_$(CORNER).tbl --pout $(POUT)

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# doc/datasheet.md and its plots in doc/datasheet, from the last whole run of
# signoff/ustra.toml, with the picture of the core (doc/layout_core.png) and
# its pins from the LEF abstract that make layout writes. Every figure names
# the run by the commit checked out now, so run this on the commit that was
# signed off. PDK_VERSION is the kit's open_pdks release, and an empty one
# fails the target.

DATASHEET_RUN := build/signoff/ustra
IMD3_CSV      := doc/imd3_transistors.csv
PDK_INFO      := $(PDK_ROOT)/sky130A/.config/nodeinfo.json
PDK_VERSION    = $(shell $(HOST_PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))["build"]["open_pdks"])' $(PDK_INFO) 2>/dev/null)

datasheet: venv layout
	@test -n "$(PDK_VERSION)" || { echo "no open_pdks release in $(PDK_INFO)" >&2; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE, a python with the klayout module, is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/picture.py
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	OPENBLAS_NUM_THREADS=1 PYTHONPATH=python $(PYTHON) -m ustra_datasheet \
	  --signoff $(DATASHEET_RUN) --imd3 $(IMD3_CSV) --pdk "$(PDK_VERSION)" \
	  --out doc/datasheet.md --work build/datasheet \
	  --run "signoff run signoff/ustra.toml, commit $$commit"

# ----------------------------------------------------------------------------
# Clean
# ----------------------------------------------------------------------------

clean:
	rm -rf build spec
