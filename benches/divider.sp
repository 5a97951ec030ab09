* divider bench -- div2 then mmd: highest input frequency for every total ratio, power, and
* the timing of p against fb
*
* Part 1, fmax.  An ideal full-swing clock (vdd swing, 10 ps edges) drives div2; div2 drives
* mmd; fb carries 1 fF (about a PFD input and wire).  For each total ratio N = 2*(8 + p),
* p = 0 ... 4 (N = 16, 18, 20, 22, 24: the ratios that div2 then mmd can make), the input
* frequency is bisected by count: 7 steps between 4 and 28 GHz (188 MHz resolution; 28 GHz is
* as far as 10 ps input edges allow, and a result at the top means "at least").  A frequency
* passes when each of three successive fb periods, after two periods of start-up, is N input
* periods to within a quarter of one.
* Prints fmax_r<N>_ghz and fmax_ghz = the least of them (row divider_fmax).
*
* Part 2, power at 7.5 GHz input, N = 16 and 24, div2 and mmd on separate supplies.
*
* Part 3, p timing.  p[2:0] comes from a 3-bit counter clocked by fb (XSPICE: adc_bridge,
* d_dff, gates, dac_bridge with 20 ps edges); bit i is written d_i after fb rises, so the
* division ratio steps through 8, 9, ... 15, 8, ... with every kind of multi-bit change
* (0011 -> 0100, 0111 -> 0000).  Each of 10 fb periods at 7.5 GHz input (ck2 period 267 ps,
* the shortest in lock) is compared with 2*(8 + p), p read just before the period ends,
* i.e. the value written after the fb edge that STARTED the period.  Cases: all bits at
* 30 ps, all at 1 ns, skewed (1 ns, 30 ps, 0.5 ns); then the common delay is bisected
* (3 steps, 1.0 ... 2.6 ns, 200 ps resolution) for the latest write that still governs
* that period.
* ptiming_errors must be 0; ptiming_margin_ns = latest delay - 1 ns.
*
* Measuring without a failed .meas: edges are found on "probe", which is fb up to tlate and
* a fast clock after it, so every rise asked for exists; a stuck or slow divider then shows
* as a wrong period, never as a failed measurement.
*
* The models, temperature, corner parameters and the leaf cells (div2, div23) come from
* signoff; mmd is a level above and is included here.
.include analog/mmd.sp

.param fin=7.5g pb0=0 pb1=0 pb2=0 ptmode=0 d0=30p d1=30p d2=30p tlate=100n tlp=1n

Vdd  vdd  0 {vdd}
Vdm  vdm  0 {vdd}
Vck  ck   0 pulse(0 {vdd} 0 10p 10p {0.5/fin-10p} {1/fin})
Xd2  ck  ck2 vdd 0 div2
Xmmd ck2 fb p0 p1 p2 vdm 0 mmd
Cfb  fb  0 1f

* p: fixed levels (parts 1, 2) or the counter's bits (part 3)
Bp0  p0 0 V = {ptmode} > 0.5 ? v(pd0) : {pb0*vdd}
Bp1  p1 0 V = {ptmode} > 0.5 ? v(pd1) : {pb1*vdd}
Bp2  p2 0 V = {ptmode} > 0.5 ? v(pd2) : {pb2*vdd}

* counter clocked by fb: q[2:0] + 1 on each fb rising edge; bit i leaves d_i after the edge
Aadc [fb] [fbd] adcm
.model adcm adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
Aff0 q0b fbd null null q0 q0b dff0
Aff1 n1  fbd null null q1 q1b dff1
Aff2 n2  fbd null null q2 q2b dff2
Ax1  [q1 q0] n1 xorm
Aa1  [q1 q0] c1 andm
Ax2  [q2 c1] n2 xorm
.model dff0 d_dff(clk_delay={d0} set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dff1 d_dff(clk_delay={d1} set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dff2 d_dff(clk_delay={d2} set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model xorm d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model andm d_and(rise_delay=1e-12 fall_delay=1e-12)
Adac [q0 q1 q2] [pd0 pd1 pd2] dacm
.model dacm dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)

* probe: fb, then a fast clock after tlate (see above)
Vlt  late 0 pulse(0 1 {tlate} 2p 2p {tlp/2-2p} {tlp})
Bpr  probe 0 V = time < {tlate} ? v(fb) : v(late)*{vdd}

.control
set num_threads=1
let vd = @vdd[dc]

* ---------------------------------------------------------------- part 1: fmax per ratio
let fminus = 4e9
let fplus = 28e9
let nsteps = 7
let fmin_all = 1000e9
let r = 8
while r < 13
  let pv = r - 8
  let b0 = pv % 2
  let b1 = floor(pv/2) % 2
  let b2 = floor(pv/4) % 2
  let nr = 2*r
  alterparam pb0 = $&b0
  alterparam pb1 = $&b1
  alterparam pb2 = $&b2
  let lo = fminus
  let hi = fplus
  let anyok = 0
  let k = 0
  while k < nsteps
    let f = (lo + hi)/2
    let tl = 7.2*nr/f
    let tp = 0.1*nr/f
    alterparam fin = $&f
    alterparam tlate = $&tl
    alterparam tlp = $&tp
    reset
    let tstop = 7.8*nr/f
    let tmax = 1/(50*f)
    if tmax gt 2e-12
      let tmax = 2e-12
    end
    tran $&tmax $&tstop 0 $&tmax uic
    meas tran e3 when v(probe)=vd/2 rise=3
    meas tran e4 when v(probe)=vd/2 rise=4
    meas tran e5 when v(probe)=vd/2 rise=5
    meas tran e6 when v(probe)=vd/2 rise=6
    let tn = nr/f
    let tol = 0.25/f
    let ok = 1
    if abs(e4 - e3 - tn) gt tol
      let ok = 0
    end
    if abs(e5 - e4 - tn) gt tol
      let ok = 0
    end
    if abs(e6 - e5 - tn) gt tol
      let ok = 0
    end
    if ok = 1
      let lo = f
      let anyok = 1
    else
      let hi = f
    end
    destroy all
    let k = k + 1
  end
  let fm = lo*anyok/1e9
  if fm lt fmin_all
    let fmin_all = fm
  end
  echo "fmax_r{$&nr}_ghz = $&fm"
  let r = r + 1
end
echo "fmax_ghz = $&fmin_all"

* ---------------------------------------------------------------- part 2: power at 7.5 GHz
let f = 7.5e9
alterparam fin = $&f
alterparam tlate = 1
foreach rr 8 12
  let pv = $rr - 8
  let b0 = pv % 2
  let b1 = floor(pv/2) % 2
  let b2 = floor(pv/4) % 2
  let nr = 2*$rr
  alterparam pb0 = $&b0
  alterparam pb1 = $&b1
  alterparam pb2 = $&b2
  reset
  let tstop = 7.8*nr/f
  tran 1p $&tstop 0 1p uic
  let t1 = 3*nr/f
  meas tran idiv2 avg i(vdd) from=$&t1 to=$&tstop
  meas tran immd  avg i(vdm) from=$&t1 to=$&tstop
  let pd2 = -idiv2*vd*1e6
  let pmm = -immd*vd*1e6
  let pt = pd2 + pmm
  echo "power_div2_uw_7g5 = $&pd2"
  echo "power_mmd_uw_7g5_n{$&nr} = $&pmm"
  echo "power_uw_7g5_n{$&nr} = $&pt"
  destroy all
end

* ---------------------------------------------------------------- part 3: p timing
alterparam ptmode = 1
alterparam fin = 7.5e9
alterparam tlate = 36e-9
alterparam tlp = 0.2e-9
let da = vector(3)
let db = vector(3)
let dc = vector(3)
compose da values 30e-12 1e-9 1e-9
compose db values 30e-12 1e-9 30e-12
compose dc values 30e-12 1e-9 500e-12
let errs_all = 0
let dlo = 1e-9
let dhi = 2.6e-9
let latest = 0
let ic = 0
while ic < 6
  if ic lt 3
    let x0 = da[ic]
    let x1 = db[ic]
    let x2 = dc[ic]
  else
    let x0 = (dlo + dhi)/2
    let x1 = x0
    let x2 = x0
  end
  alterparam d0 = $&x0
  alterparam d1 = $&x1
  alterparam d2 = $&x2
  reset
  tran 1p 39e-9 0 1p uic
  let errs = 0
  let k = 2
  while k < 12
    let k1 = k + 1
    meas tran ea when v(probe)=vd/2 rise=$&k
    meas tran eb when v(probe)=vd/2 rise=$&k1
    let ts = eb - 20e-12
    meas tran v0 find v(p0) at=$&ts
    meas tran v1 find v(p1) at=$&ts
    meas tran v2 find v(p2) at=$&ts
    let pv = (v0 gt vd/2) + 2*(v1 gt vd/2) + 4*(v2 gt vd/2)
    let nexp = 2*(8 + pv)
    let nmeas = (eb - ea)*7.5e9
    let errs = errs + (abs(nmeas - nexp) gt 0.25)
    let k = k + 1
  end
  let x0p = x0*1e12
  let x1p = x1*1e12
  let x2p = x2*1e12
  if ic lt 3
    echo "ptiming_case$&ic delays ps $&x0p $&x1p $&x2p : errors of 10 = $&errs"
    let errs_all = errs_all + errs
  else
    if errs = 0
      let dlo = x0
    else
      let dhi = x0
    end
  end
  destroy all
  let ic = ic + 1
end
let latest = dlo*1e9
let margin = latest - 1
echo "ptiming_errors = $&errs_all"
echo "ptiming_latest_ns = $&latest"
echo "ptiming_margin_ns = $&margin"
.endc
.end
