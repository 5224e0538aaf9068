// Self-checking testbench for the code register and its decoders
`timescale 1ns / 1ps

module tb_trim_logic;

    localparam int PERIOD = 40;
    localparam logic [1:0] RESET_GAIN = 2'b01;
    localparam logic [4:0] RESET_CODE = 5'd16;

    logic        sclk = 0;
    logic        sdi = 0;
    logic        load = 0;
    logic        reset = 0;
    logic        amp = 0;
    logic        sdo;
    logic [31:0] u;
    logic        g1, g1_n, g8, g8_n;

    logic [1:0]  held_gain;
    logic [4:0]  held_code;
    logic [6:0]  shifted;
    int          failures = 0;
    int          unknowns = 0;

    trim_logic dut (
        .sclk(sclk), .sdi(sdi), .load(load), .reset(reset), .amp(amp), .sdo(sdo), .u(u),
        .g1(g1), .g1_n(g1_n), .g8(g8), .g8_n(g8_n)
    );

    function automatic logic [31:0] decoded(input logic [4:0] code, input logic active);
        logic [31:0] word;
        int level;
        level = active ? int'(code) : int'(RESET_CODE);
        for (int k = 0; k < 31; k++)
            word[k] = (k < level);
        word[31] = active;
        return word;
    endfunction

    // g1 g1_n g8 g8_n; the code 11 is no mode and reads as gain 4
    function automatic logic [3:0] gain_lines(input logic [1:0] gain);
        case (gain)
            2'b00:   return 4'b1001;
            2'b10:   return 4'b0110;
            default: return 4'b0101;
        endcase
    endfunction

    // checks
    task automatic check_outputs(input string step);
        logic [3:0] expected_gain;
        // Icarus 13 reports a concatenation as unknown whatever its bits, so each output is tested alone.
        if ($isunknown(sdo) || $isunknown(u) || $isunknown(g1) || $isunknown(g1_n)
                || $isunknown(g8) || $isunknown(g8_n)) begin
            unknowns++;
            $display("%0t %s: unknown output sdo=%b u=%b g1=%b g1_n=%b g8=%b g8_n=%b",
                     $time, step, sdo, u, g1, g1_n, g8, g8_n);
            return;
        end
        if (u !== decoded(held_code, amp)) begin
            failures++;
            $display("%0t %s: amp=%0d code=%0d u=%b expected %b",
                     $time, step, amp, held_code, u, decoded(held_code, amp));
        end
        if (sdo !== shifted[6]) begin
            failures++;
            $display("%0t %s: sdo=%b expected %b", $time, step, sdo, shifted[6]);
        end
        expected_gain = gain_lines(held_gain);
        if ({g1, g1_n, g8, g8_n} !== expected_gain) begin
            failures++;
            $display("%0t %s: gain code %b gives g1 g1_n g8 g8_n = %b%b%b%b, expected %b",
                     $time, step, held_gain, g1, g1_n, g8, g8_n, expected_gain);
        end
    endtask

    task automatic check_both_amp_levels(input string step);
        logic saved;
        saved = amp;
        amp = 0;
        #2 check_outputs({step, ", amp low"});
        amp = 1;
        #2 check_outputs({step, ", amp high"});
        amp = saved;
        #2;
    endtask

    // Inputs change a quarter period after the falling edge and outputs are
    // checked just before the next rising edge, well clear of both edges.
    task automatic clock(input logic data, input logic strobe);
        sdi = data;
        load = strobe;
        #(PERIOD / 4) sclk = 1;
        if (strobe)
            {held_gain, held_code} = shifted;
        else
            shifted = {shifted[5:0], data};
        #(PERIOD / 2) sclk = 0;
        #(PERIOD / 4 - 2);
        check_outputs(strobe ? "after load" : "after shift");
        #2;
    endtask

    // gain first, then the code, each MSB first
    task automatic shift_in(input logic [1:0] gain, input logic [4:0] code);
        logic [6:0] word;
        word = {gain, code};
        for (int bit_index = 6; bit_index >= 0; bit_index--)
            clock(word[bit_index], 0);
    endtask

    task automatic load_word(input logic [1:0] gain, input logic [4:0] code);
        shift_in(gain, code);
        clock(0, 1);
    endtask

    task automatic assert_reset();
        #(PERIOD / 4) reset = 1;
        {held_gain, held_code} = {RESET_GAIN, RESET_CODE};
        shifted = '0;
        #2 check_both_amp_levels("in reset");
        #(PERIOD / 4) reset = 0;
        #2 check_outputs("reset released");
    endtask

    logic [15:0] pattern;

    initial begin
        {held_gain, held_code} = {RESET_GAIN, RESET_CODE};
        shifted = '0;

        // reset before any clock edge; a level held from time zero is no edge, so it rises at 1 ns
        #1 reset = 1;
        #4 check_both_amp_levels("power-up reset");
        reset = 0;
        #(PERIOD) check_outputs("reset released");

        // every code serially loaded, the gain code stepping through 00 01 10 11 between loads
        amp = 1;
        for (int code = 0; code < 32; code++) begin
            shift_in(2'(code), code[4:0]);
            check_both_amp_levels("shifted, not loaded");
            clock(0, 1);
            check_both_amp_levels("loaded");
        end

        // every gain code with codes at both ends, each change straight from every other gain code
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                load_word(2'(from), 5'd31);
                load_word(2'(to), 5'd0);
                check_both_amp_levels("gain code changed");
            end

        // a load strobe holds the shift register and a second strobe reloads the same word
        load_word(2'b10, 5'd9);
        clock(0, 1);
        clock(1, 1);
        check_both_amp_levels("second load strobe");

        // a pattern of runs and single bits read back at sdo seven clocks later
        pattern = 16'b1100_0101_1110_0100;
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            clock(pattern[bit_index], 0);
        shift_in(2'b00, 5'd0);

        // reset in the middle of a word, from gain 8 and from gain 1
        load_word(2'b10, 5'd27);
        clock(1, 0);
        clock(1, 0);
        clock(0, 0);
        assert_reset();
        load_word(2'b00, 5'd5);
        shift_in(2'b11, 5'd31);
        assert_reset();
        for (int code = 31; code >= 0; code -= 5)
            load_word(2'(code), code[4:0]);

        // amp toggled while the word is held
        load_word(2'b00, 5'd3);
        for (int repeat_index = 0; repeat_index < 3; repeat_index++)
            check_both_amp_levels("amp toggled");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        if (failures != 0 || unknowns != 0)
            $fatal(1, "trim_logic failed");
        $display("PASS");
        $finish;
    end

endmodule
