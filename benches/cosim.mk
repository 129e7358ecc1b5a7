# Icarus images of the co-simulated benches, loaded by d_cosim in benches/macro.sp and benches/flag.sp

IVERILOG ?= iverilog

COSIM_IMAGES := build/macro_tb.vvp build/flag_tb.vvp

.PHONY: cosim
cosim: $(COSIM_IMAGES)

build/macro_tb.vvp: benches/macro_tb.sv rtl/alsrep_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s macro_tb -o $@ $^

build/flag_tb.vvp: benches/flag_tb.sv rtl/alsrep_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s flag_tb -o $@ $^
