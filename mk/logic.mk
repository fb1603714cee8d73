# trim_sar: Icarus image for d_cosim, testbenches, Yosys read check

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/trim_sar.sv
LOGIC_BENCH := tests/logic
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_MODELS := $(LOGIC_CELLS)/verilog/primitives.v $(LOGIC_CELLS)/verilog/sky130_fd_sc_hd.v

# Transfer tables of one column at tt, ss and ff from the model, which the main testbench's
# columns follow (trim_transfer_tt.txt and so on in this folder)
LOGIC_TRANSFER ?= tests/cases/logic
LOGIC_TABLES = $(foreach corner,tt ss ff,+transfer_$(corner)=$(LOGIC_TRANSFER)/trim_transfer_$(corner).txt)

.PHONY: logic logic-test logic-report logic-read
all: logic
test: logic-test

logic: $(LOGIC_BUILD)/trim_sar_cosim.vvp

$(LOGIC_BUILD)/trim_sar_cosim.vvp: $(LOGIC_RTL) rtl/trim_sar_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_sar_cosim -o $@ $^

$(LOGIC_BUILD)/trim_sar_tb_votes%.vvp: $(LOGIC_RTL) $(LOGIC_BENCH)/trim_sar_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_sar_tb -P trim_sar_tb.VOTES=$* -o $@ $^

$(LOGIC_BUILD)/trim_sar_reset_tb.vvp: $(LOGIC_RTL) $(LOGIC_BENCH)/trim_sar_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_sar_reset_tb -o $@ $^

# Gate netlist on the kit's hd cells, for the reset test. The RTL's if/else turns an unknown
# condition into the else branch, so a register left out of the reset can stay hidden there.
$(LOGIC_BUILD)/trim_sar_gates.v: $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $<; synth -top trim_sar -flatten; \
	  dfflibmap -liberty $(LOGIC_LIBERTY); abc -liberty $(LOGIC_LIBERTY); opt_clean -purge; \
	  write_verilog -noattr -noexpr $@"

# Functional cell models, with 1 ps from clock to Q so that no flop sees its neighbour's new value
$(LOGIC_BUILD)/trim_sar_gates_reset_tb.vvp: $(LOGIC_BUILD)/trim_sar_gates.v $(LOGIC_BENCH)/trim_sar_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.001 -DGATES -s trim_sar_reset_tb -o $@ \
	  $< $(LOGIC_MODELS) $(LOGIC_BENCH)/trim_sar_reset_tb.sv

LOGIC_IMAGES := $(LOGIC_BUILD)/trim_sar_tb_votes1.vvp $(LOGIC_BUILD)/trim_sar_tb_votes3.vvp \
  $(LOGIC_BUILD)/trim_sar_reset_tb.vvp $(LOGIC_BUILD)/trim_sar_gates_reset_tb.vvp

# Each bench exits non-zero on a failure, so make stops on the first one.
logic-test: logic-read $(LOGIC_IMAGES)
	$(foreach image,$(LOGIC_IMAGES),$(VVP) -n $(image) $(LOGIC_TABLES) &&) true

# For signoff: the benches print their counts and exit 0 unless one could not run.
.PHONY: logic-report
logic-report: logic-read $(LOGIC_IMAGES)
	$(foreach image,$(LOGIC_IMAGES),$(VVP) -n $(image) +report $(LOGIC_TABLES) &&) true

logic-read: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/read.log -p "read_slang $<; hierarchy -check -top trim_sar; proc; check -assert"

# Resolve delay 0.1 mV from the trip, which sets the calibration timing; outside CI
.PHONY: small-input
small-input:
	python3 benches/small_input.py
