# trim_sar on the kit's standard-cell SPICE, for the leakage bench

REGISTERS_BUILD := build/power
REGISTERS_GATES := build/logic/trim_sar_gates.v
REGISTERS_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
REGISTERS_SPICE := $(REGISTERS_CELLS)/spice/sky130_fd_sc_hd.spice
REGISTERS_LIBERTY := $(REGISTERS_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: registers leakage-coded
all: registers

registers: $(REGISTERS_BUILD)/trim_sar_held.spice

# The gate netlist of the reset test, with the cells as black boxes so that their pins keep
# their directions
$(REGISTERS_BUILD)/trim_sar_gates.json: $(REGISTERS_GATES)
	@mkdir -p $(@D)
	yosys -q -p "read_liberty -lib $(REGISTERS_LIBERTY); read_verilog $<; hierarchy -check -top trim_sar; \
	  write_json $@"

# CLK, RST_N, PD, CAL_START and DOUT are driven by the bench. The serial chain's inputs are held
# low, the chain idle, and any other new input stops the build until it is given a level here.
$(REGISTERS_BUILD)/trim_sar_held.spice: $(REGISTERS_BUILD)/trim_sar_gates.json benches/gates_to_spice.py
	python3 benches/gates_to_spice.py $< $@ --cells $(REGISTERS_SPICE) --top trim_sar \
	  --subckt trim_sar_held --drive CLK,RST_N,PD,CAL_START,DOUT --low TRIM_SHIFT,TRIM_DI

# The logic powered down after a calibration to codes -15 and +15, at ff, 105 C and both
# VDD_AO ends; outside CI, about 4 minutes of one core each
leakage-coded: registers
	python3 benches/leakage.py --coded --vdd-ao 1.98 --out $(REGISTERS_BUILD)/leakage_coded_198
	python3 benches/leakage.py --coded --vdd-ao 1.62 --out $(REGISTERS_BUILD)/leakage_coded_162
