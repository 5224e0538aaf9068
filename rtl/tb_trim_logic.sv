// Self-checking testbench for trim_logic over every code and amp level
`timescale 1ns / 1ps

module tb_trim_logic;

    logic [4:0]  code;
    logic        amp;
    logic [31:0] u;
    logic [31:0] expected;
    int          failures;
    int          unknowns;

    trim_logic dut (.code(code), .amp(amp), .u(u));

    function automatic logic [31:0] reference(input logic [4:0] c, input logic a);
        logic [31:0] word;
        int level;
        level = a ? int'(c) : 16;
        for (int k = 0; k < 31; k++)
            word[k] = (k < level);
        word[31] = a;
        return word;
    endfunction

    initial begin
        failures = 0;
        unknowns = 0;

        for (int a = 0; a < 2; a++) begin
            for (int c = 0; c < 32; c++) begin
                amp = a[0];
                code = c[4:0];
                #10;
                expected = reference(code, amp);
                if ($isunknown(u)) begin
                    unknowns++;
                    $display("unknown output: amp=%0d code=%0d u=%b", amp, code, u);
                end else if (u !== expected) begin
                    failures++;
                    $display("mismatch: amp=%0d code=%0d u=%b expected %b", amp, code, u, expected);
                end
            end
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        if (failures != 0 || unknowns != 0)
            $fatal(1, "trim_logic failed");
        $display("PASS");
        $finish;
    end

endmodule
