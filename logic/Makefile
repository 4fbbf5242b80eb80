# band_cal: the band-select logic of pilot-wake.
#   make          (here, or `make -C logic` from the root) builds what the cal bench's d_cosim
#                 loads: ../build/logic/band_cal_cosim.vvp (Icarus, simulation="ivlng")
#   make tb       runs the fsm bench (tb/band_cal_tb.sv, Icarus) and prints its figures
#                 (failures = N, wake_to_done_cycles = N); fails only if it did not finish.
#                 Its VCO takes f(code) from the model's table: FREQ_TABLE=PATH on the
#                 command line (absolute; default ../model/freq_table.txt). A table that is
#                 missing, short or does not parse is a failure
#   make check    make tb, and fails unless failures = 0
#   make reset    runs the reset test (tb/band_cal_reset_tb.sv, Icarus) and prints its
#                 figures (failures = N, ...); fails only if it did not finish
#   make reset-check  make reset, and fails unless failures = 0
#   make lint     Verilator lint of the RTL
#   make flow     band_cal through OpenROAD-flow-scripts at 750 MHz (flow/run.sh), then its
#                 sign-off timing at the slow and fast corners: slack and violations
#   make clean    removes ../build/logic
# Outputs live under build/ (ignored, never committed).

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
OUT      := $(ROOT)/build/logic
IVERILOG ?= iverilog
VVP      ?= vvp
VERILATOR ?= verilator

RTL      := $(ROOT)/logic/rtl/band_cal.sv
COSIM    := $(ROOT)/logic/rtl/band_cal_cosim.sv
TB       := $(ROOT)/logic/tb/band_cal_tb.sv
RESET_TB := $(ROOT)/logic/tb/band_cal_reset_tb.sv
# the fsm bench's frequency table: moved on the command line only (not by the environment)
FREQ_TABLE := $(ROOT)/model/freq_table.txt

.PHONY: all tb check reset reset-check lint flow clean
all: $(OUT)/band_cal_cosim.vvp

$(OUT)/band_cal_cosim.vvp: $(RTL) $(COSIM) $(lastword $(MAKEFILE_LIST))
	@mkdir -p $(OUT)
	$(IVERILOG) -g2012 -Wall -s band_cal_cosim -o $@ $(RTL) $(COSIM)

$(OUT)/band_cal_tb.vvp: $(RTL) $(TB) $(lastword $(MAKEFILE_LIST))
	@mkdir -p $(OUT)
	$(IVERILOG) -g2012 -Wall -s band_cal_tb -o $@ $(RTL) $(TB)

$(OUT)/band_cal_reset_tb.vvp: $(RTL) $(RESET_TB) $(lastword $(MAKEFILE_LIST))
	@mkdir -p $(OUT)
	$(IVERILOG) -g2012 -Wall -s band_cal_reset_tb -o $@ $(RTL) $(RESET_TB)

tb: $(OUT)/band_cal_tb.vvp
	$(VVP) -n $< +freq_table=$(FREQ_TABLE) > $(OUT)/band_cal_tb.log; rc=$$?; cat $(OUT)/band_cal_tb.log; \
	  [ $$rc -eq 0 ] && grep -q '^failures = [0-9]' $(OUT)/band_cal_tb.log

check: tb
	@grep -q '^failures = 0$$' $(OUT)/band_cal_tb.log || { echo "band_cal_tb: failures"; exit 1; }

reset: $(OUT)/band_cal_reset_tb.vvp
	$(VVP) -n $< > $(OUT)/band_cal_reset_tb.log; rc=$$?; cat $(OUT)/band_cal_reset_tb.log; \
	  [ $$rc -eq 0 ] && grep -q '^failures = [0-9]' $(OUT)/band_cal_reset_tb.log

reset-check: reset
	@grep -q '^failures = 0$$' $(OUT)/band_cal_reset_tb.log || { echo "band_cal_reset_tb: failures"; exit 1; }

flow:
	$(ROOT)/logic/flow/run.sh

lint:
	$(VERILATOR) --lint-only -Wall $(RTL)

clean:
	rm -rf $(OUT)
