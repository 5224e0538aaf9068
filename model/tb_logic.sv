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

    int failures = 0;
    int unknowns = 0;
    int previous_code = 0;

    function automatic logic [31:0] thermometer(input int level, input logic half);
        logic [31:0] word;
        for (int k = 0; k < 31; k++)
            word[k] = (k < level);
        word[31] = half;
        return word;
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
        if (not_a_number(vo))
            count++;
        if (not_a_number(out))
            count++;
        if (count != 0)
            $display("UNKNOWN %s: %0d outputs (sdo=%b u=%b vo=%f out=%f)", where, count, sdo, column.u, vo, out);
        unknowns += count;
    endtask

    // Shift the code in MSB first. Before each rising sclk, sdo must show the previous code's
    // bit that is about to leave, and the decoded word must not move until load.
    task automatic load_code(input int code, input logic [31:0] word_before);
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            sdi = code[bit_index];
            #40;
            if (sdo !== 1'(previous_code >> bit_index))
                fail($sformatf("sdo %b while shifting code %0d, expected bit %0d of %0d", sdo, code, bit_index, previous_code));
            #10 sclk = 1'b1;
            #40;
            if (column.u !== word_before)
                fail($sformatf("u moved to %b while shifting code %0d", column.u, code));
            #10 sclk = 1'b0;
        end
        load = 1'b1;
        #50 sclk = 1'b1;
        #50 sclk = 1'b0;
        load = 1'b0;
        previous_code = code;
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
        amp = 1'b1;
        #20;
        check_unknowns("after reset, amp high");
        if (column.u !== thermometer(RESET_CODE, 1'b1))
            fail($sformatf("u %b after reset with amp high, expected code %0d", column.u, RESET_CODE));
        amp = 1'b0;
        #20;
        read_frame(held);
        check_unknowns("after the first read");

        // every code, loaded serially and read through the model
        amp = 1'b1;
        #20;
        for (int code = 0; code < 32; code++) begin
            load_code(code, column.u);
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

        // reset mid-run returns the code to 16 and clears the shift register
        reset = 1'b1;
        #50 reset = 1'b0;
        #20;
        if (column.u !== thermometer(RESET_CODE, 1'b1) || sdo !== 1'b0)
            fail($sformatf("reset mid-run left u %b and sdo %b", column.u, sdo));
        check_unknowns("after the second reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $display("logic bench finished");
        $finish;
    end

endmodule
