# Stock OpenROAD flow on sky130_fd_sc_hd for one of the macro's logic blocks.
# scripts/flow.py sets DESIGN_NAME, ODIRAM_ROOT and WORK_HOME.
export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM = sky130hd

export VERILOG_FILES = $(ODIRAM_ROOT)/rtl/$(DESIGN_NAME).sv
export SDC_FILE = $(ODIRAM_ROOT)/flow/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND = slang

# Each block holds a hundred to two hundred cells with its port buffers; a fixed die of
# 120 um leaves room for them and for the power grid's stripes, 27 um apart, over the rows.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.45

# The macro runs from 1.62 to 1.98 V and 0 to 85 C: slow is ss at 1.60 V and 100 C,
# fast ff at 1.95 V and -40 C, the kit's Liberty corners that enclose that range.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export OR_SEED = 1
