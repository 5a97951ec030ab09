// Real-number loop model, one reference cycle a step: DTC, PFD and pump, filter, ring, divider.
//
// Every parameter comes from the block runs at the corner (model/measure.py), written by
// model/timedomain.py into a text file named by +params=FILE:
//   the ring's f(band, v) as a cubic in v for the kept band; the PFD and pump's charge(error)
//   table at the table's code and the pump's scale to the channel's code; Rz, C1, C2 with the
//   corner's scaling; the DTC's delay(code) at its measured codes; the divider's delay; the
//   lock window's error window; the channel (P, 20-bit fraction), the DTC gain g (codes per
//   modulus step) and the start state (vctrl = vbs on both capacitors at band-search end).
// A preset start and a reference phase step, by plusargs (the step bench; none by default):
//   +preset_vctrl=V +preset_v1=V   vctrl (C2) and C1's voltage at the first cycle
//   +preset_e=S                    the phase error at the first cycle (fb - ref_d, s)
//   +step_k=K +step_s=S            ref's edges from cycle K on come S later
//   +trace_every=M                 a trace line every M cycles (16 by default)
//
// Each reference cycle k:
//   accumulator   acc += frac (20 bits); c = carry; r = acc / 2^20;      N_k = 2 (P + c)
//   DTC           code = g (1 - r), fraction noise-shaped (first order);
//                 ref_d = k Tref + (k >= step_k ? step_s : 0) + delay(code)
//   ring          phase integrates f(band, vctrl(t)) over the cycle (SUB steps); fb rises when
//                 the phase has advanced N_k periods since the last fb, plus the divider's delay
//   PFD and pump  error e = t_fb - t_refd (ref_d leading positive); charge Q(e) out of vctrl
//   filter        the charge lands on C2 at the pulse (vctrl -= Q / C2); between pulses C2 and
//                 Rz-C1 share charge: d(vctrl - v1)/dt = -(vctrl - v1) / tau,
//                 tau = Rz C1 C2 / (C1 + C2), with C1 v1 + C2 vctrl conserved
// The model runs without noise (no jitter budget exists yet).
// Assertions: the pump's measured UP/DN overlap is zero; vctrl stays in the control window
// after the first microsecond; P + c <= 12; the DTC code stays in 0..255; the settle flag
// rises only after 64 cycles within +-20 ps; with g ideal and the loop opened (the ring at
// exactly N fref) the PFD error stays within +-1 LSB at fractions 0.0032, 1/2 and 0.9968.
module pll_model;
  localparam int SUB = 32;              // integration steps a reference cycle
  localparam int MAXP = 64;             // largest table
  localparam int SPW = 3125;            // cycles of the spur's window (10 us)
  localparam real TREF = 3.2e-9;

  real fc[4];                           // f(v) = fc[0] v^3 + fc[1] v^2 + fc[2] v + fc[3]
  int  npfd;
  real pe[MAXP], pq[MAXP];              // error (s), charge (C) at the table's code
  real pscale;                          // charge scale to the channel's code and current
  real rz, c1, c2, vlo, vhi, v0;
  int  ndtc;
  real dcode[MAXP], ddel[MAXP];         // DTC code, delay (s)
  real g, lsb, tdiv, win_s, overlap_ps;
  int  p_int, frac, cycles;
  string pfile;
  real pre_v = 0.0, pre_v1 = 0.0, pre_e = 0.0, step_s = 0.0;
  int  step_k = -1, trace_every = 16;
  bit  preset = 1'b0;

  function automatic real fring(real v);
    return ((fc[0] * v + fc[1]) * v + fc[2]) * v + fc[3];
  endfunction

  function automatic real qpfd(real e);
    int i;
    if (e <= pe[0]) return pq[0] + (e - pe[0]) * (pq[1] - pq[0]) / (pe[1] - pe[0]);
    if (e >= pe[npfd-1])
      return pq[npfd-1] + (e - pe[npfd-1]) * (pq[npfd-1] - pq[npfd-2]) / (pe[npfd-1] - pe[npfd-2]);
    for (i = 1; i < npfd; i++)
      if (e <= pe[i]) return pq[i-1] + (e - pe[i-1]) * (pq[i] - pq[i-1]) / (pe[i] - pe[i-1]);
    return pq[npfd-1];
  endfunction

  function automatic real dtc_delay(int code);
    int i;
    for (i = 1; i < ndtc; i++)
      if (real'(code) <= dcode[i])
        return ddel[i-1] + (real'(code) - dcode[i-1]) * (ddel[i] - ddel[i-1]) / (dcode[i] - dcode[i-1]);
    return ddel[ndtc-1];
  endfunction

  task automatic read_params();
    int fd, n, i;
    fd = $fopen(pfile, "r");
    if (fd == 0) begin $display("MODEL-ERROR cannot open %s", pfile); $finish; end
    n = $fscanf(fd, "%e %e %e %e\n", fc[0], fc[1], fc[2], fc[3]);
    n += $fscanf(fd, "%d\n", npfd);
    for (i = 0; i < npfd; i++) n += $fscanf(fd, "%e %e\n", pe[i], pq[i]);
    n += $fscanf(fd, "%e %e %e %e %e %e %e\n", pscale, rz, c1, c2, vlo, vhi, v0);
    n += $fscanf(fd, "%d\n", ndtc);
    for (i = 0; i < ndtc; i++) n += $fscanf(fd, "%e %e\n", dcode[i], ddel[i]);
    n += $fscanf(fd, "%e %e %e %e %e\n", g, lsb, tdiv, win_s, overlap_ps);
    n += $fscanf(fd, "%d %d %d\n", p_int, frac, cycles);
    $fclose(fd);
    if (n != 4 + 1 + 2 * npfd + 7 + 1 + 2 * ndtc + 5 + 3 || npfd < 4 || npfd > MAXP || ndtc < 2 || ndtc > MAXP) begin
      $display("MODEL-ERROR %s: %0d fields read", pfile, n);
      $finish;
    end
  endtask

  function automatic real fabs(real x);
    return x < 0.0 ? -x : x;
  endfunction

  int fails = 0;
  task automatic fail(string what);
    fails++;
    if (fails <= 5) $display("MODEL-ASSERT %s", what);
  endtask

  // The DTC identity with the loop opened: the ring at exactly N fref, so fb comes r S early
  // (S = 2 Tvco, one modulus step), and g ideal (S / LSB): the error about its mean stays
  // within the DTC's quantisation (noise-shaped, +-1 LSB) and INL.
  real eid[2048];
  task automatic dtc_identity(int fr, output real worst);
    longint acc;
    int c, code, k;
    real r, y, shaped, t_fb, t_refd, s_step, gi, mean;
    acc = 0; shaped = 0.0; t_fb = 0.0; worst = 0.0; mean = 0.0;
    s_step = TREF / (real'(p_int) + real'(fr) / 1048576.0);
    gi = s_step / lsb;
    for (k = 0; k < 2048; k++) begin
      acc = acc + longint'(fr);
      c = int'(acc >> 20);
      acc = acc & 64'hFFFFF;
      r = real'(acc) / 1048576.0;
      y = gi * (1.0 - r) + shaped;
      code = int'($floor(y));
      shaped = y - real'(code);
      if (code < 0 || code > 255) fail($sformatf("DTC code %0d out of range (identity)", code));
      if (k > 0) t_fb = t_fb + real'(p_int + c) * s_step;
      t_refd = real'(k) * TREF + dtc_delay(code);
      eid[k] = t_fb - t_refd;
      mean = mean + eid[k] / 2048.0;
    end
    for (k = 0; k < 2048; k++)
      if (fabs(eid[k] - mean) > worst) worst = fabs(eid[k] - mean);
  endtask

  initial begin
    longint acc;
    int c, code, k, j, run, settle_k, n_k, out_win;
    real r, y, shaped, vctrl, v1, ph, t_fb, t_refd, t_ref, e, q, dt, tau, f, vtot, w;
    real rms, worst_id, sp_re, sp_im, sp_w, sp_m, sp_c, sp_s, fspur, amp, fvco;
    if (!$value$plusargs("params=%s", pfile)) begin $display("MODEL-ERROR no +params"); $finish; end
    read_params();
    if ($value$plusargs("preset_vctrl=%e", pre_v)) begin
      preset = 1'b1;
      if (!$value$plusargs("preset_v1=%e", pre_v1)) begin
        $display("MODEL-ERROR +preset_vctrl without +preset_v1");
        $finish;
      end
      if (!$value$plusargs("preset_e=%e", pre_e)) pre_e = 0.0;
    end
    if ($value$plusargs("step_k=%d", step_k) && !$value$plusargs("step_s=%e", step_s)) begin
      $display("MODEL-ERROR +step_k without +step_s");
      $finish;
    end
    if ($value$plusargs("trace_every=%d", trace_every) && trace_every < 1) trace_every = 1;
    if (overlap_ps != 0.0) fail($sformatf("the pump's table carries %f ps of UP/DN overlap", overlap_ps));
    if (frac != 0 && p_int > 11) fail("P = 12 with a fraction");
    // the DTC identity, on the channel's own P at three fractions
    dtc_identity(3355, worst_id);
    if (worst_id > lsb) fail($sformatf("DTC identity at 0.0032: %f ps", worst_id * 1e12));
    $display("MODEL dtc_identity_0.0032_ps %f", worst_id * 1e12);
    dtc_identity(524288, worst_id);
    if (worst_id > lsb) fail($sformatf("DTC identity at 0.5: %f ps", worst_id * 1e12));
    $display("MODEL dtc_identity_0.5_ps %f", worst_id * 1e12);
    dtc_identity(1045221, worst_id);
    if (worst_id > lsb) fail($sformatf("DTC identity at 0.9968: %f ps", worst_id * 1e12));
    $display("MODEL dtc_identity_0.9968_ps %f", worst_id * 1e12);

    // closed loop from band-search end: both capacitors at v0, the first fb on the first ref_d;
    // or from the preset: vctrl, C1's voltage and the first cycle's phase error as given
    tau = rz * c1 * c2 / (c1 + c2);
    vctrl = preset ? pre_v : v0; v1 = preset ? pre_v1 : v0; acc = 0; shaped = 0.0; run = 0; settle_k = -1; out_win = 0;
    sp_re = 0.0; sp_im = 0.0; sp_w = 0.0; sp_m = 0.0; sp_c = 0.0; sp_s = 0.0;
    fspur = real'(frac) / 1048576.0;
    if (fspur > 0.5) fspur = 1.0 - fspur;
    ph = 0.0; t_fb = 0.0; rms = 0.0;
    dt = TREF / real'(SUB);
    for (k = 0; k < cycles; k++) begin
      acc = acc + longint'(frac);
      c = int'(acc >> 20);
      acc = acc & 64'hFFFFF;
      if (p_int + c > 12) fail("P + c > 12");
      r = real'(acc) / 1048576.0;
      y = g * (1.0 - r) + shaped;
      code = int'($floor(y));
      shaped = y - real'(code);
      if (code < 0 || code > 255) fail($sformatf("DTC code %0d out of range", code));
      t_ref = real'(k) * TREF + ((step_k >= 0 && k >= step_k) ? step_s : 0.0);
      t_refd = t_ref + dtc_delay(code);
      if (k == 0) t_fb = t_refd + pre_e;
      else begin
        // the ring advances N_k periods from the last fb: integrate f over the cycle's steps
        n_k = 2 * (p_int + c);
        begin
          real need, t, fnow;
          need = real'(n_k) - ph;
          t = t_fb - tdiv;
          forever begin
            fnow = fring(vctrl);
            if (fnow * dt >= need) begin
              t = t + need / fnow;
              ph = 0.0;
              // the filter between the samples
              vtot = (c1 * v1 + c2 * vctrl) / (c1 + c2);
              w = (vctrl - v1) * $exp(-(need / fnow) / tau);
              vctrl = vtot + w * c1 / (c1 + c2);
              v1 = vtot - w * c2 / (c1 + c2);
              break;
            end
            need = need - fnow * dt;
            t = t + dt;
            vtot = (c1 * v1 + c2 * vctrl) / (c1 + c2);
            w = (vctrl - v1) * $exp(-dt / tau);
            vctrl = vtot + w * c1 / (c1 + c2);
            v1 = vtot - w * c2 / (c1 + c2);
          end
          t_fb = t + tdiv;
        end
      end
      e = t_fb - t_refd;
      q = pscale * qpfd(e);
      vctrl = vctrl - q / c2;
      if (t_ref > 1e-6 && (vctrl < vlo || vctrl > vhi))
        fail($sformatf("vctrl %f V out of the window at %f us", vctrl, t_ref * 1e6));
      if (fabs(e) <= 20e-12) run++; else run = 0;
      if (fabs(e) > win_s) out_win++;
      if (run >= 64 && settle_k < 0) begin
        settle_k = k;
        if (k < 63) fail("settle flag before 64 cycles");
      end
      if (settle_k >= 0 && k > settle_k) rms = rms + e * e;
      // the fractional spur: fb's time against its ideal (fb comes r S early), over the last
      // SPW cycles with a Hann window; its tone at the fractional offset is the output's
      if (k >= cycles - SPW) begin
        real dev, wn, ph_k;
        dev = t_fb - (real'(k) * TREF - r * TREF / (real'(p_int) + real'(frac) / 1048576.0));
        wn = 0.5 - 0.5 * $cos(2.0 * 3.141592653589793 * real'(k - (cycles - SPW)) / real'(SPW - 1));
        ph_k = 2.0 * 3.141592653589793 * fspur * real'(k);
        sp_re = sp_re + wn * dev * $cos(ph_k);
        sp_im = sp_im + wn * dev * $sin(ph_k);
        sp_w = sp_w + wn;
        sp_m = sp_m + wn * dev;
        sp_c = sp_c + wn * $cos(ph_k);
        sp_s = sp_s + wn * $sin(ph_k);
      end
      if (k % trace_every == 0) $display("MODEL trace %f %f %f", t_ref * 1e6, e * 1e12, vctrl);
    end
    if (settle_k >= 0) begin
      $display("MODEL settle_us %f", real'(settle_k) * TREF * 1e6);
      if (cycles - 1 - settle_k > 0)
        $display("MODEL settled_rms_ps %f", $sqrt(rms / real'(cycles - 1 - settle_k)) * 1e12);
    end else
      $display("MODEL settle_us none");
    $display("MODEL cycles_outside_window %0d", out_win);
    if (frac != 0 && settle_k >= 0 && settle_k < cycles - SPW) begin
      // the window's mean removed: a static offset would leak through the window's side lobes
      sp_re = sp_re - sp_m / sp_w * sp_c;
      sp_im = sp_im - sp_m / sp_w * sp_s;
      amp = 2.0 * $sqrt(sp_re * sp_re + sp_im * sp_im) / sp_w;
      fvco = 2.0 * (real'(p_int) + real'(frac) / 1048576.0) / TREF;
      $display("MODEL spur_ideal_g_dbc %f", 20.0 * $log10(3.141592653589793 * fvco * amp + 1e-30));
    end
    $display("MODEL assertion_failures %0d", fails);
    $finish;
  end
endmodule
