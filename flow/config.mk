export PLATFORM = asap7
export DESIGN_NAME = fp_ctrl
export DESIGN_NICKNAME = fellowphase

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, fp_pkg.sv fp_fbcount.sv fp_regs.sv fp_band.sv fp_lock.sv \
                         fp_duty.sv fp_seq.sv fp_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis maps to the slow library, and timing repair sees both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# At 50 % utilisation the detailed router needed six passes and 6.4 minutes, so the core is left
# sparse to keep a run under 8 minutes on two cores.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# The kit's rule deck asks 25 nm beside a long M1 edge, a rule that the technology LEF does not carry.
# V1 vias are kept inside their M1 pins, and a free site on each side of a cell keeps the vias of one
# cell away from the pins of the next. The router fault's patch is anchored at the end of this
# file, so new settings go above the repair group.
export VIA_IN_PIN_MIN_LAYER = M1
export VIA_IN_PIN_MAX_LAYER = M1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair
export HOLD_SLACK_MARGIN = 20
