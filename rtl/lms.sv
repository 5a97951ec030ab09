// lms: sign-data LMS calibration of the DTC gain.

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
    input  logic        outwin_s,   // the error left the lock window
    input  logic        g_wr,       // register write of g
    input  logic [15:0] g_wdata,
    input  logic [3:0]  mu_start,
    input  logic [3:0]  mu_end,
    input  logic [3:0]  gear_log,
    input  logic [3:0]  hp_sh,      // a: the model loop's proportional shift
    output logic [15:0] g,
    output logic [3:0]  mu          // current step shift
);
    //   u = 1/2 - r                     residue of the cycle the sign belongs to (12 bits of r)
    //   x = u - y                       the part of u the loop does not follow: what the PFD sees
    //   y = y + 2^-a x + i,  i = i + 2^-(2a+2) x
    //                                   a type-II loop with its crossover near 2^-a of the
    //                                   reference rate and its zero a quarter of that below
    //   g = g + 2^-mu s x               s = +1 when UP fired, -1 when DN fired; only when fired
    //
    // x is multi-bit and zero-mean; on a slow residue (a fraction near 0 or 1) it is the loop's
    // error, not the residue, so the sign and x agree in sign where the PFD's error does. mu
    // starts at mu_start and rises by one every 2^gear fired cycles that carry information (|x|
    // at least an eighth of the residue's range) and stay inside the lock window, up to mu_end
    // (gear shift): while g is far off such cycles leave the window and the step stays large,
    // however long the acquisition took; on a fraction near 0 or 1 only the cycles after a wrap
    // carry information, and the gear waits for them.
    // g is 8.8 fixed point (codes per modulus step); it is kept with 16 more fraction bits.
    logic signed [12:0] u;
    logic signed [27:0] y;          // the model loop's output, 8 more fraction bits
    logic signed [27:0] yi;         // its integral path
    logic signed [15:0] x;
    logic signed [27:0] xe;         // x with 8 fraction bits
    logic        [4:0]  b_sh;
    logic               big;        // x carries information
    logic signed [33:0] step;
    logic signed [33:0] acc_nx;
    logic        [31:0] acc;        // g with 24 fraction bits
    logic        [15:0] gcnt;       // fired cycles in this gear

    assign u     = 13'sd2048 - $signed({1'b0, rs});
    assign x     = 16'(u) - 16'(y >>> 8);
    assign xe    = 28'(x) <<< 8;
    assign b_sh  = {hp_sh, 1'b0} + 5'd2;
    assign big   = (x >= 16'sd512) || (x <= -16'sd512);
    assign step  = ($signed(34'(x)) <<< 13) >>> mu;
    assign acc_nx = early_s ? $signed({2'b00, acc}) + step : $signed({2'b00, acc}) - step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y    <= '0;
            yi   <= '0;
            acc  <= {G_RESET, 16'h0000};
            mu   <= 4'd0;
            gcnt <= '0;
        end else begin
            y  <= y + (xe >>> hp_sh) + yi;
            yi <= yi + (xe >>> b_sh);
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
            end else if (en && fired_s && big && !outwin_s && mu < mu_end) begin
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
