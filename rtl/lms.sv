// lms: sign-data LMS of the DTC gain g against the residue filtered through a model of the loop's error transfer.
//
//   u  = 1/2 - r                  (residue of the cycle the sign belongs to, 12 bits of r)
//   lp = lp + (u - lp) 2^-hp      (the loop tracks the slow part of u ...)
//   x  = u - lp                   (... so the PFD sees the high-passed part: multi-bit, zero-mean)
//   g  = g + 2^-mu s x            (s = +1 when UP fired, -1 when DN fired; only when fired)
//
// mu starts at mu_start and rises by one every 2^gear fired cycles up to mu_end (gear shift).
// g is 8.8 fixed point (codes per modulus step); it is kept with 16 more fraction bits.

module lms #(
    parameter logic [15:0] G_RESET = 16'h9000   // 144 codes
) (
    input  logic        clk,        // reference
    input  logic        rst_n,      // reset, reference domain
    input  logic        en,         // updates allowed (fractional mode, loop released)
    input  logic        gear_rst,   // restarts the gear shift at mu_start
    input  logic [11:0] rs,         // r[19:8] of the residue matched to the sign
    input  logic        early_s,    // UP fired
    input  logic        fired_s,    // UP or DN fired
    input  logic        g_wr,       // register write of g
    input  logic [15:0] g_wdata,
    input  logic [3:0]  mu_start,
    input  logic [3:0]  mu_end,
    input  logic [3:0]  gear_log,
    input  logic [3:0]  hp_sh,
    output logic [15:0] g,
    output logic [3:0]  mu          // current step shift
);
    logic signed [12:0] u;
    logic signed [21:0] lp;         // lp with 8 more fraction bits
    logic signed [21:0] lp_nx;
    logic signed [13:0] x;
    logic signed [33:0] step;
    logic signed [33:0] acc_nx;
    logic        [31:0] acc;        // g with 24 fraction bits
    logic        [15:0] gcnt;       // fired cycles in this gear

    assign u     = 13'sd2048 - $signed({1'b0, rs});
    assign lp_nx = lp + (((22'(u) <<< 8) - lp) >>> hp_sh);
    assign x     = 14'(u) - 14'(lp >>> 8);
    assign step  = ($signed(34'(x)) <<< 12) >>> mu;
    assign acc_nx = early_s ? $signed({2'b00, acc}) + step : $signed({2'b00, acc}) - step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lp   <= '0;
            acc  <= {G_RESET, 16'h0000};
            mu   <= 4'd0;
            gcnt <= '0;
        end else begin
            lp <= lp_nx;
            if (g_wr) begin
                acc <= {g_wdata, 16'h0000};
            end else if (en && fired_s) begin
                if (acc_nx < 0)                        acc <= '0;
                else if (acc_nx > 34'sh0_FFFF_FFFF)    acc <= 32'hFFFF_FFFF;
                else                                   acc <= acc_nx[31:0];
            end
            if (gear_rst) begin
                mu   <= mu_start;
                gcnt <= '0;
            end else if (en && fired_s && mu < mu_end) begin
                if (gcnt == (16'd1 << gear_log) - 16'd1) begin
                    mu   <= mu + 4'd1;
                    gcnt <= '0;
                end else begin
                    gcnt <= gcnt + 16'd1;
                end
            end
        end
    end
    assign g = acc[31:16];
endmodule
