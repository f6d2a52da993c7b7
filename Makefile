# bedframe-pll: builds, benches and tests
CORNER ?= tt
CONFIG := signoff/pll.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
export TMPDIR := /tmp
SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all test signoff vco mmd pump noise loop_tran corners clean

all: cosim model

include rtl/cosim.mk

# Python packages of the benches and tests, installed as CI installs them
PACKAGES := build/requirements.stamp

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p $(@D)
	touch $@

# The loop model's Verilator binary, built once for the loop_model and loop_tran benches
MODEL_BIN := build/model/model_obj/loop_top
.PHONY: model
model: $(MODEL_BIN)
$(MODEL_BIN): $(wildcard rtl/*.sv model/*.sv) bench/loop_model.py | $(PACKAGES)
	$(PYTHON) bench/loop_model.py --build build/model

test: all $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# One bench at one corner, e.g. make vco CORNER=ss
vco mmd pump:
	$(SIM) $@ --corner $(CORNER)

# The noise bench at tt, which sign-off does not run. It runs from a copy of the configuration with the
# bench and its row from bench/noise.toml added, its record, failures too, goes to doc/runs/noise_tt.txt,
# and the phase-noise plot is drawn again from its record.
NOISE_OUT := build/noise/tt
noise: $(PACKAGES)
	mkdir -p build/noise
	rm -rf $(NOISE_OUT)
	cat $(CONFIG) bench/noise.toml > build/noise/pll.toml
	{ echo "# make noise: signoff sim build/noise/pll.toml noise --corner tt --out $(NOISE_OUT) (schematic run with estimated noise, $$(date +%F))"; \
	  status=0; \
	  signoff sim build/noise/pll.toml noise --corner tt --out $(NOISE_OUT) 2>&1 || status=$$?; \
	  cat $(NOISE_OUT)/spec/noise/tt/command.log 2>&1 || status=1; \
	  exit $$status; } \
	  | tee doc/runs/noise_tt.txt
	$(PYTHON) doc/plots/phase_noise.py $(NOISE_OUT)/spec/noise/tt/phase_noise.txt doc/plots/phase_noise_tt.png \
	  "tt, N = 12.8, design trim, noise bench, $$(date +%F) (schematic, estimate)"

# The loop model at one corner, e.g. make loop_model CORNER=ss, and the typical parameter file for the
# logic bench, copied from a tt run of it. The logic bench sweeps across band boundaries and needs every
# oscillator code, so that run takes --full-table from a copy of the configuration.
.PHONY: loop_model loop_model_params
loop_model: all
	$(SIM) $@ --corner $(CORNER) --out build/loop_model/$(CORNER)

loop_model_params: all
	mkdir -p build/loop_model_params
	sed -e 's#bench/loop_model.py"#bench/loop_model.py --full-table"#' $(CONFIG) > build/loop_model_params/pll.toml
	grep -q 'bench/loop_model.py --full-table"' build/loop_model_params/pll.toml
	signoff sim build/loop_model_params/pll.toml loop_model --corner tt --out build/loop_model/tt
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
	{ echo "# make pump_seeds CORNER=$(CORNER) (schematic, mismatch seeds 1 to 30, commit $$(git rev-parse --short HEAD), $$(date +%F))"; \
	  signoff sim build/pump_seeds/pll.toml pump --corner $(CORNER) --out build/pump_seeds/$(CORNER); \
	  cat build/pump_seeds/$(CORNER)/spec/pump/$(CORNER)/command.log; } \
	  | tee doc/runs/pump_seeds_$(CORNER).txt

# The replica's settling after trim changes and after hold falls, at one corner, e.g. make pump_settling CORNER=ss.
# It runs from a copy of the configuration whose pump bench takes --settling, and its record, failures too,
# goes to doc/runs/pump_settling_CORNER.txt. The pump's rows read figures that this run does not print, so
# the run counts as failed only when the bench printed no cpu_s.
.PHONY: pump_settling
pump_settling:
	mkdir -p build/pump_settling
	sed -e 's#bench/pump.py"#bench/pump.py --settling"#' $(CONFIG) > build/pump_settling/pll.toml
	grep -q 'bench/pump.py --settling"' build/pump_settling/pll.toml
	rm -rf build/pump_settling/$(CORNER)
	{ echo "# make pump_settling CORNER=$(CORNER): BENCH_JOBS=2 signoff sim build/pump_settling/pll.toml pump --corner $(CORNER) --out build/pump_settling/$(CORNER) (schematic, commit $$(git rev-parse --short HEAD), $$(date +%F))"; \
	  status=0; \
	  BENCH_JOBS=2 signoff sim build/pump_settling/pll.toml pump --corner $(CORNER) --out build/pump_settling/$(CORNER) 2>&1; \
	  cat build/pump_settling/$(CORNER)/spec/pump/$(CORNER)/command.log 2>&1 || status=1; \
	  grep -q '^cpu_s = ' build/pump_settling/$(CORNER)/spec/pump/$(CORNER)/command.log || status=1; \
	  exit $$status; } \
	  | tee doc/runs/pump_settling_$(CORNER).txt

# Each block's shortest bench at each crossing, every run recorded with its failures in doc/runs/cross_BENCH_CROSSING.txt
CROSS_ss_cold := --corner ss --at temp=-40
CROSS_ff_hot := --corner ff --at temp=125 --at vdd=0.665
CROSS_ss_passives := --corner ss --at rfac=0.85 --at cfac=0.85
CROSS_ff_passives := --corner ff --at rfac=1.15 --at cfac=1.15
CROSS_ABOUT_ss_cold := slow and cold crossing
CROSS_ABOUT_ff_hot := fast, hot and low-supply crossing
CROSS_ABOUT_ss_passives := slow transistors against passives at -15% crossing
CROSS_ABOUT_ff_passives := fast transistors against passives at +15% crossing
CROSSINGS := ss_cold ff_hot ss_passives ff_passives
CROSS_RUNS := $(foreach bench,vco loop_model mmd loop_tran pump,$(CROSSINGS:%=$(bench).%))
CROSS_TARGETS := $(addprefix cross-,$(CROSS_RUNS))

define cross_run
	mkdir -p build/cross
	out=build/cross/$(1)_$(2); rm -rf $$out $$out.failed; \
	{ echo "# BENCH_JOBS=2 signoff sim $(CONFIG) $(1) $(CROSS_$(2)) --out $$out, from make crossings (schematic, $(CROSS_ABOUT_$(2)), commit $$(git rev-parse --short HEAD), $$(date +%F))"; \
	  BENCH_JOBS=2 $(SIM) $(1) $(CROSS_$(2)) --out $$out 2>&1 || touch $$out.failed; \
	  echo "# full figure list from the bench's own output"; \
	  cat $$out/spec/$(1)/*/command.log 2>&1 || touch $$out.failed; } \
	  | tee doc/runs/cross_$(1)_$(2).txt
endef

# make -j4 crossings runs four at a time; make cross-vco.ff_hot runs one
.PHONY: crossings $(CROSS_TARGETS)
crossings: $(CROSS_TARGETS)
	failed=$$(cd build/cross && ls *.failed 2>/dev/null | sed 's/\.failed$$//'); \
	if [ -n "$$failed" ]; then echo "crossing runs that failed: $$failed"; exit 1; fi

$(CROSS_TARGETS): cross-%: all $(PACKAGES)
	$(call cross_run,$(basename $*),$(subst .,,$(suffix $*)))

# The oscillator bench with every code at the four vset taps, which the gain linearity and the drift need,
# e.g. make vco_gain CORNER=ss. It runs from a copy of the configuration whose vco bench takes --all-taps,
# and its record, failures too, goes to doc/runs/vco_gain_CORNER.txt.
VCO_ALL_TAPS := build/vco_gain/pll.toml
$(VCO_ALL_TAPS): $(CONFIG)
	mkdir -p $(@D)
	sed -e 's#bench/vco.py"#bench/vco.py --all-taps"#' $(CONFIG) > $@
	grep -q 'bench/vco.py --all-taps"' $@

.PHONY: vco_gain
vco_gain: $(VCO_ALL_TAPS)
	rm -rf build/vco_gain/$(CORNER)
	{ echo "# make vco_gain CORNER=$(CORNER): signoff sim $(VCO_ALL_TAPS) vco --corner $(CORNER) --out build/vco_gain/$(CORNER) (schematic, every code at the four vset taps, commit $$(git rev-parse --short HEAD), $$(date +%F))"; \
	  status=0; \
	  signoff sim $(VCO_ALL_TAPS) vco --corner $(CORNER) --out build/vco_gain/$(CORNER) 2>&1 || status=$$?; \
	  cat build/vco_gain/$(CORNER)/spec/vco/$(CORNER)/command.log 2>&1 || status=1; \
	  exit $$status; } \
	  | tee doc/runs/vco_gain_$(CORNER).txt

# The oscillator's fixed-code drift at tt from -40 C to 125 C and the step each grid channel holds, recorded in doc/runs/vco_drift.txt
.PHONY: drift
drift: all $(PACKAGES) $(VCO_ALL_TAPS)
	rm -rf build/drift
	{ echo "# make drift (schematic, the vco bench at tt at 25, -40 and 125 C, $$(date +%F))"; \
	  for temp in 25 -40 125; do \
	    at=$$([ $$temp = 25 ] || echo "--at temp=$$temp "); \
	    echo "# BENCH_JOBS=2 signoff sim $(VCO_ALL_TAPS) vco --corner tt $$at--out build/drift/$$temp"; \
	    BENCH_JOBS=2 signoff sim $(VCO_ALL_TAPS) vco --corner tt $$at--out build/drift/$$temp 2>&1; \
	  done; \
	  tables=$$(for temp in 25 -40 125; do echo --table $$temp build/drift/$$temp/spec/vco/*/vco_table.csv; done); \
	  echo "# $(PYTHON) bench/drift.py" $$tables; \
	  $(PYTHON) bench/drift.py $$tables 2>&1; } \
	  | tee doc/runs/vco_drift.txt

# Every bench with the wire load of every net doubled to 0.30 fF, at tt, ss and ff, each bench's record with
# its failures in doc/runs/wireload_BENCH.txt. make -j3 wireload runs three benches at a time.
WIRE_BENCHES := loop_tran loop_model vco mmd pump
WIRE_TARGETS := $(addprefix wireload-,$(WIRE_BENCHES))
.PHONY: wireload $(WIRE_TARGETS)
wireload: $(WIRE_TARGETS)
	failed=$$(cd build/wireload && ls *.failed 2>/dev/null | sed 's/\.failed$$//'); \
	if [ -n "$$failed" ]; then echo "wire-load runs that failed: $$failed"; exit 1; fi

$(WIRE_TARGETS): wireload-%: all $(PACKAGES)
	mkdir -p build/wireload
	out=build/wireload/$*; rm -rf $$out $$out.failed; \
	{ echo "# BENCH_JOBS=2 signoff sim $(CONFIG) $* --corner tt,ss,ff --at cwire=0.3f --out $$out, from make wireload (schematic, commit $$(git rev-parse --short HEAD), $$(date +%F))"; \
	  BENCH_JOBS=2 $(SIM) $* --corner tt,ss,ff --at cwire=0.3f --out $$out 2>&1 || touch $$out.failed; \
	  for log in $$out/spec/$*/*/command.log; do echo "# $$log"; cat $$log; done 2>&1 || touch $$out.failed; } \
	  | tee doc/runs/wireload_$*.txt

# The logic bench around the typical loop model, with the Icarus reset test
.PHONY: logic
logic:
	$(SIM) $@ --corner tt

# The flow bench: the logic through the stock ASAP7 OpenROAD flow, OpenSTA at slow and fast, and power at
# typical on the logic bench's activity. Its record, failures too, goes to doc/runs/flow_bench.txt.
FLOW_HOME ?= /opt/orfs/flow
FLOW_OUT ?= build/flow
FLOW_RESULTS = $(wildcard $(FLOW_OUT)/spec/flow/*/orfs/results/asap7/bedframe_pll_ctrl/base)
.PHONY: flow_run routed_plot
flow_run:
	rm -rf $(FLOW_OUT)
	{ echo "# BENCH_JOBS=2 signoff sim $(CONFIG) flow --out $(FLOW_OUT), from make flow_run (routed logic, commit $$(git rev-parse --short HEAD), $$(date +%F))"; \
	  status=0; \
	  BENCH_JOBS=2 $(SIM) flow --out $(FLOW_OUT) 2>&1 || status=$$?; \
	  echo "# full figure list from the bench's own output"; \
	  cat $(FLOW_OUT)/spec/flow/*/command.log 2>&1 || status=1; \
	  exit $$status; } \
	  | tee doc/runs/flow_bench.txt

# The routed logic's plot from the GDS of the last make flow_run, drawn with KLayout's Python module
routed_plot:
	test -f "$(FLOW_RESULTS)/6_final.gds"
	$(PYTHON_EXE) doc/plots/routed_logic.py $(FLOW_RESULTS)/6_final.gds doc/plots/routed_logic.png

# The datasheet, the README's results and the tuning and lock plots from one sign-off run folder, e.g.
# make datasheet RUN=/tmp/ci/build/signoff/pll RUN_NAME="clean-clone CI run of commit 49a9b26 on 2 cores"
RUN ?= build/signoff/pll
.PHONY: datasheet
datasheet: $(PACKAGES)
	test -n '$(RUN_NAME)' || { echo "RUN_NAME must name the run" >&2; exit 1; }
	$(PYTHON) doc/tables/datasheet.py $(RUN) '$(RUN_NAME)'
	$(PYTHON) doc/plots/tuning.py $(RUN)/spec/vco/tt/vco_table.csv doc/plots/tuning_tt.png \
	  "tt, window ends, $(RUN_NAME) (schematic)"
	$(PYTHON) doc/plots/lock.py $(RUN)/spec/loop_tran/tt doc/plots/lock_tt.png "tt, $(RUN_NAME) (schematic, stand-ins)"

# Every bench at every corner, recorded with its failures in doc/runs/corners.txt
corners: all
	$(SIM) vco mmd pump loop_tran --corner tt,ss,ff --out build/signoff/corners | tee doc/runs/corners.txt

clean:
	rm -rf build
