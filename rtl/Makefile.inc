# conv_ctrl: Icarus image for ngspice d_cosim, and a Yosys synthesis check

IVERILOG ?= iverilog
YOSYS ?= yosys

RTL_SOURCES := rtl/conv_ctrl.sv
RTL_OUTPUTS := build/rtl/conv_ctrl.vvp build/rtl/conv_ctrl.synth.log

.PHONY: rtl

rtl: $(RTL_OUTPUTS)

build/rtl/conv_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s conv_ctrl -o $@ $^

# fails on any latch or logic loop
build/rtl/conv_ctrl.synth.log: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $@.part -p 'read_slang $^; synth -top conv_ctrl; check -assert; select -assert-none t:$$_DLATCH_*' && mv $@.part $@
