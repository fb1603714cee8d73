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
    logic        TRIM_SHIFT = 1'b0;
    logic        TRIM_DI = 1'b0;
    logic        CAL, CAL_DONE;
    logic [7:0]  TS;
    logic [31:0] TM;
    logic        TRIM_DO;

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

    // Column model. A column reads DOUT = 1 when 0 > trip + trim(v), plus the half unit
    // cal(v) while CAL is high, with trim and cal in mV for each code v from -15 to 15. A fire
    // less than SETTLE after the trim code changed reads at random, because the trim array has
    // not finished decoding the new code. DOUT follows SAE by resolve, which a test may set
    // past the next edge.
    real        resolve = RESOLVE;
    real        trip[8];
    real        trim_of[8][31];
    real        cal_of[8][31];
    bit         noisy = 1'b0;
    real        code_time = 0.0;
    int         settled_fires = 0;
    logic [7:0] latch = 8'h00;
    int         seed = 7;

    function automatic int code(input int c);
        return TS[c] ? -int'(TM[4*c +: 4]) : int'(TM[4*c +: 4]);
    endfunction

    function automatic real threshold(input int c, input int v, input bit half);
        return trip[c] + trim_of[c][v + 15] + (half ? cal_of[c][v + 15] : 0.0);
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
                decision[c] = 0.0 > threshold(c, code(c), CAL);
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
    always @(CAL or CAL_DONE or TS or TM or TRIM_DO)
        if (out_of_reset)
            check(^{CAL, CAL_DONE, TS, TM, TRIM_DO} !== 1'bx, "unknown output");

    // Memory read. The memory registers CAL_DONE at the edge that starts a read cycle and fires
    // 2.6 ns later only if it was high. Outside a search the codes must not move at that edge,
    // because the trim arrays would still be decoding them at SAE.
    always @(posedge CLK) begin : memory_read
        logic        done;
        logic [39:0] codes_at_edge;
        done = CAL_DONE;
        codes_at_edge = stream_of(TS, TM);
        #(SAE_AT);
        if (out_of_reset && RST_N === 1'b1 && done && !CAL)
            check(stream_of(TS, TM) === codes_at_edge, "a read allowed by CAL_DONE saw the codes move at its edge");
    end

    // Transfer tables of the column at tt, ss and ff, written by the model. Each holds the
    // codes -15 to 15 in order with trim_mv and cal_mv, and trim_mv(0) = 0.
    string corners[3] = '{"tt", "ss", "ff"};
    real   table_trim[3][31];
    real   table_cal[3][31];
    bit    table_read[3];

    task automatic read_table(input int t);
        string path, line, title, extra;
        int    file, fields, number, count = 0, line_number = 0;
        real   trim_mv, cal_mv;
        bit    garbled = 1'b0;

        title = {"# Trim transfer of one column at ", corners[t]};
        if (!$value$plusargs({"transfer_", corners[t], "=%s"}, path))
            path = {"tests/cases/logic/trim_transfer_", corners[t], ".txt"};
        table_read[t] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) begin
            check(1'b0, $sformatf("transfer table %s is missing", path));
            return;
        end
        while (!garbled && $fgets(line, file) > 0) begin
            line_number++;
            if (line_number == 1 && line.substr(0, title.len() - 1) != title) begin
                check(1'b0, $sformatf("%s does not begin with \"%s\"", path, title));
                garbled = 1'b1;
            end else if (line[0] != "#") begin
                fields = $sscanf(line, "%d %f %f %s", number, trim_mv, cal_mv, extra);
                if (fields == -1)
                    continue;
                if (fields != 3 || count > 30 || number != count - 15 || trim_mv != trim_mv || cal_mv != cal_mv
                    || trim_mv > 1e3 || trim_mv < -1e3 || cal_mv > 1e3 || cal_mv < -1e3) begin
                    check(1'b0, $sformatf("%s line %0d is not code %0d with trim_mv and cal_mv", path, line_number, count - 15));
                    garbled = 1'b1;
                end else begin
                    table_trim[t][count] = trim_mv;
                    table_cal[t][count] = cal_mv;
                    count++;
                end
            end
        end
        $fclose(file);
        if (garbled)
            return;
        if (count != 31) begin
            check(1'b0, $sformatf("%s holds %0d codes, not 31", path, count));
            return;
        end
        if (table_trim[t][15] != 0.0) begin
            check(1'b0, $sformatf("%s gives trim_mv %g at code 0", path, table_trim[t][15]));
            return;
        end
        table_read[t] = 1'b1;
        $display("transfer table %s: step %0.3f mV at code 0, %0.3f and %0.3f mV at the ends", path,
                 table_trim[t][16] - table_trim[t][15], table_trim[t][1] - table_trim[t][0],
                 table_trim[t][30] - table_trim[t][29]);
    endtask

    // Offset of the table at x codes, interpolated on the local step and carried on with the
    // end step beyond +-15
    function automatic real transfer_at(input int t, input real x);
        int  low = $rtoi($floor(x));
        real fraction;
        low = low > 14 ? 14 : low < -15 ? -15 : low;
        fraction = x - low;
        return table_trim[t][low + 15] + fraction * (table_trim[t][low + 16] - table_trim[t][low + 15]);
    endfunction

    task automatic set_column(input int c, input real offset, input real unit);
        trip[c] = offset;
        for (int v = -15; v <= 15; v++) begin
            trim_of[c][v + 15] = v * unit;
            cal_of[c][v + 15] = unit / 2;
        end
    endtask

    // Column c on table t, with an untrimmed offset that takes x codes to cancel
    task automatic set_table_column(input int c, input int t, input real x);
        trip[c] = -transfer_at(t, x);
        for (int i = 0; i < 31; i++) begin
            trim_of[c][i] = table_trim[t][i];
            cal_of[c][i] = table_cal[t][i];
        end
    endtask

    // Code that a correct search gives, a bisection over u = v + 16 in which u = 0 reads 1 and
    // u = 32 reads 0, clipped to u = 31
    function automatic int searched(input int c);
        int low = 0, high = 32, middle;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (0.0 > threshold(c, middle - 16, 1'b1))
                low = middle;
            else
                high = middle;
        end
        return (high > 31 ? 31 : high) - 16;
    endfunction

    // Two sets of target codes, A and B, offset by a fraction of a step
    int set_a[8] = '{-7, 3, 12, -15, 0, 5, -2, 9};
    int set_b[8] = '{4, -9, 0, 15, -6, 11, 2, -13};
    int set_c[8] = '{1, -2, 4, -8, 15, -15, 6, -9};
    int kept[8];

    task automatic set_codes(input bit use_b, input real fraction, input real unit);
        for (int c = 0; c < 8; c++)
            set_column(c, (-(use_b ? set_b[c] : set_a[c]) + (c % 2 ? fraction : -fraction)) * unit, unit);
    endtask

    // The code must equal the search's, and the residual trip + trim(v) must lie where the code
    // reads 0 and the code below reads 1 with the half unit, between -cal(v) and the local
    // step trim(v) - trim(v - 1) less cal(v - 1).
    task automatic check_codes(input string what);
        for (int c = 0; c < 8; c++) begin
            int  v = code(c);
            int  want = searched(c);
            real residual = trip[c] + trim_of[c][v + 15];
            check(v == want, $sformatf("%s: column %0d has code %0d, not %0d (offset %0.3f mV)", what, c, v, want, trip[c]));
            if (v < 15)
                check(residual >= -cal_of[c][v + 15],
                      $sformatf("%s: column %0d residual %0.3f mV below -cal %0.3f mV", what, c, residual, cal_of[c][v + 15]));
            if (v > -15)
                check(residual < trim_of[c][v + 15] - trim_of[c][v + 14] - cal_of[c][v + 14],
                      $sformatf("%s: column %0d residual %0.3f mV over the step %0.3f mV less cal %0.3f mV", what, c,
                                residual, trim_of[c][v + 15] - trim_of[c][v + 14], cal_of[c][v + 14]));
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

    // Every k from 0 to 15 at k + 0.1 and k + 0.9 codes of the table, both signs, then the
    // ends of the range, which must clip
    task automatic test_table(input int t);
        real beyond[8] = '{20.0, -20.0, 40.0, -40.0, 15.4, -15.4, 15.6, -15.6};
        for (int search = 0; search < 8; search++) begin
            for (int c = 0; c < 8; c++) begin
                int  index = 8 * search + c;
                real x = index / 4 + (index % 2 ? 0.9 : 0.1);
                set_table_column(c, t, index / 2 % 2 ? -x : x);
            end
            calibrate(1'b1, $sformatf("table %s, search %0d", corners[t], search));
        end
        for (int c = 0; c < 8; c++)
            set_table_column(c, t, beyond[c]);
        calibrate(1'b1, $sformatf("table %s, beyond the range", corners[t]));
        check(code(0) == 15 && code(1) == -15 && code(2) == 15 && code(3) == -15,
              $sformatf("table %s: codes beyond the range do not clip to the rails", corners[t]));
    endtask

    // Serial chain. Bit k of a stream leaves TRIM_DO at the k-th shift: k = 5c is the sign of
    // column c, and k = 5c + 1 to 5c + 4 are TM[4c+3] down to TM[4c]. Bits enter in the same order.
    function automatic logic [39:0] stream_of(input logic [7:0] sign, input logic [31:0] magnitude);
        logic [39:0] bits;
        for (int c = 0; c < 8; c++) begin
            bits[5*c] = sign[c];
            for (int b = 0; b < 4; b++)
                bits[5*c + 1 + b] = magnitude[4*c + 3 - b];
        end
        return bits;
    endfunction

    // Codes of set A, B or C, or those that a correct search gives on the present columns
    typedef enum {SET_A, SET_B, SET_C, SEARCHED} code_set;

    function automatic int code_of(input code_set which, input int c);
        case (which)
            SET_A: return set_a[c];
            SET_B: return set_b[c];
            SET_C: return set_c[c];
            default: return searched(c);
        endcase
    endfunction

    function automatic logic [39:0] stream_of_codes(input code_set which);
        logic [7:0]  sign;
        logic [31:0] magnitude;
        for (int c = 0; c < 8; c++) begin
            int v = code_of(which, c);
            sign[c] = v < 0;
            magnitude[4*c +: 4] = v < 0 ? -v : v;
        end
        return stream_of(sign, magnitude);
    endfunction

    function automatic logic [39:0] reversed(input logic [39:0] bits);
        for (int k = 0; k < 40; k++)
            reversed[k] = bits[39 - k];
    endfunction

    // count shifts from 1 ns after edge e. TRIM_SHIFT is registered high at edges e + 1 to
    // e + count and bit k of the stream with it, which enters at the move of edge e + k + 2.
    // CAL_DONE must be low from edge e + 1. TRIM_DO must show the next bit of the stream before
    // each move, and TS and TM the shifted stream after it, with CAL and CAL_DONE low. To
    // recirculate, the bits that leave are sent in again, taken from present.
    task automatic shift(input int count, input logic [39:0] present, input logic [79:0] bits, input bit recirculate,
                         input string what, output logic [39:0] after);
        logic [79:0] stream = recirculate ? {present, present} : bits;

        after = present;
        TRIM_SHIFT = 1'b1;
        TRIM_DI = stream[0];
        wait_edges(1);
        check(CAL_DONE === 1'b0, $sformatf("%s: CAL_DONE %b after the edge that registers the shift", what, CAL_DONE));
        for (int k = 0; k < count; k++) begin
            check(TRIM_DO === after[0], $sformatf("%s: TRIM_DO %b before shift %0d, not %b", what, TRIM_DO, k, after[0]));
            if (k + 1 < count) begin
                TRIM_DI = stream[k + 1];
            end else begin
                TRIM_SHIFT = 1'b0;
                TRIM_DI = 1'b1;
            end
            after = {stream[k], after[39:1]};
            wait_edges(1);
            check(CAL === 1'b0 && CAL_DONE === 1'b0, $sformatf("%s: CAL %b and CAL_DONE %b after shift %0d", what, CAL, CAL_DONE, k));
            check(stream_of(TS, TM) === after, $sformatf("%s: TS and TM after shift %0d are %h, not %h", what, k,
                                                         stream_of(TS, TM), after));
        end
    endtask

    task automatic load(input logic [39:0] bits, input string what);
        logic [39:0] after;
        int          dones = done_rises;
        shift(40, stream_of(TS, TM), {40'b0, bits}, 1'b0, what, after);
        wait_edges(1);
        check(CAL_DONE && done_rises == dones + 1 && done_rise_edges[$] == edge_of($realtime),
              $sformatf("%s: CAL_DONE did not rise at the edge after the last shift", what));
    endtask

    task automatic test_chain_read_and_load();
        logic [39:0] after;
        int          dones;

        // Codes of a search out, set B in
        set_codes(1'b0, 0.3, 3.0);
        calibrate(1'b1, "search before a read-out");
        dones = done_rises;
        shift(40, stream_of_codes(SET_A), {40'b0, stream_of_codes(SET_B)}, 1'b0, "read-out of set A", after);
        wait_edges(1);
        check(CAL_DONE && done_rises == dones + 1, "read-out of set A: CAL_DONE did not rise after the shift");
        for (int c = 0; c < 8; c++)
            check(code(c) == set_b[c], $sformatf("set B loaded: column %0d has code %0d, not %0d", c, code(c), set_b[c]));

        // A load and its read-back, which recirculates, in both orders of the same bits
        for (int order = 0; order < 2; order++) begin
            logic [39:0] bits = order ? reversed(stream_of_codes(SET_C)) : stream_of_codes(SET_C);
            load(bits, $sformatf("load of set C, order %0d", order));
            if (order == 0)
                for (int c = 0; c < 8; c++)
                    check(code(c) == set_c[c], $sformatf("set C loaded: column %0d has code %0d, not %0d", c, code(c), set_c[c]));
            dones = done_rises;
            shift(40, bits, 80'b0, 1'b1, $sformatf("read-back of set C, order %0d", order), after);
            wait_edges(1);
            check(stream_of(TS, TM) === bits && CAL_DONE && done_rises == dones + 1,
                  $sformatf("read-back of set C, order %0d: codes or CAL_DONE not restored", order));
        end

        // Walking one and walking zero, with the bit named by its port
        for (int level = 0; level < 2; level++)
            for (int k = 0; k < 40; k++) begin
                logic [39:0] bits = level ? ~(40'b1 << k) : 40'b1 << k;
                logic [7:0]  sign = {8{level[0]}};
                logic [31:0] magnitude = {32{level[0]}};
                load(bits, $sformatf("walking %0d at bit %0d", level ^ 1, k));
                if (k % 5 == 0)
                    sign[k / 5] = !level[0];
                else
                    magnitude[4 * (k / 5) + 4 - k % 5] = !level[0];
                check(TS === sign && TM === magnitude,
                      $sformatf("walking %0d at bit %0d: TS %b TM %b", level ^ 1, k, TS, TM));
            end
        set_codes(1'b0, 0.3, 3.0);
    endtask

    // A shift in parts leaves CAL_DONE low until the parts add up to whole codes
    task automatic test_chain_parts();
        logic [39:0] bits = stream_of_codes(SET_B);
        logic [39:0] after;
        int          dones;

        load(stream_of_codes(SET_A), "set A before a shift in parts");
        dones = done_rises;
        shift(17, stream_of(TS, TM), {40'b0, bits}, 1'b0, "first 17 bits", after);
        wait_edges(6);
        check(!CAL_DONE && stream_of(TS, TM) === after, "CAL_DONE high or codes moved after 17 bits");
        shift(23, after, {57'b0, bits[39:17]}, 1'b0, "last 23 bits", after);
        wait_edges(1);
        check(CAL_DONE && done_rises == dones + 1 && stream_of(TS, TM) === bits, "no CAL_DONE after 17 and 23 bits");

        shift(39, bits, 80'b0, 1'b1, "39 bits", after);
        wait_edges(3);
        check(!CAL_DONE, "CAL_DONE high after 39 bits");
        shift(1, after, 80'b0, 1'b1, "40th bit", after);
        wait_edges(1);
        check(CAL_DONE && stream_of(TS, TM) === bits, "no CAL_DONE after 39 and 1 bits");

        shift(80, bits, {stream_of_codes(SET_C), stream_of_codes(SET_A)}, 1'b0, "80 bits", after);
        wait_edges(1);
        check(CAL_DONE && stream_of(TS, TM) === stream_of_codes(SET_C), "no CAL_DONE after 80 bits");

        // TRIM_DI is ignored with TRIM_SHIFT low
        repeat (20) begin
            TRIM_DI = !TRIM_DI;
            wait_edges(1);
        end
        check(CAL_DONE && stream_of(TS, TM) === stream_of_codes(SET_C), "TRIM_DI moved the codes with TRIM_SHIFT low");
    endtask

    // A load whose first move is at edge S + offset, S being the edge where the search starts, so
    // TRIM_SHIFT is registered at S + offset - 1. Up to the write edge W the shift abandons the
    // search and the loaded codes stand. With TRIM_SHIFT registered at W the codes are written,
    // CAL_DONE stays low and the load moves them. One edge later CAL_DONE rises at W first.
    task automatic test_shift_during_search(input int offset);
        logic [39:0] after, present;
        logic [39:0] bits = stream_of_codes(code_set'(offset % 2 ? SET_B : SET_C));
        int          rises = cal_rises;
        int          dones = done_rises;
        int          base = edge_of($realtime);
        int          start_edge = base + 3;
        string       what = $sformatf("load from %0d edges after the search start", offset);

        set_codes(1'b0, 0.3, 3.0);
        present = offset > DONE_CYCLES ? stream_of_codes(SEARCHED) : stream_of(TS, TM);
        fork
            begin
                wait_until(base + 1);
                CAL_START = 1'b1;
                wait_edges(1);
                CAL_START = 1'b0;
            end
            begin
                wait_until(start_edge + offset - 2);
                shift(40, present, {40'b0, bits}, 1'b0, what, after);
            end
        join
        if (offset >= 1 && offset <= SEARCH_CYCLES)
            check(edge_of(cal_fall_time) == start_edge + offset,
                  $sformatf("%s: CAL fell at edge %0d, not %0d", what, edge_of(cal_fall_time), start_edge + offset));
        wait_edges(DONE_CYCLES + 4);
        check(cal_rises == rises + (offset >= 1 ? 1 : 0), $sformatf("%s: %0d searches", what, cal_rises - rises));
        check(done_rises == dones + (offset > DONE_CYCLES + 1 ? 2 : 1),
              $sformatf("%s: CAL_DONE rose %0d times", what, done_rises - dones));
        check(CAL_DONE && !CAL && stream_of(TS, TM) === bits, $sformatf("%s: loaded codes not kept", what));
    endtask

    // A request pending at a shift is dropped, a CAL_START registered at a shift edge is
    // ignored, and one registered at the edge after the shift is served.
    task automatic test_requests_around_shift();
        logic [39:0] after;
        int          rises;
        int          start_edge;

        set_codes(1'b1, 0.3, 3.0);
        power_down(2);
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        wait_edges(2);
        rises = cal_rises;
        load(stream_of_codes(SET_C), "load in power-down");
        wake();
        wait_edges(DONE_CYCLES + 4);
        check(cal_rises == rises, "a request made before a load in power-down was served");
        check(CAL_DONE && stream_of(TS, TM) === stream_of_codes(SET_C), "load in power-down not kept through the wake");

        fork
            shift(40, stream_of(TS, TM), 80'b0, 1'b1, "shift with CAL_START at its last move", after);
            begin
                wait_edges(40);
                CAL_START = 1'b1;
                wait_edges(1);
                CAL_START = 1'b0;
            end
        join
        wait_edges(DONE_CYCLES + 4);
        check(cal_rises == rises, "CAL_START registered at the last shift edge was served");
        check(CAL_DONE && stream_of(TS, TM) === stream_of_codes(SET_C), "codes moved after CAL_START at a shift edge");

        shift(40, stream_of(TS, TM), {40'b0, stream_of_codes(SET_A)}, 1'b0, "load before a request", after);
        start_edge = edge_of($realtime) + 2;
        CAL_START = 1'b1;
        wait_edges(1);
        CAL_START = 1'b0;
        check(CAL_DONE, "load before a request: no CAL_DONE");
        wait_edges(DONE_CYCLES + 4);
        check(cal_rises == rises + 1 && cal_rise_edges[$] == start_edge,
              "CAL_START registered at the edge after a shift did not start a search at the next edge");
        check_codes("search after a load");
    endtask

    task automatic test_reset_during_shift();
        logic [39:0] after;

        load(stream_of_codes(SET_B), "load before a reset");
        TRIM_SHIFT = 1'b1;
        TRIM_DI = 1'b1;
        wait_edges(8);
        check(!CAL_DONE && stream_of(TS, TM) !== stream_of_codes(SET_B), "shift cut by a reset: the codes did not move");
        #1.3;
        RST_N = 1'b0;
        #0.1;
        check(CAL === 1'b0 && CAL_DONE === 1'b0 && TS === 8'h00 && TM === 32'h0 && TRIM_DO === 1'b0,
              "reset during a shift leaves outputs set");
        wait_edges(2);
        check(TS === 8'h00 && TM === 32'h0 && TRIM_DO === 1'b0, "the chain shifted in reset");
        TRIM_SHIFT = 1'b0;
        RST_N = 1'b1;
        wait_edges(3);
        load(stream_of_codes(SET_A), "load after a reset during a shift");
        wake();
        calibrate(1'b1, "search after a reset during a shift");
    endtask

    // A read whose CAL_DONE is registered at the edge that takes the first TRIM_SHIFT sees the
    // codes of before the shift, and one registered at the first move sees CAL_DONE low.
    task automatic test_read_at_first_shift();
        int          rails[8] = '{15, -15, 8, -8, 7, 1, -9, 14};
        logic [7:0]  sign;
        logic [31:0] magnitude;
        logic [39:0] held, after;
        bit          done_at_register, done_at_move;

        for (int c = 0; c < 8; c++) begin
            sign[c] = rails[c] < 0;
            magnitude[4*c +: 4] = rails[c] < 0 ? -rails[c] : rails[c];
        end
        held = stream_of(sign, magnitude);
        load(held, "codes before a read at the first shift");
        TRIM_SHIFT = 1'b1;
        TRIM_DI = held[0];
        @(posedge CLK);
        done_at_register = CAL_DONE;
        #(SAE_AT);
        check(stream_of(TS, TM) === held, "read at the edge that registers TRIM_SHIFT: the codes moved before SAE");
        TRIM_SHIFT = 1'b0;
        @(posedge CLK);
        done_at_move = CAL_DONE;
        #(SAE_AT);
        check(done_at_register && !done_at_move,
              $sformatf("read at the first shift: CAL_DONE %b at the registering edge and %b at the first move",
                        done_at_register, done_at_move));
        check(stream_of(TS, TM) === {held[0], held[39:1]}, "read at the first shift: the codes did not move at the first move");
        wait_edges(2);
        check(!CAL_DONE, "one shift raised CAL_DONE");

        // The other 39 bits make up the set again
        shift(39, {held[0], held[39:1]}, {41'b0, held[39:1]}, 1'b0, "rest of the set after one shift", after);
        wait_edges(1);
        check(CAL_DONE && stream_of(TS, TM) === held, "one shift and 39 more did not restore the codes");
    endtask

    // A 40-bit load whose TRIM_SHIFT is first registered at edge r + first, where RST_N rises
    // 1 ns after edge r. The registers leave reset after edge r + 2, so a load from r + 1 or
    // r + 2 loses its first bits and CAL_DONE stays low. From r + 3 on it loads exactly.
    task automatic test_shift_after_reset(input int first);
        logic [39:0] bits = stream_of_codes(SET_A);
        logic [39:0] expected = first >= 3 ? bits : bits >> (3 - first) << (3 - first);
        int          r, dones;
        string       what = $sformatf("load registered from r + %0d after reset", first);

        RST_N = 1'b0;
        wait_edges(2);
        r = edge_of($realtime);
        RST_N = 1'b1;
        dones = done_rises;
        wait_edges(first - 1);
        TRIM_SHIFT = 1'b1;
        for (int k = 0; k < 40; k++) begin
            TRIM_DI = bits[k];
            wait_edges(1);
        end
        TRIM_SHIFT = 1'b0;
        TRIM_DI = 1'b0;
        wait_edges(6);
        check(stream_of(TS, TM) === expected, $sformatf("%s: codes %h, not %h", what, stream_of(TS, TM), expected));
        if (first >= 3)
            check(CAL_DONE && done_rises == dones + 1 && done_rise_edges[$] == r + first + 41,
                  $sformatf("%s: CAL_DONE did not rise at edge r + %0d", what, first + 41));
        else
            check(!CAL_DONE && done_rises == dones, $sformatf("%s: CAL_DONE rose over a short load", what));
        wake();
    endtask

    // TRIM_SHIFT held for count edges and dropped drop ns after the last of them. The codes
    // must hold exactly count moves of the stream, and CAL_DONE must rise only for whole codes.
    task automatic test_shift_drop(input int count, input real drop);
        logic [79:0] bits = {stream_of_codes(SET_B), stream_of_codes(SET_A)};
        logic [39:0] expected;
        string       what = $sformatf("TRIM_SHIFT dropped %0.2f ns after edge %0d", drop, count);

        load(stream_of_codes(SET_C), "set C before a dropped TRIM_SHIFT");
        expected = stream_of(TS, TM);
        TRIM_SHIFT = 1'b1;
        TRIM_DI = bits[0];
        for (int k = 0; k < count; k++) begin
            @(posedge CLK);
            expected = {bits[k], expected[39:1]};
            #(drop);
            TRIM_DI = bits[k + 1];
        end
        TRIM_SHIFT = 1'b0;
        wait_edges(3);
        check(stream_of(TS, TM) === expected, $sformatf("%s: codes %h, not %h", what, stream_of(TS, TM), expected));
        check(CAL_DONE === (count % 40 == 0), $sformatf("%s: CAL_DONE %b", what, CAL_DONE));

        // Whole codes again for the next case
        if (count % 40 != 0) begin
            shift(40 - count % 40, expected, 80'b0, 1'b1, $sformatf("%s, rest of the set", what), expected);
            wait_edges(1);
            check(CAL_DONE, $sformatf("%s: no CAL_DONE once the set is whole", what));
        end
    endtask

    bit  tables_read = 1'b1;
    real drop_times[3] = '{0.01, 2.5, 4.99};

    initial begin

        for (int c = 0; c < 8; c++)
            set_column(c, 0.0, 3.0);
        for (int t = 0; t < 3; t++) begin
            read_table(t);
            tables_read &= table_read[t];
        end

        test_reset_values();
        wake();

        for (int t = 0; t < 3; t++)
            if (table_read[t])
                test_table(t);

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

        test_chain_read_and_load();
        test_chain_parts();
        for (int offset = -1; offset <= DONE_CYCLES + 2; offset++)
            test_shift_during_search(offset);
        test_requests_around_shift();
        test_reset_during_shift();
        test_read_at_first_shift();
        for (int first = 1; first <= 4; first++)
            test_shift_after_reset(first);
        for (int count = 39; count <= 41; count++)
            foreach (drop_times[i])
                test_shift_drop(count, drop_times[i]);

        $display("trim_sar_tb with VOTES %0d and IGNORED_FIRES %0d", VOTES, IGNORED_FIRES);
        $display("failures = %0d", failures);
        // With +report the count is the result, for a caller that judges it. A table that could
        // not be read is counted too, and fails either way.
        if (!tables_read)
            $fatal(1, "trim_sar bench could not read its transfer tables");
        if (failures != 0 && !$test$plusargs("report"))
            $fatal(1, "trim_sar bench failed");
        $finish;
    end

    initial begin
        #2ms;
        $fatal(1, "bench did not finish");
    end

endmodule
