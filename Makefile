# ruftxsynth: the main job and the tests.
#   make            the loop at the typical corner: the `settle` run (transistor PFD, pump,
#                   filter, DTC, bias, sign flop and lock window; behavioural oscillator and
#                   divider) and the `cycles` run (the whole transistor deck, ten cycles in lock)
#   make lock-full  the whole transistor deck from band-search end to lock at tt (`loop`, over
#                   an hour on one core; outside CI)
#   make test       the project's own tests, the pending list, then the whole sign-off run
#   make plots      the committed PNGs from the last runs (needs matplotlib)
# `signoff` (on PATH) is the project's sign-off tool; only its SIGNOFF PASS is signed off.

CONFIG  := signoff/ruftxsynth.toml
PYTHON  ?= python3

.PHONY: all lock-tt lock-full test unit signoff pending plots clean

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
	$(PYTHON) benches/plot_noise.py build/signoff/ruftxsynth/spec/model/tt/jitter_budget.json

clean:
	rm -rf build
