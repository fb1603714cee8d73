// Trim search of the eight sense-amplifier columns.
//
// We run one successive approximation per column over u = v + 16, where v = (-1)^TS * TM.
// While CAL is high each column fires once per CLK on the trial code shown on TS/TM, and
// a bit stays set when the majority of its VOTES fires says the code is still too low.
// CAL adds half a step in the column, so the first code above the last low trial is the
// nearest code, and it is written to the code registers only once PD is known to have
// stayed low past the last decision.

`timescale 1ns / 1ps

module trim_sar #(
    parameter int VOTES = 1,
    parameter int WAKE_CYCLES = 8
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CAL_START,
    input  logic        PD,
    input  logic [7:0]  DOUT,
    output logic        CAL,
    output logic        CAL_DONE,
    output logic [7:0]  TS,
    output logic [31:0] TM
);

    if (VOTES < 1 || VOTES % 2 == 0 || WAKE_CYCLES < 1) begin : bad_parameters
        $error("trim_sar needs an odd VOTES and a WAKE_CYCLES of at least 1");
    end

    localparam int COUNT_BITS = $clog2(VOTES + 1);
    localparam int WAKE_BITS = $clog2(WAKE_CYCLES + 1);

    // PD reaches us at edge n+2 through the synchroniser, and a PD that rises right at the
    // last sampling edge may be caught one edge late. Waiting three edges covers both.
    localparam int COMMIT_WAIT = 3;

    logic                        pd_meta, pd_sync;
    logic [WAKE_BITS-1:0]        wake_count;
    logic                        cal_start_last, request;
    logic                        settling;
    logic [1:0]                  settle_count;
    logic [4:0]                  probe;
    logic [COUNT_BITS-1:0]       vote;
    logic [7:0][COUNT_BITS-1:0]  ones;
    logic [7:0][4:0]             trial;
    logic [7:0]                  code_sign;
    logic [7:0][3:0]             code_magnitude;

    logic ready, start;

    assign ready = wake_count == WAKE_BITS'(WAKE_CYCLES) && !pd_sync;
    assign start = (request || (CAL_START && !cal_start_last)) && ready && !CAL && !settling;

    function automatic logic [4:0] sign_magnitude(input logic [4:0] u);
        return u[4] ? {1'b0, u[3:0]} : {1'b1, 4'(-u[3:0])};
    endfunction

    function automatic logic [4:0] rounded(input logic [4:0] last_low);
        return last_low == 5'd31 ? 5'd31 : last_low + 5'd1;
    endfunction

    // PD synchroniser and wake count. Both flops reset high, so after reset we wait out the
    // wake count as after a power-down, and an uneven release of RST_N cannot start a search.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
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

    // Calibration request
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cal_start_last <= 1'b0;
            request <= 1'b0;
        end else begin
            cal_start_last <= CAL_START;
            if (start)
                request <= 1'b0;
            else if (CAL_START && !cal_start_last && !CAL && !settling)
                request <= 1'b1;
        end
    end

    // Search
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CAL <= 1'b0;
            settling <= 1'b0;
            settle_count <= '0;
            probe <= '0;
            vote <= '0;
            ones <= '0;
            trial <= '0;
        end else if (start) begin
            CAL <= 1'b1;
            probe <= 5'b10000;
            vote <= '0;
            ones <= '0;
            for (int c = 0; c < 8; c++)
                trial[c] <= 5'b10000;
        end else if (CAL) begin
            if (pd_sync) begin
                CAL <= 1'b0;
            end else if (vote == COUNT_BITS'(VOTES - 1)) begin
                vote <= '0;
                probe <= probe >> 1;
                for (int c = 0; c < 8; c++) begin
                    ones[c] <= '0;
                    if (int'(ones[c]) + int'(DOUT[c]) <= VOTES / 2)
                        trial[c] <= (trial[c] & ~probe) | (probe >> 1);
                    else
                        trial[c] <= trial[c] | (probe >> 1);
                end
                if (probe[0]) begin
                    CAL <= 1'b0;
                    settling <= 1'b1;
                    settle_count <= '0;
                end
            end else begin
                vote <= vote + 1'b1;
                for (int c = 0; c < 8; c++)
                    ones[c] <= ones[c] + DOUT[c];
            end
        end else if (settling) begin
            // Any PD seen here abandons the search before the commit
            if (pd_sync || settle_count == 2'(COMMIT_WAIT - 1))
                settling <= 1'b0;
            else
                settle_count <= settle_count + 1'b1;
        end
    end

    // Code registers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CAL_DONE <= 1'b0;
            code_sign <= '0;
            code_magnitude <= '0;
        end else if (start) begin
            CAL_DONE <= 1'b0;
        end else if (settling && !pd_sync && settle_count == 2'(COMMIT_WAIT - 1)) begin
            CAL_DONE <= 1'b1;
            for (int c = 0; c < 8; c++)
                {code_sign[c], code_magnitude[c]} <= sign_magnitude(rounded(trial[c]));
        end
    end

    // Trial code during a search, stored code otherwise
    for (genvar c = 0; c < 8; c++) begin : column
        assign {TS[c], TM[4*c +: 4]} = CAL ? sign_magnitude(trial[c]) : {code_sign[c], code_magnitude[c]};
    end

endmodule
