# Control logic: synthesis to sky130_fd_sc_hd cells and the SPICE netlist

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CTRL_BUILD ?= build/ctrl
CTRL_RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: ctrl

ctrl: $(CTRL_BUILD)/tdc_ctrl.spice

# Yosys gets a short TMPDIR because abc hangs when the path is long.
$(CTRL_BUILD)/tdc_ctrl.v $(CTRL_BUILD)/tdc_ctrl.json &: $(CTRL_RTL) scripts/synth_ctrl.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp CTRL_NETLIST=$(CTRL_BUILD)/tdc_ctrl.v.part CTRL_JSON=$(CTRL_BUILD)/tdc_ctrl.json.part \
	  yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl
	mv $(CTRL_BUILD)/tdc_ctrl.v.part $(CTRL_BUILD)/tdc_ctrl.v
	mv $(CTRL_BUILD)/tdc_ctrl.json.part $(CTRL_BUILD)/tdc_ctrl.json

$(CTRL_BUILD)/tdc_ctrl.spice: $(CTRL_BUILD)/tdc_ctrl.json scripts/json_to_spice.py
	python3 scripts/json_to_spice.py $< -o $@
