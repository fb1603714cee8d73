// Reset test of trim_sar, where no output bit may be X or Z once RST_N is asserted.
// Compiled with GATES defined, it runs on the synthesised netlist.

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD = 5.0;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        CAL_START;
    logic        PD;
    logic [7:0]  DOUT;
    logic        TRIM_SHIFT;
    logic        TRIM_DI;
    logic        CAL, CAL_DONE;
    logic [7:0]  TS;
    logic [31:0] TM;
    logic        TRIM_DO;

    trim_sar dut (.*);

    int unknown_outputs = 0;
    int samples = 0;

    initial begin
        #(PERIOD);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    task automatic sample(input string where);
        logic [42:0] outputs = {CAL, CAL_DONE, TS, TM, TRIM_DO};
        int unknown = 0;
        for (int i = 0; i < 43; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
        if (unknown != 0)
            $display("%0d unknown output bits at %0.3f ns (%s): CAL %b CAL_DONE %b TS %b TM %b TRIM_DO %b",
                     unknown, $realtime, where, CAL, CAL_DONE, TS, TM, TRIM_DO);
        unknown_outputs += unknown;
        samples++;
    endtask

    task automatic sample_cycles(input int cycles, input string where);
        repeat (cycles) begin
            @(posedge CLK);
            #0.01 sample(where);
            #1 sample(where);
        end
    endtask

    // Also catch a change between samples
    bit watching = 1'b0;

    always @(CAL or CAL_DONE or TS or TM or TRIM_DO)
        if (watching)
            #0 sample("change");

    // Column stand-in, a fixed DOUT pattern so that the search takes both branches
    logic [7:0] pattern = 8'b1010_0110;

    always @(posedge CLK)
        if (RST_N === 1'b1 && PD === 1'b0) begin
            #3.8 DOUT = pattern;
            pattern = {pattern[6:0], pattern[7] ^ pattern[5]};
        end

    initial begin
        // Every input unknown while reset is asserted, before any clock edge
        RST_N = 1'bx;
        CAL_START = 1'bx;
        PD = 1'bx;
        DOUT = 8'hxx;
        TRIM_SHIFT = 1'bx;
        TRIM_DI = 1'bx;
        #0.1 RST_N = 1'b0;
        watching = 1'b1;
        #0.1 sample("reset, before the first clock edge");
        sample_cycles(6, "reset, inputs unknown");

        // Release with known inputs, then power up and calibrate
        PD = 1'b1;
        CAL_START = 1'b0;
        DOUT = 8'h00;
        TRIM_SHIFT = 1'b0;
        TRIM_DI = 1'b0;
        sample_cycles(2, "reset, inputs known");
        RST_N = 1'b1;
        sample_cycles(10, "after reset, powered down");
        PD = 1'b0;
        sample_cycles(12, "waking");
        CAL_START = 1'b1;
        sample_cycles(1, "request");
        CAL_START = 1'b0;
        sample_cycles(22, "calibration");

        // The codes out and a pattern in, then a shift that cuts a search short
        TRIM_SHIFT = 1'b1;
        for (int k = 0; k < 40; k++) begin
            TRIM_DI = k % 3 == 1;
            sample_cycles(1, "shift");
        end
        TRIM_SHIFT = 1'b0;
        sample_cycles(2, "after a shift");
        CAL_START = 1'b1;
        sample_cycles(1, "request");
        CAL_START = 1'b0;
        sample_cycles(6, "search");
        TRIM_SHIFT = 1'b1;
        sample_cycles(40, "shift during a search");
        TRIM_SHIFT = 1'b0;
        sample_cycles(2, "after a shift");

        // Reset in the middle of a search, with the inputs going unknown at the same time
        CAL_START = 1'b1;
        sample_cycles(1, "request");
        CAL_START = 1'b0;
        sample_cycles(2, "search");
        #1.3;
        RST_N = 1'b0;
        PD = 1'bx;
        CAL_START = 1'bx;
        DOUT = 8'hxx;
        TRIM_SHIFT = 1'bx;
        TRIM_DI = 1'bx;
        #0.1 sample("reset during a search");
        sample_cycles(4, "reset during a search");

        // Reset in the middle of a shift
        PD = 1'b0;
        CAL_START = 1'b0;
        DOUT = 8'h00;
        TRIM_SHIFT = 1'b0;
        TRIM_DI = 1'b1;
        RST_N = 1'b1;
        sample_cycles(3, "after reset");
        TRIM_SHIFT = 1'b1;
        sample_cycles(9, "shift");
        #1.3;
        RST_N = 1'b0;
        TRIM_SHIFT = 1'bx;
        TRIM_DI = 1'bx;
        #0.1 sample("reset during a shift");
        sample_cycles(4, "reset during a shift");

        // Release with TRIM_SHIFT already high, so the first edges that take it are still in reset
        TRIM_SHIFT = 1'b1;
        TRIM_DI = 1'b1;
        RST_N = 1'b1;
        for (int k = 0; k < 42; k++) begin
            TRIM_DI = k % 4 == 2;
            sample_cycles(1, "shift from reset release");
        end
        TRIM_SHIFT = 1'b0;
        sample_cycles(3, "after a shift from reset release");

`ifdef GATES
        $display("trim_sar_reset_tb on the gate netlist took %0d samples", samples);
`else
        $display("trim_sar_reset_tb on the RTL took %0d samples", samples);
`endif
        $display("unknown_outputs = %0d", unknown_outputs);
        if (samples < 100)
            $fatal(1, "reset test took only %0d samples", samples);
        if (unknown_outputs != 0 && !$test$plusargs("report"))
            $fatal(1, "trim_sar reset test failed");
        $finish;
    end

endmodule
