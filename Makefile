# bedframe-pll: builds, benches and tests
CORNER ?= tt
CONFIG := signoff/pll.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all test signoff vco mmd pump loop_tran clean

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

clean:
	rm -rf build
