// lock_detect: lock and loss-of-lock detection.

module lock_detect #(
    parameter int CW       = 14,
    parameter int LOCK_N   = 64,     // consecutive cycles with outwin low that declare lock
    parameter int LOSS_N   = 16,     // flagged cycles in the last LOSS_WIN that lose it
    parameter int LOSS_WIN = 64,
    parameter int CNT_WIN  = 1024,   // reference cycles of the fb count check
    parameter int CNT_TOL  = 2       // the count may be off by this much
) (
    input  logic          clk,       // reference
    input  logic          rst_n,     // reset, reference domain
    input  logic          en,        // the loop runs (released); low clears the detector
    input  logic          outwin_s,  // the lock window flag of one cycle, reference domain
    input  logic [CW-1:0] fbcnt,     // count of fb edges, binary, reference domain
    output logic          lock,      // lock declared
    output logic          loss       // one cycle: lock lost
);
    localparam int LW = $clog2(LOCK_N + 1);
    localparam int FW = $clog2(LOSS_WIN + 1);
    localparam int NW = $clog2(CNT_WIN);

    logic [LW-1:0]       clean;      // consecutive clean cycles, saturating at LOCK_N
    logic [LOSS_WIN-1:0] hist;       // the last LOSS_WIN flags
    logic [FW-1:0]       nflag;      // flags in hist
    logic [FW-1:0]       nflag_nx;
    logic [NW-1:0]       wn;         // cycles into the count window
    logic [CW-1:0]       c0;         // fb count at the window's start
    logic [CW-1:0]       dc;         // fb edges in the window
    logic                cnt_bad;
    logic                flag_bad;

    assign nflag_nx = nflag + FW'(outwin_s) - FW'(hist[LOSS_WIN-1]);
    assign flag_bad = (nflag_nx >= FW'(LOSS_N));
    assign dc       = fbcnt - c0;
    assign cnt_bad  = (wn == NW'(CNT_WIN - 1)) &&
                      ((dc > CW'(CNT_WIN + CNT_TOL)) || (dc < CW'(CNT_WIN - CNT_TOL)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean <= '0;
            hist  <= '0;
            nflag <= '0;
            wn    <= '0;
            c0    <= '0;
            lock  <= 1'b0;
            loss  <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!en) begin
                clean <= '0;
                hist  <= '0;
                nflag <= '0;
                lock  <= 1'b0;
            end else if (!lock) begin
                hist  <= '0;
                nflag <= '0;
                if (outwin_s)                      clean <= '0;
                else if (clean != LW'(LOCK_N))     clean <= clean + LW'(1);
                if (!outwin_s && clean == LW'(LOCK_N - 1)) begin
                    lock <= 1'b1;                  // this cycle is the LOCK_N-th clean one
                    wn   <= '0;
                    c0   <= fbcnt;
                end
            end else begin
                hist  <= {hist[LOSS_WIN-2:0], outwin_s};
                nflag <= nflag_nx;
                wn    <= wn + NW'(1);
                if (wn == NW'(CNT_WIN - 1)) c0 <= fbcnt;
                if (flag_bad || cnt_bad) begin
                    lock  <= 1'b0;
                    loss  <= 1'b1;
                    clean <= '0;
                end
            end
        end
    end
endmodule
