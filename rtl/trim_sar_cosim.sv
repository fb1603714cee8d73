// trim_sar as the top of the Icarus image that ngspice runs through d_cosim

`timescale 1ps / 1ps

// d_cosim takes the inputs and then the outputs in this port order, each vector MSB first.
module trim_sar_cosim #(
    parameter int VOTES = 1,
    parameter int IGNORED_FIRES = 2,
    parameter int WAKE_CYCLES = 8
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CAL_START,
    input  logic        PD,
    input  logic [7:0]  DOUT,
    input  logic        TRIM_SHIFT,
    input  logic        TRIM_DI,
    output logic        CAL,
    output logic        CAL_DONE,
    output logic [7:0]  TS,
    output logic [31:0] TM,
    output logic        TRIM_DO
);

    trim_sar #(.VOTES(VOTES), .IGNORED_FIRES(IGNORED_FIRES), .WAKE_CYCLES(WAKE_CYCLES)) logic_core (.*);

endmodule
