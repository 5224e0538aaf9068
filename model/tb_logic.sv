// Self-checking testbench: the code register and decoder around the column model
`timescale 1ns / 1ps

module tb_logic;

    real  col = 1.6;
    real  vcm = 0.5;
    logic rst = 1'b1;
    logic amp = 1'b0;
    logic hold = 1'b0;
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic load = 1'b0;
    logic reset = 1'b0;
    logic sdo;
    real  vo;
    real  out;

    enna_column column (
        .col(col), .vcm(vcm), .rst(rst), .amp(amp), .hold(hold),
        .sclk(sclk), .sdi(sdi), .load(load), .reset(reset), .sdo(sdo), .vo(vo), .out(out)
    );

    // The bench runs the model with an ideal half unit and no offset or pedestal, so a code's
    // shift from vcm is exactly (2c - 31)/2 steps.
    localparam real STEP_MV = 4.5;
    localparam real TOLERANCE_MV = 1e-6;
    localparam int  RESET_CODE = 16;

    localparam logic [1:0] GAIN_1 = 2'b00;
    localparam logic [1:0] GAIN_4 = 2'b01;
    localparam logic [1:0] GAIN_8 = 2'b10;
    localparam logic [1:0] NO_MODE = 2'b11;

    int failures = 0;
    int unknowns = 0;
    logic [6:0] previous_word = '0;

    function automatic logic [31:0] thermometer(input int level, input logic half);
        logic [31:0] word;
        for (int k = 0; k < 31; k++)
            word[k] = (k < level);
        word[31] = half;
        return word;
    endfunction

    // g1 g1_n g8 g8_n of a gain code; 11 is no mode and reads as gain 4
    function automatic logic [3:0] gain_lines(input logic [1:0] gain);
        case (gain)
            GAIN_1:  return 4'b1001;
            GAIN_8:  return 4'b0110;
            default: return 4'b0101;
        endcase
    endfunction

    function automatic logic [3:0] gain_now();
        return {column.g1, column.g1_n, column.g8, column.g8_n};
    endfunction

    function automatic bit not_a_number(input real value);
        return value != value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ns: %s", $time, message);
    endtask

    task automatic check_unknowns(input string where);
        int count;
        count = 0;
        if ($isunknown(sdo))
            count++;
        for (int k = 0; k < 32; k++)
            if ($isunknown(column.u[k]))
                count++;
        if ($isunknown(column.g1))
            count++;
        if ($isunknown(column.g1_n))
            count++;
        if ($isunknown(column.g8))
            count++;
        if ($isunknown(column.g8_n))
            count++;
        if (not_a_number(vo))
            count++;
        if (not_a_number(out))
            count++;
        if (count != 0)
            $display("UNKNOWN %s: %0d outputs (sdo=%b u=%b g1 g1_n g8 g8_n=%b vo=%f out=%f)",
                     where, count, sdo, column.u, gain_now(), vo, out);
        unknowns += count;
    endtask

    // Shift the gain and then the code in, MSB first. Before each rising sclk, sdo must show the
    // previous word's bit that is about to leave, and the decoded outputs must not move until load.
    task automatic load_word(input logic [1:0] gain, input int code, input logic [31:0] u_before);
        logic [6:0] word;
        logic [3:0] gain_before;
        word = {gain, 5'(code)};
        gain_before = gain_now();
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            sdi = word[bit_index];
            #40;
            if (sdo !== previous_word[bit_index])
                fail($sformatf("sdo %b while shifting word %b, expected bit %0d of %b", sdo, word, bit_index, previous_word));
            #10 sclk = 1'b1;
            #40;
            if (column.u !== u_before)
                fail($sformatf("u moved to %b while shifting word %b", column.u, word));
            if (gain_now() !== gain_before)
                fail($sformatf("gain lines moved to %b while shifting word %b", gain_now(), word));
            #10 sclk = 1'b0;
        end
        load = 1'b1;
        #50 sclk = 1'b1;
        #50 sclk = 1'b0;
        load = 1'b0;
        previous_word = word;
        if (gain_now() !== gain_lines(gain))
            fail($sformatf("gain code %b gives g1 g1_n g8 g8_n = %b, expected %b", gain, gain_now(), gain_lines(gain)));
    endtask

    task automatic load_code(input int code, input logic [31:0] u_before);
        load_word(GAIN_4, code, u_before);
    endtask

    // one shorted-input read of 4 us; the held level is returned
    task automatic read_frame(output real held);
        rst = 1'b1;
        #1000 rst = 1'b0;
        #20 amp = 1'b1;
        #980 hold = 1'b1;
        #1600 hold = 1'b0;
        #50 held = out;
        #50 amp = 1'b0;
        #300;
    endtask

    real held;
    real expected_mv;
    real shift_mv;

    initial begin
        // reset test
        // Inputs are driven but the register is never clocked before reset, so the flops
        // start unknown and only reset can define them.
        #20 reset = 1'b1;
        #100 reset = 1'b0;
        #20;
        check_unknowns("after reset, amp low");
        if (sdo !== 1'b0)
            fail($sformatf("sdo %b after reset", sdo));
        if (column.u !== thermometer(RESET_CODE, 1'b0))
            fail($sformatf("u %b after reset with amp low", column.u));
        if (gain_now() !== gain_lines(GAIN_4))
            fail($sformatf("gain lines %b after reset, expected gain 4", gain_now()));
        amp = 1'b1;
        #20;
        check_unknowns("after reset, amp high");
        if (column.u !== thermometer(RESET_CODE, 1'b1))
            fail($sformatf("u %b after reset with amp high, expected code %0d", column.u, RESET_CODE));
        amp = 1'b0;
        #20;
        read_frame(held);
        check_unknowns("after the first read");

        // every code, loaded serially and read through the model, odd codes with the gain code 11
        amp = 1'b1;
        #20;
        for (int code = 0; code < 32; code++) begin
            load_word(code % 2 ? NO_MODE : GAIN_4, code, column.u);
            #20;
            if (column.u !== thermometer(code, 1'b1))
                fail($sformatf("u %b at code %0d with amp high", column.u, code));
            amp = 1'b0;
            #20;
            if (column.u !== thermometer(RESET_CODE, 1'b0))
                fail($sformatf("u %b at code %0d with amp low, expected the reset code", column.u, code));
            read_frame(held);
            expected_mv = (2 * code - 31) / 2.0 * STEP_MV;
            shift_mv = 1e3 * (held - vcm);
            if (not_a_number(held) || shift_mv - expected_mv > TOLERANCE_MV || expected_mv - shift_mv > TOLERANCE_MV)
                fail($sformatf("code %0d shifts the output by %.6f mV, expected %.6f mV", code, shift_mv, expected_mv));
            amp = 1'b1;
            #20;
        end

        // every gain code loaded straight after every other, with amp at both levels; the model's
        // own gain modes are judged by the model bench, so no read is judged here
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                load_word(2'(from), 9, column.u);
                load_word(2'(to), 22, column.u);
                for (int level = 0; level < 2; level++) begin
                    amp = 1'(level);
                    #20;
                    check_unknowns($sformatf("gain code %b, amp %0d", 2'(to), level));
                    if (column.u !== (level ? thermometer(22, 1'b1) : thermometer(RESET_CODE, 1'b0)))
                        fail($sformatf("u %b at gain code %b with amp %0d", column.u, 2'(to), level));
                    if (gain_now() !== gain_lines(2'(to)))
                        fail($sformatf("gain code %b gives g1 g1_n g8 g8_n = %b with amp %0d, expected %b",
                                       2'(to), gain_now(), level, gain_lines(2'(to))));
                end
            end

        // reset in the middle of a word, at gain 8, returns gain 4 and code 16 and clears the shift register
        load_word(GAIN_8, 27, column.u);
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            sdi = 1'b1;
            #50 sclk = 1'b1;
            #50 sclk = 1'b0;
        end
        reset = 1'b1;
        #50 reset = 1'b0;
        #20;
        previous_word = '0;
        if (column.u !== thermometer(RESET_CODE, amp) || sdo !== 1'b0)
            fail($sformatf("reset mid-word left u %b and sdo %b", column.u, sdo));
        if (gain_now() !== gain_lines(GAIN_4))
            fail($sformatf("reset mid-word left gain lines %b, expected gain 4", gain_now()));
        check_unknowns("after the second reset");
        load_code(31, column.u);
        if (column.u !== thermometer(31, amp))
            fail($sformatf("u %b after loading code 31 past the reset", column.u));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $display("logic bench finished");
        $finish;
    end

endmodule
