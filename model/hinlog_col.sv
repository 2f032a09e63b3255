// Real-number model of the hinlog column, from the pixels to the held output.
`timescale 1ns / 1ps

module hinlog_col #(
    // defaults: the model bench's fit at tt in the CI run of ae6fe4c, rounded, and CIN_CF,
    // OFFSET and TAU_AMP from the CI run of 96bc8bd, with the trim network drawn
    parameter real TEMP_C    = 27.0,
    parameter real VREF      = 1.2,           // V
    parameter real PD0       = 2.4501,        // V, pd at 1 nA
    parameter real NUT       = 25.763e-3,     // V, load's slope factor times UT
    parameter real ISPEC     = 49.03e-6,      // A, load's specific current
    parameter real CPD       = 57.11e-15,     // F, pd node, selected
    parameter real KICK      = -1.251e-3,     // V, pd step at select
    parameter real COL0      = 1.5211,        // V, column at pd = PD0
    parameter real SF_GAIN   = 0.85606,       // follower gain at PD0
    parameter real SF_CURV   = -1.48e-3,      // 1/V, follower's second-order term
    parameter real ICAL      = 100.69e-9,     // A
    parameter real CIN_CF    = 1.00061,       // Cin/Cf at code 50 with the wiring on inm; 0.971 while the OTA's inm and out lines ran side by side
    parameter real A0        = 6868.0,        // OTA DC gain
    parameter real OFFSET    = -0.308e-3,     // V, held-output offset: switch injection and the simulated hold drift
    parameter real TAU_AMP   = 76.59e-9,      // s, closed-loop settling
    parameter real STEP_NS   = 5.0            // ns, amplifier update step
) (
    input  logic [31:0] sel,
    input  logic [31:0] cal,
    input  logic        az,
    input  logic        amp,
    input  logic        calen,
    input  logic [5:0]  trim_code,     // unit code, from the sequencer
    output real         col,
    output real         out
);

    localparam real IDARK = 0.5e-12 * 2.0 ** ((TEMP_C - 70.0) / 8.0);  // bench photodiode

    // CLOSED-LOOP GAIN
    // The code's units switch between col and vref but never leave inm, so the loop's
    // feedback factor is the same at every code and only the input side scales.
    localparam int  CF_UNITS   = 122;
    localparam int  CIN_UNITS  = 72;       // fixed part of Cin
    localparam int  TRIM_UNITS = 63;       // six binary trim bits
    localparam int  CODE_ZERO  = 50;       // unit code of the signed-off gain
    localparam real NOISE_GAIN = real'(CF_UNITS + CIN_UNITS + TRIM_UNITS) / CF_UNITS;

    function automatic real gain_at(input int code);
        real input_side;
        input_side = CIN_CF * real'(CF_UNITS + code - CODE_ZERO) / CF_UNITS;
        return input_side / (1.0 + NOISE_GAIN / A0);
    endfunction

    // A gate-level sequencer leaves the code unknown until reset, while az holds out.
    function automatic real gain_now();
        return $isunknown(trim_code) ? gain_at(CODE_ZERO) : gain_at(int'(trim_code));
    endfunction

    // PIXEL LAW
    // Weak-inversion load with its gate and drain at vdd, EKV to first order in
    // the inversion coefficient.
    function automatic real pd_level(input real current);
        return PD0 - NUT * $ln(current / 1e-9) - NUT * $sqrt(current / ISPEC);
    endfunction

    // Large-signal relaxation of pd towards its level, exact for an exponential
    // load: C dpd/dt = I (exp((level - pd) / NUT) - 1), with tau = C NUT / I.
    function automatic real pd_relax(input real start, input real current, input real seconds);
        real level, tau, y0;
        level = pd_level(current);
        tau   = CPD * NUT / current;
        y0    = $exp((start - level) / NUT);
        return level + NUT * $ln(1.0 + (y0 - 1.0) * $exp(-seconds / tau));
    endfunction

    function automatic real follower(input real pd);
        return COL0 + SF_GAIN * (pd - PD0) + SF_CURV * (pd - PD0) ** 2;
    endfunction

    // Settled held output of a pixel read right after a long time at its own level.
    function automatic real held_expected(input real photocurrent, input real az_seconds);
        real dark_level, signal, calibrated;
        dark_level = pd_level(photocurrent + IDARK);
        signal     = pd_relax(dark_level + KICK, photocurrent + IDARK, az_seconds);
        calibrated = pd_level(photocurrent + IDARK + ICAL);
        return OFFSET + gain_now() * (follower(signal) - follower(calibrated));
    endfunction

    // PIXEL STATE
    real     photo [0:31];     // A, photocurrent
    real     pd    [0:31];     // V, at time since
    realtime since [0:31];
    real     current_in [0:31];

    // The calibration sink is shared between the pixels whose switch is on, and
    // the keeper takes its share while calen is low.
    function automatic real pixel_current(input int k);
        int sharing;
        sharing = $countones(cal) + (calen ? 0 : 1);
        return photo[k] + IDARK + (cal[k] ? ICAL / sharing : 0.0);
    endfunction

    function automatic real pd_now(input int k);
        return pd_relax(pd[k], current_in[k], ($realtime - since[k]) * 1e-9);
    endfunction

    task automatic advance(input int k);
        pd[k]    = pd_now(k);
        since[k] = $realtime;
    endtask

    task automatic set_light(input int k, input real amps);
        advance(k);
        photo[k]      = amps;
        current_in[k] = pixel_current(k);
    endtask

    // pd at its own level, as after a long time in the dark of the frame
    task automatic settle(input int k);
        pd[k]    = pd_level(current_in[k]);
        since[k] = $realtime;
    endtask

    initial begin
        for (int k = 0; k < 32; k++) begin
            photo[k]      = 1e-9;
            current_in[k] = photo[k] + IDARK;
            pd[k]         = pd_level(current_in[k]);
            since[k]      = 0.0;
        end
    end

    // SELECT AND CALIBRATION EDGES
    logic [31:0] sel_last = '0;

    always @(sel or cal or calen) begin
        for (int k = 0; k < 32; k++) begin
            advance(k);
            if (sel[k] && !sel_last[k]) pd[k] += KICK;
            if (!sel[k] && sel_last[k]) pd[k] -= KICK;
            current_in[k] = pixel_current(k);
        end
        sel_last = sel;
    end

    // COLUMN AND AMPLIFIER
    // The highest selected follower holds the line; with none selected the sink
    // pulls it to ground.
    real sampled = 0.0;        // column at the end of auto-zero
    real target, level;

    initial out = VREF;

    always begin
        #(STEP_NS);
        col = 0.0;
        for (int k = 0; k < 32; k++) begin
            if (!sel[k]) continue;
            level = follower(pd_now(k));
            if (level > col) col = level;
        end

        if (az) begin
            sampled = col;
            target  = VREF;
        end else if (amp) begin
            target = VREF + OFFSET + gain_now() * (sampled - col);
        end else begin
            target = out;      // open loop for the non-overlap gap
        end
        out = target + (out - target) * $exp(-STEP_NS * 1e-9 / TAU_AMP);
    end

endmodule
