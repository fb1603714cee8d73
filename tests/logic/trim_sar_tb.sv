// Testbench of trim_sar around a behavioural model of the eight columns

`timescale 1ns / 1ps

module trim_sar_tb;

    parameter int VOTES = 1;
    parameter int IGNORED_FIRES = 2;

    localparam real PERIOD = 5.0;
    localparam real SAE_AT = 2.6;
    localparam real RESOLVE = 1.2;
    localparam real SETTLE = 5.0;
    localparam int WAKE_CYCLES = 8;
    localparam int SEARCH_CYCLES = 5 * (IGNORED_FIRES + VOTES + 1);
    localparam int DONE_CYCLES = SEARCH_CYCLES + 2;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        CAL_START = 1'b0;
    logic        PD = 1'b1;
    logic [7:0]  DOUT;
    logic        CAL, CAL_DONE;
    logic [7:0]  TS;
    logic [31:0] TM;

    trim_sar #(.VOTES(VOTES), .IGNORED_FIRES(IGNORED_FIRES), .WAKE_CYCLES(WAKE_CYCLES)) dut (.*);

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= 30)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Clock, rising at every multiple of PERIOD
    initial begin
        #(PERIOD);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    function automatic int edge_of(input real t);
        return $rtoi($floor(t / PERIOD + 1e-6));
    endfunction

    // Column model. A fire less than SETTLE after the trim code changed reads at random,
    // because the trim array has not finished decoding the new code. DOUT follows SAE by
    // resolve, which a test may set past the next edge.
    real        resolve = RESOLVE;
    real        trip[8];
    real        step[8];
    bit         noisy = 1'b0;
    real        code_time = 0.0;
    int         settled_fires = 0;
    logic [7:0] latch = 8'h00;
    int         seed = 7;

    function automatic int code(input int c);
        return TS[c] ? -int'(TM[4*c +: 4]) : int'(TM[4*c +: 4]);
    endfunction

    always @(CAL or TS or TM) begin
        code_time = $realtime;
        settled_fires = 0;
    end

    always @(posedge CLK) begin : column_fire
        logic [7:0] decision;
        bit         settled;
        #(SAE_AT);
        settled = $realtime - code_time >= SETTLE;
        if (settled)
            settled_fires++;
        for (int c = 0; c < 8; c++) begin
            if (PD || !settled)
                decision[c] = $random(seed);
            else
                decision[c] = 0.0 > trip[c] + code(c) * step[c] + (CAL ? step[c] / 2 : 0.0);
            // One wrong fire in every VOTES settled ones, a different one for each column
            if (noisy && CAL && settled && (settled_fires - 1) % VOTES == c % VOTES)
                decision[c] = !decision[c];
        end
        latch <= #(resolve) decision;
    end

    // Input isolation while powered down
    assign DOUT = PD ? 8'h00 : latch;

    // Output monitors
    int  cal_rises = 0, done_rises = 0;
    real cal_rise_time = -1, cal_fall_time = -1, done_rise_time = -1;
    bit  out_of_reset = 1'b0;

    int  cal_rise_edges[$], done_rise_edges[$];

    always @(posedge CAL) begin
        cal_rises++;
        cal_rise_time = $realtime;
        cal_rise_edges.push_back(edge_of($realtime));
    end

    always @(negedge CAL) cal_fall_time = $realtime;

    always @(posedge CAL_DONE) begin
        done_rises++;
        done_rise_time = $realtime;
        done_rise_edges.push_back(edge_of($realtime));
    end

    // Icarus 13 gives $isunknown of a concatenation as 1 for known bits, so we test the XOR.
    always @(CAL or CAL_DONE or TS or TM)
        if (out_of_reset)
            check(^{CAL, CAL_DONE, TS, TM} !== 1'bx, "unknown output");

    // Offsets and expected codes
    function automatic int nearest(input real offset, input real unit);
        int v;
        v = $rtoi($floor(-offset / unit + 0.5));
        return v > 15 ? 15 : v < -15 ? -15 : v;
    endfunction

    task automatic set_column(input int c, input real offset, input real unit);
        trip[c] = offset;
        step[c] = unit;
    endtask

    // Two sets of target codes, A and B, offset by a fraction of a step
    int set_a[8] = '{-7, 3, 12, -15, 0, 5, -2, 9};
    int set_b[8] = '{4, -9, 0, 15, -6, 11, 2, -13};
    int kept[8];

    task automatic set_codes(input bit use_b, input real fraction, input real unit);
        for (int c = 0; c < 8; c++)
            set_column(c, (-(use_b ? set_b[c] : set_a[c]) + (c % 2 ? fraction : -fraction)) * unit, unit);
    endtask

    task automatic check_codes(input string what);
        for (int c = 0; c < 8; c++) begin
            int want = nearest(trip[c], step[c]);
            real residual = trip[c] + code(c) * step[c];
            check(code(c) == want,
                  $sformatf("%s: column %0d has code %0d, not %0d (offset %0.3f mV, step %0.3f mV)",
                            what, c, code(c), want, trip[c], step[c]));
            if (want > -15 && want < 15)
                check(residual <= step[c] / 2 && residual >= -step[c] / 2,
                      $sformatf("%s: column %0d residual %0.3f mV", what, c, residual));
        end
    endtask

    task automatic keep_codes();
        for (int c = 0; c < 8; c++)
            kept[c] = code(c);
    endtask

    task automatic check_kept(input string what);
        for (int c = 0; c < 8; c++)
            check(code(c) == kept[c], $sformatf("%s: column %0d has code %0d, not %0d", what, c, code(c), kept[c]));
    endtask

    // Sequencing, always returning 1 ns after a rising edge
    task automatic wait_edges(input int n);
        repeat (n) @(posedge CLK);
        #1;
    endtask

    task automatic wait_until(input int edge_number);
        wait_edges(edge_number - edge_of($realtime));
    endtask

    task automatic power_down(input int cycles);
        PD = 1'b1;
        wait_edges(cycles);
    endtask

    task automatic wake();
        PD = 1'b0;
        wait_edges(WAKE_CYCLES + 4);
    endtask

    // One search from a request raised now, sampled at the next edge and started at the one after
    task automatic calibrate(input bit expect_commit, input string what);
        int rises = cal_rises;
        int dones = done_rises;
        int start_edge = edge_of($realtime) + 2;
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        wait_edges(DONE_CYCLES + 3);
        check(cal_rises == rises + 1, $sformatf("%s: %0d searches", what, cal_rises - rises));
        check(edge_of(cal_rise_time) == start_edge,
              $sformatf("%s: CAL rose at edge %0d, not %0d", what, edge_of(cal_rise_time), start_edge));
        check(edge_of(cal_fall_time) - edge_of(cal_rise_time) == SEARCH_CYCLES,
              $sformatf("%s: CAL high %0d cycles", what, edge_of(cal_fall_time) - edge_of(cal_rise_time)));
        if (expect_commit) begin
            check(done_rises == dones + 1 && CAL_DONE, $sformatf("%s: no CAL_DONE", what));
            check(edge_of(done_rise_time) == start_edge + DONE_CYCLES,
                  $sformatf("%s: CAL_DONE rose at edge %0d, not %0d", what, edge_of(done_rise_time), start_edge + DONE_CYCLES));
            check_codes(what);
        end
    endtask

    // Test sequences
    task automatic test_reset_values();
        #0.1 RST_N = 1'b0;
        #1;
        check(CAL === 1'b0 && CAL_DONE === 1'b0 && TS === 8'h00 && TM === 32'h0, "outputs not zero in reset");
        wait_edges(3);
        check(CAL === 1'b0 && CAL_DONE === 1'b0 && TS === 8'h00 && TM === 32'h0, "outputs not zero in reset");
        RST_N = 1'b1;
        out_of_reset = 1'b1;
    endtask

    // Every k from 0 to 15 at k + 0.1 and k + 0.9 steps, both signs, eight cases a search
    task automatic test_rounding(input real unit);
        for (int search = 0; search < 8; search++) begin
            for (int c = 0; c < 8; c++) begin
                int  index = 8 * search + c;
                real steps = index / 4 + (index % 2 ? 0.9 : 0.1);
                real column_step = unit * (0.9 + 0.03 * c);
                set_column(c, (index / 2 % 2 ? -steps : steps) * column_step, column_step);
            end
            calibrate(1'b1, $sformatf("rounding, step %0.2f mV, search %0d", unit, search));
        end
    endtask

    task automatic test_rails();
        real offsets[8] = '{20.0, -20.0, 40.0, -40.0, 15.4, -15.4, 15.6, -15.6};
        for (int c = 0; c < 8; c++)
            set_column(c, offsets[c] * 3.0, 3.0);
        calibrate(1'b1, "rails");
        check(code(0) == -15 && code(1) == 15 && code(2) == -15 && code(3) == 15,
              "codes beyond the range do not clip to the rails");
    endtask

    task automatic test_wake();
        int start_edge;

        // Request made too soon after PD falls is deferred to the end of the wake count
        power_down(4);
        PD = 1'b0;
        start_edge = edge_of($realtime) + 3 + WAKE_CYCLES;
        set_codes(1'b1, 0.2, 3.0);
        wait_edges(2);
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        wait_edges(WAKE_CYCLES + DONE_CYCLES + 4);
        check(edge_of(cal_rise_time) == start_edge,
              $sformatf("deferred request: CAL rose at edge %0d, not %0d", edge_of(cal_rise_time), start_edge));
        check(CAL_DONE, "deferred request: no CAL_DONE");
        check_codes("deferred request");

        // Request made in power-down waits for the wake count as well
        set_codes(1'b0, 0.2, 3.0);
        power_down(2);
        CAL_START = 1'b1;
        wait_edges(2);
        CAL_START = 1'b0;
        wait_edges(2);
        PD = 1'b0;
        start_edge = edge_of($realtime) + 3 + WAKE_CYCLES;
        wait_edges(WAKE_CYCLES + DONE_CYCLES + 6);
        check(edge_of(cal_rise_time) == start_edge,
              $sformatf("request in power-down: CAL rose at edge %0d, not %0d", edge_of(cal_rise_time), start_edge));
        check(CAL_DONE, "request in power-down: no CAL_DONE");
        check_codes("request in power-down");

        // Codes and CAL_DONE are kept through power-down
        keep_codes();
        set_codes(1'b1, 0.2, 3.0);
        power_down(20);
        wake();
        check_kept("codes after power-down");
        check(CAL_DONE, "CAL_DONE lost through power-down");
    endtask

    task automatic test_request_during_search();
        int rises = cal_rises;
        set_codes(1'b1, 0.3, 3.2);
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        wait_edges(2);
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        wait_edges(SEARCH_CYCLES + 12);
        check(cal_rises == rises + 1, $sformatf("request during a search: %0d searches", cal_rises - rises));
        check_codes("request during a search");
    endtask

    // PD rising at last_sample + delta, where last_sample is the edge that takes the last DOUT
    task automatic test_power_down_near_end(input real delta);
        int  dones;
        real last_sample;
        bit  expect_commit = delta > PERIOD;

        set_codes(1'b0, 0.3, 3.0);
        calibrate(1'b1, "code set A");
        keep_codes();
        set_codes(1'b1, 0.3, 3.0);
        dones = done_rises;
        last_sample = (edge_of($realtime) + 1 + SEARCH_CYCLES) * PERIOD;

        fork
            begin
                CAL_START = 1'b1;
                wait_edges(1);
                CAL_START = 1'b0;
            end
            begin
                #(last_sample + delta - $realtime);
                PD = 1'b1;
                wait_edges(3);
                check(!CAL, $sformatf("PD at %0.3f ns from the last sample: CAL still high", delta));
            end
        join
        wait_edges(DONE_CYCLES + 2);
        if (expect_commit) begin
            check(CAL_DONE && done_rises == dones + 1,
                  $sformatf("PD at %0.3f ns from the last sample: no commit", delta));
            check_codes($sformatf("PD at %0.3f ns from the last sample", delta));
        end else begin
            check(!CAL_DONE && done_rises == dones,
                  $sformatf("PD at %0.3f ns from the last sample: CAL_DONE rose", delta));
            check_kept($sformatf("PD at %0.3f ns from the last sample: codes written", delta));
        end
        wake();
    endtask

    task automatic test_power_down_during_search();
        set_codes(1'b0, 0.3, 3.0);
        calibrate(1'b1, "code set A");
        keep_codes();
        set_codes(1'b1, 0.3, 3.0);
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        wait_edges(VOTES + 1);
        PD = 1'b1;
        wait_edges(3);
        check(!CAL, "PD during a search: CAL still high");
        wait_edges(DONE_CYCLES + 10);
        check(!CAL_DONE, "PD during a search: CAL_DONE high");
        check_kept("PD during a search: codes written");

        // Codes and CAL_DONE state survive the power-down, and a new request completes
        wake();
        check_kept("after PD during a search: codes changed on wake");
        calibrate(1'b1, "after PD during a search");
    endtask

    // CAL_START registered at the write edge plus offset, from the last trial to just after the
    // write. Before the write edge the request is ignored, and from it on it starts a search at
    // the next edge. The codes of the first search must be written either way.
    task automatic test_request_near_write(input int offset);
        int    cal_count = cal_rise_edges.size();
        int    done_count = done_rise_edges.size();
        int    first_start = edge_of($realtime) + 2;
        int    write_edge = first_start + DONE_CYCLES;
        int    request_edge = write_edge + offset;
        string what = $sformatf("request at %0d edges from the write", offset);

        set_codes(1'b0, 0.3, 3.0);
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        fork
            begin
                wait_until(request_edge - 1);
                CAL_START = 1'b1;
                wait_edges(1);
                CAL_START = 1'b0;
            end
            begin
                wait_until(write_edge);
                check(CAL_DONE && done_rise_edges.size() == done_count + 1 && done_rise_edges[done_count] == write_edge,
                      $sformatf("%s: the first search was not written at edge %0d", what, write_edge));
                check_codes($sformatf("%s, first search", what));
            end
        join
        wait_until(request_edge + DONE_CYCLES + 4);

        if (offset >= 0) begin
            check(cal_rise_edges.size() == cal_count + 2 && cal_rise_edges[cal_count + 1] == request_edge + 1,
                  $sformatf("%s: no second search from edge %0d", what, request_edge + 1));
            check(done_rise_edges.size() == done_count + 2
                  && done_rise_edges[done_count + 1] == request_edge + 1 + DONE_CYCLES,
                  $sformatf("%s: the second search was not written", what));
        end else begin
            check(cal_rise_edges.size() == cal_count + 1, $sformatf("%s: the request was served", what));
            check(done_rise_edges.size() == done_count + 1, $sformatf("%s: CAL_DONE rose again", what));
        end
        check(CAL_DONE, $sformatf("%s: CAL_DONE low at the end", what));
        check_codes(what);
    endtask

    // DOUT settles only after the edge that should take it, so every sample holds the fire
    // before. The second ignored fire makes that answer one on the settled code as well.
    task automatic test_late_dout(input real delay);
        resolve = delay;
        test_rounding(3.0);
        test_rails();
        resolve = RESOLVE;
    endtask

    task automatic test_reset_during_search();
        set_codes(1'b0, 0.3, 3.0);
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        wait_edges(2);
        #1.3;
        RST_N = 1'b0;
        #0.1;
        check(CAL === 1'b0 && CAL_DONE === 1'b0 && TS === 8'h00 && TM === 32'h0,
              "reset during a search leaves outputs set");
        wait_edges(2);
        RST_N = 1'b1;
        wait_edges(WAKE_CYCLES + 4);
        calibrate(1'b1, "after reset during a search");
    endtask

    initial begin
        for (int c = 0; c < 8; c++)
            set_column(c, 0.0, 3.0);

        test_reset_values();
        wake();

        test_rounding(2.5);
        test_rounding(3.0);
        test_rounding(3.5);
        test_rails();

        if (VOTES > 1) begin
            noisy = 1'b1;
            test_rounding(3.0);
            noisy = 1'b0;
        end

        test_wake();
        test_request_during_search();
        test_power_down_during_search();

        for (real delta = -2 * PERIOD; delta <= 2 * PERIOD; delta += 0.25)
            if (delta != PERIOD)
                test_power_down_near_end(delta);
        test_power_down_near_end(-0.001);
        test_power_down_near_end(0.001);
        test_power_down_near_end(PERIOD - 0.001);
        test_power_down_near_end(PERIOD + 0.001);

        for (int offset = -(IGNORED_FIRES + VOTES + 3); offset <= 2; offset++)
            test_request_near_write(offset);

        test_late_dout(PERIOD - SAE_AT + 0.05);
        test_late_dout(PERIOD - SAE_AT + 2.0);

        test_reset_during_search();

        $display("trim_sar_tb with VOTES %0d and IGNORED_FIRES %0d", VOTES, IGNORED_FIRES);
        $display("failures = %0d", failures);
        // With +report the count is the result, for a caller that judges it.
        if (failures != 0 && !$test$plusargs("report"))
            $fatal(1, "trim_sar bench failed");
        $finish;
    end

    initial begin
        #2ms;
        $fatal(1, "bench did not finish");
    end

endmodule
