// Trim code register and DAC decoder. The code is shifted in MSB first on
// sdi at the rising edge of sclk while load is low, and a sclk edge with load
// high copies the shift register into the code register; sdo is the last stage,
// so columns chain and a pattern can be read back. While amp is low the DAC sits
// at code 16, the level the op-amp auto-zeroes around; once amp rises, u[k]
// follows the code as a thermometer (u[k] = k < code) and the half-size unit
// u[31] flips high, so codes 0..31 land at -15.5 to +15.5 unit steps.
module trim_logic (
    input  logic        sclk,
    input  logic        sdi,
    input  logic        load,
    input  logic        reset,
    input  logic        amp,
    output logic        sdo,
    output logic [31:0] u
);

    localparam logic [4:0] RESET_CODE = 5'd16;

    logic [4:0] shift;
    logic [4:0] code;
    logic [4:0] active_code;

    // serial load
    always_ff @(posedge sclk or posedge reset) begin
        if (reset)
            shift <= '0;
        else if (!load)
            shift <= {shift[3:0], sdi};
    end

    always_ff @(posedge sclk or posedge reset) begin
        if (reset)
            code <= RESET_CODE;
        else if (load)
            code <= shift;
    end

    assign sdo = shift[4];

    // decoder
    assign active_code = amp ? code : RESET_CODE;

    always_comb begin
        for (int k = 0; k < 31; k++)
            u[k] = (5'(k) < active_code);
        u[31] = amp;
    end

endmodule
