# Test-mode decoder: d_cosim image and Icarus testbenches

BUILD ?= build
IVERILOG ?= iverilog
VVP ?= vvp

TESTMODE_BUILD := $(BUILD)/testmode
TESTMODE_RTL := rtl/ferrule_testmode.sv

.PHONY: testmode-cosim decoder-bench

$(TESTMODE_BUILD):
	mkdir -p $@

# ngspice image
# The wrapper must be the only top module, because ivlng takes its ports
# from the first top that Icarus reports.
testmode-cosim: $(TESTMODE_BUILD)/ferrule_testmode_cosim.vvp

$(TESTMODE_BUILD)/ferrule_testmode_cosim.vvp: benches/ferrule_testmode_cosim.v $(TESTMODE_RTL) | $(TESTMODE_BUILD)
	$(IVERILOG) -g2012 -Wall -s ferrule_testmode_cosim -o $@ $^

# Testbenches
$(TESTMODE_BUILD)/ferrule_testmode_tb.vvp: tb/ferrule_testmode_tb.sv $(TESTMODE_RTL) | $(TESTMODE_BUILD)
	$(IVERILOG) -g2012 -Wall -s ferrule_testmode_tb -o $@ $^

$(TESTMODE_BUILD)/ferrule_testmode_reset_tb.vvp: tb/ferrule_testmode_reset_tb.sv $(TESTMODE_RTL) | $(TESTMODE_BUILD)
	$(IVERILOG) -g2012 -Wall -s ferrule_testmode_reset_tb -o $@ $^

# Each figure line must appear exactly once, so a crash or a truncated log
# stops make instead of passing as a missing number.
decoder-bench: $(TESTMODE_BUILD)/ferrule_testmode_tb.vvp $(TESTMODE_BUILD)/ferrule_testmode_reset_tb.vvp
	$(VVP) -n $(TESTMODE_BUILD)/ferrule_testmode_tb.vvp > $(TESTMODE_BUILD)/ferrule_testmode_tb.log
	$(VVP) -n $(TESTMODE_BUILD)/ferrule_testmode_reset_tb.vvp > $(TESTMODE_BUILD)/ferrule_testmode_reset_tb.log
	@test "$$(grep -cE '^failures = [0-9]+$$' $(TESTMODE_BUILD)/ferrule_testmode_tb.log)" = 1 || \
		{ echo "decoder-bench: no single failures line in $(TESTMODE_BUILD)/ferrule_testmode_tb.log" >&2; exit 1; }
	@test "$$(grep -cE '^reset_unknowns = [0-9]+$$' $(TESTMODE_BUILD)/ferrule_testmode_reset_tb.log)" = 1 || \
		{ echo "decoder-bench: no single reset_unknowns line in $(TESTMODE_BUILD)/ferrule_testmode_reset_tb.log" >&2; exit 1; }
	@grep -E '^failures = [0-9]+$$' $(TESTMODE_BUILD)/ferrule_testmode_tb.log
	@grep -E '^reset_unknowns = [0-9]+$$' $(TESTMODE_BUILD)/ferrule_testmode_reset_tb.log
