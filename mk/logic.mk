# trim_sar: Icarus image for d_cosim, testbenches, Yosys read check

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/trim_sar.sv
LOGIC_BENCH := tests/logic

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

LOGIC_IMAGES := $(LOGIC_BUILD)/trim_sar_tb_votes1.vvp $(LOGIC_BUILD)/trim_sar_tb_votes3.vvp $(LOGIC_BUILD)/trim_sar_reset_tb.vvp

# Each bench exits non-zero on a failure, so make stops on the first one.
logic-test: logic-read $(LOGIC_IMAGES)
	$(foreach image,$(LOGIC_IMAGES),$(VVP) -n $(image) &&) true

# For signoff: the benches print their counts and exit 0 unless one could not run.
.PHONY: logic-report
logic-report: logic-read $(LOGIC_IMAGES)
	$(foreach image,$(LOGIC_IMAGES),$(VVP) -n $(image) +report &&) true

logic-read: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/read.log -p "read_slang $<; hierarchy -check -top trim_sar; proc; check -assert"
