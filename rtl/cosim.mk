# mash3 as a shared library for ngspice d_cosim, one library per channel word
#   make cosim                                     16 + 1/3, for the loop bench
#   make cosim COSIM_N_INT=12 COSIM_N_FRAC=13421773  another channel (12.8)

COSIM_N_INT  ?= 16
COSIM_N_FRAC ?= 5592405
COSIM_DIR    := build/cosim
COSIM_LIB    := $(COSIM_DIR)/mash3_$(COSIM_N_INT)_$(COSIM_N_FRAC).so
COSIM_WORK   := $(COSIM_DIR)/work_$(COSIM_N_INT)_$(COSIM_N_FRAC)
COSIM_RTL    := rtl/mash3.sv rtl/mash3_cosim.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# vlnggen exits 0 even when Verilator fails, and names its output after the first .v
# argument (".so" for SystemVerilog sources), so the library is checked and renamed here.
# The work folder is emptied first because vlnggen refuses to run beside an old inputs.h.
$(COSIM_LIB): $(COSIM_RTL) rtl/cosim.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && TMPDIR=/tmp ngspice -n vlnggen -- --top-module mash3_cosim \
	  -GN_INT=$(COSIM_N_INT) -GN_FRAC=$(COSIM_N_FRAC) $(abspath $(COSIM_RTL)) > build.log 2>&1 \
	  || { cat build.log; exit 1; }
	@test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/build.log; echo "vlnggen made no library for $@"; exit 1; }
	mv $(COSIM_WORK)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)
