// accum_cosim: the accumulator as one XSPICE d_cosim instance in ngspice.
//
// ngspice's vlnggen lists a module's ports in its own order, so this wrapper has ONE input
// vector and ONE output vector. d_cosim maps its node lists to the vectors MSB first:
//
//   d_cosim inputs  [fb rst_n ref]                              -> din[2:0]
//   d_cosim outputs [p2 p1 p0 dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0] <- dout[10:0]
//
// The channel and the DTC gain are build parameters (Verilator -G): P (8 ... 12), FRAC
// (20-bit fraction) and G (DTC gain, 8 integer + 8 fractional bits). DTC_LAG, R_RST and
// E_RST as in accum.
// The output delay (the flop and the small logic after fb's edge) is set on the d_cosim
// model line, not here: this model has no delays. The DTC code passes through dtc_sync,
// which loads it on ref's falling edge (the reference domain), away from the DTC's ramp.

module accum_cosim #(
    parameter int P       = 11,
    parameter int FRAC    = 1045221,   // round(0.9968 * 2^20)
    parameter int G       = 40168,     // 156.9 codes in 8.8 fixed point
    parameter bit DTC_LAG = 1'b0,
    parameter int R_RST   = 0,         // r at reset, 20 bits (accum)
    parameter int E_RST   = 0          // the DTC code's error feedback at reset, 12 bits
) (
    input  logic [2:0]  din,
    output logic [10:0] dout
);
    logic [2:0] p;
    logic [7:0] dtc_fb;
    logic [7:0] dtc;
    logic       c;
    logic [19:0] r;

    accum #(.DTC_LAG(DTC_LAG), .R_RST(20'(R_RST)), .E_RST(12'(E_RST))) u_accum (
        .fb    (din[2]),
        .rst_n (din[1]),
        .pint  (4'(P)),
        .frac  (20'(FRAC)),
        .g     (16'(G)),
        .p     (p),
        .dtc   (dtc_fb),
        .c     (c),
        .r     (r)
    );

    dtc_sync u_sync (
        .ref_clk (din[0]),
        .rst_n   (din[1]),
        .dtc_fb  (dtc_fb),
        .dtc     (dtc)
    );

    assign dout = {p, dtc};

    // c and r are for the logic (LMS) and the test; not brought out to ngspice
    logic unused;
    assign unused = ^{c, r};
endmodule
