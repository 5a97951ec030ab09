# The logic (rtl/, top synth_logic) through the stock ORFS asap7 flow. benches/flow.py runs it with
# FLOW_SRC at the project's root and WORK_HOME in the bench's run folder.
export PLATFORM         = asap7
export DESIGN_NAME      = synth_logic
export DESIGN_NICKNAME  = ruftxsynth_logic

# The files mk/logic.mk compiles, read by yosys's built-in slang front end
export VERILOG_FILES    = $(addprefix $(FLOW_SRC)/rtl/,synth_logic.sv regs.sv seq.sv fb_meas.sv \
                          lock_detect.sv lms.sv fb_gray.sv fb_sync.sv rst_sync.sv accum.sv dtc_sync.sv)
export SYNTH_HDL_FRONTEND = slang
# Adders and the DTC code's multiplier for speed: no full-adder cells mapped ahead of ABC (they
# would fix ripple chains that ABC cannot restructure), a Booth multiplier, and ABC aimed at fb's
# period, the tighter of the two clocks
export ADDER_MAP_FILE   =
export SYNTH_ARGS       = -booth
export ABC_CLOCK_PERIOD_IN_PS = 1250
export SDC_FILE         = $(FLOW_SRC)/flow/constraint.sdc

# Synthesis at the slow corner; placement, tree and routing repair at slow and fast
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)
# 20 ps of hold margin: the judge's 5 % early derate and the extraction after routing eat some
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# A small block of about two thousand cells: a square core at 40 % so that routing is short
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.50

# Keep the run short: no last-gasp repair rounds
export SKIP_LAST_GASP   = 1
