SIGNOFF ?= signoff
CONFIG := signoff/bakdet.toml
MODE ?= fast
VENV := .venv
PYTHON := $(VENV)/bin/python

# benches started by signoff find the environment's python3 first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

MODES := fast slow
CORNERS := tt ss_cold ff_hot

.PHONY: tables typ corners mc check test

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

tables: $(PYTHON)
	$(PYTHON) scripts/tables.py

typ: $(PYTHON)
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "MODE must be fast or slow, not '$(MODE)'" >&2; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) $(MODE)_ber --corner tt --samples 0

corners: $(PYTHON)
	for bench in fast_ber slow_ber pole noise release sleep startup; do \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

mc: $(PYTHON)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner || exit 1; \
	done

check: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: check
	$(SIGNOFF) run $(CONFIG)
