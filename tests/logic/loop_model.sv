// loop_model: a behavioural loop around the logic, in the phase domain.

`timescale 1ps/1fs

module loop_model (
    output logic       ref_clk,
    output logic       fb,
    output logic       early,
    output logic       fired,
    output logic       outwin,
    input  logic [2:0] p,
    input  logic [7:0] dtc,
    input  logic [3:0] band,
    input  logic [7:0] icp,
    input  logic       hold,
    input  logic       kmid,
    input  logic       kstep
);
    // Reference: 312.5 MHz. DTC: ref_d = ref + dtc LSB + offset + a seeded Gaussian error.
    // Oscillator: f(band, v) = fc(band) fscale (1 - kvr(band) (v - VBS)): higher vctrl, lower
    // frequency; fc falls by RATIO a band (higher code, more capacitance).
    // Divider: fb after 2 (8 + p) oscillator cycles, p taken 100 ps after the fb edge that set it.
    // PFD: three-state on ref_d and fb; a pulse of width w moves I w / C1 of charge onto C1
    // (UP lowers vctrl) and, through Rz, advances (UP) or retards (DN) the oscillator by
    // f kvr I Rz w cycles, I = icp iu. A leakage current on C1 can be set (a constant-sign lock).
    // Clamp: while hold, vctrl relaxes with TAU_CLAMP to VBS, or to VBS + icp iu RCAL with kstep.
    // Sign flop: at fb's fall, early = UP's pulse was the wider this cycle, fired = the wider
    // exceeded FIRE_PS; lock window: outwin = the wider exceeded win_ps (or a forced pattern).
    localparam real TREF      = 3200.0;     // ps
    localparam real VBS       = 0.35;       // V
    localparam real VMIN      = 0.05;
    localparam real VMAX      = 0.65;
    localparam real F0        = 7.9e9;      // band 0 at VBS, Hz
    localparam real RATIO     = 0.9673;     // band to band
    localparam real IU        = 1.0e-6;     // pump unit, A
    localparam real RZ        = 3.0e3;
    localparam real RCAL      = 1.0e3;
    localparam real C1        = 55.0e-12;
    localparam real TAU_CLAMP = 50.0e3;     // ps
    localparam real LSB_PS    = 1.7;
    localparam real DTC_OFF   = 20.0;       // ps
    localparam real FIRE_PS   = 0.3;
    localparam real FB_HIGH   = 500.0;      // ps
    localparam real LOAD_DLY  = 100.0;      // ps

    // set by the bench
    real    fscale   = 1.0;                 // temperature drift of every band
    real    kvr [16];                       // relative gain per volt of each band
    real    win_ps   = 12.0;                // lock window, ps of error
    real    noise_ps = 0.5;                 // sigma of the error added at ref_d
    real    leak_a   = 0.0;                 // leakage onto C1 (positive raises vctrl)
    bit     force_ow = 1'b0;                // outwin from a pattern:
    int     ow_per   = 64;                  //   flagged when (cycle mod ow_per) < ow_n
    int     ow_n     = 0;
    int unsigned seed = 32'h1234_5678;

    // state, read by the bench
    real    v        = VBS;
    real    tgt      = VBS;
    real    f        = F0;
    real    ph_rem   = 0.0;                 // oscillator cycles to the next fb edge
    bit     loading  = 1'b0;                // fb edge seen, next count not loaded yet
    real    t_last   = 0.0;
    real    t_ref    = 0.0;                 // next ref rise
    real    t_refd   = -1.0;                // pending ref_d edge (< 0: none)
    real    t_ctl    = -1.0;
    real    t_load   = -1.0;
    real    t_fbf    = -1.0;
    bit     up_on    = 1'b0, dn_on = 1'b0;
    real    t_up, t_dn;
    real    cyc_up, cyc_dn;                 // pulse widths of this fb cycle, ps
    real    last_err = 0.0;                 // signed error of the last completed pulse (ref_d - fb), ps
    longint n_fb     = 0;
    longint n_ref    = 0;
    real    err_sq   = 0.0;                 // for an rms of the error
    longint err_n    = 0;
    real    cnt_v_dev = 0.0;                // largest |v - tgt| while the logic counts in hold
    bit     meas_on  = 1'b0;                // set by the bench from the logic's counter state

    initial begin
        for (int b = 0; b < 16; b++) kvr[b] = 0.30 + 0.02 * real'(b);
        ref_clk = 1'b0; fb = 1'b0; early = 1'b0; fired = 1'b0; outwin = 1'b0;
    end

    function automatic real urand();
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return (real'(seed) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = urand();
        u2 = urand();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real fosc(input real vv);
        real fc;
        fc = F0 * fscale;
        for (int b = 0; b < int'(band); b++) fc = fc * RATIO;
        return fc * (1.0 - kvr[band] * (vv - VBS));
    endfunction

    // advance the oscillator and the clamp to time t
    task automatic advance(input real t);
        real dt, vn;
        dt = t - t_last;
        if (dt > 0.0) begin
            if (hold) begin
                tgt = kstep ? VBS + real'(icp) * IU * RCAL : VBS;
                vn  = tgt + (v - tgt) * $exp(-dt / TAU_CLAMP);
                ph_rem = ph_rem - fosc(0.5 * (v + vn)) * dt * 1.0e-12;
                v = vn;
                if (meas_on && (v - tgt > cnt_v_dev || tgt - v > cnt_v_dev))
                    cnt_v_dev = (v > tgt) ? v - tgt : tgt - v;
            end else begin
                ph_rem = ph_rem - fosc(v) * dt * 1.0e-12;
                v = v + leak_a * dt * 1.0e-12 / C1;
                if (v < VMIN) v = VMIN;
                if (v > VMAX) v = VMAX;
            end
            t_last = t;
        end
        f = fosc(v);
    endtask

    // a completed pump pulse of width w ps; up: UP fired
    task automatic pulse(input real w, input bit up);
        real i, dphi;
        if (!hold) begin
            i    = real'(icp) * IU;
            dphi = f * kvr[band] * i * RZ * w * 1.0e-12;
            if (up) begin
                v = v - i * w * 1.0e-12 / C1;
                ph_rem = ph_rem - dphi;
            end else begin
                v = v + i * w * 1.0e-12 / C1;
                ph_rem = ph_rem + dphi;
            end
            if (v < VMIN) v = VMIN;
            if (v > VMAX) v = VMAX;
            f = fosc(v);
        end
        last_err = up ? -w : w;
        if (w < 1000.0) begin
            err_sq = err_sq + w * w;
            err_n  = err_n + 1;
        end
    endtask

    function automatic real t_fb_next();
        if (loading) return 1.0e30;
        return t_last + (ph_rem > 0.0 ? ph_rem : 0.0) / f * 1.0e12;
    endfunction

    initial begin : engine
        real tn, tf;
        int  ev;
        t_ref = TREF;
        f = fosc(v);
        ph_rem = 2.0 * (8.0 + real'(p)) + 0.3;
        forever begin
            // the next event: 0 ref rise, 1 ref fall, 2 ref_d, 3 controls, 4 fb rise, 5 p load, 6 fb fall
            tn = t_ref; ev = 0;
            if (ref_clk && t_ref - TREF / 2.0 < tn) begin tn = t_ref - TREF / 2.0; ev = 1; end
            if (t_refd >= 0.0 && t_refd < tn) begin tn = t_refd; ev = 2; end
            if (t_ctl >= 0.0 && t_ctl < tn) begin tn = t_ctl; ev = 3; end
            tf = t_fb_next();
            if (tf < tn) begin tn = tf; ev = 4; end
            if (t_load >= 0.0 && t_load < tn) begin tn = t_load; ev = 5; end
            if (t_fbf >= 0.0 && t_fbf < tn) begin tn = t_fbf; ev = 6; end
            if (tn > $realtime) #(tn - $realtime);
            advance(tn);
            case (ev)
                0: begin
                    ref_clk = 1'b1;
                    n_ref = n_ref + 1;
                    t_refd = tn + real'(dtc) * LSB_PS + DTC_OFF + noise_ps * gauss();
                    t_ctl = tn + 10.0;
                    t_ref = tn + TREF;
                end
                1: ref_clk = 1'b0;
                2: begin
                    t_refd = -1.0;
                    if (dn_on) begin
                        dn_on = 1'b0;
                        cyc_dn = tn - t_dn;
                        pulse(tn - t_dn, 1'b0);
                    end else if (!up_on) begin
                        up_on = 1'b1;
                        t_up = tn;
                    end
                end
                3: begin
                    t_ctl = -1.0;
                    f = fosc(v);            // band, hold, icp may have changed
                end
                4: begin
                    fb = 1'b1;
                    n_fb = n_fb + 1;
                    cyc_up = 0.0; cyc_dn = 0.0;
                    // the next cycle's count starts here; an UP pulse ending on this edge
                    // kicks that next cycle
                    loading = 1'b1;
                    ph_rem = 0.0;
                    t_load = tn + LOAD_DLY;
                    t_fbf = tn + FB_HIGH;
                    if (up_on) begin
                        up_on = 1'b0;
                        cyc_up = tn - t_up;
                        pulse(tn - t_up, 1'b1);
                    end else if (!dn_on) begin
                        dn_on = 1'b1;
                        t_dn = tn;
                    end
                end
                5: begin
                    t_load = -1.0;
                    ph_rem = ph_rem + 2.0 * (8.0 + real'(p));
                    loading = 1'b0;
                end
                default: begin
                    real wmax;
                    t_fbf = -1.0;
                    fb = 1'b0;
                    if (dn_on) cyc_dn = tn - t_dn;
                    wmax = (cyc_up > cyc_dn) ? cyc_up : cyc_dn;
                    if (wmax > FIRE_PS) begin
                        early = (cyc_up > cyc_dn);
                        fired = 1'b1;
                    end else begin
                        fired = 1'b0;
                    end
                    if (force_ow) outwin = ((n_fb % longint'(ow_per)) < longint'(ow_n));
                    else          outwin = (wmax > win_ps);
                end
            endcase
        end
    end

    logic unused;
    assign unused = kmid;
endmodule
