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
