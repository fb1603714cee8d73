// Trim search of the eight sense-amplifier columns.
//
// We run one successive approximation per column over u = v + 16, where v = (-1)^TS * TM.
// Each trial code is held while the columns fire IGNORED_FIRES times and then VOTES more times,
// and a bit stays set when the majority of the counted fires says the code is still too low.
// DOUT goes straight into a register and is judged one edge later. CAL adds half a step in the
// column, so the first code above the last low trial is the nearest code, and it is written
// only once PD is known to have stayed low past the last sample. The 40 code bits also form a
// shift register (TRIM_SHIFT, TRIM_DI, TRIM_DO), and a shift always wins over a search. TRIM_SHIFT
// and TRIM_DI are registered first, so the codes move one edge after the edge that takes a high
// TRIM_SHIFT, and CAL_DONE falls at that edge, one edge before they move.

`timescale 1ns / 1ps

module trim_sar #(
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

    if (VOTES < 1 || VOTES % 2 == 0 || IGNORED_FIRES < 1 || WAKE_CYCLES < 1) begin : bad_parameters
        $error("trim_sar needs an odd VOTES, and IGNORED_FIRES and WAKE_CYCLES of at least 1");
    end

    // Edges per decision, for the ignored fires, the VOTES counted fires and the judgement.
    // The first ignored fire may see a code that is still decoding. The second keeps a DOUT
    // that resolves after its capture edge harmless, because the register then still holds
    // the answer of a fire on the same, settled code.
    localparam int SLOTS = IGNORED_FIRES + VOTES + 1;
    localparam int SLOT_BITS = $clog2(SLOTS);
    localparam int COUNT_BITS = $clog2(VOTES + 1);
    localparam int WAKE_BITS = $clog2(WAKE_CYCLES + 1);

    // The last sample is registered one edge before the final decision. PD reaches us two
    // edges after that sample, or three if it rises right at it, so the write waits two
    // edges after the decision.
    localparam int COMMIT_WAIT = 2;

    localparam int CHAIN_BITS = 40;

    logic                        reset_meta_n, reset_n;
    logic                        pd_meta, pd_sync;
    logic [WAKE_BITS-1:0]        wake_count;
    logic                        cal_start_sample, cal_start_last, request;
    logic [7:0]                  dout_sample;
    logic                        settling;
    logic                        settle_count;
    logic [4:0]                  probe;
    logic [SLOT_BITS-1:0]        slot;
    logic [7:0][COUNT_BITS-1:0]  ones;
    logic [7:0][4:0]             trial;
    logic [7:0]                  code_sign;
    logic [7:0][3:0]             code_magnitude;
    logic                        shift_sample, shift_in, shifting;
    logic [5:0]                  shift_count;
    logic [CHAIN_BITS-1:0]       chain, chain_shifted;

    logic asked, ready, start, write;

    // A shift edge is one where shift_sample is high and the codes move. A CAL_START registered
    // at a shift edge is not a request. A shift edge also drops a
    // pending request and takes priority over a start or a write below, so a search that was
    // under way never writes over a load.
    assign asked = cal_start_sample && !cal_start_last && !shifting;
    assign ready = wake_count == WAKE_BITS'(WAKE_CYCLES) && !pd_sync;
    assign start = (request || asked) && ready && !CAL && !settling;
    assign write = settling && !pd_sync && settle_count == 1'(COMMIT_WAIT - 1);

    function automatic logic [4:0] sign_magnitude(input logic [4:0] u);
        return u[4] ? {1'b0, u[3:0]} : {1'b1, 4'(-u[3:0])};
    endfunction

    function automatic logic [4:0] rounded(input logic [4:0] last_low);
        return last_low == 5'd31 ? 5'd31 : last_low + 5'd1;
    endfunction

    // Reset synchroniser. RST_N clears every register at once but is released to them
    // only at a CLK edge, so the release is timed like any other register path.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta_n <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n <= reset_meta_n;
        end
    end

    // PD synchroniser and wake count. Both flops reset high, so after reset we wait out the
    // wake count as after a power-down.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
            wake_count <= '0;
        end else begin
            pd_meta <= PD;
            pd_sync <= pd_meta;
            if (pd_sync)
                wake_count <= '0;
            else if (wake_count != WAKE_BITS'(WAKE_CYCLES))
                wake_count <= wake_count + 1'b1;
        end
    end

    // Input registers
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            cal_start_sample <= 1'b0;
            dout_sample <= '0;
            shift_sample <= 1'b0;
            shift_in <= 1'b0;
        end else begin
            cal_start_sample <= CAL_START;
            dout_sample <= DOUT;
            shift_sample <= TRIM_SHIFT;
            shift_in <= TRIM_DI;
        end
    end

    // Calibration request
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            cal_start_last <= 1'b0;
            request <= 1'b0;
        end else begin
            cal_start_last <= cal_start_sample;
            if (start || shift_sample)
                request <= 1'b0;
            else if (asked && !CAL && !settling)
                request <= 1'b1;
        end
    end

    // Search. A slot counts the edges since the trial was applied. The samples registered up
    // to slot IGNORED_FIRES are ignored, and the next VOTES are counted.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            CAL <= 1'b0;
            settling <= 1'b0;
            settle_count <= 1'b0;
            probe <= '0;
            slot <= '0;
            ones <= '0;
            trial <= '0;
        end else if (shift_sample) begin
            CAL <= 1'b0;
            settling <= 1'b0;
        end else if (start) begin
            CAL <= 1'b1;
            probe <= 5'b10000;
            slot <= '0;
            ones <= '0;
            for (int c = 0; c < 8; c++)
                trial[c] <= 5'b10000;
        end else if (CAL) begin
            if (pd_sync) begin
                CAL <= 1'b0;
            end else if (slot == SLOT_BITS'(SLOTS - 1)) begin
                slot <= '0;
                probe <= probe >> 1;
                for (int c = 0; c < 8; c++) begin
                    ones[c] <= '0;
                    if (int'(ones[c]) + int'(dout_sample[c]) <= VOTES / 2)
                        trial[c] <= (trial[c] & ~probe) | (probe >> 1);
                    else
                        trial[c] <= trial[c] | (probe >> 1);
                end
                if (probe[0]) begin
                    CAL <= 1'b0;
                    settling <= 1'b1;
                    settle_count <= 1'b0;
                end
            end else begin
                slot <= slot + 1'b1;
                if (slot > SLOT_BITS'(IGNORED_FIRES))
                    for (int c = 0; c < 8; c++)
                        ones[c] <= ones[c] + dout_sample[c];
            end
        end else if (settling) begin
            // Any PD seen here abandons the search before the write
            if (pd_sync || settle_count == 1'(COMMIT_WAIT - 1))
                settling <= 1'b0;
            else
                settle_count <= 1'b1;
        end
    end

    // Serial chain over the code registers, column 0 at the TRIM_DO end and each column's
    // sign ahead of its magnitude, MSB first. A bit shifted in leaves first on a later shift.
    for (genvar c = 0; c < 8; c++) begin : link
        assign chain[CHAIN_BITS - 1 - 5*c -: 5] = {code_sign[c], code_magnitude[c]};
    end
    assign chain_shifted = {chain[CHAIN_BITS-2:0], shift_in};
    assign TRIM_DO = chain[CHAIN_BITS-1];

    // Code registers. CAL_DONE rises again one edge after a shift only when the shifts since the
    // last write add up to whole codes.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            code_sign <= '0;
            code_magnitude <= '0;
            shifting <= 1'b0;
            shift_count <= '0;
        end else begin
            shifting <= shift_sample;
            if (shift_sample) begin
                shift_count <= shift_count == 6'(CHAIN_BITS - 1) ? '0 : shift_count + 1'b1;
                for (int c = 0; c < 8; c++)
                    {code_sign[c], code_magnitude[c]} <= chain_shifted[CHAIN_BITS - 1 - 5*c -: 5];
            end else if (write) begin
                shift_count <= '0;
                for (int c = 0; c < 8; c++)
                    {code_sign[c], code_magnitude[c]} <= sign_magnitude(rounded(trial[c]));
            end
        end
    end

    // CAL_DONE takes TRIM_SHIFT straight from the port, besides shift_sample, so that it falls at
    // the edge that registers a shift, one edge before the codes move. A memory that registers
    // CAL_DONE at the edge of a read then never fires on a moving code. A write at that edge
    // still stores its codes, but CAL_DONE stays low because they are about to move.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            CAL_DONE <= 1'b0;
        else if (TRIM_SHIFT || shift_sample || start)
            CAL_DONE <= 1'b0;
        else if (write || (shifting && shift_count == '0))
            CAL_DONE <= 1'b1;
    end

    // Trial code during a search, stored code otherwise
    for (genvar c = 0; c < 8; c++) begin : column
        assign {TS[c], TM[4*c +: 4]} = CAL ? sign_magnitude(trial[c]) : {code_sign[c], code_magnitude[c]};
    end

endmodule
