// synth_logic: the start-up sequencer, band search, accumulator, LMS, lock detection and registers of ruftxsynth.

module synth_logic (
    input  logic        ref_clk,    // 312.5 MHz reference (undelayed)
    input  logic        fb,         // divider output
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        early,      // sign flop: UP moved more charge in the last cycle
    input  logic        fired,      // sign flop: UP or DN fired in the last cycle
    input  logic        outwin,     // lock window flag of the last cycle
    input  logic        reg_we,     // register write strobe (ref domain)
    input  logic [4:0]  reg_addr,   // register address
    input  logic [31:0] reg_wdata,  // register write data
    output logic [31:0] reg_rdata,  // register read data (of reg_addr)
    output logic [2:0]  p,          // MMD ratio 8 + p
    output logic [7:0]  dtc,        // DTC code, retimed on ref's fall
    output logic [3:0]  band,       // oscillator band (higher code, lower frequency)
    output logic [7:0]  icp,        // pump code
    output logic        hold,       // clamp vctrl
    output logic        kmid,       // with hold: clamp at vbs
    output logic        kstep,      // with hold: vctrl = vbs + icp iu Rcal (gain step)
    output logic        lock,       // lock flag
    output logic        error       // a refused register write or a failed calibration
);
    // stub: the port list is final; the body follows
    assign reg_rdata = '0;
    assign p = '0;
    assign dtc = '0;
    assign band = 4'd8;
    assign icp = 8'd64;
    assign hold = 1'b1;
    assign kmid = 1'b1;
    assign kstep = 1'b0;
    assign lock = 1'b0;
    assign error = 1'b0;
    logic unused;
    assign unused = ^{ref_clk, fb, rst_n, early, fired, outwin, reg_we, reg_addr, reg_wdata};
endmodule
