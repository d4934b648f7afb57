IVERILOG ?= iverilog
BUILD := build

.PHONY: rtl

rtl: $(BUILD)/rtl/trim_ctrl.vvp

$(BUILD)/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<
