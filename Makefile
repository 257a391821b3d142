SIGNOFF ?= signoff
CONFIG := signoff/bakdet.toml
MODE ?= fast
VENV := .venv
PYTHON := $(VENV)/bin/python

# benches started by signoff find the environment's python3 first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

MODES := fast slow
CORNERS := tt ss_cold ff_hot

.PHONY: tables typ corners mc crossings check test layout layout-gds layout-plot

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk matplotlib

tables: $(PYTHON)
	$(PYTHON) scripts/tables.py

typ: layout-gds
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "MODE must be fast or slow, not '$(MODE)'" >&2; exit 2;; esac
	@case "$(DUMP)" in ""|0|1) ;; *) echo "DUMP must be 0 or 1, not '$(DUMP)'" >&2; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) $(MODE)$(if $(filter 1,$(DUMP)),_dump)_ber --corner tt --samples 0

corners: layout-gds
	for bench in fast_ber slow_ber fast_dump_ber slow_dump_ber pole noise release sleep startup; do \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

mc: layout-gds
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner || exit 1; \
	done

# crossing name, corner and the supply or temperature that moves it off the locked corner
CROSSINGS := ss_1v62_85c:ss_cold:temp=85 ff_1v62_85c:ff_hot:vdd=1.62 ff_1v98_m20c:ff_hot:temp=-20 \
	tt_passives_high_85c:tt_passives_high_hot: tt_passives_low_m20c:tt_passives_low_cold:
CROSSING_BENCHES := pole release sleep startup loop

crossings: layout-gds
	@mkdir -p build/crossings
	git rev-parse HEAD > build/crossings/commit
	status=0; \
	for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
	  $(SIGNOFF) sim scripts/crossings.toml $(CROSSING_BENCHES) --corner $$corner $${at:+--at $$at} --samples 0 -j 2 \
	    --out build/crossings/$$name > build/crossings/$$name.log 2>&1 || status=1; \
	  cat build/crossings/$$name.log; \
	done; \
	$(SIGNOFF) sim scripts/crossings.toml fast_ber --corner ss_cold --at temp=85 --samples 0 \
	  --out build/crossings/ss_1v62_85c_fast_ber > build/crossings/ss_1v62_85c_fast_ber.log 2>&1 || status=1; \
	cat build/crossings/ss_1v62_85c_fast_ber.log; \
	exit $$status

.PHONY: model
model: layout-gds
	@mkdir -p build/model
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner \
	    > build/model/$$corner.log 2>&1 || { cat build/model/$$corner.log; exit 1; }; \
	  cat build/model/$$corner.log; \
	done

check: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: check layout
	cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

layout-gds: $(PYTHON)
	$(PYTHON) layout/core.py

layout: layout-gds
	$(SIGNOFF) run signoff/core.toml

layout-plot: layout-gds
	$(PYTHON) layout/plot.py

.PHONY: logic
logic:
	$(SIGNOFF) sim $(CONFIG) logic_bench logic_reset --corner tt --samples 0 --out build/logic

.PHONY: flow
flow:
	$(SIGNOFF) sim $(CONFIG) logic_flow --corner tt --samples 0 --out build/flow

.PHONY: sensitivity
sensitivity: layout-gds
	$(PYTHON) scripts/sensitivity.py

# the sign-off run that the datasheet reads
RUN ?= build/signoff/bakdet

.PHONY: datasheet
datasheet: plot-error-rate plot-transient plot-poles layout-plot
	$(PYTHON) scripts/datasheet.py --run $(RUN)

.PHONY: plot-error-rate
plot-error-rate: $(PYTHON)
	$(PYTHON) scripts/plot_error_rate.py --run $(RUN)

.PHONY: plot-transient
plot-transient: layout-gds
	$(PYTHON) scripts/plot_transient.py

.PHONY: plot-poles
plot-poles: $(PYTHON)
	$(PYTHON) scripts/plot_poles.py --run $(RUN)
