// tb_logic: the logic in closed loop with loop_model, self-checking.

`timescale 1ps/1fs

module tb_logic;
    // Each case starts from reset, programs the registers during the bias wait, and checks what
    // the logic does against the model's own figures. A check that fails prints MISS and counts
    // in failures; every case runs whatever failed before it. The last lines are
    // "cases = N", "failed_cases = N" and "failures = N".
    localparam logic [4:0] A_CTRL = 5'h00, A_CHAN = 5'h01, A_LOOP = 5'h02, A_G = 5'h03,
                           A_MU = 5'h04, A_CAL = 5'h05, A_BIASW = 5'h06, A_STATUS = 5'h07,
                           A_CALT = 5'h08, A_LOCKR = 5'h09, A_TBL = 5'h10;
    localparam int S_BIAS = 0, S_HOLD = 1, S_BIN = 2, S_NEAR = 3, S_GAIN = 4, S_END = 5,
                   S_ACQ = 6, S_LOCK = 7, S_RACQ = 8, S_ERR = 9;
    localparam real TREF = 3200.0;
    localparam int  CYC_US = 312;          // reference cycles a microsecond (312.5)

    logic        ref_clk, fb, early, fired, outwin;
    logic        rst_n = 1'b0;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;
    logic [2:0]  p;
    logic [7:0]  dtc, icp;
    logic [3:0]  band;
    logic        hold, kmid, kstep, lock, error;

    synth_logic dut (
        .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .early(early), .fired(fired),
        .outwin(outwin), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .p(p), .dtc(dtc), .band(band), .icp(icp), .hold(hold),
        .kmid(kmid), .kstep(kstep), .lock(lock), .error(error)
    );

    loop_model m (
        .ref_clk(ref_clk), .fb(fb), .early(early), .fired(fired), .outwin(outwin),
        .p(p), .dtc(dtc), .band(band), .icp(icp), .hold(hold), .kmid(kmid), .kstep(kstep)
    );

    int    failures = 0;
    int    case_fail = 0;
    int    cases = 0;
    int    failed_cases = 0;
    string cname;
    string missed = "";

    // failed checks of two groups are also counted apart, for rows of their own: the lock rule
    // (lock and loss-of-lock detection) and LMS (g's convergence and holding)
    int    lock_rule_fail = 0;
    int    lms_fail = 0;
    bit    in_lock_rule = 1'b0;     // the case is one of the lock rule's

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_fail++;
            if (in_lock_rule) lock_rule_fail++;
            $display("  MISS %s: %s", cname, what);
        end
    endtask

    task automatic check_lms(input bit ok, input string what);
        if (!ok) lms_fail++;
        check(ok, what);
    endtask

    task automatic begin_case(input string name);
        cname = name;
        in_lock_rule = 1'b0;
        case_fail = 0;
        cases++;
    endtask

    task automatic end_case();
        if (case_fail == 0) begin
            $display("case %s: pass", cname);
        end else begin
            $display("case %s: MISS (%0d checks failed)", cname, case_fail);
            failed_cases++;
            missed = {missed, " ", cname};
        end
    endtask

    // ---------------------------------------------------------------- invariants, every cycle
    int     inv_fail = 0;
    // the lock rule: at each rise of the flag, two blocks of 64 in a row with at least M cycles
    // with outwin low, as the model drove it, at one of the logic's latencies (0-8 cycles)
    localparam int HN = 144;
    bit     ow_hist [HN];           // outwin low of the last HN fb cycles, newest first
    logic   lock_q = 1'b0;
    int     early_lock = 0;
    always @(negedge fb) begin
        #1;
        for (int i = HN - 1; i > 0; i--) ow_hist[i] = ow_hist[i-1];
        ow_hist[0] = !outwin;
    end

    function automatic bit two_blocks(input int mm);
        int c1, c2;
        for (int d = 0; d <= 8; d++) begin
            c1 = 0; c2 = 0;
            for (int i = 0; i < 64; i++) begin
                c1 += int'(ow_hist[d + i]);
                c2 += int'(ow_hist[d + 64 + i]);
            end
            if (c1 >= mm && c2 >= mm) return 1'b1;
        end
        return 1'b0;
    endfunction

    // the gear shift outside calibration-frozen mode: the code in use is the band's entry,
    // the acquisition code while acquiring and the tracking code in lock (not checked once
    // LOOP set the pair, until the next loss or band search reloads it from the table)
    int     gear_fail = 0;
    bit     loop_pair = 1'b0;
    int     gain_t0 = 0, gain_cycles = 0, search_t0 = 0, search_cycles = 0;
    int     st_q = 0;
    real    v_held = 0.35;          // vctrl in the last cycle the clamp held it
    always @(posedge ref_clk) begin
        m.meas_on = hold && (dut.u_meas.st == 2'd2);
        if (hold) v_held = m.v;
        if (rst_n) begin
            if (kmid != (hold && !kstep)) inv_fail++;
            if (kstep && !hold)           inv_fail++;
            if (lock && hold)             inv_fail++;
            if (p > 3'd4)                 inv_fail++;
            if (lock && !lock_q && !two_blocks(int'(dut.u_regs.lock_m))) early_lock++;
            if (dut.u_regs.mode == 2'd2 && dut.loop_wr) loop_pair = 1'b1;
            if (hold || (dut.loss && dut.u_regs.mode != 2'd2)) loop_pair = 1'b0;
            if (!hold && dut.u_regs.mode != 2'd2 && !loop_pair) begin
                if (st() == S_LOCK && icp != dut.u_seq.tbl_t[band]) gear_fail++;
                if ((st() == S_ACQ || st() == S_RACQ) && icp != dut.u_seq.tbl_a[band]) gear_fail++;
            end
            if (st() == S_HOLD && st_q != S_HOLD) search_t0 = int'(m.n_ref);
            if (st() == S_GAIN && st_q != S_GAIN) gain_t0 = int'(m.n_ref);
            if (st() == S_END && st_q == S_GAIN) gain_cycles = int'(m.n_ref) - gain_t0;
            if (st() == S_ACQ && st_q == S_END) search_cycles = int'(m.n_ref) - search_t0;
        end
        lock_q = lock;
        st_q = st();
    end

    // ---------------------------------------------------------------- bus
    task automatic wr(input logic [4:0] a, input logic [31:0] d);
        @(negedge ref_clk);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic rd(input logic [4:0] a, output logic [31:0] d);
        @(negedge ref_clk);
        reg_addr = a;
        #1 d = reg_rdata;
    endtask

    function automatic int st();
        return int'(dut.u_seq.state);
    endfunction

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    // waits until the state is s (or n cycles pass); returns the cycles waited, -1 on time-out
    task automatic wait_state(input int s, input int n, output int waited);
        waited = -1;
        for (int k = 0; k < n; k++) begin
            if (st() == s) begin
                waited = k;
                break;
            end
            @(posedge ref_clk);
        end
    endtask

    function automatic logic [31:0] chan_word(input int pi, input real fr);
        return {4'd0, 4'(pi), 4'd0, 20'(longint'(fr * 1048576.0))};   // real to integer rounds
    endfunction

    // the model's figures
    function automatic real fband(input int b, input real v);
        real fc;
        fc = m.F0 * m.fscale;
        for (int i = 0; i < b; i++) fc = fc * m.RATIO;
        return fc * (1.0 - m.kvr[b] * (v - m.VBS));
    endfunction

    function automatic int best_band(input real ftgt);
        int  bb;
        real eb, e;
        bb = 0; eb = 1.0e30;
        for (int b = 0; b < 16; b++) begin
            e = fband(b, m.VBS) - ftgt;
            if (e < 0.0) e = -e;
            if (e < eb) begin eb = e; bb = b; end
        end
        return bb;
    endfunction

    // how far a band's count at vbs over 512 cycles lies from 512
    function automatic real cnt_err(input int b);
        real e;
        e = (fband(b, m.VBS) - f_target) / f_target * 512.0;
        return (e < 0.0) ? -e : e;
    endfunction

    // ---------------------------------------------------------------- start-up
    int  t_rel;                     // reference cycle count at release
    real f_target;
    // L written after reset (0: the reset's L, which loses lock on the fb count alone). The
    // cases that lose lock by a phase hit or a slow drift write L = M / 2, so that a block
    // count below it loses lock as a chip programmed with a non-zero L does.
    int  l_prog;

    task automatic model_defaults();
        m.fscale = 1.0;
        m.win_ps = 12.0;
        m.noise_ps = 0.5;
        m.leak_a = 0.0;
        m.force_ow = 1'b0;
        m.ow_per = 64; m.ow_n = 0;
        for (int b = 0; b < 16; b++) m.kvr[b] = 0.30 + 0.02 * real'(b);
        m.cnt_v_dev = 0.0;
        l_prog = 0;
    endtask

    // reset, program a channel and mode; no wait
    task automatic reset_and_program(input int pi, input real fr, input int mode);
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        wr(A_CHAN, chan_word(pi, fr));
        wr(A_CTRL, {29'd0, 1'b1, 2'(mode)});
        if (l_prog > 0)
            wr(A_LOCKR, {17'd0, 7'(l_prog), 1'b0, dut.u_regs.LOCK_M_RESET});
        f_target = 2.0 * (real'(pi) + (mode == 0 ? 0.0 : fr)) * 312.5e6;
    endtask

    // waits for the release after band search; checks the band and the code, and that every
    // count ran with vctrl settled and band search ended with vctrl at vbs
    task automatic expect_release(input bit check_cal);
        int w, bb, b;
        real kv, ideal, vdev;
        m.cnt_v_dev = 0.0;
        wait_state(S_ACQ, 100000, w);
        check(w >= 0, "no release within 100000 cycles of band search");
        if (w < 0) return;
        t_rel = int'(m.n_ref);
        vdev = v_held - m.VBS;
        if (vdev < 0.0) vdev = -vdev;
        check(vdev < 1.0e-3, $sformatf("vctrl %.4f V at release, not within 1 mV of vbs", v_held));
        check(m.cnt_v_dev < 1.0e-3, $sformatf("a count ran with vctrl %.4f V off its clamp", m.cnt_v_dev));
        if (check_cal) begin
            b  = int'(band);
            bb = best_band(f_target);
            // the kept band's count error over 512 cycles is at most one count worse
            check(b == bb || cnt_err(b) <= cnt_err(bb) + 1.5,
                  $sformatf("band %0d kept (%.2f counts off), %0d is nearer (%.2f)", b,
                            cnt_err(b), bb, cnt_err(bb)));
            kv = m.kvr[b] * fband(b, m.VBS);          // Hz/V at vbs
            // Delta count = 4096 kv icp iu Rcal / (N fref) = K
            ideal = real'(dut.kt) * f_target / (4096.0 * kv * m.IU * m.RCAL);
            check(real'(icp) > ideal * 0.97 - 1.0 && real'(icp) < ideal * 1.03 + 1.0,
                  $sformatf("pump code %0d, the gain step wants %.1f", icp, ideal));
            check(dut.u_seq.tbl_a[b] == icp, "pump table entry (acquisition code) not written");
            // the tracking code: the same approximation at K_t
            ideal = real'(dut.u_regs.kt_trk) * f_target / (4096.0 * kv * m.IU * m.RCAL);
            check(real'(dut.u_seq.tbl_t[b]) > ideal * 0.97 - 1.0 &&
                  real'(dut.u_seq.tbl_t[b]) < ideal * 1.03 + 1.0,
                  $sformatf("tracking code %0d, the gain step at K_t wants %.1f", dut.u_seq.tbl_t[b], ideal));
        end
    endtask

    task automatic expect_lock(input int n, output int waited);
        wait_state(S_LOCK, n, waited);
    endtask

    // the share of a zero-mean Gaussian error of rms sig inside +-w: erf(w / (sig sqrt 2))
    // (Abramowitz and Stegun 7.1.26, within 1.5e-7), and the window that gives a share
    function automatic real gshare(input real w, input real sig);
        real x, t;
        x = w / (sig * 1.4142135623730951);
        t = 1.0 / (1.0 + 0.3275911 * x);
        return 1.0 - (((((1.061405429 * t - 1.453152027) * t) + 1.421413741) * t - 0.284496736) * t
                      + 0.254829592) * t * $exp(-x * x);
    endfunction

    function automatic real win_for_share(input real share, input real sig);
        real lo, hi, mid;
        lo = 0.0; hi = 8.0 * sig;
        for (int i = 0; i < 40; i++) begin
            mid = 0.5 * (lo + hi);
            if (gshare(mid, sig) < share) lo = mid; else hi = mid;
        end
        return 0.5 * (lo + hi);
    endfunction

    // ---------------------------------------------------------------- cases
    task automatic case_integer(input int pi);
        int w;
        logic [15:0] g0;
        begin_case($sformatf("integer_P%0d", pi));
        model_defaults();
        reset_and_program(pi, 0.0, 0);
        expect_release(1'b1);
        g0 = dut.g;
        expect_lock(2 * CYC_US, w);
        check(w >= 0, "no lock within 2 us of band-search end");
        if (w >= 0) $display("  %s: band %0d, codes %0d / %0d, lock %.2f us after band search", cname,
                             band, dut.u_seq.tbl_a[band], dut.u_seq.tbl_t[band], real'(w) / 312.5);
        $display("  %s: gain step %0d cycles, hold to release %0d cycles", cname, gain_cycles,
                 search_cycles);
        cycles(3000);
        check(st() == S_LOCK, "lock lost on a steady channel");
        check_lms(dut.g == g0, "g moved in integer mode");
        check(int'(p) == pi - 8, "p is not P - 8 on an integer channel");
        end_case();
    endtask

    task automatic case_fraction(input string name, input int pi, input real fr, input int run_us);
        int w, n_loss;
        real gt, gr, rms;
        begin_case(name);
        model_defaults();
        reset_and_program(pi, fr, 1);
        expect_release(1'b1);
        expect_lock(30 * CYC_US, w);
        check(w >= 0 && w <= 2 * CYC_US, "no lock within 2 us of band-search end");
        if (w >= 0) $display("  %s: band %0d, codes %0d / %0d, lock %.2f us after band search", cname,
                             band, dut.u_seq.tbl_a[band], dut.u_seq.tbl_t[band], real'(w) / 312.5);
        n_loss = 0;
        for (int k = 0; k < run_us * CYC_US; k++) begin
            @(posedge ref_clk);
            if (dut.loss) n_loss++;
        end
        $display("  %s: lock lost %0d times while LMS converged", cname, n_loss);
        check(n_loss == 0, $sformatf("lock declared, then lost %0d times while LMS converged", n_loss));
        m.err_sq = 0.0; m.err_n = 0;
        cycles(2000);
        gt  = 2.0 / (f_target * m.LSB_PS * 1.0e-12);         // S / LSB
        gr  = real'(dut.g) / 256.0;
        rms = $sqrt(m.err_sq / real'(m.err_n > 0 ? m.err_n : 1));
        $display("  %s: g %.2f against S/LSB %.2f (%.2f %%), error rms %.2f ps", cname, gr, gt,
                 100.0 * (gr - gt) / gt, rms);
        check_lms((gr - gt) / gt < 0.01 && (gt - gr) / gt < 0.01,
              $sformatf("g %.2f not within 1 %% of %.2f after %0d us", gr, gt, run_us));
        check(st() == S_LOCK, "not locked at the end");
        end_case();
    endtask

    task automatic lock_channel(input int pi, input real fr, input int mode, output bit ok);
        int w;
        reset_and_program(pi, fr, mode);
        expect_release(1'b0);
        expect_lock(10 * CYC_US, w);
        ok = (w >= 0);
        check(ok, "no lock on the starting channel");
    endtask

    task automatic case_modes();
        bit ok;
        int w, seen_hold;
        logic [15:0] g0;
        logic [31:0] d;
        // fractional -> calibration-frozen -> fractional
        begin_case("mode_fractional_frozen_fractional");
        model_defaults();
        lock_channel(9, 0.5, 1, ok);
        cycles(10 * CYC_US);
        wr(A_CTRL, 32'h6);                               // frozen, auto_relock
        g0 = dut.g;
        cycles(5 * CYC_US);
        check_lms(dut.g == g0, "g moved in calibration-frozen mode");
        check(st() == S_LOCK, "lock lost on entering calibration-frozen mode");
        // a write allowed when frozen: both codes moved off the table's
        wr(A_LOOP, {8'd0, dut.u_seq.tbl_t[band] + 8'd2, dut.u_seq.tbl_a[band] + 8'd4, 4'd0, band});
        rd(A_LOOP, d);
        check(d[15:8] == dut.u_seq.tbl_a[band] + 8'd4 && d[23:16] == dut.u_seq.tbl_t[band] + 8'd2,
              "LOOP write of both codes not taken in calibration-frozen mode");
        check(d[31:24] == icp && icp == d[23:16], "the code in use in lock is not LOOP's tracking code");
        check(!error, "a LOOP write in calibration-frozen mode set the error bit");
        cycles(3 * CYC_US);
        check(st() == S_LOCK, "lock lost after a small pump-code change");
        m.noise_ps = 3.0;                                // make LMS move
        wr(A_CTRL, 32'h5);                               // fractional again
        seen_hold = 0;
        for (int k = 0; k < 3 * CYC_US; k++) begin
            @(posedge ref_clk);
            if (hold) seen_hold++;
        end
        check(seen_hold == 0, "leaving calibration-frozen mode reran band search on the same channel");
        check_lms(dut.g != g0, "g did not move again in fractional mode");
        end_case();

        // fractional -> integer: the channel changes, band search reruns, g is held
        begin_case("mode_fractional_integer");
        model_defaults();
        lock_channel(10, 0.25, 1, ok);
        cycles(5 * CYC_US);
        wr(A_CTRL, 32'h4);
        f_target = 2.0 * 10.0 * 312.5e6;
        wait_state(S_HOLD, 10, w);
        check(w >= 0, "no band search after the change to integer mode");
        expect_release(1'b1);
        g0 = dut.g;
        expect_lock(2 * CYC_US, w);
        check(w >= 0, "no lock in integer mode");
        cycles(3 * CYC_US);
        check_lms(dut.g == g0, "g moved in integer mode");
        check(int'(p) == 2, "p not steady at P - 8 in integer mode");
        end_case();

        // calibration-frozen during band search: the calibration stops, the loop is released
        begin_case("mode_frozen_during_band_search");
        model_defaults();
        reset_and_program(10, 0.0, 0);
        wait_state(S_GAIN, 20000, w);
        check(w >= 0, "band search never reached the gain step");
        cycles(100);
        wr(A_CTRL, 32'h6);
        cycles(3);
        check(st() == S_ACQ && !hold && !kstep, "band search not left for calibration-frozen mode");
        end_case();

        // start in calibration-frozen mode with a band and code given
        begin_case("mode_frozen_from_reset");
        model_defaults();
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        wr(A_CTRL, 32'h6);
        wr(A_CHAN, chan_word(11, 0.0));
        f_target = 2.0 * 11.0 * 312.5e6;
        w = best_band(f_target);
        wr(A_LOOP, {8'd0, 8'd35, 8'd70, 4'd0, 4'(w)});
        wait_state(S_ACQ, 2000, w);
        check(w >= 0, "calibration-frozen start not released after the bias wait");
        check(int'(icp) == 70, "the given acquisition code not in use while acquiring");
        check(!dut.u_seq.meas_start && dut.u_meas.st == 2'd0, "a count ran in calibration-frozen mode");
        expect_lock(4 * CYC_US, w);
        check(w >= 0, "no lock with the given band and code");
        check(int'(icp) == 35, "the given tracking code not in use in lock");
        end_case();
    endtask

    task automatic case_cal_fail();
        int w;
        logic [31:0] d;
        begin_case("cal_no_band_reaches");
        model_defaults();
        m.fscale = 0.70;                                  // every band far too slow for 7.5 GHz
        reset_and_program(12, 0.0, 0);
        wait_state(S_ERR, 100000, w);
        check(w >= 0, "no calibration error");
        cycles(2000);
        rd(A_STATUS, d);
        check(st() == S_ERR && error && d[7] && d[6], "error not held and shown");
        check(hold && kmid && !kstep, "vctrl not held at vbs after the error");
        check(icp == dut.u_seq.tbl_a[band], "pump code after the error is not the table's");
        // recovery: the oscillator back, the channel written again
        m.fscale = 1.0;
        wr(A_STATUS, 32'h40);
        wr(A_CHAN, chan_word(12, 0.0));
        f_target = 2.0 * 12.0 * 312.5e6;
        expect_release(1'b1);
        expect_lock(2 * CYC_US, w);
        check(w >= 0, "no lock after the channel was written again");
        check(!error, "error bit not cleared");
        end_case();

        begin_case("cal_band_without_gain");
        model_defaults();
        f_target = 2.0 * 10.5 * 312.5e6;
        m.kvr[best_band(f_target)] = 0.0;
        reset_and_program(10, 0.5, 1);
        wait_state(S_ERR, 100000, w);
        check(w >= 0, "no calibration error on a band without gain");
        cycles(2);
        check(hold && kmid && !kstep, "vctrl not held at vbs after the error");
        check(error, "error bit not set");
        end_case();
    endtask

    task automatic case_relock();
        bit ok;
        int w, b0, seen_search, n_racq, band_racq, prev;
        logic [31:0] d;
        // a drift that the stored band cannot follow: relock, time-out, band search again
        begin_case("relock_after_drift");
        model_defaults();
        l_prog = int'(dut.u_regs.LOCK_M_RESET) / 2;
        lock_channel(10, 0.0, 0, ok);
        b0 = int'(band);
        cycles(2 * CYC_US);
        n_racq = 0; band_racq = -1; seen_search = 0; prev = st();
        // the oscillator slows by up to 15 % over 10 us; the temperature stays where it is
        // once band search starts again
        for (int k = 0; k < 10 * CYC_US; k++) begin
            @(posedge ref_clk);
            if (seen_search == 0) m.fscale = 1.0 - 0.15 * real'(k + 1) / real'(10 * CYC_US);
            if (st() == S_RACQ && prev != S_RACQ) begin
                n_racq++;
                band_racq = int'(band);
            end
            if (st() == S_HOLD && prev == S_RACQ) seen_search++;
            prev = st();
        end
        check(n_racq > 0 || st() == S_RACQ, "no loss of lock during the drift");
        if (st() == S_RACQ && n_racq == 0) band_racq = int'(band);
        check(band_racq == b0, "relock did not use the stored band");
        if (seen_search == 0) begin
            wait_state(S_HOLD, 700, w);
            check(w >= 0, "no band search after the relock failed for 2 us");
        end
        f_target = 2.0 * 10.0 * 312.5e6;
        expect_release(1'b1);
        check(int'(band) < b0, $sformatf("band %0d after the drift, not faster than %0d", band, b0));
        expect_lock(2 * CYC_US, w);
        check(w >= 0, "no lock after the second band search");
        rd(A_STATUS, d);
        check(d[5], "loss of lock not kept in the status");
        end_case();

        // a phase hit: relock with the stored entry succeeds, no band search
        begin_case("relock_stored_entry");
        model_defaults();
        l_prog = int'(dut.u_regs.LOCK_M_RESET) / 2;
        lock_channel(9, 0.5, 1, ok);
        cycles(20 * CYC_US);
        m.v = m.v + 0.08;                                 // a hit on vctrl
        wait_state(S_RACQ, 3 * CYC_US, w);
        check(w >= 0, "no loss of lock after the hit");
        seen_search = 0;
        for (int k = 0; k < 4 * CYC_US && st() != S_LOCK; k++) begin
            @(posedge ref_clk);
            if (st() == S_HOLD || st() == S_BIN) seen_search++;
        end
        check(st() == S_LOCK, "no relock with the stored entry");
        check(seen_search == 0, "band search ran although the stored entry relocks");
        end_case();

        // without auto_relock the loop stays released and locks again by itself
        begin_case("loss_without_auto_relock");
        model_defaults();
        l_prog = int'(dut.u_regs.LOCK_M_RESET) / 2;
        lock_channel(9, 0.5, 1, ok);
        wr(A_CTRL, 32'h1);
        cycles(5 * CYC_US);
        m.v = m.v + 0.08;
        wait_state(S_ACQ, 3 * CYC_US, w);
        check(w >= 0, "loss of lock not seen");
        check(!hold, "the clamp closed without auto_relock");
        expect_lock(6 * CYC_US, w);
        check(w >= 0, "no lock again without auto_relock");
        end_case();
    endtask

    task automatic case_lock_window();
        bit ok;
        int w, locked;
        int mm, n_in, n_all, n_loss;
        real share;
        // a window whose in-window share of the reference's error alone is a third of M / 64
        // (the loop's own error only lowers it) never declares lock
        begin_case("window_share_below_M_never_locks");
        in_lock_rule = 1'b1;
        model_defaults();
        mm = int'(dut.u_regs.LOCK_M_RESET);
        m.noise_ps = 4.0;
        m.win_ps = win_for_share(real'(mm) / 192.0, m.noise_ps);
        reset_and_program(10, 0.0, 0);
        expect_release(1'b0);
        locked = 0; n_in = 0; n_all = 0;
        for (int k = 0; k < 20 * CYC_US; k++) begin
            @(posedge ref_clk);
            if (lock) locked++;
            n_all++;
            n_in += int'(!dut.smp[12]);
        end
        share = real'(n_in) / real'(n_all);
        $display("  %s: window %.2f ps against %.1f ps rms, in-window share %.3f, M = %0d of 64",
                 cname, m.win_ps, m.noise_ps, share, mm);
        check(locked == 0, $sformatf("lock declared at an in-window share of %.3f", share));
        check(st() == S_ACQ, "not acquiring");
        end_case();

        // a window the reference's error leaves half-way between M / 64 and 1: the error's rms
        // is about the window, so a run of 64 clean cycles is rare, and the count locks
        begin_case("window_share_above_M_locks");
        in_lock_rule = 1'b1;
        model_defaults();
        mm = int'(dut.u_regs.LOCK_M_RESET);
        m.noise_ps = 1.5;
        m.win_ps = win_for_share((real'(mm) / 64.0 + 1.0) / 2.0, m.noise_ps);
        reset_and_program(10, 0.0, 0);
        expect_release(1'b0);
        expect_lock(10 * CYC_US, w);
        check(w >= 0, "no lock within 10 us");
        n_in = 0; n_all = 0; n_loss = 0;
        for (int k = 0; k < 20 * CYC_US; k++) begin
            @(posedge ref_clk);
            if (dut.loss) n_loss++;
            n_all++;
            n_in += int'(!dut.smp[12]);
        end
        share = real'(n_in) / real'(n_all);
        $display("  %s: window %.2f ps against %.1f ps rms, in-window share %.3f, M = %0d of 64, lock %.2f us after release, %0d losses in 20 us",
                 cname, m.win_ps, m.noise_ps, share, mm, real'(w) / 312.5, n_loss);
        check(n_loss == 0, $sformatf("lock lost %0d times in 20 us", n_loss));
        end_case();

        // a leakage that makes UP fire every cycle: a constant sign, inside the window
        begin_case("constant_sign_locks");
        in_lock_rule = 1'b1;
        model_defaults();
        m.noise_ps = 0.0;
        m.leak_a = 80.0e-9;
        reset_and_program(10, 0.0, 0);
        expect_release(1'b0);
        expect_lock(4 * CYC_US, w);
        check(w >= 0, "no lock with a constant sign");
        cycles(10 * CYC_US);
        begin
            int ups;
            ups = 0;
            for (int k = 0; k < 2000; k++) begin
                @(posedge ref_clk);
                if (dut.smp[14] && dut.smp[13]) ups++;
            end
            check(ups == 2000, $sformatf("UP fired in %0d of 2000 cycles, not all", ups));
        end
        check(st() == S_LOCK, "lock lost with a constant sign");
        end_case();

        // the lock rule, cycle by cycle (the window flag forced)
        begin_case("lock_rule_counts");
        in_lock_rule = 1'b1;
        model_defaults();
        lock_channel(10, 0.0, 0, ok);
        wr(A_CTRL, 32'h0);                               // integer, no auto_relock
        begin
            logic [31:0] d;
            int ml, ll;
            rd(A_LOCKR, d);
            ml = int'(d[6:0]);
            ll = int'(d[14:8]);
            $display("  %s: M = %0d, L = %0d of 64", cname, ml, ll);
            // every window of 64 cycles holds exactly n clean cycles when n of each 64 are clean
            m.force_ow = 1'b1;
            if (ll == 0) begin
                // L = 0: no block loses lock, even one with every cycle out of the window (the
                // fb count still holds); L's edge is then checked at a written L of M / 2
                m.ow_per = 64; m.ow_n = 64;
                cycles(3000);
                check(st() == S_LOCK, "L = 0: blocks with no in-window cycle lost lock");
                m.ow_n = 0;                              // clean blocks while L is written
                cycles(130);
                ll = ml / 2;
                wr(A_LOCKR, {17'd0, 7'(ll), 1'b0, 7'(ml)});
                $display("  %s: L = %0d written for its edge", cname, ll);
            end
            m.ow_per = 64; m.ow_n = 64 - ll;             // L in window in every block
            cycles(3000);
            check(st() == S_LOCK, "blocks of L in-window cycles lost lock");
            m.ow_n = 65 - ll;                            // L - 1
            wait_state(S_ACQ, 200, w);
            check(w >= 0, "a block of L - 1 in-window cycles did not lose lock");
            m.ow_n = 65 - ml;                            // M - 1 in every block
            locked = 0;
            for (int k = 0; k < 3000; k++) begin
                @(posedge ref_clk);
                if (lock) locked++;
            end
            check(locked == 0, "lock declared on blocks of M - 1 in-window cycles");
            // 2M - 1 clean cycles in a row every 128: of two blocks in a row one may hold M,
            // never both
            m.ow_per = 128; m.ow_n = 129 - 2 * ml;
            locked = 0;
            for (int k = 0; k < 3000; k++) begin
                @(posedge ref_clk);
                if (lock) locked++;
            end
            check(locked == 0, "lock declared on one block of M between blocks of fewer");
            m.ow_per = 64; m.ow_n = 64 - ml;             // M in every block
            wait_state(S_LOCK, 300, w);
            check(w >= 0, "two blocks of M in-window cycles did not declare lock");
        end
        end_case();

        // loss by the fb count alone (window flag forced clean): loop opened
        begin_case("loss_by_fb_count");
        in_lock_rule = 1'b1;
        model_defaults();
        lock_channel(10, 0.0, 0, ok);
        wr(A_CTRL, 32'h2);                               // calibration-frozen, no auto_relock
        m.force_ow = 1'b1;
        m.ow_n = 0;
        cycles(100);
        wr(A_LOOP, {24'd0, 4'd0, band + 4'd1});         // no pump current, the next band
        wait_state(S_ACQ, 2100, w);
        check(w >= 0, "a wrong fb count did not lose lock");
        end_case();
    endtask

    // three losses of lock and relocks, the code in use checked in each state: the acquisition
    // code from every entry into acquisition, the tracking code from every lock, the same
    // pair each time (never computed from the code in use)
    task automatic gear_cycles(input int s_loss, input logic [7:0] ca, input logic [7:0] ct);
        int w, b0, n_hold, n_wrong, t_acq;
        b0 = int'(band);
        for (int i = 0; i < 3; i++) begin
            cycles(3 * CYC_US);
            check(st() == S_LOCK && icp == ct,
                  $sformatf("cycle %0d: code %0d in lock, not the tracking code %0d", i, icp, ct));
            m.v = m.v + 0.08;                             // a hit on vctrl
            wait_state(s_loss, 3 * CYC_US, w);
            check(w >= 0, $sformatf("cycle %0d: no loss of lock after the hit", i));
            // acquiring: the acquisition code in every cycle, no band search, until lock
            n_hold = 0; n_wrong = 0; t_acq = 0;
            while (t_acq < 6 * CYC_US && st() == s_loss) begin
                @(negedge ref_clk);
                t_acq++;
                if (hold) n_hold++;
                if (st() == s_loss && icp != ca) n_wrong++;
            end
            check(n_wrong == 0, $sformatf("cycle %0d: %0d cycles of acquisition not at the acquisition code %0d", i, n_wrong, ca));
            check(n_hold == 0, $sformatf("cycle %0d: band search ran", i));
            check(st() == S_LOCK, $sformatf("cycle %0d: no relock within 6 us", i));
            @(negedge ref_clk);
            check(icp == ct, $sformatf("cycle %0d: code %0d after the relock, not the tracking code %0d", i, icp, ct));
            $display("  %s: cycle %0d: loss %.2f us after the hit, lock again %.2f us after the loss", cname, i,
                     real'(w) / 312.5, real'(t_acq) / 312.5);
        end
        check(int'(band) == b0, "the band moved");
    endtask

    task automatic case_gear_shift();
        bit ok;
        logic [7:0] ca, ct;
        // auto_relock on: loss, relock with the stored entry (state 8), lock
        begin_case("gear_relock_auto");
        model_defaults();
        l_prog = int'(dut.u_regs.LOCK_M_RESET) / 2;
        lock_channel(10, 0.0, 0, ok);
        ca = dut.u_seq.tbl_a[band];
        ct = dut.u_seq.tbl_t[band];
        $display("  %s: band %0d, acquisition code %0d, tracking code %0d", cname, band, ca, ct);
        check(ct < ca, "the tracking code is not below the acquisition code");
        gear_cycles(S_RACQ, ca, ct);
        end_case();

        // auto_relock off: loss, acquisition (state 6), lock again by itself
        begin_case("gear_relock_manual");
        model_defaults();
        l_prog = int'(dut.u_regs.LOCK_M_RESET) / 2;
        lock_channel(9, 0.5, 1, ok);
        wr(A_CTRL, 32'h1);                                // fractional, no auto_relock
        ca = dut.u_seq.tbl_a[band];
        ct = dut.u_seq.tbl_t[band];
        gear_cycles(S_ACQ, ca, ct);
        end_case();

        // calibration-frozen: LOOP writes both codes, used at once and after each loss
        begin_case("gear_relock_frozen");
        model_defaults();
        l_prog = int'(dut.u_regs.LOCK_M_RESET) / 2;
        lock_channel(11, 0.0, 0, ok);
        wr(A_CTRL, 32'h6);                                // frozen, auto_relock
        ca = dut.u_seq.tbl_a[band] + 8'd6;
        ct = dut.u_seq.tbl_t[band] - 8'd2;
        wr(A_LOOP, {8'd0, ct, ca, 4'd0, band});
        cycles(2);
        check(icp == ct, "the LOOP's tracking code not in use at once in lock");
        gear_cycles(S_RACQ, ca, ct);
        check(dut.u_seq.tbl_a[band] == ca - 8'd6 && dut.u_seq.tbl_t[band] == ct + 8'd2,
              "a LOOP write changed the pump table");
        end_case();

        // calibration-frozen with auto_relock, a relock that cannot come (no pump current, the
        // next band): after 2 us the loop stays released at LOOP's acquisition code, no band search
        begin_case("gear_frozen_relock_timeout");
        model_defaults();
        lock_channel(10, 0.0, 0, ok);
        wr(A_CTRL, 32'h6);                                // frozen, auto_relock
        wr(A_LOOP, {24'd0, 4'd0, band + 4'd1});          // both codes 0, the next band
        begin
            int w, n_hold;
            wait_state(S_RACQ, 1200, w);
            check(w >= 0, "no loss of lock by the fb count");
            n_hold = 0;
            for (int k = 0; k < 700 && st() == S_RACQ; k++) begin
                @(posedge ref_clk);
                if (hold) n_hold++;
            end
            cycles(2);
            check(st() == S_ACQ && !hold && n_hold == 0 && icp == 8'd0,
                  "a relock timed out in calibration-frozen mode did not leave the loop acquiring at LOOP's code");
        end
        end_case();
    endtask

    task automatic case_channel_change();
        bit ok;
        int w, b0;
        begin_case("channel_change");
        model_defaults();
        lock_channel(9, 0.5, 1, ok);
        b0 = int'(band);
        cycles(5 * CYC_US);
        wr(A_CHAN, chan_word(11, 0.25));
        f_target = 2.0 * 11.25 * 312.5e6;
        wait_state(S_HOLD, 10, w);
        check(w >= 0, "a channel change did not rerun band search");
        expect_release(1'b1);
        check(int'(band) != b0, "the same band on a channel 1.75 ratio steps away");
        expect_lock(2 * CYC_US, w);
        check(w >= 0, "no lock on the new channel");
        end_case();
    endtask

    task automatic refused(input logic [4:0] a, input logic [31:0] dw, input string what);
        logic [31:0] d_old, d_new, s;
        rd(a, d_old);
        wr(A_STATUS, 32'h40);
        wr(a, dw);
        rd(a, d_new);
        rd(A_STATUS, s);
        check(s[6] && error, {what, ": error bit not set"});
        check(d_new == d_old, {what, ": the register changed"});
        check(st() == S_LOCK, {what, ": the loop left lock"});
    endtask

    task automatic case_registers();
        bit ok;
        logic [31:0] d, s;
        begin_case("register_misuse");
        model_defaults();
        lock_channel(10, 0.0, 0, ok);
        refused(A_CHAN, chan_word(7, 0.0), "P = 7");
        refused(A_CHAN, chan_word(13, 0.0), "P = 13");
        refused(A_CHAN, chan_word(12, 0.5), "P = 12 with a fraction");
        refused(A_CTRL, 32'h3, "mode 3");
        refused(A_LOOP, 32'h0000_4003, "LOOP outside calibration-frozen mode");
        refused(A_MU, 32'h0000_4539, "mu_start above mu_end");
        refused(A_CAL, 32'h0020_8000, "K = 0");
        refused(A_CALT, 32'h0000_0000, "K_t = 0");
        refused(A_LOCKR, 32'h0000_0a00, "M = 0");
        refused(A_LOCKR, 32'h0000_0a41, "M above 64");
        refused(A_LOCKR, 32'h0000_1f1e, "L above M");
        refused(5'h0a, 32'h1, "an unmapped address");
        rd(5'h0f, d);
        check(d == 32'd0, "an unmapped address reads non-zero");
        // accepted writes read back
        wr(A_MU, 32'h0000_4721);
        rd(A_MU, d);
        check(d == 32'h0000_4721, "MU does not read back");
        wr(A_MU, 32'h0000_4781);
        wr(A_CAL, 32'h0020_8069);
        rd(A_CAL, d);
        check(d == 32'h0020_8069, "CAL does not read back");
        wr(A_BIASW, 32'h0000_0400);
        rd(A_BIASW, d);
        check(d == 32'h0000_0400, "BIASW does not read back");
        wr(A_TBL + 5'd3, 32'h0000_2255);
        rd(A_TBL + 5'd3, d);
        check(d == 32'h0000_2255, "a pump-table entry (both codes) does not read back");
        wr(A_CALT, 32'h0000_0051);
        rd(A_CALT, d);
        check(d == 32'h0000_0051, "CALT does not read back");
        rd(A_LOCKR, d);
        check(d[6:0] == dut.u_regs.LOCK_M_RESET && d[14:8] == dut.u_regs.LOCK_L_RESET && d[31:15] == 0,
              "LOCKR does not read its reset values");
        wr(A_LOCKR, {17'd0, d[14:8], 1'b0, d[6:0]});      // the same M and L again
        rd(A_LOOP, d);
        check(d[3:0] == band && d[15:8] == dut.u_seq.tbl_a[band] && d[23:16] == dut.u_seq.tbl_t[band] &&
              d[31:24] == icp, "LOOP does not read the band, both codes and the code in use");
        wr(A_G, 32'h0000_9a00);
        rd(A_G, d);
        check(d == 32'h0000_9a00, "G does not read back");
        rd(A_STATUS, s);
        check(s[3:0] == 4'(S_LOCK) && s[4], "STATUS does not show the lock");
        // sticky bits clear by writing 1
        wr(A_STATUS, 32'h60);
        rd(A_STATUS, s);
        check(!s[6] && !s[5] && !error, "sticky bits not cleared");
        end_case();
    endtask

    task automatic case_reset_midway();
        int w;
        begin_case("reset_midway");
        model_defaults();
        reset_and_program(11, 0.5, 1);
        wait_state(S_GAIN, 20000, w);
        cycles(200);
        rst_n = 1'b0;
        #1;
        check(hold && kmid && !kstep && !lock && !error && dut.u_seq.state == 4'(S_BIAS),
              "outputs not at their reset values during reset");
        cycles(3);
        rst_n = 1'b1;
        cycles(3);
        check(dut.u_regs.pint == 4'd8 && dut.u_regs.frac == 20'd0, "channel not reset");
        end_case();
    endtask

    initial begin
        int t0;
        t0 = $time;
        for (int pi = 8; pi <= 12; pi++) case_integer(pi);
        case_fraction("fraction_P11_0.9968", 11, 0.9968, 60);
        case_fraction("fraction_P11_0.0032", 11, 0.0032, 60);
        case_fraction("fraction_P8_0.9968",  8, 0.9968, 60);
        case_fraction("fraction_P9_half",    9, 0.5, 30);
        case_fraction("fraction_P10_0.3",   10, 0.3, 30);
        case_modes();
        case_cal_fail();
        case_relock();
        case_lock_window();
        case_gear_shift();
        case_channel_change();
        case_registers();
        case_reset_midway();
        begin_case("invariants");
        in_lock_rule = 1'b1;
        check(inv_fail == 0, $sformatf("%0d cycles broke hold/kmid/kstep/lock/p invariants", inv_fail));
        check(early_lock == 0, $sformatf("lock declared %0d times without two blocks of M in-window cycles", early_lock));
        end_case();
        begin_case("gear_invariant");
        check(gear_fail == 0, $sformatf("%0d cycles with a code in use not the band entry's for the state", gear_fail));
        end_case();
        $display("simulated = %.1f us", ($realtime - real'(t0)) * 1.0e-6);
        if (missed != "") $display("missed cases:%s", missed);
        $display("cases = %0d", cases);
        $display("failed_cases = %0d", failed_cases);
        $display("lock_rule_failures = %0d", lock_rule_fail);
        $display("lms_failures = %0d", lms_fail);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
