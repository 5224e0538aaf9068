// Real-number model of one enna-column column. While rst is high the op-amp sits in unity
// feedback at vcm; rst falling samples the column and leaves the reset-state offset, and from
// then on vo moves to vcm + offset + G (Vrst - Vcol) plus the trim DAC's shift, with one time
// constant. G is Cs/Cf reduced by the op-amp's finite gain, which we interpolate between the two
// ends of the output span, and hold falling copies vo with its level-dependent pedestal onto out.
// The parameters belong to one gain mode (+gain), and a frame that starts with the register in
// another mode reads as not a number, since the model has no figures for it.
`timescale 1ns / 1ps

module enna_column (
    input  real  col,
    input  real  vcm,
    input  logic rst,
    input  logic amp,
    input  logic hold,
    input  logic sclk,
    input  logic sdi,
    input  logic load,
    input  logic reset,
    output logic sdo,
    output real  vo,
    output real  out
);

    // block parameters, from plusargs
    real cap_ratio;
    real feedback;
    real gain_lo_db;
    real gain_hi_db;
    real span_lo_v;
    real span_hi_v;
    real offset_mv;
    real step_mv;
    real half_step_mv;
    real pedestal_lo_v;
    real pedestal_mid_v;
    real pedestal_hi_v;
    real pedestal_lo_mv;
    real pedestal_mid_mv;
    real pedestal_hi_mv;
    real tau_ns;
    real noise_uv;
    integer noise_on;
    integer seed;
    integer gain_mode;

    task automatic required(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "enna_column model: +%s is missing", name);
    endtask

    initial begin
        required("cap_ratio", cap_ratio);
        required("feedback", feedback);
        required("gain_lo_db", gain_lo_db);
        required("gain_hi_db", gain_hi_db);
        required("span_lo_v", span_lo_v);
        required("span_hi_v", span_hi_v);
        required("offset_mv", offset_mv);
        required("step_mv", step_mv);
        required("half_step_mv", half_step_mv);
        required("pedestal_lo_v", pedestal_lo_v);
        required("pedestal_mid_v", pedestal_mid_v);
        required("pedestal_hi_v", pedestal_hi_v);
        required("pedestal_lo_mv", pedestal_lo_mv);
        required("pedestal_mid_mv", pedestal_mid_mv);
        required("pedestal_hi_mv", pedestal_hi_mv);
        required("tau_ns", tau_ns);
        required("noise_uv", noise_uv);
        if (!$value$plusargs("noise=%d", noise_on))
            $fatal(1, "enna_column model: +noise=0 or +noise=1 is missing");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "enna_column model: +seed is missing");
        if (!$value$plusargs("gain=%d", gain_mode))
            $fatal(1, "enna_column model: +gain, the mode of the parameters, is missing");
        if (gain_mode != 1 && gain_mode != 4 && gain_mode != 8)
            $fatal(1, "enna_column model: +gain=%0d is not a mode", gain_mode);
        if (cap_ratio <= 0.0 || feedback <= 0.0 || feedback >= 1.0 || tau_ns <= 0.0
                || span_hi_v <= span_lo_v || pedestal_mid_v <= pedestal_lo_v || pedestal_hi_v <= pedestal_mid_v
                || noise_uv < 0.0)
            $fatal(1, "enna_column model: a parameter is out of range");
    end

    // code register and decoders, the synthesised RTL
    logic [31:0] u;
    logic        g1, g1_n, g8, g8_n;

    trim_logic decoder (
        .sclk(sclk), .sdi(sdi), .load(load), .reset(reset), .amp(amp), .sdo(sdo), .u(u),
        .g1(g1), .g1_n(g1_n), .g8(g8), .g8_n(g8_n)
    );

    // mode that the register holds, 0 when its lines are unknown or contradict each other
    function automatic integer register_mode();
        if ($isunknown({g1, g1_n, g8, g8_n}) || g1 === g1_n || g8 === g8_n || (g1 && g8))
            return 0;
        return g1 ? 1 : (g8 ? 8 : 4);
    endfunction

    // An unknown unit makes the shift, and so every level after it, not a number.
    function automatic real full_units(input logic [31:0] word);
        real count;
        if ($isunknown(word))
            return 0.0 / 0.0;
        count = 0.0;
        for (int k = 0; k < 31; k++)
            count += word[k];
        return count;
    endfunction

    function automatic real half_units(input logic [31:0] word);
        if ($isunknown(word[31]))
            return 0.0 / 0.0;
        return word[31];
    endfunction

    // finite gain
    // 1/A is taken linear in vo between the span's ends, so the summing node's error over a move
    // from v0 to v1 is the integral of 1/A, exact by the trapezoid rule.
    function automatic real inverse_gain(input real level);
        real inverse_lo, inverse_hi;
        inverse_lo = 10.0 ** (-gain_lo_db / 20.0);
        inverse_hi = 10.0 ** (-gain_hi_db / 20.0);
        return inverse_lo + (inverse_hi - inverse_lo) * (level - span_lo_v) / (span_hi_v - span_lo_v);
    endfunction

    function automatic real summing_error(input real from_level, input real to_level);
        return (to_level - from_level) * (inverse_gain(from_level) + inverse_gain(to_level)) / 2.0;
    endfunction

    // Charge on the summing node gives swing = G0 x - error / feedback, solved by iteration
    // because the error depends on the swing; each pass gains a factor of 1/(A feedback).
    function automatic real amplified_swing(input real rest, input real signal);
        real swing;
        swing = cap_ratio * signal;
        repeat (6)
            swing = cap_ratio * signal - summing_error(rest, rest + swing) / feedback;
        return swing;
    endfunction

    // The hold switch's pedestal bends with the level, which is most of the column's nonlinearity,
    // so it goes through three measured points rather than a line.
    function automatic real pedestal(input real level);
        real lo, mid, hi;
        lo = (level - pedestal_mid_v) * (level - pedestal_hi_v)
             / ((pedestal_lo_v - pedestal_mid_v) * (pedestal_lo_v - pedestal_hi_v));
        mid = (level - pedestal_lo_v) * (level - pedestal_hi_v)
              / ((pedestal_mid_v - pedestal_lo_v) * (pedestal_mid_v - pedestal_hi_v));
        hi = (level - pedestal_lo_v) * (level - pedestal_mid_v)
             / ((pedestal_hi_v - pedestal_lo_v) * (pedestal_hi_v - pedestal_mid_v));
        return 1e-3 * (lo * pedestal_lo_mv + mid * pedestal_mid_mv + hi * pedestal_hi_mv);
    endfunction

    // settling
    real start_level = 0.0;
    real target_level = 0.0;
    realtime start_time = 0.0;

    function automatic real level_now();
        return target_level + (start_level - target_level) * $exp(-($realtime - start_time) / tau_ns);
    endfunction

    // A level that was not a number (unknown units) is left behind once a known one is set.
    task automatic move_to(input real level);
        start_level = level_now();
        if (start_level != start_level)
            start_level = level;
        start_time = $realtime;
        target_level = level;
        vo = start_level;
    endtask

    // read sequence
    real sampled_col;
    real frame_noise;
    real units_at_reset;
    real halves_at_reset;
    real rest_level;
    bit  frame_in_mode;

    initial begin
        sampled_col = 0.0;
        frame_noise = 0.0;
        frame_in_mode = 1'b1;
        units_at_reset = 16.0;
        halves_at_reset = 0.0;
        out = 0.0;
        vo = 0.0;
    end

    always @(negedge rst) begin
        sampled_col = col;
        units_at_reset = full_units(u);
        halves_at_reset = half_units(u);
        frame_in_mode = register_mode() == gain_mode;
        frame_noise = noise_on ? 1e-12 * noise_uv * $dist_normal(seed, 0, 1000000) : 0.0;
    end

    always @(rst, amp, col, vcm, u) begin
        #0;
        if (rst === 1'b1) begin
            move_to(vcm);
        end else if (rst === 1'b0 && !frame_in_mode) begin
            move_to(0.0 / 0.0);
        end else if (rst === 1'b0) begin
            rest_level = vcm + 1e-3 * offset_mv;
            move_to(rest_level
                    + amplified_swing(rest_level, sampled_col - col + frame_noise)
                    + 1e-3 * step_mv * (full_units(u) - units_at_reset)
                    + 1e-3 * half_step_mv * (half_units(u) - halves_at_reset));
        end
    end

    // sample-and-hold
    always @(posedge hold) begin
        vo = level_now();
        out = vo;
    end

    always @(negedge hold) begin
        vo = level_now();
        out = vo + pedestal(vo);
    end

endmodule
