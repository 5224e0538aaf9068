// The mapped code register with one scalar port a line, for ngspice's d_cosim, which
// maps its digital nodes onto the top module's ports in order.
module trim_logic_cosim (
    input  sclk, input sdi, input load, input reset, input amp,
    output sdo,
    output u0, output u1, output u2, output u3, output u4, output u5, output u6, output u7,
    output u8, output u9, output u10, output u11, output u12, output u13, output u14, output u15,
    output u16, output u17, output u18, output u19, output u20, output u21, output u22, output u23,
    output u24, output u25, output u26, output u27, output u28, output u29, output u30, output u31,
    output g1, output g1_n, output g8, output g8_n
);

    trim_logic core (
        .sclk(sclk), .sdi(sdi), .load(load), .reset(reset), .amp(amp), .sdo(sdo),
        .u({u31, u30, u29, u28, u27, u26, u25, u24, u23, u22, u21, u20, u19, u18, u17, u16,
            u15, u14, u13, u12, u11, u10, u9, u8, u7, u6, u5, u4, u3, u2, u1, u0}),
        .g1(g1), .g1_n(g1_n), .g8(g8), .g8_n(g8_n)
    );

endmodule
