// Real-number loop around the logic's RTL (synth_logic), event by event, in Verilator with
// timing: the start-up sequencer, band search, the gain step, LMS and lock detection run as
// built, on block models whose parameters the block runs measured at the corner.
//
//   ring       phase integrator: dphi/dt = f(band, vctrl), f a cubic in vctrl a band
//              (bands measured only at vbs: the nearest measured band's cubic, scaled)
//   divider    fb rises when the phase has advanced 2 (8 + p) periods since the last fb, plus
//              the divider's delay; p is taken 0.9 ns after fb rises (the MMD's timing); fb is
//              high 1.07 ns
//   DTC        ref_d rises delay(dtc) after ref, delay(code) the measured table (its INL between
//              the measured codes, linear)
//   PFD, pump  three-state pairing of ref_d and fb edges: the first unpaired edge of each is
//              kept, and when both came the charge Q(t_fb - t_refd) (the measured table at its
//              code) times icp / ICP_TABLE leaves vctrl at once; none while hold. Errors past
//              the table's ends take its end slopes and its end points' lock-window flags
//   sign flop  early = the charge was UP's, fired = |Q| above 1 % of the 10 ps charge, set at
//              fb's fall; lockwin: outwin = the measured flag at that error (nearest table
//              point), set at fb's fall
//   noise      each cycle's PFD error carries a zero-mean Gaussian draw of sigma_ps (the jitter
//              budget's random per-cycle error at the PFD), from a fixed seed per channel:
//              xorshift64* for the uniforms, Box-Muller for the normal draw; sigma_ps = 0 is a
//              run without noise (the rows' runs)
//   noise where it enters (R32; model/entry.py sizes each; all zero by default), each source
//              its own generator from seed_entry, drawn alike with or without the modulation:
//              ring   phi += sqrt(ring_w dt) n (white FM) + sum_i x_i dt, x_i <- a_i x_i + b_i n
//                     (flicker FM, first-order processes), every analog step once released
//              pump   a charge pump_q sqrt(icp / pump_icp) n leaves vctrl each cycle
//              Rz     vn = rz_v n in series with Rz over each step: vctrl - v1 relaxes to vn
//              PFD    a time error pfd_ps n on each cycle's error (DTC, reference, divider, PFD)
//              The clamp's hold draws none, so band search and the gain step count as before.
//   modulation ref_d's edge k cycles after release moves by mod_ps sin(2 pi tf_i (k - tk0_i) Tref)
//              while tk0_i <= k < tk1_i (the bandwidth's runs, model/bandwidth.py)
//   filter     C2 takes the charge; between events C2 and Rz-C1 share it:
//              d(vctrl - v1)/dt = -(vctrl - v1)/tau, tau = Rz C1 C2 / (C1 + C2); while hold the
//              clamp sets both to vbs (kmid) or vbs + icp i_unit Rcal (kstep) at once
// Prints MODEL lines: release (band-search end), lock, the times
// the lock flag fell after, the rms of the noise draws, the assertions; and from release, each reference cycle, the ring's
// phase, g, lock, hold, the last PFD error (ps), the pairings' count, the last lock-window flag,
// the reference's modulation (ps) and the pump code in use to a file (+trace=FILE).
// Assertions: no UP/DN overlap (the measured table's); P + c <= 12 (p <= 4 at every fb);
// vctrl in the window while released; the lock flag only after 64 cycles within +-20 ps.
`timescale 1ps/1fs
module loop_rtl;
  localparam real TREF = 3200.0;        // ps
  localparam real DT = 100.0;           // ps, the analog step (32 a reference cycle)
  localparam real DT_HOLD = 1600.0;     // ps, while the clamp holds vctrl (f constant)
  localparam int MAXP = 64;

  real fc[16][4];
  int  npfd;
  real pe[MAXP], pq[MAXP];
  int  pw[MAXP];
  real pscale0, rz, c1, c2, vlo, vhi, vbs, i_unit, rcal, tdiv, overlap_ps;
  int  ndtc;
  real dcode[MAXP], ddel[MAXP];
  int  p_int, frac, kt, t_after_us, icp_table, relock;
  int  kt_trk, lock_m, lock_l;          // the tracking target K_t, the lock rule's M and L
  int  hp_sh;                           // LMS's model loop: crossover near 2^-hp_sh of fref
  real sigma_ps;                        // the per-cycle error's sigma at the PFD
  longint unsigned rng;                 // its generator's state (the seed, never 0)
  longint unsigned seed_in;
  // the jitter budget's sources where they enter (all zero: none), each its own generator so
  // that a run with the reference modulated draws the same noise as the run without
  localparam int MAXFL = 16;
  localparam int S_RING = 0, S_FL = 1, S_PUMP = 2, S_RZ = 3, S_PFD = 4;
  real ring_w;                          // ring, white FM: phase variance, periods^2 a ps
  real pump_q;                          // pump: charge sigma (C) a cycle it fires, at code pump_icp
  real pump_icp;
  real rz_v;                            // Rz: its 4kTRz as a voltage sigma (V) held one DT step
  real pfd_ps;                          // DTC, reference, divider and PFD: per-cycle sigma (ps)
  longint unsigned seed_entry;
  longint unsigned st[5];               // the sources' generator states
  int  nfl;                             // ring, flicker FM: a sum of nfl first-order processes
  real fl_a[MAXFL], fl_b[MAXFL], fl_x[MAXFL];   // x <- a x + b n each DT step (periods a ps)
  real fl_tau[MAXFL], fl_sd[MAXFL];
  // the reference's phase modulation (the bandwidth's runs): mod_ps peak, tone i from cycle
  // tk0[i] to tk1[i] after release (counted in reference cycles), at tf[i] Hz
  localparam int MAXT = 32;
  real mod_ps;
  int  ntone;
  real tf[MAXT];
  longint tk0[MAXT], tk1[MAXT];
  real noise_sq = 0.0;                  // the draws' sum of squares and count, for the log
  longint noise_n = 0;
  real qtol;
  string pfile, tfile, bfile;
  // +blocks=FILE (the long runs of model/lockrule.py): instead of the per-cycle trace, one line
  // a 64-cycle block from release: in-window count (the last pairing's lock-window flag low),
  // the largest |error| (ps), cycles with the clamp holding, the least and greatest pump code
  // in use, cycles with the lock flag high
  int  fd_blocks = 0, b_n = 0, b_in = 0, b_hold = 0, b_lock = 0, b_cmin = 255, b_cmax = 0;
  real b_big = 0.0;

  function automatic real fabs(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real fring(int b, real v);
    return ((fc[b][0] * v + fc[b][1]) * v + fc[b][2]) * v + fc[b][3];
  endfunction

  function automatic real qpfd(real e);   // e in ps, Q in C
    int i;
    if (e <= pe[0]) return pq[0] + (e - pe[0]) * (pq[1] - pq[0]) / (pe[1] - pe[0]);
    if (e >= pe[npfd-1])
      return pq[npfd-1] + (e - pe[npfd-1]) * (pq[npfd-1] - pq[npfd-2]) / (pe[npfd-1] - pe[npfd-2]);
    for (i = 1; i < npfd; i++)
      if (e <= pe[i]) return pq[i-1] + (e - pe[i-1]) * (pq[i] - pq[i-1]) / (pe[i] - pe[i-1]);
    return pq[npfd-1];
  endfunction

  function automatic int flag(real e);
    int i, best;
    best = 0;
    for (i = 1; i < npfd; i++) if (fabs(pe[i] - e) < fabs(pe[best] - e)) best = i;
    return pw[best];
  endfunction

  function automatic real dtc_delay(int code);   // ps
    int i;
    for (i = 1; i < ndtc; i++)
      if (real'(code) <= dcode[i])
        return ddel[i-1] + (real'(code) - dcode[i-1]) * (ddel[i] - ddel[i-1]) / (dcode[i] - dcode[i-1]);
    return ddel[ndtc-1];
  endfunction

  task automatic read_params();
    int fd, n, i, b;
    fd = $fopen(pfile, "r");
    if (fd == 0) begin $display("MODEL-ERROR cannot open %s", pfile); $finish; end
    n = 0;
    for (b = 0; b < 16; b++) n += $fscanf(fd, "%e %e %e %e\n", fc[b][0], fc[b][1], fc[b][2], fc[b][3]);
    n += $fscanf(fd, "%d\n", npfd);
    for (i = 0; i < npfd; i++) n += $fscanf(fd, "%e %e %d\n", pe[i], pq[i], pw[i]);
    n += $fscanf(fd, "%e %e %e %e %e %e %e %e %e %e %e\n", pscale0, rz, c1, c2, vlo, vhi, vbs,
                 i_unit, rcal, tdiv, overlap_ps);
    n += $fscanf(fd, "%d\n", ndtc);
    for (i = 0; i < ndtc; i++) n += $fscanf(fd, "%e %e\n", dcode[i], ddel[i]);
    n += $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d\n", p_int, frac, kt, t_after_us, icp_table, relock,
                 kt_trk, lock_m, lock_l, hp_sh);
    n += $fscanf(fd, "%e %d\n", sigma_ps, seed_in);
    n += $fscanf(fd, "%e %e %e %e %e %d %d\n", ring_w, pump_q, pump_icp, rz_v, pfd_ps, seed_entry, nfl);
    if (nfl < 0 || nfl > MAXFL) begin $display("MODEL-ERROR %s: %0d flicker processes", pfile, nfl); $finish; end
    for (i = 0; i < nfl; i++) n += $fscanf(fd, "%e %e\n", fl_tau[i], fl_sd[i]);
    n += $fscanf(fd, "%e %d\n", mod_ps, ntone);
    if (ntone < 0 || ntone > MAXT) begin $display("MODEL-ERROR %s: %0d tones", pfile, ntone); $finish; end
    for (i = 0; i < ntone; i++) n += $fscanf(fd, "%e %d %d\n", tf[i], tk0[i], tk1[i]);
    $fclose(fd);
    rng = (seed_in == 0) ? 64'd1 : seed_in;
    for (i = 0; i < 5; i++) st[i] = (seed_entry ^ (64'h9E3779B97F4A7C15 * longint'(i + 1))) | 64'd1;
    for (i = 0; i < nfl; i++) begin
      fl_a[i] = $exp(-DT / fl_tau[i]);
      fl_b[i] = fl_sd[i] * $sqrt(1.0 - fl_a[i] * fl_a[i]);
      fl_x[i] = fl_sd[i] * gauss(S_FL);      // each process starts from its stationary spread
    end
    if (n != 64 + 1 + 3 * npfd + 11 + 1 + 2 * ndtc + 10 + 2 + 7 + 2 * nfl + 2 + 3 * ntone || sigma_ps < 0.0 ||
        ring_w < 0.0 || pump_q < 0.0 || rz_v < 0.0 || pfd_ps < 0.0 || (pump_q > 0.0 && pump_icp <= 0.0) ||
        npfd < 4 || npfd > MAXP || ndtc < 2 || ndtc > MAXP) begin
      $display("MODEL-ERROR %s: %0d fields read", pfile, n);
      $finish;
    end
    qtol = 0.01 * (fabs(qpfd(10.0)) + fabs(qpfd(-10.0))) / 2.0;
  endtask

  // ---------------------------------------------------------------- the logic
  logic ref_clk = 1'b0, fb = 1'b0, rst_n = 1'b0;
  logic early = 1'b0, fired = 1'b0, outwin = 1'b0;
  logic reg_we = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  wire [31:0] reg_rdata;
  wire [2:0] p;
  wire [7:0] dtc, icp;
  wire [3:0] band;
  wire hold, kmid, kstep, lock, error;

  synth_logic dut (.ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .early(early), .fired(fired),
                   .outwin(outwin), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                   .reg_rdata(reg_rdata), .p(p), .dtc(dtc), .band(band), .icp(icp), .hold(hold),
                   .kmid(kmid), .kstep(kstep), .lock(lock), .error(error));

  // ---------------------------------------------------------------- analog state
  real vctrl, v1, phi, next_fb, t_refd, t_fbe;
  bit  r_seen = 0, f_seen = 0;
  int  fails = 0, fb_pending = 0;
  int  win_run = 0;
  real t_release = -1.0, t_lock = -1.0;
  real last_err = 0.0;
  longint n_pair = 0;                   // pairings so far, and the last one's lock-window flag
  int  last_ow = 0;
  longint k_rel = -1;                   // ref's edge count at release
  real m_now = 0.0;                     // the reference's phase modulation at the last edge, ps
  int  fd_trace = 0;
  int  drops = 0;
  longint kref = 0;

  task automatic fail(string what);
    fails++;
    if (fails <= 5) $display("MODEL-ASSERT %s at %f us", what, $realtime / 1e6);
  endtask

  // the per-cycle error: uniforms in (0, 1) from xorshift64*, a normal draw by Box-Muller
  function automatic real uniform();
    longint unsigned x;
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    x = rng * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // a source's own normal draw: xorshift64* on its state st[i], Box-Muller
  function automatic real gauss(int i);
    longint unsigned x;
    real u1, u2;
    st[i] = st[i] ^ (st[i] >> 12);
    st[i] = st[i] ^ (st[i] << 25);
    st[i] = st[i] ^ (st[i] >> 27);
    x = st[i] * 64'h2545F4914F6CDD1D;
    u1 = (real'(x >> 11) + 0.5) / 9007199254740992.0;
    st[i] = st[i] ^ (st[i] >> 12);
    st[i] = st[i] ^ (st[i] << 25);
    st[i] = st[i] ^ (st[i] >> 27);
    x = st[i] * 64'h2545F4914F6CDD1D;
    u2 = (real'(x >> 11) + 0.5) / 9007199254740992.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // PFD: the first unpaired edge of each input waits for the other
  task automatic pfd_pair();
    real e, q, qn;
    e = t_fbe - t_refd;
    if (sigma_ps > 0.0) begin
      q = sigma_ps * normal();
      e = e + q;
      noise_sq = noise_sq + q * q;
      noise_n++;
    end
    // the DTC's, reference's, divider's and PFD's edge noise, at the PFD's input
    if (pfd_ps > 0.0) e = e + pfd_ps * gauss(S_PFD);
    // the pump's current noise over its pulse: drawn every cycle (the streams stay aligned),
    // spent only in a cycle where the pump fires
    qn = (pump_q > 0.0 && !hold) ? pump_q * $sqrt(real'(icp) / pump_icp) * gauss(S_PUMP) : 0.0;
    r_seen = 0; f_seen = 0;
    last_err = e;
    n_pair++;
    if (!hold) begin
      q = pscale0 * (real'(icp) / real'(icp_table)) * qpfd(e);
      last_ow = flag(e);
      if (fabs(q) > qtol) vctrl = vctrl - qn / c2;
      vctrl = vctrl - q / c2;
      if (fabs(e) <= 20.0) win_run++; else win_run = 0;
      // sign flop and lock window: their levels from fb's fall (fb is high 1.07 ns)
      fork
        begin
          automatic logic ea = (q > 0.0);
          automatic logic fi = (fabs(q) > qtol);
          automatic logic ow = (flag(e) != 0);
          // fb falls 1.07 ns after it rose; a pairing after that sets them at once
          if (t_fbe + 1070.0 > $realtime) #(t_fbe + 1070.0 - $realtime);
          early = ea; fired = fi; outwin = ow;
        end
      join_none
    end
  endtask

  always @(posedge ref_clk) begin
    // ref_d: the DTC's delay at the code that ref's fall retimed (the PFD idles while hold)
    automatic real td = dtc_delay(int'(dtc));
    kref++;
    m_now = 0.0;
    if (k_rel >= 0)
      for (int i = 0; i < ntone; i++)
        if (kref - k_rel >= tk0[i] && kref - k_rel < tk1[i])
          m_now = mod_ps * $sin(6.283185307179586 * tf[i] * real'(kref - k_rel - tk0[i]) * TREF * 1e-12);
    td = td + m_now;
    if (!hold) fork
      begin
        #(td);
        if (!r_seen) begin
          t_refd = $realtime; r_seen = 1;
          if (f_seen) pfd_pair();
        end
      end
    join_none
  end

  task automatic fb_edge(real t_vco);
    // fb rises tdiv after the ring's edge; p is taken 0.9 ns later for the next period
    fork
      begin
        #(t_vco + tdiv - $realtime);
        fb = 1'b1;
        if (!f_seen && !hold) begin
          t_fbe = $realtime; f_seen = 1;
          if (r_seen) pfd_pair();
        end
        #900.0;
        if (p > 3'd4) fail($sformatf("P + c = %0d", 8 + p));
        next_fb = next_fb + 2.0 * real'(8 + p);
        fb_pending = 0;
        #170.0;
        fb = 1'b0;
      end
    join_none
  endtask

  // the analog step: filter and ring between events
  initial begin : analog
    real tau, vt, w, f, need, dt, vn;
    if (!$value$plusargs("params=%s", pfile)) begin $display("MODEL-ERROR no +params"); $finish; end
    if (!$value$plusargs("trace=%s", tfile) && !$value$plusargs("blocks=%s", bfile)) begin
      $display("MODEL-ERROR no +trace or +blocks"); $finish;
    end
    read_params();
    if (overlap_ps != 0.0) fail($sformatf("the pump's table carries %f ps of UP/DN overlap", overlap_ps));
    tau = rz * c1 * c2 / (c1 + c2) * 1e12;       // ps
    vctrl = vbs; v1 = vbs; phi = 0.0; next_fb = 16.0;
    forever begin
      // the ring's phase at each reference rising edge (1600 ps + k TREF), from release
      if (fd_trace != 0 && (longint'($realtime) - 1600) % 3200 == 0)
        $fwrite(fd_trace, "%.6f %.15e %.6f %0d %0d %.5f %0d %0d %.6f %0d\n", $realtime, phi, real'(dut.g) / 256.0,
                lock, hold, last_err, n_pair, last_ow, m_now, icp);
      if (fd_blocks != 0 && (longint'($realtime) - 1600) % 3200 == 0) begin
        b_in += (last_ow == 0); b_hold += hold; b_lock += lock;
        if (fabs(last_err) > b_big) b_big = fabs(last_err);
        if (int'(icp) < b_cmin) b_cmin = int'(icp);
        if (int'(icp) > b_cmax) b_cmax = int'(icp);
        if (++b_n == 64) begin
          $fwrite(fd_blocks, "%0d %.3f %0d %0d %0d %0d\n", b_in, b_big, b_hold, b_cmin, b_cmax, b_lock);
          b_n = 0; b_in = 0; b_hold = 0; b_lock = 0; b_big = 0.0; b_cmin = 255; b_cmax = 0;
        end
      end
      dt = (hold && (longint'($realtime) % 1600 == 0)) ? DT_HOLD : DT;
      if (hold) begin
        vctrl = kstep ? vbs + real'(icp) * i_unit * rcal : vbs;
        v1 = vctrl;
      end else begin
        vt = (c1 * v1 + c2 * vctrl) / (c1 + c2);
        if (rz_v > 0.0) begin
          // Rz's thermal noise vn in series with it, held over the step: vctrl - v1 relaxes to vn
          vn = rz_v * gauss(S_RZ);
          w = vn + (vctrl - v1 - vn) * $exp(-dt / tau);
        end else
          w = (vctrl - v1) * $exp(-dt / tau);
        vctrl = vt + w * c1 / (c1 + c2);
        v1 = vt - w * c2 / (c1 + c2);
        if (vctrl < vlo || vctrl > vhi) fail($sformatf("vctrl %f V outside the window", vctrl));
      end
      f = fring(int'(band), vctrl) * 1e-12;       // periods a ps
      if (f <= 0.0) begin
        fail($sformatf("the ring's cubic gives no frequency at %f V in band %0d", vctrl, band));
        f = 1e-6;
      end
      need = next_fb - phi;
      if (need < 0.0) need = 0.0;
      if (fb_pending == 0 && f * dt >= need) begin
        fb_pending = 1;
        fb_edge($realtime + need / f);
      end
      phi = phi + f * dt;
      if (!hold && (ring_w > 0.0 || nfl > 0)) begin
        // the ring's own noise as its phase: white FM (a random walk of the phase) and flicker
        // FM (a sum of first-order processes in frequency); off while the clamp holds, so that
        // band search and the gain step count as in the noise-free run
        if (ring_w > 0.0) phi = phi + $sqrt(ring_w * dt) * gauss(S_RING);
        for (int i = 0; i < nfl; i++) begin
          fl_x[i] = fl_a[i] * fl_x[i] + fl_b[i] * gauss(S_FL);
          phi = phi + fl_x[i] * dt;
        end
      end
      #(dt);
    end
  end

  // the sequence: reset, the channel, then run to lock and on
  initial begin : setup
    if (!$value$plusargs("params=%s", pfile)) $finish;
    #1.0;
    rst_n = 1'b0;
    #(5.0 * TREF);
    rst_n = 1'b1;
    #(2.0 * TREF);
    write(5'h01, {4'd0, 4'(p_int), 4'd0, 20'(frac)});
    // K, settle 2^8 cycles, tol at its reset value (64 of 512: bands at ss lie 16 % apart)
    write(5'h05, {8'd0, 8'd64, 4'd8, 2'd0, 10'(kt)});
    // the tracking target K_t (CALT), the lock rule's M and L (LOCKR)
    write(5'h08, {22'd0, 10'(kt_trk)});
    write(5'h09, {17'd0, 7'(lock_l), 1'b0, 7'(lock_m)});
    // LMS's model loop (MU [15:12] hp_shift) at the loop in lock with the tracking code; mu_start,
    // mu_end and gear_log at their reset values
    write(5'h04, {16'd0, 4'(hp_sh), 4'd7, 4'd8, 4'd0});
    write(5'h00, {29'd0, 1'(relock), (frac != 0) ? 2'd1 : 2'd0});
  end

  task automatic write(input logic [4:0] a, input logic [31:0] d);
    @(negedge ref_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
    if (error) $display("MODEL-ERROR register write %h refused", a);
  endtask

  always #(TREF / 2.0) ref_clk = ~ref_clk;

  always @(negedge hold) begin
    r_seen = 0; f_seen = 0;
    if (t_release < 0.0) begin
      t_release = $realtime;
      k_rel = kref;
      // the pump code loaded at release (the acquisition code) and the band's tracking code
      $display("MODEL release_us %f band %0d icp %0d icp_t %0d", t_release / 1e6, band, icp, dut.u_seq.code_t);
      if (bfile != "") fd_blocks = $fopen(bfile, "w");
      else fd_trace = $fopen(tfile, "w");
    end
  end

  always @(negedge lock) if (t_lock >= 0.0) drops++;

  always @(posedge lock) begin
    if (t_lock < 0.0 && t_release >= 0.0) begin
      t_lock = $realtime;
      $display("MODEL lock_us %f", (t_lock - t_release) / 1e6);
      if (win_run < 64) fail($sformatf("lock flag after only %0d cycles within +-20 ps (last error %f ps)",
                                       win_run, last_err));
    end
  end


  initial begin : finish_run
    real t_end;
    #1.0;
    // band search takes about 0.13 ms; the run ends t_after_us after release (at least 1 us
    // after lock: the flag's drops), or at 1 ms without a release; lock_us is none without a
    // lock flag within the run
    forever begin
      #(100.0 * TREF);
      if (t_release >= 0.0 && $realtime > t_release + real'(t_after_us) * 1e6 &&
          (t_lock < 0.0 || $realtime > t_lock + 1e6)) begin
        if (t_lock < 0.0) $display("MODEL lock_us none");
        break;
      end
      if (t_release < 0.0 && $realtime > 1e9) begin
        // band search ended in its error state, or never ended
        $display("MODEL release_us none state %0d band %0d icp %0d error %0d", dut.state, band, icp, error);
        $display("MODEL lock_us none");
        break;
      end
    end
    if (fd_trace != 0) $fclose(fd_trace);
    if (fd_blocks != 0) $fclose(fd_blocks);
    $display("MODEL g_final %f", real'(dut.g) / 256.0);
    $display("MODEL lock_drops %0d", drops);
    if (noise_n > 0) $display("MODEL noise_rms_ps %f", $sqrt(noise_sq / real'(noise_n)));
    else $display("MODEL noise_rms_ps none");
    $display("MODEL assertion_failures %0d", fails);
    $finish;
  end
endmodule
