// accum: the fractional-N accumulator, clocked by fb.
//
// Each rising edge of fb makes one update:
//
//   s     = r + frac                      (21 bits)
//   c     = s[20]               if P < 12,  else 0   (P + c never passes 12)
//   r'    = s mod 2^20          if P < 12,  else r   (held: see below)
//   p     = P + c - 8                     (for the MMD, which divides 8 + p)
//   x     = g * (1 - r'/2^20)             (DTC code before noise shaping)
//   y     = x + e                         (first-order error feedback)
//   dtc   = min(floor(y), 255),  e' = frac(y)
//
// p, dtc, c and r are registers, all loaded by the same fb edge from the same update, so
// that the DTC code belongs to the carry it compensates: the cycle that ends at the
// next fb edge is 2 (P + c) oscillator periods long and that fb edge is early by r' S
// (S = 2 Tvco), so the DTC must delay the matching ref edge by (1 - r') S.
//
// Timing (one register): the MMD is taken to apply a new p to the division cycle that ends
// at the NEXT fb rising edge, and the DTC code is needed before the next ref edge (about
// 3.2 ns away). If the MMD turns out to apply p one cycle later, set DTC_LAG = 1: the DTC
// code (and r, which LMS compares with it) then passes through one more fb register, so
// that it still meets the fb edge that its carry moves.
//
// P = 12 (no fractional channel): the carry is forced to 0 and r is held, so r stays a
// valid fraction; the register block refuses P = 12 with a non-zero fraction.
//
// Reset: r and the error-feedback residue load R_RST and E_RST (both 0 by default), so
// that a bench can start the sequence at a chosen point, for example a few cycles before a
// carry change.
//
// g is the DTC gain in codes per modulus step (S / LSB), fixed point with G_FRAC fractional
// bits (8.8 by default). It is an input: a build parameter in the co-simulation wrapper for
// now, driven by LMS later.

module accum #(
    parameter int  FRAC_W  = 20,    // accumulator width
    parameter int  G_W     = 16,    // width of g
    parameter int  G_FRAC  = 8,     // fractional bits of g
    parameter int  EF_W    = 12,    // fractional bits kept by the DTC code's error feedback
    parameter bit  DTC_LAG = 1'b0,  // 1: DTC code and r one more fb cycle late
    parameter logic [FRAC_W-1:0] R_RST = '0,  // r at reset (a preset start, as after an update)
    parameter logic [EF_W-1:0]   E_RST = '0   // the DTC code's error feedback at reset
) (
    input  logic              fb,      // clock: divider output, rising edge
    input  logic              rst_n,   // asynchronous reset, active low
    input  logic [3:0]        pint,    // integer part P, 8 ... 12
    input  logic [FRAC_W-1:0] frac,    // fraction, frac / 2^FRAC_W
    input  logic [G_W-1:0]    g,       // DTC gain, codes per modulus step
    output logic [2:0]        p,       // P + c - 8 to the MMD
    output logic [7:0]        dtc,     // DTC code g (1 - r)
    output logic              c,       // carry of the last update
    output logic [FRAC_W-1:0] r        // content after the update that set dtc
);

    localparam int ONE_W  = FRAC_W + 1;              // 1 - r' spans 1 ... 2^FRAC_W
    localparam int PROD_W = G_W + ONE_W;             // g (1 - r') before scaling
    localparam int SHIFT  = G_FRAC + FRAC_W - EF_W;  // drop to EF_W fractional bits
    localparam int X_W    = PROD_W - SHIFT;          // integer bits + EF_W
    localparam int Y_W    = X_W + 1;                 // one more for the feedback sum

    // ---------------------------------------------------------------- accumulator update
    logic [FRAC_W-1:0] r_q;          // accumulator content
    logic [FRAC_W:0]   sum;
    logic              carry_ok;     // P + 1 still within 12
    logic              c_d;
    logic [FRAC_W-1:0] r_d;
    logic [4:0]        pc;           // P + c
    logic [2:0]        p_d;

    assign sum      = {1'b0, r_q} + {1'b0, frac};
    assign carry_ok = (pint < 4'd12);
    assign c_d      = carry_ok & sum[FRAC_W];
    assign r_d      = carry_ok ? sum[FRAC_W-1:0] : r_q;
    assign pc       = {1'b0, pint} + {4'd0, c_d};

    // p = P + c - 8, clamped to the MMD's 0 ... 4 (8 ... 12) for out-of-range P
    always_comb begin
        if (pc < 5'd8)       p_d = 3'd0;
        else if (pc > 5'd12) p_d = 3'd4;
        else                 p_d = 3'(pc - 5'd8);
    end

    // ---------------------------------------------------------------- DTC code
    logic [ONE_W-1:0]  one_minus_r;  // 2^FRAC_W - r'
    logic [PROD_W-1:0] prod;
    logic [X_W-1:0]    x;            // g (1 - r') with EF_W fractional bits (truncated far
                                     // below one code: 2^-EF_W)
    logic [EF_W-1:0]   e_q;          // error-feedback residue, fraction of one code
    logic [Y_W-1:0]    y;
    logic [Y_W-EF_W-1:0] y_int;
    logic [7:0]        dtc_d;

    assign one_minus_r = (ONE_W'(1) << FRAC_W) - {1'b0, r_d};
    assign prod        = PROD_W'(g) * PROD_W'(one_minus_r);
    assign x           = X_W'(prod >> SHIFT);
    assign y           = {1'b0, x} + Y_W'(e_q);
    assign y_int       = y[Y_W-1:EF_W];
    assign dtc_d       = (y_int > (Y_W-EF_W)'(255)) ? 8'd255 : y_int[7:0];

    // shown until the first fb edge: c = 0 and r = 0, so p = P - 8 and dtc = g (integer
    // part, at most 255), whatever R_RST (which only seeds the first update)
    logic [7:0] dtc_rst;
    logic [2:0] p_rst;
    /* verilator lint_off CMPCONST */  // constant when g has 8 integer bits
    assign dtc_rst = (g[G_W-1:G_FRAC] > (G_W-G_FRAC)'(255)) ? 8'd255 : 8'(g[G_W-1:G_FRAC]);
    /* verilator lint_on CMPCONST */
    assign p_rst   = (pint < 4'd8) ? 3'd0 : (pint > 4'd12) ? 3'd4 : 3'(pint - 4'd8);

    // ---------------------------------------------------------------- registers
    // p, c, r and dtc all come from the update made at one fb edge
    logic [7:0]        dtc_q;
    logic [2:0]        p_q;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            r_q     <= R_RST;
            c       <= 1'b0;
            p_q     <= 3'd0;
            dtc_q   <= 8'd0;
            e_q     <= E_RST;
        end else begin
            r_q     <= r_d;
            c       <= c_d;
            p_q     <= p_d;
            dtc_q   <= dtc_d;
            e_q     <= y[EF_W-1:0];
        end
    end

    // Until the first fb edge after reset, p and dtc show the configuration (P - 8, and g:
    // r = 0), so the divider and the DTC see the channel's integer ratio and code.
    logic reset_seen;
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) reset_seen <= 1'b0;
        else        reset_seen <= 1'b1;
    end
    assign p = reset_seen ? p_q : p_rst;

    generate
        if (DTC_LAG) begin : g_lag
            logic [7:0]        dtc_lag_q;
            logic [FRAC_W-1:0] r_lag_q;
            logic              lag_seen;
            always_ff @(posedge fb or negedge rst_n) begin
                if (!rst_n) begin
                    dtc_lag_q <= 8'd0;
                    r_lag_q   <= R_RST;
                    lag_seen  <= 1'b0;
                end else begin
                    dtc_lag_q <= reset_seen ? dtc_q : dtc_rst;
                    r_lag_q   <= r_q;
                    lag_seen  <= 1'b1;
                end
            end
            assign dtc = lag_seen ? dtc_lag_q : dtc_rst;
            assign r   = r_lag_q;
        end else begin : g_nolag
            assign dtc = reset_seen ? dtc_q : dtc_rst;
            assign r   = r_q;
        end
    endgenerate

endmodule
