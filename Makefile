# ==============================================================================
# Makefile    LAVA-TRELLIS build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/lane.toml
CORNER  ?= tt

export PYTHONPATH := $(CURDIR)
export NUMBA_CACHE_DIR := $(CURDIR)/build/numba
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export TMPDIR ?= /tmp

.PHONY: ci setup test signoff pending lane bench figures cells clean

# ------------------------------------------------------------------------------
# Python packages, pinned in one list
# ------------------------------------------------------------------------------
SETUP  := build/requirements.stamp
STAGES := build/stage_times.txt
timed   = /usr/bin/time -a -o $(STAGES) -f '$(1)|%e|%U|%S'

setup: $(SETUP)

$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
	    -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Everything CI runs
# ------------------------------------------------------------------------------
ci: $(SETUP)
	@rm -f $(STAGES); status=0; \
	echo "==== unit tests"; \
	$(call timed,unit tests) $(MAKE) --no-print-directory test || exit 1; \
	echo "==== signoff run $(CONFIG)"; \
	$(call timed,signoff run) $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	echo "==== stage times"; \
	awk -F'|' 'NF == 4 { printf "%-12s %7.0f s wall %8.1f CPU-min\n", $$1, $$2, ($$3 + $$4) / 60; \
	             wall += $$2; cpu += $$3 + $$4 } \
	           END { printf "%-12s %7.0f s wall %8.1f CPU-min\n", "all stages", wall, cpu / 60 }' $(STAGES); \
	exit $$status

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	signoff run $(CONFIG)

pending:
	@echo "==== signoff/pending (open rows, each with its reason)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# While designing
# ------------------------------------------------------------------------------
lane: $(SETUP)
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench: $(SETUP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

figures: $(SETUP)
	$(PYTHON) doc/figures/plot_channel.py

# Yosys with the asap7 flow's mapping, one decoder stage and the whole decoder
# at both block lengths
cells:
	syn/cells.sh

clean:
	rm -rf build
