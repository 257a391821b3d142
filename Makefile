PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bakdet.toml
MODE ?= fast

MODES := fast slow

.PHONY: tables typ corners mc crossings check test

tables:
	$(PYTHON) scripts/tables.py

typ:
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "MODE must be fast or slow, not '$(MODE)'" >&2; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) $(MODE)_ber --corner tt --samples 0

corners:
	for bench in fast_ber slow_ber pole release sleep startup; do \
	  for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

mc:
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner || exit 1; \
	done

check:
	$(PYTHON) -m pytest -q tests

test: check
	$(SIGNOFF) run $(CONFIG)
