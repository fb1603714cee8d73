* two_cells.v through the converter, CLK and RST_N driven, A held low and B high
.subckt pair_held VDD_AO VSS CLK RST_N
vhold_a A VSS 0
vhold_b B VDD_AO 0
xflop CLK mid RST_N VSS VSS VDD_AO VDD_AO Q sky130_fd_sc_hd__dfrtp_1
xgate A B VSS VSS VDD_AO VDD_AO mid sky130_fd_sc_hd__nand2_1
.ends pair_held
