// Column model driven by the sequencer, printing every held output.
`timescale 1ns / 1ps

module hinlog_model_tb;

    localparam real PERIOD = 488.28125;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] sel, cal;
    logic        az, amp, calen, valid;
    logic        trim_load = 1'b0;
    logic [5:0]  trim = 6'd0;           // signed steps
    logic [5:0]  trim_code;
    real         col, out;

    hinlog_seq sequencer (.*);

`ifdef HINLOG_COL_PARAMS
    hinlog_col #(`HINLOG_COL_PARAMS) column (.*);
`else
    hinlog_col column (.*);
`endif

    always #(PERIOD / 2.0) clk = ~clk;

    // LIGHT
    // +lights=FILE gives the 32 photocurrents in amperes, one a line.
    string lights_file;
    int    handle, lines, trace_row;
    real   amps;

    initial begin
        if (!$value$plusargs("lights=%s", lights_file)) $fatal(1, "no +lights=FILE");
        if (!$value$plusargs("lines=%d", lines)) $fatal(1, "no +lines=N");
        if (!$value$plusargs("trace_row=%d", trace_row)) trace_row = -1;
        handle = $fopen(lights_file, "r");
        if (handle == 0) $fatal(1, "can't open %s", lights_file);
        for (int k = 0; k < 32; k++) begin
            if ($fscanf(handle, "%f", amps) != 1) $fatal(1, "%s: too few photocurrents", lights_file);
            column.set_light(k, amps);
            column.settle(k);
        end
        $fclose(handle);
    end

    // RESET AND TRIM
    // +trim=N loads N signed steps in the first frame, which still runs at trim 0, so the
    // lines are then read from the second frame on.
    int trim_steps;
    bit trimmed;

    initial begin
        trimmed = $value$plusargs("trim=%d", trim_steps);
        #(4.0 * PERIOD) rst_n = 1'b1;
        if (trimmed) begin
            trim = 6'(trim_steps);
            #(10.0 * PERIOD) trim_load = 1'b1;
            #(3.0 * PERIOD) trim_load = 1'b0;
        end
    end

    // HELD OUTPUTS
    // Each line is found by its select edge; the output is read at cycle 15 less
    // 1 ns and again at cycle 63 less 1 ns.
    int line = 0;
    int skipped = 0;

    task automatic read_line(input int row);
        real held, late;
        #(15.0 * PERIOD - 1.0) held = out - column.VREF;
        $display("code %0d %0d", row, trim_code);
        #(48.0 * PERIOD) late = out - column.VREF;
        $display("held %0d %.6e %.9f %.9f", row, column.photo[row], held, late);
    endtask

    always @(sel) begin
        if ($onehot(sel) && trimmed && skipped < 32) begin
            skipped++;
        end else if ($onehot(sel)) begin
            $display("start %0d %.3f", $clog2(sel), $realtime);
            fork
                read_line($clog2(sel));
            join_none
            line++;
            if (line > lines) $finish;
        end
    end

    // PD TRACE
    always #(1000.0) begin
        if (trace_row >= 0)
            $display("trace %.1f %.9f %.9f", $realtime, column.pd_now(trace_row), out - column.VREF);
    end

endmodule
