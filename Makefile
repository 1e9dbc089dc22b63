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

.PHONY: ci test signoff pending lane bench figures clean

# ------------------------------------------------------------------------------
# Everything CI runs
# ------------------------------------------------------------------------------
ci:
	@start=$$(date +%s); \
	echo "==== unit tests"; \
	$(MAKE) --no-print-directory test || exit 1; \
	echo "unit tests wall time: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	echo "==== signoff run $(CONFIG)"; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test:
	@mkdir -p build
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "==== signoff/pending (open rows, each with its reason)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# While designing
# ------------------------------------------------------------------------------
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

figures:
	$(PYTHON) doc/figures/plot_channel.py

clean:
	rm -rf build
