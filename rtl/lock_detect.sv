// lock_detect: lock and loss-of-lock detection, counting in-window cycles in blocks of 64.

module lock_detect #(
    parameter int CW       = 14,
    parameter int BLK      = 64,     // cycles of a block
    parameter int BLK_TOL  = 1,      // a block's fb count may be off BLK by this much
    parameter int CNT_WIN  = 1024,   // reference cycles of the fb count check in lock
    parameter int CNT_TOL  = 2       // the count may be off by this much
) (
    input  logic          clk,       // reference
    input  logic          rst_n,     // reset, reference domain
    input  logic          en,        // the loop runs (released); low clears the detector
    input  logic [6:0]    m_min,     // a block qualifies with at least m_min in-window cycles
    input  logic [6:0]    l_min,     // a locked block with fewer than l_min loses lock
    input  logic          outwin_s,  // the lock window flag of one cycle, reference domain
    input  logic [CW-1:0] fbcnt,     // count of fb edges, binary, reference domain
    output logic          lock,      // lock declared
    output logic          loss       // one cycle: lock lost
);
    // The error's rms in lock is about the lock window's error window, so a run of clean cycles
    // never comes; the rule counts instead. Blocks of BLK cycles follow one another from the
    // release. A block qualifies when at least M of its cycles have outwin low and its fb count
    // is BLK within BLK_TOL (the loop is frequency-locked). Lock is declared at the end of the
    // second qualifying block in a row: one block qualifies on acquisition tails that still
    // reach past the window. In lock, a block with fewer than L in-window cycles, or an fb
    // count over CNT_WIN cycles off by more than CNT_TOL, loses lock; blocks and the count
    // window start again from the cycle lock was declared.
    localparam int BW = $clog2(BLK);
    localparam int NW = $clog2(CNT_WIN);

    logic [BW-1:0]  bn;          // cycles into the block
    logic [6:0]     nin;         // in-window cycles in the block so far
    logic [6:0]     nin_nx;      // with this cycle's
    logic [CW-1:0]  b0;          // fb count at the block's start
    logic [CW-1:0]  db;          // fb edges in the block
    logic           blk_end;
    logic           blk_cnt_ok;
    logic           qual;        // the block ending this cycle qualifies
    logic           q1;          // the block before qualified
    logic [NW-1:0]  wn;          // cycles into the count window
    logic [CW-1:0]  c0;          // fb count at the window's start
    logic [CW-1:0]  dc;          // fb edges in the window
    logic           cnt_bad;
    logic           blk_bad;

    assign blk_end    = (bn == BW'(BLK - 1));
    assign nin_nx     = nin + 7'(!outwin_s);
    assign db         = fbcnt - b0;
    assign blk_cnt_ok = (db <= CW'(BLK + BLK_TOL)) && (db >= CW'(BLK - BLK_TOL));
    assign qual       = blk_end && blk_cnt_ok && (nin_nx >= m_min);
    assign blk_bad    = blk_end && (nin_nx < l_min);
    assign dc         = fbcnt - c0;
    assign cnt_bad    = (wn == NW'(CNT_WIN - 1)) &&
                        ((dc > CW'(CNT_WIN + CNT_TOL)) || (dc < CW'(CNT_WIN - CNT_TOL)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bn   <= '0;
            nin  <= '0;
            b0   <= '0;
            q1   <= 1'b0;
            wn   <= '0;
            c0   <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!en) begin
                bn   <= '0;
                nin  <= '0;
                b0   <= fbcnt;
                q1   <= 1'b0;
                lock <= 1'b0;
            end else begin
                // blocks: counted in and out of lock alike
                bn  <= bn + BW'(1);
                nin <= blk_end ? 7'd0 : nin_nx;
                if (blk_end) b0 <= fbcnt;
                if (!lock) begin
                    if (blk_end) begin
                        q1 <= qual;
                        if (qual && q1) begin
                            lock <= 1'b1;          // the second qualifying block in a row
                            wn   <= '0;
                            c0   <= fbcnt;
                        end
                    end
                end else begin
                    wn <= wn + NW'(1);
                    if (wn == NW'(CNT_WIN - 1)) c0 <= fbcnt;
                    if (blk_bad || cnt_bad) begin
                        lock <= 1'b0;
                        loss <= 1'b1;
                        q1   <= 1'b0;
                    end
                end
            end
        end
    end
endmodule
