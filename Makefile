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

test: all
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

loop_tran: all
	$(SIM) $@ --corner $(CORNER)

# The logic bench around the typical loop model, with the Icarus reset test
.PHONY: logic
logic:
	$(SIM) $@ --corner tt

# Every bench at every corner, recorded with its failures in doc/runs/corners.txt
corners: all
	$(SIM) vco mmd pump loop_tran --corner tt,ss,ff --out build/signoff/corners | tee doc/runs/corners.txt

clean:
	rm -rf build
