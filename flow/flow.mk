# Test-mode decoder through OpenROAD-flow-scripts, into build/flow

export FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT ?= /opt/pdk
FLOW_WORK := $(abspath $(BUILD))/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/ferrule_testmode/base
FLOW_CORES ?= 2
FLOW_ORFS = $(MAKE) --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES)

.PHONY: flow flow-bench

# Every run starts from an empty folder, so no report of an earlier run can be read.
flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(FLOW_ORFS) finish > $(FLOW_WORK)/flow.log 2>&1 || \
		{ tail -n 40 $(FLOW_WORK)/flow.log >&2; echo "flow: ORFS failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	cd $(FLOW_WORK) && FLOW_RESULTS=$(FLOW_RESULTS) FLOW_SDC=$(abspath flow/constraint.sdc) \
		openroad -no_init -no_splash -threads $(FLOW_CORES) -exit $(abspath flow/sta.tcl) > $(FLOW_WORK)/sta.log 2>&1 || \
		{ tail -n 40 $(FLOW_WORK)/sta.log >&2; echo "flow: STA failed, see $(FLOW_WORK)/sta.log" >&2; exit 1; }

flow-bench: flow
	python3 -m ferrule.flow $(FLOW_WORK)
