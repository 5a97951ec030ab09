// seq: the start-up sequencer with band search and the gain step.

module seq #(
    parameter int CW        = 14,
    parameter int W_BIN     = 64,      // cycles of a binary band-search step
    parameter int W_NEAR    = 512,     // cycles of the neighbour comparison
    parameter int W_GAIN    = 4096,    // cycles of a gain-step count
    parameter int SETTLE_BAND = 16,    // wait after a band change at vbs
    parameter int RELOCK_TO = 625,     // 2 us of reference cycles
    parameter logic [7:0] ICP_RESET = 8'd64,    // acquisition codes after reset
    parameter logic [7:0] ICP_T_RESET = 8'd32   // tracking codes after reset
) (
    input  logic          clk,          // reference
    input  logic          rst_n,        // reset, reference domain
    input  logic [1:0]    mode,         // 0 integer, 1 fractional, 2 calibration-frozen
    input  logic          auto_relock,
    input  logic [23:0]   chan,         // {P, fraction in use}: a change reruns band search
    input  logic          restart,      // an accepted channel or mode write (leaves an error)
    input  logic [15:0]   bias_wait,    // reference cycles
    input  logic [3:0]    settle_log,   // clamp settle wait 2^settle_log cycles
    input  logic [7:0]    tol,          // allowed count error of the kept band over W_NEAR
    input  logic [9:0]    kt,           // gain-step target K: the acquisition code
    input  logic [9:0]    kt_trk,       // gain-step target K_t: the tracking code
    input  logic          loop_wr,      // register write of band and both codes (frozen only)
    input  logic [3:0]    loop_band,
    input  logic [7:0]    loop_icp,     // acquisition code
    input  logic [7:0]    loop_icp_t,   // tracking code
    input  logic          tbl_wr,       // register write of a pump-table entry
    input  logic [3:0]    tbl_idx,
    input  logic [15:0]   tbl_wdata,    // {tracking, acquisition}
    input  logic [3:0]    tbl_ridx,     // pump-table entry to read
    output logic [15:0]   tbl_rdata,
    input  logic          lock_det,     // from lock_detect
    input  logic          loss,         // from lock_detect
    output logic          meas_clear,
    output logic          meas_start,
    output logic [15:0]   meas_settle,
    output logic [12:0]   meas_len,
    input  logic          meas_done,
    input  logic [CW-1:0] meas_count,
    output logic [3:0]    state,
    output logic [3:0]    band,
    output logic [7:0]    icp,          // pump code in use
    output logic [7:0]    code_a,       // the pair in effect: acquisition code
    output logic [7:0]    code_t,       //                     tracking code
    output logic          hold,
    output logic          kmid,
    output logic          kstep,
    output logic          run,          // the loop is released (lock detection runs)
    output logic          gear_rst,     // one cycle at release after band search
    output logic          cal_err
);
    // reset -> bias wait -> hold (vctrl clamped at vbs, settle) -> band search -> release ->
    // acquire -> locked. Band search:
    //   1. binary, MSB first: a trial band counted over W cycles at vbs, kept while the count
    //      exceeds W (higher band code, lower frequency);
    //   2. the chosen band and its neighbour counted over WN cycles, the nearer to WN kept; more
    //      than tol counts off: no band reaches the channel, an error;
    //   3. the gain step: the count over WG cycles at vbs against the count with kstep at trial
    //      code k (vctrl at vbs + k iu Rcal), successive approximation, MSB first, keeping a bit
    //      while the drop in count stays at or below the target; run twice from the one count
    //      at vbs: at K for the acquisition code, then at K_t for the tracking code (eight more
    //      counts). k = 255 that still falls short of the target (a band with no gain) or k = 0
    //      is an error. Both codes go to the band's table entry.
    // Each count starts after a settle wait; band search ends once the clamp has brought vctrl
    // back to vbs (a settle wait), and the release drops hold.
    // Gear shift: the pair in effect (code_a, code_t) is the band's table entry, loaded at every
    // entry into acquisition outside calibration-frozen mode, and LOOP's in it. Every entry into
    // acquisition (release, relock, loss without auto_relock, the release into calibration-
    // frozen mode) loads icp with the acquisition code, every declared lock with the tracking
    // code; icp is only ever loaded from the pair, never computed from itself.
    // Loss of lock with auto_relock relocks with the stored band and table entry, the loop left
    // released (LMS goes on: a loss from a DTC gain still far off clears as g converges); no lock
    // within RELOCK_TO cycles reruns band search and the gain step (a drift that the stored band
    // cannot follow). Without auto_relock the loop is left to lock again by itself. A channel change
    // reruns band search. In calibration-frozen mode nothing is calibrated: band and icp are
    // the registers' (LOOP: band and both codes) and the loop is released as it stands. An error
    // holds vctrl at vbs with the last band and its table entry until the channel or the mode is
    // written again.
    localparam logic [3:0] S_BIAS = 4'd0, S_HOLD = 4'd1, S_BIN = 4'd2, S_NEAR = 4'd3,
                           S_GAIN = 4'd4, S_END = 4'd5, S_ACQ = 4'd6, S_LOCK = 4'd7,
                           S_RACQ = 4'd8, S_ERR = 4'd9;

    logic [7:0]    tbl_a [16];     // pump table: acquisition codes
    logic [7:0]    tbl_t [16];     //             tracking codes
    logic [23:0]   chan_q;         // channel of the last band search
    logic          chan_chg;
    logic          frozen;
    logic [15:0]   wait_n;
    logic [15:0]   settle_n;
    logic [1:0]    bi;             // binary step's bit
    logic [3:0]    bacc;           // binary search result so far
    logic          nphase;         // 0: the kept band, 1: its neighbour
    logic [3:0]    nb;             // the neighbour
    logic [CW-1:0] cnt_a;          // count of the kept band
    logic [CW-1:0] cnt_ref;        // gain step: count at vbs
    logic          gref;           // gain step: the count at vbs is done
    logic [2:0]    gbit;
    logic [7:0]    kacc;
    logic          gpass;          // gain step: 0 at K (acquisition code), 1 at K_t (tracking)
    logic [7:0]    kacq;           // gain step: the acquisition code found
    logic [9:0]    ktgt;           // gain step: the target of this pass
    logic          lw;             // a LOOP write taken (calibration-frozen mode)
    logic [7:0]    ca_nx, ct_nx;   // the pair in effect after this cycle's LOOP write
    logic signed [CW:0] dcount;
    logic [CW:0]   err_a, err_b;   // distance of each count from W_NEAR
    logic [15:0]   rto;            // relock timeout counter
    logic          busy;           // a count was started and its result is awaited

    assign frozen      = (mode == 2'd2);
    assign chan_chg    = (chan != chan_q);
    assign settle_n    = 16'd1 << settle_log;
    assign dcount      = $signed({1'b0, cnt_ref}) - $signed({1'b0, meas_count});
    assign err_a       = (cnt_a >= CW'(W_NEAR)) ? {1'b0, cnt_a - CW'(W_NEAR)}
                                                : {1'b0, CW'(W_NEAR) - cnt_a};
    assign err_b       = (meas_count >= CW'(W_NEAR)) ? {1'b0, meas_count - CW'(W_NEAR)}
                                                     : {1'b0, CW'(W_NEAR) - meas_count};
    assign tbl_rdata   = {tbl_t[tbl_ridx], tbl_a[tbl_ridx]};
    assign ktgt        = gpass ? kt_trk : kt;
    assign lw          = frozen && loop_wr;
    assign ca_nx       = lw ? loop_icp   : code_a;
    assign ct_nx       = lw ? loop_icp_t : code_t;

    logic [3:0]    kept;           // binary step: the trial band kept while still fast
    logic [3:0]    b_kept;         // neighbour step: the nearer band (a tie keeps the first)
    logic [CW:0]   e_kept;
    logic [7:0]    knew;           // gain step: the trial bit kept while the drop is <= K
    logic          knew_short;     // the drop at the last trial falls short of the target
    assign kept       = (meas_count > CW'(W_BIN)) ? band : bacc;
    assign b_kept     = (err_b < err_a) ? nb : bacc;
    assign e_kept     = (err_b < err_a) ? err_b : err_a;
    assign knew_short = (dcount < $signed({{(CW-9){1'b0}}, ktgt}));
    assign knew       = (dcount <= $signed({{(CW-9){1'b0}}, ktgt})) ? icp : kacc;

    assign hold    = !(state == S_ACQ || state == S_LOCK || state == S_RACQ);
    assign run     = !hold;
    assign kmid    = hold && !kstep;
    assign cal_err = (state == S_ERR);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_BIAS;
            chan_q     <= '0;
            wait_n     <= '0;
            bi         <= 2'd3;
            bacc       <= '0;
            nphase     <= 1'b0;
            nb         <= '0;
            cnt_a      <= '0;
            cnt_ref    <= '0;
            gref       <= 1'b0;
            gbit       <= 3'd7;
            kacc       <= '0;
            gpass      <= 1'b0;
            kacq       <= '0;
            rto        <= '0;
            busy       <= 1'b0;
            band       <= 4'd8;
            icp        <= ICP_RESET;
            code_a     <= ICP_RESET;
            code_t     <= ICP_T_RESET;
            kstep      <= 1'b0;
            gear_rst   <= 1'b0;
            meas_start <= 1'b0;
            meas_clear <= 1'b1;
            meas_settle <= '0;
            meas_len   <= '0;
            for (int i = 0; i < 16; i++) begin
                tbl_a[i] <= ICP_RESET;
                tbl_t[i] <= ICP_T_RESET;
            end
        end else begin
            meas_start <= 1'b0;
            meas_clear <= 1'b0;
            gear_rst   <= 1'b0;
            if (tbl_wr) begin
                tbl_a[tbl_idx] <= tbl_wdata[7:0];
                tbl_t[tbl_idx] <= tbl_wdata[15:8];
            end
            if (lw) begin               // calibration frozen: LOOP sets the band and the pair
                band   <= loop_band;
                code_a <= loop_icp;
                code_t <= loop_icp_t;
                icp    <= (state == S_LOCK) ? loop_icp_t : loop_icp;
            end

            if (state != S_BIAS && frozen &&
                (state == S_HOLD || state == S_BIN || state == S_NEAR || state == S_GAIN ||
                 state == S_END || state == S_ERR)) begin
                // calibration frozen: release with the band as it stands and the pair in effect
                meas_clear <= 1'b1;
                busy       <= 1'b0;
                kstep      <= 1'b0;
                chan_q     <= chan;
                icp        <= ca_nx;
                state      <= S_ACQ;
            end else if (state != S_BIAS && !frozen &&
                         (chan_chg || (state == S_ERR && restart))) begin
                // a channel change (or a retry after an error): band search again
                meas_clear <= 1'b1;
                busy       <= 1'b0;
                kstep      <= 1'b0;
                wait_n     <= settle_n;
                chan_q     <= chan;
                state      <= S_HOLD;
            end else begin
                case (state)
                    S_BIAS: begin
                        if (wait_n == bias_wait) begin
                            chan_q <= chan;
                            if (frozen) begin
                                icp   <= ca_nx;
                                state <= S_ACQ;
                            end else begin
                                wait_n   <= settle_n;
                                state    <= S_HOLD;
                            end
                        end else begin
                            wait_n <= wait_n + 16'd1;
                        end
                    end
                    S_HOLD: begin   // clamp at vbs settles, then the first binary step
                        if (wait_n != 16'd0) begin
                            wait_n <= wait_n - 16'd1;
                        end else begin
                            bi          <= 2'd3;
                            bacc        <= 4'd0;
                            band        <= 4'd8;
                            meas_settle <= 16'(SETTLE_BAND);
                            meas_len    <= 13'(W_BIN);
                            meas_start  <= 1'b1;
                            busy        <= 1'b1;
                            state       <= S_BIN;
                        end
                    end
                    S_BIN: if (busy && meas_done) begin
                        if (bi == 2'd0) begin
                            nb          <= (kept == 4'd15) ? 4'd14 : kept + 4'd1;
                            band        <= kept;
                            bacc        <= kept;
                            nphase      <= 1'b0;
                            meas_len    <= 13'(W_NEAR);
                            state       <= S_NEAR;
                        end else begin
                            bacc <= kept;
                            band <= kept | (4'd1 << (bi - 2'd1));
                            bi   <= bi - 2'd1;
                        end
                        meas_start <= 1'b1;
                    end
                    S_NEAR: if (busy && meas_done) begin
                        if (!nphase) begin
                            cnt_a      <= meas_count;
                            band       <= nb;
                            nphase     <= 1'b1;
                            meas_start <= 1'b1;
                        end else begin
                            band <= b_kept;
                            busy <= 1'b0;
                            if (e_kept > (CW+1)'(tol)) begin
                                icp   <= tbl_a[b_kept];
                                state <= S_ERR;          // no band reaches the channel
                            end else begin
                                gref        <= 1'b0;
                                gpass       <= 1'b0;
                                gbit        <= 3'd7;
                                kacc        <= 8'd0;
                                meas_settle <= settle_n;
                                meas_len    <= 13'(W_GAIN);
                                meas_start  <= 1'b1;
                                busy        <= 1'b1;
                                state       <= S_GAIN;
                            end
                        end
                    end
                    S_GAIN: if (busy && meas_done) begin
                        if (!gref) begin
                            cnt_ref <= meas_count;
                            gref    <= 1'b1;
                            icp     <= 8'h80;            // first trial: the MSB
                            kstep   <= 1'b1;
                            meas_start <= 1'b1;
                        end else begin
                            kacc  <= knew;
                            if (gbit == 3'd0) begin
                                if ((knew == 8'd255 && knew_short) ||
                                    knew == 8'd0) begin
                                    kstep <= 1'b0;
                                    busy  <= 1'b0;
                                    icp   <= tbl_a[band];
                                    state <= S_ERR;      // a band with no gain, or too much
                                end else if (!gpass) begin
                                    // the acquisition code found: the same approximation at
                                    // K_t, against the same count at vbs
                                    kacq       <= knew;
                                    gpass      <= 1'b1;
                                    gbit       <= 3'd7;
                                    kacc       <= 8'd0;
                                    icp        <= 8'h80;
                                    meas_start <= 1'b1;
                                end else begin
                                    kstep       <= 1'b0;
                                    busy        <= 1'b0;
                                    icp         <= kacq;
                                    code_a      <= kacq;
                                    code_t      <= knew;
                                    tbl_a[band] <= kacq;
                                    tbl_t[band] <= knew;
                                    wait_n      <= settle_n;
                                    state       <= S_END;
                                end
                            end else begin
                                icp        <= knew | (8'd1 << (gbit - 3'd1));
                                gbit       <= gbit - 3'd1;
                                meas_start <= 1'b1;
                            end
                        end
                    end
                    S_END: begin    // vctrl back at vbs, then release
                        if (wait_n != 16'd0) begin
                            wait_n <= wait_n - 16'd1;
                        end else begin
                            gear_rst <= 1'b1;
                            icp      <= code_a;
                            state    <= S_ACQ;
                        end
                    end
                    S_ACQ: if (lock_det) begin
                        icp   <= ct_nx;                  // lock: the tracking code
                        state <= S_LOCK;
                    end
                    S_LOCK: if (loss) begin
                        // back to acquisition: the acquisition code, from the band's entry
                        // (LOOP's in calibration-frozen mode)
                        if (frozen) begin
                            icp <= ca_nx;
                        end else begin
                            icp    <= tbl_a[band];
                            code_a <= tbl_a[band];
                            code_t <= tbl_t[band];
                        end
                        if (auto_relock) begin
                            rto   <= '0;
                            state <= S_RACQ;
                        end else begin
                            state <= S_ACQ;
                        end
                    end
                    S_RACQ: begin
                        if (lock_det) begin
                            icp   <= ct_nx;
                            state <= S_LOCK;
                        end else if (rto == 16'(RELOCK_TO - 1)) begin
                            if (frozen) begin
                                icp   <= ca_nx;
                                state <= S_ACQ;
                            end else begin
                                wait_n   <= settle_n;
                                state    <= S_HOLD;  // band search and the gain step again
                            end
                        end else begin
                            rto <= rto + 16'd1;
                        end
                    end
                    default: ;      // S_ERR: held until a channel or mode write
                endcase
            end
        end
    end

endmodule
