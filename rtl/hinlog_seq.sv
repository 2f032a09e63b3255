// Row select, auto-zero and calibration sequencer of the hinlog column.
`timescale 1ns / 1ps

module hinlog_seq (
    input  logic        clk,
    input  logic        rst_n,
    output logic [31:0] sel,
    output logic [31:0] cal,
    output logic        az,
    output logic        amp,
    output logic        calen,
    output logic        valid
);

    // RESET SYNCHRONIZER
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // LINE AND FRAME COUNTERS
    // In reset the counters hold the last cycle of row 31, so the first edge after
    // release is cycle 0 of row 0.
    logic [5:0] cycle;        // edge that set the present outputs
    logic [4:0] row;
    logic       primed;       // a whole frame has run since reset
    logic [5:0] next_cycle;
    logic [4:0] next_row;

    assign next_cycle = cycle + 6'd1;
    assign next_row   = (cycle == 6'd63) ? row + 5'd1 : row;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            cycle  <= 6'd63;
            row    <= 5'd31;
            primed <= 1'b0;
        end else begin
            cycle <= next_cycle;
            row   <= next_row;
            if (row == 5'd31 && cycle == 6'd62) primed <= 1'b1;
        end
    end

    // OUTPUT REGISTERS
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            sel   <= '0;
            cal   <= '0;
            az    <= 1'b1;
            amp   <= 1'b0;
            calen <= 1'b0;
            valid <= 1'b0;
        end else begin
            case (next_cycle)
                6'd0: begin
                    sel   <= 32'd1 << next_row;
                    cal   <= '0;
                    calen <= 1'b0;
                    az    <= 1'b1;
                    amp   <= 1'b0;
                end
                // the column's non-overlap stage opens az's switches about 30 ns
                // before it closes amp's, so both move on one edge here
                6'd5: begin
                    az  <= 1'b0;
                    amp <= 1'b1;
                end
                6'd7: begin
                    cal   <= sel;
                    calen <= 1'b1;
                end
                6'd11: valid <= primed;
                6'd63: valid <= 1'b0;
                default: ;
            endcase
        end
    end

endmodule
