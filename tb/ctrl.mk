# Control logic build and directed test

CTRL_BUILD := build/ctrl
CTRL_RTL := \
	rtl/mikshape_sequencer.sv \
	rtl/mikshape_dwa.sv \
	rtl/mikshape_sar2.sv \
	rtl/mikshape_code.sv \
	rtl/mikshape_ctrl.sv
CTRL_TB := tb/ctrl_directed_tb.sv tb/ctrl_dut.svh
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: ctrl-vvp ctrl-test logic-test

ctrl-vvp: $(CTRL_BUILD)/mikshape_ctrl.vvp

$(CTRL_BUILD)/mikshape_ctrl.vvp: $(CTRL_RTL)
	@mkdir -p $(CTRL_BUILD)
	$(IVERILOG) -g2012 -Wall -s mikshape_ctrl -o $@ $(CTRL_RTL)

$(CTRL_BUILD)/ctrl_directed_tb.vvp: $(CTRL_RTL) $(CTRL_TB)
	@mkdir -p $(CTRL_BUILD)
	$(IVERILOG) -g2012 -Wall -Itb -s ctrl_directed_tb -o $@ $(CTRL_RTL) tb/ctrl_directed_tb.sv

# vvp exits with 0 whatever the test found, so the summary line decides.
ctrl-test: $(CTRL_BUILD)/ctrl_directed_tb.vvp
	$(VVP) -n $< | tee $(CTRL_BUILD)/ctrl_directed.log
	@tail -n 1 $(CTRL_BUILD)/ctrl_directed.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'

# RTL against the model's pointer memory and codes, and the reset test
logic-test:
	python3 tb/logic.py
