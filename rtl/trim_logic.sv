// Code register with the trim DAC and gain decoders. Seven bits are shifted in MSB first on
// sdi at the rising edge of sclk while load is low, gain[1:0] ahead of code[4:0], and a sclk
// edge with load high copies them into the held register; sdo is the last stage, so columns
// chain. While amp is low the DAC sits at code 16, the level the op-amp auto-zeroes around,
// and once amp rises u[k] follows the code as a thermometer with the half-size unit u[31] high,
// so codes 0..31 land at -15.5 to +15.5 unit steps. The gain outputs follow the held register
// alone, and the gain code 11 reads as gain 4.
module trim_logic (
    input  logic        sclk,
    input  logic        sdi,
    input  logic        load,
    input  logic        reset,
    input  logic        amp,
    output logic        sdo,
    output logic [31:0] u,
    output logic        g1,
    output logic        g1_n,
    output logic        g8,
    output logic        g8_n
);

    localparam logic [1:0] GAIN_1 = 2'b00;
    localparam logic [1:0] GAIN_4 = 2'b01;
    localparam logic [1:0] GAIN_8 = 2'b10;
    localparam logic [4:0] RESET_CODE = 5'd16;

    logic [6:0] shift;
    logic [1:0] gain;
    logic [4:0] code;
    logic [4:0] active_code;

    // serial load
    always_ff @(posedge sclk or posedge reset) begin
        if (reset)
            shift <= '0;
        else if (!load)
            shift <= {shift[5:0], sdi};
    end

    always_ff @(posedge sclk or posedge reset) begin
        if (reset)
            {gain, code} <= {GAIN_4, RESET_CODE};
        else if (load)
            {gain, code} <= shift;
    end

    assign sdo = shift[6];

    // DAC decoder
    assign active_code = amp ? code : RESET_CODE;

    always_comb begin
        for (int k = 0; k < 31; k++)
            u[k] = (5'(k) < active_code);
        u[31] = amp;
    end

    // gain decoder
    assign g1 = (gain == GAIN_1);
    assign g8 = (gain == GAIN_8);
    assign g1_n = !g1;
    assign g8_n = !g8;

endmodule
