// Trim DAC decoder. While amp is low the DAC sits at code 16 (u[15:0] high,
// the rest low), which is the level the op-amp auto-zeroes around. Once amp
// rises, u[k] follows the 5-bit code as a thermometer (u[k] = k < code for
// k = 0..30) and the half-size unit u[31] flips high, so codes 0..31 land at
// -15.5 to +15.5 unit steps from the reset level.
module trim_logic (
    input  logic [4:0]  code,
    input  logic        amp,
    output logic [31:0] u
);

    localparam logic [4:0] RESET_CODE = 5'd16;

    logic [4:0] active_code;

    assign active_code = amp ? code : RESET_CODE;

    always_comb begin
        for (int k = 0; k < 31; k++)
            u[k] = (5'(k) < active_code);
        u[31] = amp;
    end

endmodule
