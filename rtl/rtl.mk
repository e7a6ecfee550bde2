# Controller build and tests

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/carvolt_ctrl.sv
RTL_COSIM := $(RTL_BUILD)/carvolt_ctrl_cosim.vvp

.PHONY: rtl test-ctrl test-cosim

rtl: $(RTL_COSIM)

# Compile the d_cosim wrapper
# The wrapper goes first so that its timescale heads the compilation unit.
$(RTL_COSIM): rtl/carvolt_ctrl_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s carvolt_ctrl_cosim -o $@ $^

# Run the self-checking testbench
$(RTL_BUILD)/ctrl_tb.vvp: tests/ctrl_tb.sv $(RTL_SOURCES) tests/controller_expected.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I tests -s ctrl_tb -o $@ $(filter %.sv,$^)

test-ctrl: $(RTL_BUILD)/ctrl_tb.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/ctrl_tb.log
	@grep -q '^ctrl: [0-9]* passed, 0 failed$$' $(RTL_BUILD)/ctrl_tb.log

# Run the wrapper in ngspice
# The deck finds the wrapper by a path from the project root.
test-cosim: $(RTL_COSIM)
	@echo "ngspice -b tests/cases/cosim_smoke.sp"
	@$(NGSPICE) -b tests/cases/cosim_smoke.sp > $(RTL_BUILD)/cosim_smoke.log 2>&1 || true
	@grep -E ' lags by |^cosim: ' $(RTL_BUILD)/cosim_smoke.log || true
	@grep -qx 'cosim: 15 passed, 0 failed' $(RTL_BUILD)/cosim_smoke.log || \
	  { echo "cosim: the smoke deck did not pass all 15 checks, see $(RTL_BUILD)/cosim_smoke.log"; exit 1; }
