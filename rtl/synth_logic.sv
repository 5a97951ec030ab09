// synth_logic: the logic of the synthesiser, from start-up to lock.

module synth_logic #(
    parameter logic [15:0] G_RESET   = 16'h9000,  // DTC gain after reset: 144 codes
    parameter logic [7:0]  ICP_RESET = 8'd64,     // pump table acquisition codes after reset
    parameter logic [7:0]  ICP_T_RESET = 8'd32    // pump table tracking codes after reset
) (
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
    output logic [7:0]  icp,        // pump code in use (acquisition or tracking)
    output logic        hold,       // clamp vctrl
    output logic        kmid,       // with hold: clamp at vbs
    output logic        kstep,      // with hold: vctrl = vbs + icp iu Rcal (gain step)
    output logic        lock,       // lock flag
    output logic        error       // a refused register write or a failed calibration
);
    // Two clocks: the reference (ref_clk) runs the registers, the sequencer, LMS and the lock
    // detector; fb runs the accumulator and a Gray count of its own edges. fb is frequency-
    // locked to the reference in lock and lags its rise by the DTC delay (under 1 ns), so
    // whatever fb's flops hold is settled at ref's fall: the DTC code (dtc_sync), g on its way
    // to the accumulator and the sign-flop bundle cross there, as the DTC code does. Out of lock
    // such a sample may catch a change; it costs one wrong DTC code or one wrong LMS step, never
    // a lost state. The fb count crosses in Gray code. The channel (P, fraction) changes only
    // while the sequencer clamps vctrl for band search.
    //
    // Residue-to-sign match: the sign flop latches, at fb's fall, which of UP or DN fired around
    // fb edge k; that comparison was set by the DTC code of update k-1 (the accumulator's update
    // at edge k-1, loaded on ref's fall, delays ref edge k). At fb edge k+1 the flop's output is
    // sampled together with r of update k-1 (r delayed one fb cycle), so LMS pairs each sign
    // with the residue that made it.
    localparam int CW = 14;

    // ---------------------------------------------------------------- resets
    logic rst_ref_n, rst_fb_n;
    rst_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_ref_n));
    rst_sync u_rst_fb  (.clk(fb),      .rst_n(rst_n), .rst_n_sync(rst_fb_n));

    // ---------------------------------------------------------------- registers
    logic [1:0]  mode;
    logic        auto_relock;
    logic [3:0]  pint;
    logic [19:0] frac;
    logic [3:0]  mu_start, mu_end, gear_log, hp_sh, settle_log;
    logic [9:0]  kt, kt_trk;
    logic [6:0]  lock_m, lock_l;
    logic [7:0]  code_a, code_t;
    logic [7:0]  tol;
    logic [15:0] bias_wait;
    logic        restart, loop_wr, g_wr, tbl_wr;
    logic [3:0]  state;
    logic        loss, cal_err;
    logic [15:0] g;
    logic [15:0] tbl_rdata;

    regs u_regs (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
        .mode(mode), .auto_relock(auto_relock), .pint(pint), .frac(frac),
        .mu_start(mu_start), .mu_end(mu_end), .gear_log(gear_log), .hp_sh(hp_sh),
.kt(kt), .kt_trk(kt_trk), .lock_m(lock_m), .lock_l(lock_l),
        .settle_log(settle_log), .tol(tol), .bias_wait(bias_wait),
        .restart(restart), .loop_wr(loop_wr), .g_wr(g_wr), .tbl_wr(tbl_wr),
        .state(state), .lock(lock), .loss(loss), .cal_err(cal_err),
        .band(band), .icp(icp), .code_a(code_a), .code_t(code_t), .g(g), .tbl_rdata(tbl_rdata), .error(error)
    );

    // integer mode runs the accumulator on fraction 0
    logic [19:0] frac_use;
    assign frac_use = (mode == 2'd0) ? 20'd0 : frac;

    // ---------------------------------------------------------------- fb domain
    logic [CW-1:0] gray;
    fb_gray #(.CW(CW)) u_gray (.fb(fb), .rst_n(rst_fb_n), .gray(gray));

    logic [15:0] g_fall;           // g, loaded on ref's fall for the accumulator
    logic [7:0]  dtc_fb;
    logic        c_unused;
    logic [19:0] r;

    // g taken again on fb's rise, so that the DTC code's multiplier starts from a register of
    // its own clock: a sample of g_fall that catches an LMS step costs one g a cycle late, never
    // a product of mixed bits (the design notes, the logic's flow)
    logic [15:0] g_fb;
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) g_fb <= G_RESET;
        else           g_fb <= g_fall;
    end

    accum u_accum (
        .fb(fb), .rst_n(rst_fb_n), .pint(pint), .frac(frac_use), .g(g_fb),
        .p(p), .dtc(dtc_fb), .c(c_unused), .r(r)
    );

    logic [11:0] r_d1;             // r of the previous update
    logic [14:0] fb_s;             // {early, fired, outwin, r of the update that made them}
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            r_d1 <= '0;
            fb_s <= '0;
        end else begin
            r_d1 <= r[19:8];
            fb_s <= {early, fired, outwin, r_d1};
        end
    end

    // ---------------------------------------------------------------- crossings
    dtc_sync u_dtc_sync (.ref_clk(ref_clk), .rst_n(rst_ref_n), .dtc_fb(dtc_fb), .dtc(dtc));

    logic [14:0] smp_f;            // fb_s taken on ref's fall
    logic [14:0] smp;              // and again on ref's rise
    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            smp_f  <= '0;
            g_fall <= G_RESET;
        end else begin
            smp_f  <= fb_s;
            g_fall <= g;
        end
    end
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) smp <= '0;
        else            smp <= smp_f;
    end

    logic [CW-1:0] fbcnt;
    fb_sync #(.CW(CW)) u_fb_sync (.clk(ref_clk), .rst_n(rst_ref_n), .gray(gray), .count(fbcnt));

    // ---------------------------------------------------------------- reference domain
    logic          meas_clear, meas_start, meas_done;
    logic [15:0]   meas_settle;
    logic [12:0]   meas_len;
    logic [CW-1:0] meas_count;
    logic          run, gear_rst, lock_det;
    logic [3:0]    mu_unused;

    fb_meas #(.CW(CW)) u_meas (
        .clk(ref_clk), .rst_n(rst_ref_n), .clear(meas_clear), .start(meas_start),
        .settle(meas_settle), .len(meas_len), .fbcnt(fbcnt), .done(meas_done),
        .count(meas_count)
    );

    seq #(.CW(CW), .ICP_RESET(ICP_RESET), .ICP_T_RESET(ICP_T_RESET)) u_seq (
        .clk(ref_clk), .rst_n(rst_ref_n), .mode(mode), .auto_relock(auto_relock),
        .chan({pint, frac_use}), .restart(restart), .bias_wait(bias_wait),
        .settle_log(settle_log), .tol(tol), .kt(kt), .kt_trk(kt_trk),
        .loop_wr(loop_wr), .loop_band(reg_wdata[3:0]), .loop_icp(reg_wdata[15:8]),
        .loop_icp_t(reg_wdata[23:16]),
        .tbl_wr(tbl_wr), .tbl_idx(reg_addr[3:0]), .tbl_wdata(reg_wdata[15:0]),
        .tbl_ridx(reg_addr[3:0]), .tbl_rdata(tbl_rdata),
        .lock_det(lock_det), .loss(loss),
        .meas_clear(meas_clear), .meas_start(meas_start), .meas_settle(meas_settle),
        .meas_len(meas_len), .meas_done(meas_done), .meas_count(meas_count),
        .state(state), .band(band), .icp(icp), .code_a(code_a), .code_t(code_t), .hold(hold), .kmid(kmid), .kstep(kstep),
        .run(run), .gear_rst(gear_rst), .cal_err(cal_err)
    );

    lock_detect #(.CW(CW)) u_lock (
        .clk(ref_clk), .rst_n(rst_ref_n), .en(run), .m_min(lock_m), .l_min(lock_l), .outwin_s(smp[12]), .fbcnt(fbcnt),
        .lock(lock_det), .loss(loss)
    );
    assign lock = (state == 4'd7);

    lms #(.G_RESET(G_RESET)) u_lms (
        .clk(ref_clk), .rst_n(rst_ref_n), .en(run && mode == 2'd1), .gear_rst(gear_rst),
        .rs(smp[11:0]), .early_s(smp[14]), .fired_s(smp[13]), .outwin_s(smp[12]),
        .g_wr(g_wr), .g_wdata(reg_wdata[15:0]),
        .mu_start(mu_start), .mu_end(mu_end), .gear_log(gear_log), .hp_sh(hp_sh),
        .g(g), .mu(mu_unused)
    );

    logic unused;
    assign unused = ^{c_unused, mu_unused, r[7:0]};
endmodule
