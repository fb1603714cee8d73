"""Design budgets, and the operating assumptions of the equations and decks."""

# The logic samples DOUT at the CLK edge 2.4 ns after SAE. Its DOUT path at the slow corner
# (OpenSTA on the routed trim_sar, `make flow`) takes 0.41 ns through the input buffer and
# 0.35 ns of setup, with 0.2 ns of clock uncertainty and the capture clock 0.10 ns early.
SAMPLE_AFTER_SAE_NS = 2.4
LOGIC_INPUT_NS = 0.41
LOGIC_SETUP_NS = 0.35
CLOCK_MARGIN_NS = 0.30

BUDGETS = {
    # untrimmed offset sigma at tt, mV, of which offset_rest_mv is left to the unsized devices
    "offset_mv": 8.5,
    "offset_rest_mv": 2.0,

    # trim at 25 C: the largest step at every process and supply corner, and code 15 in sigmas
    # of the untrimmed offset at the slowest corner
    "step_mv": 5.0,
    "range_sigma": 4.5,

    # with the 25 C code at -40 and 105 C: half a step plus the search error, plus the drift of
    # the trim over the full code range, plus the offset's own drift, mV
    "drift_mv": 6.0,
    "search_error_mv": 1.0,

    # SAE to DOUT at a 50 mV split, schematic, ss at 1.62 V, -40 and 105 C, ns
    "delay_ns": 0.90,

    # a 0.1 mV split about the trip point moves DOUT before the logic samples it, ss, -40 C, ns
    "decision_ns": SAMPLE_AFTER_SAE_NS - LOGIC_INPUT_NS - LOGIC_SETUP_NS - CLOCK_MARGIN_NS,

    # SAE is low for 2.8 ns of each cycle; X, Y, TP, TQ and the tail must have settled within
    # 2 % in the first 1.0 ns of it, so that a late SAE edge still finds them reset.
    "reset_ns": 1.0,

    # read energy of the column at tt, worst of codes 0 and +-15, schematic, fJ
    "energy_fj": 360.0,
    # The energy row counts a code only when its reads at a 50 mV split are correct, so code 15
    # must move the trip less than that, with a step to spare, mV.
    "far_code_mv": 45.0,

    # VDDV within 2 % by the end of the first precharge after PD falls, ss at both ends, ns
    "wake_ns": 1.8,
    # VDDV below VDD at the average read current, and its dip while sensing and in the reset, mV
    "droop_mv": 40.0,
    "dip_mv": 40.0,
    # header and level shifter of one column in power-down, ff, 1.98 V, 105 C, nA
    "leakage_na": 50.0,

    # input pair overdrive at the start of integration, at the chosen corner, V
    "overdrive_min_v": 0.15,
    "overdrive_max_v": 0.20,
}

# Operating assumptions
SPLIT_V = 0.050
SMALL_SPLIT_V = 1e-4
READ_ENERGY_FJ = 400.0       # the specification's limit, for the droop's average current
READ_PERIOD_NS = 5.0
TRIM_CODES = 15
BITLINE_FF = 60
SOURCE_OHM = {"bitline": "2k", "control": "1k", "word_line": "100"}

# Estimated loads of the flow's own equations, fF
LOADS = {
    "x_wire": 1.0,
    "tp_wire": 2.0,          # 1 fF in sa_latch and 1 fF in trim_array
    "tail_wire": 1.0,
    "saei_wire": 2.0,
    "vddv_wire": 15.0,       # column strap and power_gate wire estimates
}

# Share of the tail current that flows through the restoring pfet while the latch regenerates.
CROWBAR_SHARE = 0.5

DECAP_WIDTH = 4.4            # um, the column pitch less spacing
RESET_L = 0.15
