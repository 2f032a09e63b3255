// Row select, auto-zero, calibration and slope-trim sequencer of the hinlog column.
`timescale 1ns / 1ps

module hinlog_seq #(
    parameter int TRIM_ZERO = 50,     // unit code of trim 0, the signed-off gain
    parameter int TRIM_MIN  = -21,    // lowest trim taken, in steps
    parameter int TRIM_MAX  = 13      // highest trim taken, in steps
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_load,
    input  logic [5:0]  trim,
    output logic [31:0] sel,
    output logic [31:0] cal,
    output logic        az,
    output logic        amp,
    output logic        calen,
    output logic        valid,
    output logic [5:0]  trim_code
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
    logic       frame_start;  // the coming edge starts row 0

    assign next_cycle  = cycle + 6'd1;
    assign next_row    = (cycle == 6'd63) ? row + 5'd1 : row;
    assign frame_start = (next_cycle == 6'd0) && (next_row == 5'd0);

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

    // TRIM STROBE SYNCHRONIZER
    // trim is taken on the edge after the strobe leaves the second flip-flop, two to
    // three clocks after the strobe rose or four if the first resolves late, so the
    // system holds the strobe for three clocks and the bus for one clock more.
    logic [2:0] load_sync;
    logic       load_edge;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) load_sync <= 3'b000;
        else        load_sync <= {load_sync[1:0], trim_load};
    end

    assign load_edge = load_sync[1] && !load_sync[2];

    // CLAMP
    // Within the range the six-bit sum wraps to the same code as the signed one.
    localparam logic signed [5:0] STEP_LOW  = 6'(TRIM_MIN);
    localparam logic signed [5:0] STEP_HIGH = 6'(TRIM_MAX);
    localparam logic [5:0]        CODE_ZERO = 6'(TRIM_ZERO);

    logic [5:0] trim_clamped;

    always_comb begin
        if ($signed(trim) < STEP_LOW)       trim_clamped = CODE_ZERO + STEP_LOW;
        else if ($signed(trim) > STEP_HIGH) trim_clamped = CODE_ZERO + STEP_HIGH;
        else                                trim_clamped = CODE_ZERO + trim;
    end

    // STAGED AND ACTIVE CODE
    // The code is clamped as it is staged, and the active code changes only on the
    // edge that starts row 0, so a frame is read at one gain.
    logic [5:0] trim_staged;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            trim_staged <= CODE_ZERO;
            trim_code   <= CODE_ZERO;
        end else begin
            if (load_edge)   trim_staged <= trim_clamped;
            if (frame_start) trim_code   <= trim_staged;
        end
    end

endmodule
