// Self-checking testbench for the trim code register and decoder
`timescale 1ns / 1ps

module tb_trim_logic;

    localparam int PERIOD = 40;
    localparam logic [4:0] RESET_CODE = 5'd16;

    logic        sclk = 0;
    logic        sdi = 0;
    logic        load = 0;
    logic        reset = 0;
    logic        amp = 0;
    logic        sdo;
    logic [31:0] u;

    logic [4:0]  held_code;
    logic [4:0]  shifted;
    int          failures = 0;
    int          unknowns = 0;

    trim_logic dut (
        .sclk(sclk), .sdi(sdi), .load(load), .reset(reset),
        .amp(amp), .sdo(sdo), .u(u)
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

    // checks
    task automatic check_outputs(input string step);
        // Icarus 13 reports a concatenation as unknown whatever its bits, so each output is tested alone.
        if ($isunknown(sdo) || $isunknown(u)) begin
            unknowns++;
            $display("%0t %s: unknown output sdo=%b u=%b", $time, step, sdo, u);
        end else begin
            if (u !== decoded(held_code, amp)) begin
                failures++;
                $display("%0t %s: amp=%0d code=%0d u=%b expected %b",
                         $time, step, amp, held_code, u, decoded(held_code, amp));
            end
            if (sdo !== shifted[4]) begin
                failures++;
                $display("%0t %s: sdo=%b expected %b", $time, step, sdo, shifted[4]);
            end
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
            held_code = shifted;
        else
            shifted = {shifted[3:0], data};
        #(PERIOD / 2) sclk = 0;
        #(PERIOD / 4 - 2);
        check_outputs(strobe ? "after load" : "after shift");
        #2;
    endtask

    // MSB first; each bit of the word in the register before must come out on sdo
    task automatic shift_in(input logic [4:0] code);
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            clock(code[bit_index], 0);
    endtask

    task automatic load_code(input logic [4:0] code);
        shift_in(code);
        clock(0, 1);
    endtask

    task automatic assert_reset();
        #(PERIOD / 4) reset = 1;
        held_code = RESET_CODE;
        shifted = '0;
        #2 check_both_amp_levels("in reset");
        #(PERIOD / 4) reset = 0;
        #2 check_outputs("reset released");
    endtask

    logic [15:0] pattern;

    initial begin
        held_code = RESET_CODE;
        shifted = '0;

        // reset before any clock edge; a level held from time zero is no edge, so it rises at 1 ns
        #1 reset = 1;
        #4 check_both_amp_levels("power-up reset");
        reset = 0;
        #(PERIOD) check_outputs("reset released");

        // every code, serially loaded, under both amp levels
        amp = 1;
        for (int code = 0; code < 32; code++) begin
            shift_in(code[4:0]);
            check_both_amp_levels("shifted, not loaded");
            clock(0, 1);
            check_both_amp_levels("loaded");
        end

        // a load strobe holds the shift register and a second strobe reloads the same code
        load_code(5'd9);
        clock(0, 1);
        clock(1, 1);
        check_both_amp_levels("second load strobe");

        // a pattern of runs and single bits read back at sdo five clocks later
        pattern = 16'b1100_0101_1110_0100;
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            clock(pattern[bit_index], 0);
        shift_in(5'd0);

        // reset in the middle of a word
        load_code(5'd27);
        clock(1, 0);
        clock(1, 0);
        assert_reset();
        for (int code = 31; code >= 0; code -= 5)
            load_code(code[4:0]);

        // amp toggled while the code is held
        load_code(5'd3);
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
