# bedframe-pll: builds, benches and tests
CORNER ?= tt
CONFIG := signoff/pll.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
export TMPDIR := /tmp
SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all test signoff vco mmd pump loop_tran corners clean

all: cosim

include rtl/cosim.mk

# Python packages of the benches and tests, installed as CI installs them
PACKAGES := build/requirements.stamp

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p $(@D)
	touch $@

test: all $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# One bench at one corner, e.g. make vco CORNER=ss
vco mmd pump:
	$(SIM) $@ --corner $(CORNER)

# The loop model at one corner, e.g. make loop_model CORNER=ss, and the typical parameter file for the
# logic bench, copied from a tt run of it
.PHONY: loop_model loop_model_params
loop_model:
	$(SIM) $@ --corner $(CORNER) --out build/loop_model/$(CORNER)

loop_model_params:
	$(SIM) loop_model --corner tt --out build/loop_model/tt
	$(PYTHON) bench/loop_model.py --params-only build/loop_model/tt/spec/loop_model/tt

loop_tran: all $(PACKAGES)
	$(SIM) $@ --corner $(CORNER)

# The whole loop on transistors from the phase step, e.g. make loop_tran_full CORNER=ss. It takes over an
# hour a corner, so it runs from a copy of the configuration with a longer time-out, and its record,
# failures too, goes to doc/runs/loop_tran_full_CORNER.txt.
.PHONY: loop_tran_full
loop_tran_full: all $(PACKAGES)
	mkdir -p build/loop_full
	sed -e 's#bench/loop_tran.py"#bench/loop_tran.py --full"#' \
	  -e '/^name = "loop_tran"/,/^minutes/s/^minutes = .*/minutes = 600/' $(CONFIG) > build/loop_full/pll.toml
	{ echo "# make loop_tran_full CORNER=$(CORNER) (schematic, whole loop on transistors, $$(date +%F))"; \
	  signoff sim build/loop_full/pll.toml loop_tran --corner $(CORNER) --out build/loop_full/$(CORNER); } \
	  | tee doc/runs/loop_tran_full_$(CORNER).txt

# The pump's 30-seed mismatch sweep at one corner, e.g. make pump_seeds CORNER=ss. It runs from a copy of the
# configuration whose pump bench takes --seeds, and its record, failures too, goes to
# doc/runs/pump_seeds_CORNER.txt.
.PHONY: pump_seeds
pump_seeds:
	mkdir -p build/pump_seeds
	sed -e 's#bench/pump.py"#bench/pump.py --seeds 30"#' \
	  -e '/^name = "pump"/,/^minutes/s/^minutes = .*/minutes = 60/' $(CONFIG) > build/pump_seeds/pll.toml
	{ echo "# make pump_seeds CORNER=$(CORNER) (schematic, mismatch seeds 1 to 30, $$(date +%F))"; \
	  signoff sim build/pump_seeds/pll.toml pump --corner $(CORNER) --out build/pump_seeds/$(CORNER); \
	  cat build/pump_seeds/$(CORNER)/spec/pump/$(CORNER)/command.log; } \
	  | tee doc/runs/pump_seeds_$(CORNER).txt

# The logic bench around the typical loop model, with the Icarus reset test
.PHONY: logic
logic:
	$(SIM) $@ --corner tt

# Every bench at every corner, recorded with its failures in doc/runs/corners.txt
corners: all
	$(SIM) vco mmd pump loop_tran --corner tt,ss,ff --out build/signoff/corners | tee doc/runs/corners.txt

clean:
	rm -rf build
