# mk/cosim.mk: the accumulator as an ngspice XSPICE d_cosim model, and its test.
#
# Build one channel's model (Verilator, through ngspice's own vlnggen script):
#
#   make -f mk/cosim.mk COSIM_DIR=<dir> P=11 FRAC=1045221 G=40168 [DTC_LAG=0] [R_RST=0 E_RST=0]
#
#   COSIM_DIR  where the model is built: a run folder outside the source tree, or under its
#              build/ (which git ignores), as signoff's run folders are.
#              One folder per channel and per run: models of different channels never
#              share one.
#   P          integer part, 8 ... 12 (P = 12 only with FRAC = 0)
#   FRAC       20-bit fraction, round(f * 2^20); 0 for an integer channel
#   G          DTC gain in codes per modulus step (S / LSB), 8.8 fixed point: round(g * 256)
#   DTC_LAG    1 if the MMD applies a new p one fb cycle later than planned (see rtl/accum.sv)
#   R_RST      r at reset, 0 ... 2^20 - 1 (a preset start; 0 by default)
#   E_RST      the DTC code's error feedback at reset, 0 ... 2^12 - 1 (0 by default)
#
# It leaves $(COSIM_DIR)/accum.so. In a deck (d_cosim maps node lists MSB first):
#
#   abr_fb  [fb rstn ref] [fb_d rstn_d ref_dg] abr
#   .model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
#   aacc [fb_d rstn_d ref_dg] [p2_d p1_d p0_d dtc7_d ... dtc0_d] accm
#   .model accm d_cosim simulation="<COSIM_DIR>/accum.so" delay=150e-12
#   adbr [p2_d ... dtc0_d] [p2 ... dtc0] dbr
#   .model dbr dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12
#
# (rstn is the active-low reset, a voltage source; delay = 150 ps stands for the flop and
# the small logic after fb's edge.)
#
# Other targets: cosim-clean (removes COSIM_DIR's build), test-accum (the accumulator's
# self-checking test, Verilator; exits non-zero on a failure; builds in TEST_DIR).

COSIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
COSIM_SRC  := $(COSIM_ROOT)/rtl/accum.sv $(COSIM_ROOT)/rtl/dtc_sync.sv $(COSIM_ROOT)/rtl/accum_cosim.sv
P       ?= 11
FRAC    ?= 1045221
G       ?= 40168
DTC_LAG ?= 0
R_RST   ?= 0
E_RST   ?= 0
TEST_DIR ?= /tmp/ruftxsynth-test-accum
# Never -march=native (the project's known traps).
COSIM_VFLAGS := -Wall --top-module accum_cosim -GP=$(P) -GFRAC=$(FRAC) -GG=$(G) -GDTC_LAG=$(DTC_LAG) \
                -GR_RST=$(R_RST) -GE_RST=$(E_RST)

.PHONY: cosim cosim-clean test-accum cosim-check-dir

cosim: cosim-check-dir
	@mkdir -p $(COSIM_DIR)
	@echo "P=$(P) FRAC=$(FRAC) G=$(G) DTC_LAG=$(DTC_LAG) R_RST=$(R_RST) E_RST=$(E_RST)" > $(COSIM_DIR)/accum.params.new
	@if [ -f $(COSIM_DIR)/accum.so ] && cmp -s $(COSIM_DIR)/accum.params.new $(COSIM_DIR)/accum.params \
	    && [ -z "$$(find $(COSIM_SRC) -newer $(COSIM_DIR)/accum.so)" ]; then \
	    echo "cosim: $(COSIM_DIR)/accum.so is up to date"; rm -f $(COSIM_DIR)/accum.params.new; \
	else \
	    rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $(COSIM_DIR)/accum.so && \
	    cd $(COSIM_DIR) && ngspice -n vlnggen -- $(COSIM_VFLAGS) $(COSIM_SRC) < /dev/null > accum.build.log 2>&1; \
	    if [ -f $(COSIM_DIR)/.so ]; then mv $(COSIM_DIR)/.so $(COSIM_DIR)/accum.so && \
	        mv $(COSIM_DIR)/accum.params.new $(COSIM_DIR)/accum.params && \
	        echo "cosim: built $(COSIM_DIR)/accum.so ($$(cat $(COSIM_DIR)/accum.params))"; \
	    else echo "cosim: build failed, see $(COSIM_DIR)/accum.build.log"; tail -20 $(COSIM_DIR)/accum.build.log; exit 1; fi; \
	fi

# vlnggen names the library after the first *.v argument; with SystemVerilog sources only
# it writes ".so", which the rule above renames. ngspice runs it with -n: a run folder's
# .spiceinit that sets sourcepath would hide ngspice's scripts folder, where vlnggen lives.
cosim-check-dir:
	@if [ -z "$(COSIM_DIR)" ]; then echo "cosim: set COSIM_DIR=<run folder outside the source tree>"; exit 1; fi
	@case "$(abspath $(COSIM_DIR))/" in "$(COSIM_ROOT)/build/"*) ;; "$(COSIM_ROOT)/"*) \
	    echo "cosim: COSIM_DIR=$(COSIM_DIR) lies inside the source tree $(COSIM_ROOT) (only build/ is allowed)"; exit 1;; esac

cosim-clean: cosim-check-dir
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/accum.so $(COSIM_DIR)/accum.params $(COSIM_DIR)/accum.build.log

test-accum:
	@mkdir -p $(TEST_DIR)
	cd $(TEST_DIR) && verilator --binary -Wall -Wno-fatal --top-module test_accum \
	    -o test_accum $(COSIM_ROOT)/rtl/accum.sv $(COSIM_ROOT)/tests/test_accum.sv > build.log 2>&1 \
	    || { tail -30 build.log; exit 1; }
	$(TEST_DIR)/obj_dir/test_accum
