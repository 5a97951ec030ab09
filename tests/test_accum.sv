// test_accum: self-checking test of rtl/accum.sv (run: make -f mk/cosim.mk test-accum).
//
// For each case (channel P, fraction, DTC gain g) it clocks the accumulator with fb and
// checks, every cycle, against the equations of the architecture (section Logic):
//   - r and c: r' = (r + frac) mod 2^20, c = carry, never letting P + c pass 12;
//   - p = P + c - 8;
//   - dtc within one code of g (1 - r') (noise shaping adds less than one code), and the
//     running sum of (dtc - g (1 - r')) bounded by one code (first-order shaping: the
//     error is the difference of a bounded residue, so its sum cannot drift, apart from
//     the 2^-12-code truncation of the product before shaping);
//   - the DTC identity: with fb's edges 2 (P + c) Tvco apart and ref's edges 2 (P + f)
//     Tvco apart, ref delayed by dtc LSB with g = S / LSB, the phase error ref_d - fb stays
//     within +-1.5 LSB of its mean (one LSB of code rounding, half an LSB of shaping);
//   - the DTC_LAG = 1 variant gives the same codes one fb cycle later.
// Exits with a non-zero status on any failure.

module test_accum;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  pint;
    logic [19:0] frac;
    logic [15:0] g;
    logic [2:0]  p, p_l;
    logic [7:0]  dtc, dtc_l;
    logic        c, c_l;
    logic [19:0] r, r_l;

    accum #(.DTC_LAG(1'b0)) dut (.fb(fb), .rst_n(rst_n), .pint(pint), .frac(frac), .g(g),
                                 .p(p), .dtc(dtc), .c(c), .r(r));
    accum #(.DTC_LAG(1'b1)) dut_lag (.fb(fb), .rst_n(rst_n), .pint(pint), .frac(frac), .g(g),
                                     .p(p_l), .dtc(dtc_l), .c(c_l), .r(r_l));

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures < 20) $display("FAIL: %s", what);
        end
    endtask

    task automatic tick();
        #1 fb = 1'b1;
        #1 fb = 1'b0;
    endtask

    // One case: n cycles on (P, frac, g). lsb and s are in arbitrary time units (fs).
    task automatic run_case(input int pi, input int fr, input int gi, input int n);
        longint r_ref, sum;
        int     c_ref;
        real    gr, exact, err_sum, s_fs, lsb_fs, t_fb, t_ref, pe, pe_min, pe_max;
        int     prev_dtc;
        string  tag;
        tag = $sformatf("P=%0d frac=%0d g=%0d", pi, fr, gi);
        pint = 4'(pi); frac = 20'(fr); g = 16'(gi);
        rst_n = 1'b0;
        #1;
        check(p == 3'(pi - 8) || pi > 12, {tag, ": p in reset"});
        check(dtc == ((gi >> 8) > 255 ? 8'd255 : 8'(gi >> 8)), {tag, ": dtc in reset"});
        check(dtc_l == dtc, {tag, ": lagged dtc in reset"});
        #1 rst_n = 1'b1;
        #1;
        gr = real'(gi) / 256.0;
        lsb_fs = 1700.0;               // behavioural DTC LSB, 1.7 ps
        s_fs = gr * lsb_fs;            // g = S / LSB exactly for this check
        r_ref = 0; err_sum = 0.0;
        t_fb = 0.0; t_ref = 0.0;
        pe_min = 1.0e30; pe_max = -1.0e30;
        prev_dtc = int'(dtc);          // code in force for the first ref edge
        for (int k = 0; k < n; k++) begin
            tick();
            // reference model of one update
            sum = r_ref + longint'(fr);
            if (pi < 12) begin
                c_ref = (sum >= (64'd1 << 20)) ? 1 : 0;
                r_ref = sum % (64'd1 << 20);
            end else begin
                c_ref = 0;
            end
            check(c == 1'(c_ref), $sformatf("%s k=%0d: c=%0d expected %0d", tag, k, c, c_ref));
            check(r == 20'(r_ref), $sformatf("%s k=%0d: r=%0d expected %0d", tag, k, r, r_ref));
            check(int'(p) == pi + c_ref - 8 || pi > 12,
                  $sformatf("%s k=%0d: p=%0d expected %0d", tag, k, p, pi + c_ref - 8));
            check(pi + c_ref <= 12, $sformatf("%s k=%0d: P + c passes 12", tag, k));
            exact = gr * (1.0 - real'(r_ref) / 1048576.0);
            if (exact <= 255.0) begin
                check(real'(dtc) > exact - 1.0 && real'(dtc) < exact + 1.0,
                      $sformatf("%s k=%0d: dtc=%0d far from g(1-r)=%f", tag, k, dtc, exact));
                err_sum += real'(dtc) - exact;
                // the product is truncated 2^-12 code below exact before shaping
                check(err_sum > -1.001 - real'(k + 1) / 4096.0 && err_sum < 1.001,
                      $sformatf("%s k=%0d: shaped error sum %f drifts", tag, k, err_sum));
            end else begin
                check(dtc == 8'd255, $sformatf("%s k=%0d: dtc not clamped", tag, k));
            end
            // DTC identity: this update's cycle is (P + c) S long; its code delays the
            // ref edge that meets the fb edge ending that cycle.
            t_fb  += real'(pi + c_ref) * s_fs;
            t_ref += (real'(pi) + real'(fr) / 1048576.0) * s_fs;
            pe = (t_ref + real'(dtc) * lsb_fs) - t_fb;
            if (k > 2) begin
                if (pe < pe_min) pe_min = pe;
                if (pe > pe_max) pe_max = pe;
            end
            // the lagged variant shows the previous cycle's code
            check(dtc_l == 8'(prev_dtc), $sformatf("%s k=%0d: lagged dtc=%0d expected %0d",
                                                  tag, k, dtc_l, prev_dtc));
            check(p_l == p && c_l == c, $sformatf("%s k=%0d: lagged p or c differs", tag, k));
            prev_dtc = int'(dtc);
        end
        if (pi < 12 && gi < 255 * 256) begin
            check(pe_max - pe_min <= 3.0 * lsb_fs,
                  $sformatf("%s: phase error spread %0.1f fs exceeds 3 LSB", tag, pe_max - pe_min));
            $display("case %s: phase error at the PFD spans %0.2f LSB", tag,
                     (pe_max - pe_min) / lsb_fs);
        end
    endtask

    initial begin
        // fractions 0.0032, 1/2 and 0.9968 (the architecture's channel list) and others
        run_case(11, 1045221, 40168, 2000);   // 7.498 GHz, g = 156.9
        run_case(11, 3355,    40168, 2000);   // f = 0.0032 (round(0.0032 * 2^20))
        run_case(8,  524288,  20000, 500);    // f = 1/2, g = 78.1
        run_case(9,  300001,  59000, 1000);   // g = 230.5, odd fraction
        run_case(10, 0,       40168, 50);     // integer channel: c = 0, dtc = g
        run_case(12, 0,       40168, 50);     // P = 12, integer: ratio 24
        run_case(12, 700000,  40168, 50);     // P = 12 with a fraction: carry suppressed
        run_case(11, 1048575, 65535, 300);    // g beyond 255 codes: clamp
        // asynchronous reset in the middle of a cycle
        pint = 4'd11; frac = 20'd1045221; g = 16'd40168;
        tick(); tick();
        #1 rst_n = 1'b0;
        #1;
        check(r == 20'd0 && c == 1'b0 && p == 3'd3 && dtc == 8'd156,
              $sformatf("asynchronous reset: r=%0d c=%0d p=%0d dtc=%0d", r, c, p, dtc));
        rst_n = 1'b1;
        // P raised to 12 while r is not 0 (no reset): the carry is suppressed and r held
        for (int k = 0; k < 5; k++) tick();
        pint = 4'd12;
        begin
            logic [19:0] r_before;
            r_before = r;
            for (int k = 0; k < 20; k++) begin
                tick();
                check(c == 1'b0 && p == 3'd4 && r == r_before,
                      $sformatf("P = 12 after a fraction, k=%0d: c=%0d p=%0d r=%0d (held %0d)",
                                k, c, p, r, r_before));
            end
        end
        $display("test_accum: %0d checks, %0d failures", checks, failures);
        if (failures != 0) $fatal(1, "test_accum FAILED");
        $finish;
    end
endmodule
