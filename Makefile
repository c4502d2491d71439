# ============================================================================
# Makefile  Ustra benches, tests and sign-off
# ============================================================================

RANGE   ?= high
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := ss_hot,ss_cold,ff_cold,ff_hot

ifeq ($(RANGE),high)
HIGH_RANGE := 1
else ifeq ($(RANGE),low)
HIGH_RANGE := 0
else
$(error RANGE must be high or low)
endif

FIGURES := '^ *(gain_db|op1db_dbm|ip1db_dbm|pae_p1db_pct|pae_6dbm_pct|psat_dbm|vmax_nfet_v|iaux_mean_ma)=|Not a sign-off'

.PHONY: typical corners test check core model twotone datasheet clean

# ----------------------------------------------------------------------------
# Drive sweeps
# ----------------------------------------------------------------------------

typical:
	$(SIGNOFF) sim signoff/ustra.toml sweep --corner tt --at high_range=$(HIGH_RANGE) | tr ',' '\n' | grep -E $(FIGURES)

corners:
	$(SIGNOFF) sim signoff/ustra.toml sweep --corner $(CORNERS) --at high_range=$(HIGH_RANGE) | tr ',' '\n' | grep -E $(FIGURES)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	OPENBLAS_NUM_THREADS=1 PYTHONPATH=python $(PYTHON) -m pytest -p no:cacheprovider tests

check: test
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "Pending (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------

core model twotone datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build spec
