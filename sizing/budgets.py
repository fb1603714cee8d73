"""Design budgets and the load estimates that the equations assume."""

BUDGETS = {
    # untrimmed offset sigma at tt, mV
    "offset_mv": 7.7,
    "offset_pair_mv": 6.0,
    "offset_cn_mv": 3.5,
    "offset_cp_mv": 2.5,
    "offset_rest_mv": 2.0,

    # trim step of one code, mV
    "step_tt_mv": 3.0,
    "step_tt_tolerance_mv": 0.2,
    "step_min_mv": 2.5,
    "step_max_mv": 3.5,

    # resolve delay at ss, -40 C, 1.62 V, ns
    "delay_ns": 0.80,

    # SAE is low for 2.8 ns of each cycle; the latch nodes must be back within 2 % of VDDV in the
    # first 1.0 ns of it, so that a late SAE edge still finds them reset.
    "reset_ns": 1.0,

    # energy per read at tt, fJ
    "energy_fj": 150.0,
    "sae_energy_fj": 45.0,

    # power gate
    "wake_ns": 1.5,
    "wake_settle": 0.02,
    "droop_mv": 40.0,
    "leakage_na": 50.0,

    # DC targets
    "overdrive_min_v": 0.15,
    "overdrive_max_v": 0.20,
    "pfet_overdrive_min_v": 0.10,
}

# Operating assumptions
SPLIT_V = 0.050
READ_ENERGY_FJ = 400.0
READ_PERIOD_NS = 5.0
TRIM_CODES = 15
ELEMENTS_PER_STEP = 2        # a step is two xunit elements, so xhalf is exactly one element

# The level shifter is sized by hand in power_gate, so the header keeps what is left.
SHIFTER_LEAKAGE_NA = 10.0

# Estimated loads, fF
LOADS = {
    "x_gate": 2.0,           # set-reset latch input on X and on Y
    "x_wire": 1.0,
    "tp_wire": 3.5,          # latch side and trim array side of TP and TQ
    "tail_wire": 1.0,
    "saei_wire": 3.0,
    "vddv_other": 60.0,      # precharge, mux, buffers and n-wells on VDDV outside the latch core
}

# Stages outside the core, as fanout-of-4 inverter delays
SAE_STAGES = 2
OUTPUT_STAGES = 3
BUFFER_INPUT = (0.42, 0.84)  # nfet and pfet width of the first SAE inverter, L = 0.15

# Share of the tail current that flows through the restoring pfet while the latch regenerates.
CROWBAR_SHARE = 0.5

DECAP_WIDTH = 4.4            # um, the column pitch less spacing
RESET_L = 0.15
