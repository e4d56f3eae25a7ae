# Conversion controller compiled for ngspice's Icarus shim (d_cosim, simulation="ivlng")

BUILD ?= build
IVERILOG ?= iverilog

$(BUILD)/rtl/ensora_ctrl.vvp: rtl/ensora_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ensora_ctrl -o $@ $<
