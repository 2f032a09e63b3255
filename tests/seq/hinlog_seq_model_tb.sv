// Sequencer driving the column model, every held output checked at valid.
`timescale 1ns / 1ps

module hinlog_seq_model_tb;

    localparam real PERIOD = 488.28125;
    localparam int  FRAME_LINES = 32;
    localparam real TOLERANCE = 0.5e-3;   // V, held output against its settled value

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] sel, cal;
    logic        az, amp, calen, valid;
    logic        trim_load = 1'b0;
    logic [5:0]  trim = 6'd0;
    logic [5:0]  trim_code;
    real         col, out;

    hinlog_seq dut (.*);
    hinlog_col column (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    int errors = 0;
    int held_checks = 0;
    int trimmed_checks = 0;
    int valid_lines = 0;

    task automatic error(input string what);
        errors++;
        if (errors <= 20) $display("%t: %s", $realtime, what);
    endtask

    // LIGHT
    // Rows from 10 pA to 10 nA, log-spaced, held for the whole run.
    initial begin
        for (int k = 0; k < 32; k++) begin
            column.set_light(k, 10e-12 * 10.0 ** (3.0 * k / 31.0));
            column.settle(k);
        end
    end

    // LINES SINCE RESET
    int  lines_since_reset = 0;
    int  row = -1;
    bit  valid_in_line = 1'b0;
    realtime line_start = 0.0;

    always @(negedge rst_n) lines_since_reset = 0;

    always @(sel) begin
        if (sel != 0) begin
            if (!$onehot(sel)) error($sformatf("sel %h selects more than one row", sel));
            if (lines_since_reset > FRAME_LINES && !valid_in_line)
                error($sformatf("no valid in the line of row %0d", row));
            lines_since_reset++;
            row = $clog2(sel);
            line_start = $realtime;
            valid_in_line = 1'b0;
        end
    end

    // HELD OUTPUT AT VALID
    // The output is checked as valid rises and again just before it falls.
    task automatic check_held(input string when);
        real expected, got;
        if (!$onehot(sel)) begin
            error($sformatf("valid %s with sel %h", when, sel));
            return;
        end
        expected = column.held_expected(column.photo[row], 5.0 * PERIOD * 1e-9);
        got      = out - column.VREF;
        held_checks++;
        if (trim_code != 6'd50) trimmed_checks++;
        if (!(got - expected <= TOLERANCE && expected - got <= TOLERANCE))
            error($sformatf("row %0d %s: held %.2f mV, expected %.2f mV", row, when,
                            got * 1e3, expected * 1e3));
    endtask

    always @(posedge valid) begin
        if (lines_since_reset <= FRAME_LINES)
            error($sformatf("valid in line %0d after reset, inside the first frame", lines_since_reset));
        valid_in_line = 1'b1;
        valid_lines++;
        #1 check_held("rising");
    end

    // valid falls at cycle 63, so the output is read again at cycle 62
    always @(posedge clk) begin
        if (valid && $rtoi(($realtime - line_start) / PERIOD + 0.5) == 62) #1 check_held("at cycle 62");
    end

    initial begin
        // POWER-UP RESET
        rst_n = 1'b0;
        #(4.0 * PERIOD) rst_n = 1'b1;

        // THREE FRAMES
        #(3.0 * FRAME_LINES * 64.0 * PERIOD);

        // RESET IN MID-FRAME
        #(13.0 * 64.0 * PERIOD + 30.25 * PERIOD) rst_n = 1'b0;
        #(3.0 * PERIOD) rst_n = 1'b1;

        // TWO MORE FRAMES, THE LAST AT THE LOWEST CODE
        #(20.0 * PERIOD) trim = -6'sd21;
        trim_load = 1'b1;
        #(3.0 * PERIOD) trim_load = 1'b0;
        #(2.0 * FRAME_LINES * 64.0 * PERIOD - 3.0 * PERIOD);

        // GAIN LAW
        // The code scales the input side only: unit codes 29 and 63 give 101/122 and
        // 135/122 of the gain at code 50.
        if (column.gain_at(29) / column.gain_at(50) - 101.0 / 122.0 > 1e-12 ||
            101.0 / 122.0 - column.gain_at(29) / column.gain_at(50) > 1e-12)
            error($sformatf("gain at code 29 is %.9f of code 50", column.gain_at(29) / column.gain_at(50)));
        if (column.gain_at(63) / column.gain_at(50) - 135.0 / 122.0 > 1e-12 ||
            135.0 / 122.0 - column.gain_at(63) / column.gain_at(50) > 1e-12)
            error($sformatf("gain at code 63 is %.9f of code 50", column.gain_at(63) / column.gain_at(50)));
        if (trimmed_checks == 0) error("no held output was checked at a trimmed code");

        if (valid_lines == 0) error("valid never rose");
        $display("held_checks = %0d", held_checks);
        $display("trimmed_checks = %0d", trimmed_checks);
        $display("valid_lines = %0d", valid_lines);
        $display("errors = %0d", errors);
        if (errors != 0 && !$test$plusargs("figures_only")) $fatal(1, "sequencer bench around the model failed");
        $finish;
    end

endmodule
