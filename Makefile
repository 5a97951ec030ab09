# ruftxsynth: the main job and the tests.
#   make            the loop at the typical corner: the `settle` run (transistor PFD, pump,
#                   filter, DTC, bias, sign flop and lock window; behavioural oscillator and
#                   divider) and the `cycles` run (the whole transistor deck, ten cycles in lock)
#   make lock-full  the whole transistor deck from band-search end to lock at tt (`loop`, over
#                   an hour on one core; outside CI)
#   make test       the project's own tests, the pending list, then the whole sign-off run
#   make plots      the committed PNGs and the area table from the last sign-off run (needs
#                   matplotlib)
#   make flow       the logic through the stock ORFS asap7 flow (the `flow` bench, one thread)
#   make crossings  each block's shortest bench at the four crossings of the corners' conditions
#                   (outside CI; about 120 core-minutes, two runs at a time; the design notes,
#                   Crossings of the corners' conditions)
# `signoff` (on PATH) is the project's sign-off tool; only its SIGNOFF PASS is signed off.

CONFIG  := signoff/ruftxsynth.toml
PYTHON  ?= python3

.PHONY: all lock-tt lock-full test unit signoff pending plots clean crossings flow layout-plot

all: lock-tt

lock-tt:
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) cycles --corner tt

lock-full:
	signoff sim $(CONFIG) loop --corner tt

flow:
	signoff sim signoff/flow.toml flow --out build/sim/flow

# doc/plots/logic-layout.png from the routed GDS of the last `make flow` (or FLOW_RUN=folder),
# titled with RUN_NAME (the run and its commit)
PYTHON_EXE ?= python3
FLOW_RUN ?= build/sim/flow
RUN_NAME ?= $(FLOW_RUN)
layout-plot:
	RUN_NAME="$(RUN_NAME)" $(PYTHON_EXE) flow/plot_layout.py $(FLOW_RUN) doc/plots/logic-layout.png

unit:
	bash tests/run.sh

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

signoff:
	@start=$$(date +%s); \
	signoff run $(CONFIG); rc=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	$(PYTHON) benches/run_minutes.py build/signoff/ruftxsynth || rc=1; exit $$rc

test: unit pending signoff

# PLOTS_FROM: a sign-off run's folder; PLOTS_RUN: its name in the plots' titles. The whole-deck
# lock plot (doc/plots/lock_tt.png) needs a `loop` run: benches/plot_lock.py loop SUMMARY RUN_NAME.
PLOTS_FROM ?= build/signoff/ruftxsynth
PLOTS_RUN  ?= sign-off run of $(shell git rev-parse --short HEAD)
plots:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || { echo 'plots: this target needs matplotlib for $(PYTHON) (pip install matplotlib)' >&2; exit 1; }
	$(PYTHON) benches/plot_ring.py $(PLOTS_FROM)/spec/ring/tt_temp_25 "$(PLOTS_RUN)"
	$(PYTHON) benches/plot_ring.py $(PLOTS_FROM)/spec/ring/ss_temp_125 "$(PLOTS_RUN)"
	$(PYTHON) benches/plot_ring.py $(PLOTS_FROM)/spec/ring/ff_temp_-40 "$(PLOTS_RUN)"
	$(PYTHON) benches/plot_lock.py settle "$(PLOTS_RUN)" \
	  $(foreach c,tt ss ff,$(PLOTS_FROM)/spec/settle/$(c)/settle_summary.json)
	$(PYTHON) benches/plot_noise.py $(PLOTS_FROM)/spec/model/tt/jitter_budget.json "$(PLOTS_RUN)"
	$(PYTHON) benches/area.py > doc/area.md

# The crossings that the specification's ranges allow beside the three corners, each bench run
# once with the limits of the rows it feeds (outside CI: not part of `make test`):
#   x1 ss devices at -40 C (ss's vdd, R and C +20 %)
#   x2 ff devices at 125 C and 0.665 V (ff's R and C -20 %)
#   x3 ff devices (0.735 V, -40 C) with R and C +20 %
#   x4 ss devices (0.665 V, 125 C) with R and C -20 %
# x1 and x2 set temp and vdd with --at. signoff refuses --at res_scale and cap_scale for a deck
# whose own text does not name them (most benches leave R and C to their cells), so x3 and x4
# are corners of their own in build/crossings/crossings.toml, written here, which includes the
# project's configuration. Each crossing's runs, report.json and minutes stay in
# build/crossings/xN; every crossing runs even if one before it failed, and the target fails if
# any row or run did. About 120 core-minutes, two runs at a time.
CROSS_BENCHES := ring divider pfd pfdzero dtc cp pfdfreq bias
CROSS_CONFIG  := build/crossings/crossings.toml
CROSS_WIRES   := wire_cap = 1.5e-16, wire_cap_dtc = 1.5e-16, wire_cap_pfd = 1.5e-16, vt_sigma = 0.015
define crossing
	echo "== crossing $(1): $(3) =="; \
	signoff sim $(2) $(CROSS_BENCHES) -j 2 --out build/crossings/$(1) $(3) \
	  > build/crossings/$(1).log 2>&1 || rc=1; \
	grep -E '^(row |.*runs failed)' build/crossings/$(1).log; \
	$(PYTHON) benches/run_minutes.py build/crossings/$(1) --log build/crossings/$(1).log \
	  | tail -n 11 || rc=1;
endef

crossings:
	@mkdir -p build/crossings
	@printf '%s\n' 'include = "$(CONFIG)"' \
	  '[[corner]]' 'name = "x3"' 'process = "ff"' 'vdd = 0.735' 'temp = -40' \
	  'params = { res_scale = 1.2, cap_scale = 1.2, $(CROSS_WIRES) }' \
	  '[[corner]]' 'name = "x4"' 'process = "ss"' 'vdd = 0.665' 'temp = 125' \
	  'params = { res_scale = 0.8, cap_scale = 0.8, $(CROSS_WIRES) }' > $(CROSS_CONFIG)
	@rc=0; \
	$(call crossing,x1,$(CONFIG),--corner ss --at temp=-40) \
	$(call crossing,x2,$(CONFIG),--corner ff --at temp=125 --at vdd=0.665) \
	$(call crossing,x3,$(CROSS_CONFIG),--corner x3) \
	$(call crossing,x4,$(CROSS_CONFIG),--corner x4) \
	exit $$rc

clean:
	rm -rf build
