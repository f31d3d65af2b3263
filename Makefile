# ==============================================================================
# Makefile -- build, main job and tests of reuboost
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out signoff/dev-%,$(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all harvest test pytest signoff pending clean

include mk/seq.mk

# ---- everything from source ----
all: seq-netlist seq-preset seq-cosim benches/steps.inc benches/steps_run.inc

# ---- main job: whole circuit at typical ----
harvest: all
	$(SIGNOFF) sim signoff/reuboost.toml harvest --corner tt --at voc=0.2 --out build/harvest
	@grep -h 'eff_pct\|track_err_pct\|pctrl_uw' build/harvest/spec/harvest/*/command.log | sort -u

# ---- tests: measurement scripts, then sign-off of every configuration ----
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean: seq-clean
	rm -rf build
