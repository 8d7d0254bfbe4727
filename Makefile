IVERILOG ?= iverilog

.PHONY: rtl logic

rtl: build/rtl/duty_cycle_fsm.vvp

# Compiled for d_cosim (simulation = "ivlng"), which loads it through libvvp
build/rtl/duty_cycle_fsm.vvp: rtl/duty_cycle_fsm.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s duty_cycle_fsm $<

logic:
	sh tests/logic/run.sh
