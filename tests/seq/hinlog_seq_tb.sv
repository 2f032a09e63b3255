// Self-checking testbench of the hinlog sequencer.
`timescale 1ns / 1ps

module hinlog_seq_tb;

    localparam real PERIOD = 488.28125;
    localparam int  LINE = 64;
    localparam int  FRAME = 32 * LINE;
    localparam int  FIRST_EDGE = 3;   // rising edge after release that starts row 0

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] sel, cal;
    logic        az, amp, calen, valid;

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
    endtask

    // OUTPUTS MOVE ONLY ON A CLOCK EDGE OR A RESET
    always @(sel, cal, az, amp, calen, valid) begin
        if (reset_seen && $realtime != last_edge && $realtime != last_reset) begin
            errors++;
            $display("%t: output moved away from a clock edge", $realtime);
        end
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

        if (valid_highs == 0) begin
            errors++;
            $display("valid never rose");
        end

        $display("checks = %0d", checks);
        $display("schedule_errors = %0d", errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        // signoff judges the printed figures itself, so its run asks for no verdict here
        if ((errors != 0 || unknown_outputs != 0) && !$test$plusargs("figures_only"))
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
