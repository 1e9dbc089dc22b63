# ==============================================================================
# Makefile    LAVA-TRELLIS build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/lane.toml
CORNER  ?= tt

export PYTHONPATH := $(CURDIR)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PYTHONDONTWRITEBYTECODE := 1
export TMPDIR ?= /tmp

.PHONY: ci setup test signoff pending lane bench figures layout cells crossings clean

# ------------------------------------------------------------------------------
# Python packages, pinned in one list
# ------------------------------------------------------------------------------
SETUP  := build/requirements.stamp
STAGES := build/stage_times.txt
FLOW_STAGES := build/flow/stage_times.txt
FLOW_CORES  ?= $(shell nproc)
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
	echo "==== flow on $(FLOW_CORES) cores"; \
	$(call timed,flow) $(MAKE) --no-print-directory flow NUM_CORES=$(FLOW_CORES) || exit 1; \
	echo "==== signoff run $(CONFIG)"; \
	$(call timed,signoff run) $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	echo "==== stage times"; \
	awk -F'|' 'NF == 4 { printf "%-14s %7.0f s wall %8.1f CPU-min\n", $$1, $$2, ($$3 + $$4) / 60; \
	             wall += $$2; cpu += $$3 + $$4 } \
	           END { printf "%-14s %7.0f s wall %8.1f CPU-min\n", "all stages", wall, cpu / 60 }' $(STAGES); \
	echo "==== flow steps"; \
	awk -F'|' 'NF == 4 { printf "  %-12s %7.0f s wall %8.1f CPU-min\n", $$1, $$2, ($$3 + $$4) / 60 }' \
	    $(FLOW_STAGES); \
	exit $$status

test: $(SETUP)
	$(PYTHON) -m pytest -q -n auto tests

signoff: $(SETUP)
	signoff run $(CONFIG)

pending:
	@echo "==== signoff/pending (open rows, each with its reason)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# While designing
# ------------------------------------------------------------------------------
# The lane bench writes its steps to progress.txt in its run folder, which is shown
# here every few seconds. signoff's own output is held back until it returns.
LANE_CPU_MIN  := 20
LANE_WALL_MIN := 17
LANE_MEASURED := make lane at tt of c5ba1ad, 1,183 CPU-s and 1,033 s wall, nothing else running
LANE_DIR      := build/signoff/lane.sim.lane/spec/lane/$(CORNER)

lane: $(SETUP)
	@echo "==== lane at $(CORNER): about $(LANE_CPU_MIN) CPU-minutes and $(LANE_WALL_MIN) minutes wall ($(LANE_MEASURED))"
	@rm -f $(LANE_DIR)/progress.txt build/lane_signoff.txt; \
	signoff sim $(CONFIG) lane --corner $(CORNER) > build/lane_signoff.txt 2>&1 & pid=$$!; \
	shown=0; running=1; \
	while [ $$running = 1 ]; do \
	    sleep 5; kill -0 $$pid 2>/dev/null || running=0; \
	    if [ -f $(LANE_DIR)/progress.txt ]; then \
	        total=$$(wc -l < $(LANE_DIR)/progress.txt); \
	        if [ $$total -gt $$shown ]; then \
	            head -n $$total $(LANE_DIR)/progress.txt | tail -n +$$((shown + 1)); shown=$$total; \
	        fi; \
	    fi; \
	done; \
	wait $$pid; status=$$?; \
	cat build/lane_signoff.txt; exit $$status

bench: $(SETUP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

figures: $(SETUP)
	$(PYTHON) doc/figures/plot_channel.py

# Bathtub of the model bench, for instance
# make bathtub MODEL_RUNS="build/signoff/lane/spec/model/*" RUN="CI run of <commit>"
bathtub: $(SETUP)
	$(PYTHON) doc/figures/plot_bathtub.py --run "$(RUN)" $(wildcard $(MODEL_RUNS))

# Routed layout of lane_logic from the final GDS of make flow
layout: $(SETUP)
	@if [ -z "$(strip $(RUN))" ]; then \
	    echo 'make layout: RUN must name the flow run, as in RUN="make flow at commit <commit>"' >&2; exit 1; fi
	$(PYTHON) doc/figures/plot_layout.py --run "$(RUN)" --output doc/figures/layout.png \
	    build/flow/final/lane_logic.gds

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------
# A locked corner with some of its conditions moved to the other end of the
# specification's ranges. signoff sim refuses rscale for a deck whose resistors
# sit in the cells, so the comparator crosses its capacitors alone here.
CROSSINGS := \
    ss_cold:ss_hot:temp=0 \
    ff_hot_low:ff_cold:temp=105,vdd=0.665
CROSSED_BENCHES := ctle comparator slice_timing

crossings: $(SETUP)
	@for entry in $(CROSSINGS); do \
	    name=$${entry%%:*}; rest=$${entry#*:}; corner=$${rest%%:*}; at=$$(echo $${rest#*:} | sed 's/^/--at /; s/,/ --at /g'); \
	    for bench in $(CROSSED_BENCHES); do \
	        echo "==== $$name: $$bench at $$corner $$at"; \
	        signoff sim $(CONFIG) $$bench --corner $$corner $$at || exit 1; \
	    done; \
	done; \
	for entry in ss_hot:0.85 ff_cold:1.15; do \
	    corner=$${entry%%:*}; scale=$${entry#*:}; \
	    echo "==== passives at $$scale: slice_timing and comparator at $$corner"; \
	    signoff sim $(CONFIG) slice_timing --corner $$corner --at rscale=$$scale --at cscale=$$scale || exit 1; \
	    signoff sim $(CONFIG) comparator --corner $$corner --at cscale=$$scale || exit 1; \
	done

# ------------------------------------------------------------------------------
# Margins at doubled wire loads, outside CI
# ------------------------------------------------------------------------------
# Every corner bench at wire = 1 and 2, each run in build/margins/runs, then
# doc/margins.rst, its numbers and their plot. A failed run is recorded in the
# table and does not stop the scan.
.PHONY: margins
MARGIN_PROCESSES ?= 8

margins: $(SETUP)
	$(PYTHON) benches/margins.py --processes $(MARGIN_PROCESSES)
	$(PYTHON) doc/margins.py
	$(PYTHON) doc/figures/plot_margins.py

# ------------------------------------------------------------------------------
# BER against SNR, outside CI
# ------------------------------------------------------------------------------
# The model bench at tt into build/ber_snr/model, then the Viterbi decoder and
# MMSE FFE/DFE receivers on the link file of that run, then doc/ber_snr.rst and
# its plot. About 16 CPU-minutes and 10 minutes wall on 3 processes (make ber_snr
# of 4eaff6a, 15.7 CPU-minutes and 594 s wall).
.PHONY: ber_snr
BER_SNR_PROCESSES ?= 3

ber_snr: $(SETUP)
	$(PYTHON) benches/ber_snr.py --processes $(BER_SNR_PROCESSES)
	$(PYTHON) doc/ber_snr.py
	$(PYTHON) doc/figures/plot_ber_snr.py

# ------------------------------------------------------------------------------
# Logic size
# ------------------------------------------------------------------------------
# Yosys with the asap7 flow's mapping: one decoder unit, and the decoder and
# lane_logic around black-box units
cells:
	syn/cells.sh

# ------------------------------------------------------------------------------
# Logic layout
# ------------------------------------------------------------------------------
# The stock ORFS flow of one decoder unit, lane_logic around its 43 copies, and
# the finishing step, into build/flow. flow-finish reruns the finishing step
# alone on the routed database.
.PHONY: flow flow-unit flow-finish

flow:
	NUM_CORES=$(NUM_CORES) flow/flow.sh

flow-unit:
	flow/flow.sh unit

flow-finish:
	flow/flow.sh finish

# ------------------------------------------------------------------------------
# Kit DRC of one decoder unit, outside CI
# ------------------------------------------------------------------------------
# The flow's ASAP7 deck runs flat, from a copy in build/unit_drc whose one
# change is its deep line. In deep mode its latch-up rule ACTIVE.LUP.1, which
# grows every device region by 30 um on a 54 um die, held 9.24 GB after 1,182 s
# and had not finished.
.PHONY: unit_drc
UNIT_GDS  := build/flow/results/asap7/lane_logic_viterbi_unit/base/6_final.gds
UNIT_DRC  := build/unit_drc
DRC_DECK   = $(FLOW_HOME)/platforms/asap7/drc/asap7.lydrc

unit_drc: $(SETUP)
	@if [ -z "$(FLOW_HOME)" ] || [ ! -f "$(DRC_DECK)" ]; then \
	    echo "make unit_drc: no ASAP7 deck at '$(DRC_DECK)'; FLOW_HOME must name OpenROAD-flow-scripts' flow folder" >&2; exit 1; fi
	@if [ ! -f $(UNIT_GDS) ]; then \
	    echo "make unit_drc: no $(UNIT_GDS); run make flow (or make flow-unit) first" >&2; exit 1; fi
	@rm -rf $(UNIT_DRC); mkdir -p $(UNIT_DRC)
	@sed 's/^deep\(\r\?\)$$/flat\1/' $(DRC_DECK) > $(UNIT_DRC)/asap7_flat.lydrc; \
	changed=$$(diff $(DRC_DECK) $(UNIT_DRC)/asap7_flat.lydrc | grep -c '^>'); \
	if [ "$$changed" != 1 ]; then \
	    echo "make unit_drc: the deck's deep line was not found once ($$changed lines changed)" >&2; exit 1; fi
	@echo "==== unit_drc: $(DRC_DECK), flat, on $(UNIT_GDS); log in $(UNIT_DRC)/klayout.log"
	@/usr/bin/time -o $(UNIT_DRC)/time.txt -f 'unit_drc|%e|%U|%S|%M' \
	    klayout -b -r $(UNIT_DRC)/asap7_flat.lydrc -rd in_gds=$(CURDIR)/$(UNIT_GDS) \
	    -rd report_file=$(CURDIR)/$(UNIT_DRC)/unit_drc.lyrdb > $(UNIT_DRC)/klayout.log 2>&1; status=$$?; \
	awk -F'|' 'NF == 5 { printf "==== unit_drc: %.0f s wall %.1f CPU-min, peak %.2f GB resident\n", \
	                     $$2, ($$3 + $$4) / 60, $$5 * 1024 / 1e9 }' $(UNIT_DRC)/time.txt; \
	if [ $$status != 0 ]; then tail -n 20 $(UNIT_DRC)/klayout.log; \
	    echo "make unit_drc: klayout failed ($$status), see $(UNIT_DRC)/klayout.log" >&2; exit 1; fi
	$(PYTHON) -m model.drc_report $(UNIT_DRC)/unit_drc.lyrdb --summary $(UNIT_DRC)/summary.txt

clean:
	rm -rf build
