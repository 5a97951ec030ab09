# ruftxsynth: the main job and the tests.
#   make            the loop at the typical corner: the `settle` run (transistor PFD, pump,
#                   filter, DTC, bias, sign flop and lock window; behavioural oscillator and
#                   divider) and the `cycles` run (the whole transistor deck, ten cycles in lock)
#   make lock-full  the whole transistor deck from band-search end to lock at tt (`loop`, over
#                   an hour on one core; outside CI)
#   make test       the project's own tests, the pending list, then the whole sign-off run
#   make plots      the committed PNGs from the last runs (needs matplotlib)
#   make crossings  each block's shortest bench at the four crossings of the corners' conditions
#                   (outside CI; about 100 core-minutes, two runs at a time; docs/notes-crossings.md)
# `signoff` (on PATH) is the project's sign-off tool; only its SIGNOFF PASS is signed off.

CONFIG  := signoff/ruftxsynth.toml
PYTHON  ?= python3

.PHONY: all lock-tt lock-full test unit signoff pending plots clean crossings

all: lock-tt

lock-tt:
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) cycles --corner tt

lock-full:
	signoff sim $(CONFIG) loop --corner tt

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

plots:
	$(PYTHON) benches/plot_ring.py
	$(PYTHON) benches/plot_lock.py

# The crossings that the specification's ranges allow beside the three corners, each bench run
# once with the limits of the rows it feeds (outside CI: not part of `make test`):
#   x1 ss devices at -40 C (ss's vdd, R and C +20 %)
#   x2 ff devices at 125 C and 0.665 V (ff's R and C -20 %)
#   x3 ff devices (0.735 V, -40 C) with R and C +20 %
#   x4 ss devices (0.665 V, 125 C) with R and C -20 %
# Each crossing's runs, report.json and minutes stay in build/crossings/xN; every crossing runs
# even if one before it failed, and the target fails if any row or run did.
CROSS_BENCHES := ring divider pfd dtc cp pfdfreq bias
define crossing
	mkdir -p build/crossings; \
	echo "== crossing $(1): $(2) $(3) =="; \
	signoff sim $(CONFIG) $(CROSS_BENCHES) -j 2 --out build/crossings/$(1) --corner $(2) $(3) \
	  > build/crossings/$(1).log 2>&1 || rc=1; \
	tail -n 60 build/crossings/$(1).log; \
	$(PYTHON) benches/run_minutes.py build/crossings/$(1) || rc=1;
endef

crossings:
	@rc=0; \
	$(call crossing,x1,ss,--at temp=-40) \
	$(call crossing,x2,ff,--at temp=125 --at vdd=0.665) \
	$(call crossing,x3,ff,--at res_scale=1.2 --at cap_scale=1.2) \
	$(call crossing,x4,ss,--at res_scale=0.8 --at cap_scale=0.8) \
	exit $$rc

clean:
	rm -rf build
