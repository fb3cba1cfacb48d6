# tdc_ctrl on the stock sky130hd flow (DESIGN_CONFIG of $FLOW_HOME/Makefile)

CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tdc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(CTRL_ROOT)/rtl/*.sv))
ifeq ($(VERILOG_FILES),)
  $(error no RTL under $(CTRL_ROOT)/rtl)
endif
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/tdc_ctrl.sdc

# the flow repairs both corners that are timed afterwards
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# 31 pins and about 1500 um2 of cells after repair
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
