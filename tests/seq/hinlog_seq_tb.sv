// Self-checking testbench of the hinlog sequencer.
`timescale 1ns / 1ps

module hinlog_seq_tb;

    localparam real PERIOD = 488.28125;
    localparam int  LINE = 64;
    localparam int  FRAME = 32 * LINE;
    localparam int  FIRST_EDGE = 3;   // rising edge after release that starts row 0

    // copies of the sequencer's parameters, because the routed netlist has none
    localparam int TRIM_ZERO = 50;
    localparam int TRIM_MIN  = -21;
    localparam int TRIM_MAX  = 13;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] sel, cal;
    logic        az, amp, calen, valid;
    // the pins carry a code from power-up that is not loaded until the trim tests
    logic        trim_load = 1'b0;
    logic [5:0]  trim = 6'b101010;
    logic [5:0]  trim_code;

    int errors = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int valid_highs = 0;
    int edges = 0;                    // rising edges since rst_n rose
    bit reset_seen = 1'b0;
    realtime last_edge = 0.0;
    realtime last_reset = 0.0;

    hinlog_seq dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    always @(posedge clk) begin
        last_edge = $realtime;
        if (rst_n) edges++;
    end

    always @(negedge rst_n) begin
        last_reset = $realtime;
        reset_seen = 1'b1;
        edges = 0;
    end

    // TRIM EXPECTATIONS
    // The first frame after a reset runs at trim 0. Every later row 0 takes the next
    // queued pair of legal codes, or keeps the code if nothing is queued, and the code
    // never moves between row-0 edges.
    typedef enum int {RESET, CAPTURE, MIDFRAME, SKEW, CLAMP, GROUPS} trim_group_t;

    trim_group_t group = RESET;       // test charged with a code that moves unasked
    int          trim_errors[GROUPS];
    int          trim_checks[GROUPS];
    logic [5:0]  code_now = TRIM_ZERO[5:0];
    logic [5:0]  loaded = TRIM_ZERO[5:0];    // unit code of the last trim loaded
    int          loaded_steps = 0;
    int          trim_failures = 0;
    int          want_group[$];
    logic [5:0]  want_old[$];
    logic [5:0]  want_new[$];

    initial foreach (trim_errors[g]) begin
        trim_errors[g] = 0;
        trim_checks[g] = 0;
    end

    function automatic logic [5:0] unit_code(input int steps);
        if (steps < TRIM_MIN) steps = TRIM_MIN;
        if (steps > TRIM_MAX) steps = TRIM_MAX;
        return 6'(TRIM_ZERO + steps);
    endfunction

    function automatic string group_name(input int g);
        case (g)
            RESET:    return "reset";
            CAPTURE:  return "capture";
            MIDFRAME: return "midframe";
            SKEW:     return "skew";
            default:  return "clamp";
        endcase
    endfunction

    task automatic trim_error(input int g, input string what);
        trim_errors[g]++;
        trim_failures++;
        if (trim_errors[g] <= 5)
            $display("%t trim %s: edge %0d %s", $realtime, group_name(g), edges, what);
    endtask

    task automatic expect_next(input int g, input logic [5:0] old_code, input logic [5:0] new_code);
        want_group.push_back(g);
        want_old.push_back(old_code);
        want_new.push_back(new_code);
    endtask

    task automatic check_code(input int g, input string where, input logic [5:0] old_code,
                              input logic [5:0] new_code);
        trim_checks[g]++;
        if (trim_code !== old_code && trim_code !== new_code)
            trim_error(g, $sformatf("%s: trim_code %b, want %0d or %0d", where, trim_code, old_code, new_code));
    endtask

    task automatic check_trim(input string where);
        if (!reset_seen) return;
        if (!rst_n || edges <= FIRST_EDGE) begin
            // in reset, before row 0 and through the first frame after release
            check_code(RESET, where, TRIM_ZERO[5:0], TRIM_ZERO[5:0]);
        end else if ((edges - FIRST_EDGE) % FRAME != 0) begin
            if (trim_code !== code_now)
                trim_error(group, $sformatf("%s: trim_code %b moved within a frame from %0d", where,
                                            trim_code, code_now));
        end else if (want_old.size() != 0) begin
            check_code(want_group.pop_front(), where, want_old.pop_front(), want_new.pop_front());
        end else if (trim_code !== code_now) begin
            trim_error(group, $sformatf("%s: trim_code %b at row 0, nothing loaded, want %0d", where,
                                        trim_code, code_now));
        end
        code_now = trim_code;
    endtask

    // EXPECTED OUTPUTS
    function automatic logic [67:0] expected(input int edge_count, input bit in_reset);
        int          position, line, row, cycle;
        logic [31:0] row_bit;
        logic        want_valid;

        if (in_reset || edge_count < FIRST_EDGE) return {32'd0, 32'd0, 1'b1, 1'b0, 1'b0, 1'b0};

        position   = edge_count - FIRST_EDGE;
        line       = position / LINE;
        cycle      = position % LINE;
        row        = line % 32;
        row_bit    = 32'd1 << row;
        want_valid = (position >= FRAME) && cycle >= 11 && cycle < 63;
        return {row_bit, (cycle >= 7) ? row_bit : 32'd0, cycle < 5, cycle >= 5, cycle >= 7, want_valid};
    endfunction

    task automatic check(input string where);
        logic [67:0] actual, want;

        actual = {sel, cal, az, amp, calen, valid};
        want   = expected(edges, !rst_n);
        checks++;
        if (valid) valid_highs++;
        if (reset_seen && $isunknown(actual)) begin
            unknown_outputs++;
            if (unknown_outputs <= 10) $display("%t %s: unknown output %b", $realtime, where, actual);
        end else if (actual !== want) begin
            errors++;
            if (errors <= 10)
                $display("%t %s: edge %0d got sel %h cal %h az %b amp %b calen %b valid %b, want %h %h %b",
                         $realtime, where, edges, sel, cal, az, amp, calen, valid,
                         want[67:36], want[35:4], want[3:0]);
        end
        check_trim(where);
    endtask

    // OUTPUTS MOVE ONLY ON A CLOCK EDGE OR A RESET
    always @(sel, cal, az, amp, calen, valid) begin
        if (reset_seen && $realtime != last_edge && $realtime != last_reset) begin
            errors++;
            $display("%t: output moved away from a clock edge", $realtime);
        end
    end

    always @(trim_code) begin
        if (reset_seen && $realtime != last_edge && $realtime != last_reset)
            trim_error(group, "trim_code moved away from a clock edge");
    end

    task automatic run_edges(input int count);
        repeat (count) begin
            @(negedge clk);
            check("run");
        end
    endtask

    task automatic reset_for(input int cycles);
        rst_n = 1'b0;
        #1 check("reset asserted");
        repeat (cycles) begin
            @(negedge clk);
            check("in reset");
        end
        #(PERIOD / 4.0) rst_n = 1'b1;
    endtask

    // TRIM STIMULUS
    int clamp_steps[8] = '{-32, 31, -22, 14, -21, 13, -20, 12};

    // The tasks start just after a falling edge and run to the falling edge after the
    // frame's edge at position (edges counted from row 0 of the frame).
    task automatic run_to(input int position);
        do begin
            @(negedge clk);
            check("trim");
        end while (edges < FIRST_EDGE || (edges - FIRST_EDGE) % FRAME != position);
    endtask

    task automatic run_out;
        while (want_old.size() != 0) begin
            @(negedge clk);
            check("trim");
        end
    endtask

    // The strobe rises rise ns after the call and is held width ns, and the bus is
    // released exactly one clock after it falls, the least the system guarantees.
    task automatic strobe(input int steps, input real rise, input real width);
        loaded = unit_code(steps);
        loaded_steps = steps;
        fork
            begin
                trim = 6'(steps);
                #(rise) trim_load = 1'b1;
                #(width) trim_load = 1'b0;
                #(PERIOD) trim = ~6'(steps);
            end
        join_none
    endtask

    // A strobe that rises before the coming edge and is held for exactly three clocks.
    task automatic load(input int steps);
        strobe(steps, PERIOD / 4.0, 3.0 * PERIOD);
    endtask

    // The strobe rises 1 ns before the coming edge and the first flip-flop takes it a
    // clock late, as it can when the strobe meets that edge. The bench models this by
    // delivering the strobe to the pin 1 ns after the edge. The bus is then taken 1 ns
    // after the strobe falls, so a bus released as the strobe falls would be taken.
    task automatic late_load(input int steps);
        strobe(steps, PERIOD / 2.0 + 1.0, 3.0 * PERIOD - 2.0);
    endtask

    // The strobe, if any, rises 40 ns before the coming edge. The bus returns to the
    // trim last loaded, then its bits change one at a time 100, 60 and 20 ns before
    // and after the coming edge (late clear) or the one after it (late set), so that
    // they straddle the edge at which the strobe enters or leaves the synchronizer.
    task automatic skewed_load(input int steps, input bit strobe, input bit msb_first, input bit late);
        logic [5:0] value;

        value = 6'(steps);
        trim = 6'(loaded_steps);
        if (strobe) begin
            loaded = unit_code(steps);
            loaded_steps = steps;
        end
        fork
            if (strobe) begin
                #(PERIOD / 2.0 - 40.0) trim_load = 1'b1;
                #(3.0 * PERIOD) trim_load = 1'b0;
                #(PERIOD) trim = ~value;
            end
            begin
                #(PERIOD / 2.0 + late * PERIOD - 100.0);
                for (int k = 0; k < 6; k++) begin
                    trim[msb_first ? 5 - k : k] = value[msb_first ? 5 - k : k];
                    #40;
                end
            end
        join_none
    endtask

    // A strobe whose first edge is offset clocks from row 0: that row 0 may take
    // the old or the new code, and the next one must take the new code.
    task automatic skew_trial(input int steps, input int offset, input bit msb_first, input bit late);
        expect_next(SKEW, loaded, unit_code(steps));
        expect_next(SKEW, unit_code(steps), unit_code(steps));
        run_to((FRAME + offset - 1) % FRAME);
        skewed_load(steps, 1'b1, msb_first, late);
        run_out();
    endtask

    // A late strobe whose first edge is offset clocks from row 0 is staged on the edge
    // at offset + 3, so offset -4 and earlier reach that row 0 and later ones the next.
    task automatic late_trial(input int steps, input int offset);
        logic [5:0] first;

        first = (offset + 3 < 0) ? unit_code(steps) : loaded;
        expect_next(SKEW, first, first);
        expect_next(SKEW, unit_code(steps), unit_code(steps));
        run_to((FRAME + offset - 1) % FRAME);
        late_load(steps);
        run_out();
    endtask

    // the bus moves across row 0 with no strobe, so both row 0s keep the code
    task automatic unloaded_trial(input int steps, input bit msb_first);
        expect_next(SKEW, loaded, loaded);
        expect_next(SKEW, loaded, loaded);
        run_to(FRAME - 1);
        skewed_load(steps, 1'b0, msb_first, 1'b0);
        run_out();
    endtask

    initial begin
        // POWER-UP RESET
        #100 reset_for(5);

        // TWO FRAMES AND A FEW LINES
        run_edges(2 * FRAME + 3 * LINE);

        // RESET IN MID-FRAME
        // Asserted between edges of row 13, cycle 30, and held across the next three edges.
        wait ((edges - FIRST_EDGE) % FRAME == 13 * LINE + 30);
        @(negedge clk) check("before mid-frame reset");
        #(PERIOD / 4.0) reset_for(3);
        run_edges(FRAME + 2 * LINE);

        // TRIM LOADED AT FRAME START
        // A strobe first sampled three edges before row 0 is the last to reach that frame.
        group = CAPTURE;
        run_to(5 * LINE + 20);
        expect_next(CAPTURE, unit_code(9), unit_code(9));
        expect_next(CAPTURE, unit_code(9), unit_code(9));
        load(9);
        run_out();
        run_to(FRAME - 4);
        expect_next(CAPTURE, unit_code(-5), unit_code(-5));
        load(-5);
        run_out();
        run_to(FRAME - 3);
        expect_next(CAPTURE, unit_code(-5), unit_code(-5));
        expect_next(CAPTURE, unit_code(3), unit_code(3));
        load(3);
        run_out();

        // TRIM WRITTEN MID-FRAME
        group = MIDFRAME;
        run_to(13 * LINE + 30);
        expect_next(MIDFRAME, unit_code(-7), unit_code(-7));
        load(-7);
        run_out();
        run_to(3 * LINE);
        load(2);
        run_to(20 * LINE + 9);
        load(-3);
        expect_next(MIDFRAME, unit_code(-3), unit_code(-3));
        run_out();
        run_to(1);
        expect_next(MIDFRAME, unit_code(5), unit_code(5));
        load(5);
        run_out();

        // RESET AGAINST A LOADED CODE
        // A strobe inside the reset is lost; one held across the release is taken,
        // but only for the second frame.
        group = RESET;
        run_to(13 * LINE + 30);
        fork
            begin
                #(3.0 * PERIOD / 4.0) trim = 6'd31;
                trim_load = 1'b1;
                #(3.0 * PERIOD) trim_load = 1'b0;
            end
        join_none
        #(PERIOD / 4.0) reset_for(5);
        loaded = TRIM_ZERO[5:0];
        loaded_steps = 0;
        expect_next(RESET, TRIM_ZERO[5:0], TRIM_ZERO[5:0]);
        run_out();
        run_to(7 * LINE);
        fork
            begin
                trim = -6'sd4;
                #(3.0 * PERIOD / 4.0) trim_load = 1'b1;
                #(7.0 * PERIOD) trim_load = 1'b0;
            end
        join_none
        #(PERIOD / 4.0) reset_for(3);
        loaded = unit_code(-4);
        loaded_steps = -4;
        expect_next(RESET, unit_code(-4), unit_code(-4));
        run_out();

        // TRIM BUS SKEWED ACROSS THE SYNCHRONIZER
        // 111111 to 000000 and 000111 to 001000 break every carry, so a torn code
        // is neither the old nor the new one even after the clamp.
        group = SKEW;
        run_to(LINE);
        expect_next(SKEW, unit_code(-1), unit_code(-1));
        load(-1);
        run_out();
        for (int late = 0; late <= 1; late++) begin
            for (int offset = -3; offset <= 1; offset++) begin
                skew_trial(0, offset, 1'b0, late[0]);
                skew_trial(-1, offset, 1'b1, late[0]);
            end
        end
        run_to(LINE);
        expect_next(SKEW, unit_code(7), unit_code(7));
        load(7);
        run_out();
        for (int late = 0; late <= 1; late++) begin
            for (int offset = -3; offset <= 1; offset++) begin
                skew_trial(8, offset, 1'b1, late[0]);
                skew_trial(7, offset, 1'b0, late[0]);
            end
        end
        unloaded_trial(8, 1'b0);
        unloaded_trial(7, 1'b1);

        // FIRST SYNCHRONISING FLIP-FLOP A CLOCK LATE
        // ~8 and ~7 are neither code, so a bus taken after its release is seen.
        for (int offset = -5; offset <= -2; offset++) begin
            late_trial(8, offset);
            late_trial(7, offset);
        end

        // CLAMP AT BOTH ENDS
        group = CLAMP;
        foreach (clamp_steps[k]) begin
            run_to(8 * LINE);
            expect_next(CLAMP, unit_code(clamp_steps[k]), unit_code(clamp_steps[k]));
            load(clamp_steps[k]);
            run_out();
        end

        if (valid_highs == 0) begin
            errors++;
            $display("valid never rose");
        end

        // a queued code that no row 0 checked, or a test that checked nothing, fails
        while (want_group.size() != 0) begin
            trim_error(want_group.pop_front(), "queued code never checked");
            void'(want_old.pop_front());
            void'(want_new.pop_front());
        end
        foreach (trim_checks[g])
            if (trim_checks[g] == 0) trim_error(g, "no code checked");

        $display("checks = %0d", checks);
        $display("schedule_errors = %0d", errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        foreach (trim_errors[g]) $display("trim_%s_errors = %0d", group_name(g), trim_errors[g]);
        // signoff judges the printed figures itself, so its run asks for no verdict here
        if ((errors != 0 || unknown_outputs != 0 || trim_failures != 0) && !$test$plusargs("figures_only"))
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
