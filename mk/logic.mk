# The logic's bench (Verilator, line coverage) and its reset test (Icarus); two build jobs.

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_DIR  ?= $(LOGIC_ROOT)/build/logic
LOGIC_RTL  := $(addprefix $(LOGIC_ROOT)/rtl/,synth_logic.sv regs.sv seq.sv fb_meas.sv \
              lock_detect.sv lms.sv fb_gray.sv fb_sync.sv rst_sync.sv accum.sv dtc_sync.sv)
LOGIC_TB   := $(LOGIC_ROOT)/tests/logic/loop_model.sv $(LOGIC_ROOT)/tests/logic/tb_logic.sv
LOGIC_JOBS ?= 2

.PHONY: logic-bench logic-reset logic-build

logic-build: $(LOGIC_DIR)/obj_dir/tb_logic

$(LOGIC_DIR)/obj_dir/tb_logic: $(LOGIC_RTL) $(LOGIC_TB)
	@mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && verilator --binary --timing --coverage-line -j $(LOGIC_JOBS) \
	    -Wno-fatal -Wno-lint -Wno-style --top-module tb_logic -o tb_logic \
	    $(LOGIC_RTL) $(LOGIC_TB) > build.log 2>&1 || { tail -30 build.log; exit 1; }

# make -f mk/logic.mk logic-bench LOGIC_DIR=<dir>: <dir>/run.log and <dir>/coverage.info
logic-bench: logic-build
	rm -f $(LOGIC_DIR)/coverage.dat $(LOGIC_DIR)/coverage.info
	cd $(LOGIC_DIR) && ./obj_dir/tb_logic +verilator+coverage+file+coverage.dat > run.log 2>&1 \
	    || { tail -30 run.log; exit 1; }
	cd $(LOGIC_DIR) && verilator_coverage --write-info coverage.info coverage.dat > cov.log 2>&1 \
	    || { cat cov.log; exit 1; }

# make -f mk/logic.mk logic-reset LOGIC_DIR=<dir>: <dir>/reset.log
logic-reset:
	@mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && iverilog -g2012 -o tb_reset.vvp -s tb_reset $(LOGIC_RTL) \
	    $(LOGIC_ROOT)/tests/logic/tb_reset.sv > reset_build.log 2>&1 \
	    || { cat reset_build.log; exit 1; }
	cd $(LOGIC_DIR) && vvp -n tb_reset.vvp > reset.log 2>&1; rc=$$?; cat reset.log; exit $$rc
