* pfd bench: the no-spike PFD between its real neighbours, swept in phase error through zero.
* Rows pfd_no_overlap, pfd_monotonic, pfd_gain_ratio, sign_flop, lock_window (and their _2x).
*
* Drive: ref (20 ps edges) passes the DTC at a fixed code (128) whose output stage makes ref_d;
* q (15 ps edges, high 1.07 ns, the width of four ck2 periods at 7.5 GHz) passes two inverters
* sized as the MMD's output buffer (div23: q drives fb through 2/2 and 4/3 fins) to make fb.
* Loads: the pump cp at icp = 28 (the loop's code at tt), clamp off (hold, kmid, kstep low),
* vctrl held at vdd/2 by Vhold; the sign flop and the lock window on up, dn and fb; iu and vbs
* from the bias cell. fb's wire from the MMD carries {wire_cap_pfd}; ref_d carries the DTC's and
* the PFD's own port wires inside the cells and the route between them, {wire_cap_dtc}.
*
* Sweep: one transient, one reference cycle a point (1 ps apart within +-6 ps, where the curve
* bends, then sparser out to +-100 ps). Two short runs first measure the DTC's and the fb
* buffer's delays; ref's edges are then placed so that each cycle's error at the PFD's inputs
* comes to its target. After two settling cycles at zero the points run from zero outward,
* first up to +100 ps, then (after two more cycles at zero) down to -100 ps, so that each
* follows the smaller errors on its side, as an error growing from lock does (lockwin and
* signflop keep state from cycle to cycle). err = fb's rise minus ref_d's rise at vdd/2,
* measured each cycle (ref_d earlier = positive); the figures use the measured errors. A
* cycle's window runs from 1.2 ns before q's edge to 2.0 ns after it.
* Largest step 1 ps: the step control never binds on these devices, and at 2 ps the charge per
* cycle was off by 0.009 fC rms (up to 0.019) against a 0.5 ps run, at 1 ps by 0.0013 fC.
*
* Per point: q = charge pulled OUT of vctrl (UP's sense, so that the curve rises with err);
* q_up, q_dn = the charge each pump half steers into vctrl (channel currents of the pump's
* vctrl switches Nmsu and Nmsd, so a cycle where both halves conduct shows as
* min(q_up, q_dn) > 0); overlap = time with UP and DN both above vdd/2; both_peak = the highest
* level both reach together; width = the widest UP or DN pulse above vdd/2; early, fired and
* outwin are read 100 ps before the next fb rise.
* Figures: overlap_ps (the most over the sweep), least_slope_ratio (least slope between
* adjacent points over the larger +-50 ps gain), gain_ratio (gain from zero to +-10 ps over the
* same side's gain to +-50 ps, the worse side), sign_errors (points of |err| >= 2 ps, measured
* or targeted, whose early is wrong or whose fired is low), window_ps (the widest pulse among
* the points that lockwin counts as in lock, contiguous from zero), window_err_ps (the widest
* |err| so counted, on the wider side; window_up_err_ps, window_dn_err_ps each side; the sweep's
* end bounds it);
* slope_ratio_p1, _m1, _p2, _m2, _p5, _m5, _p10, _m10: the gain from zero to +-1, 2, 5, 10 ps
* over the same side's gain to +-50 ps (information for the loop model); jump_ps (the charge
* between the -1 and +1 ps points beyond the mean +-50 ps gain, in ps of error: a jump across zero
* if positive, a dead zone if negative); linear_dev_max (the worst |secant from zero over the
* same side's +-50 ps gain - 1| over the points from 2 to 50 ps on either side); stretch_ps (the
* widest pulse less its |err|, over the points where a pulse passed vdd/2); ref_d_rise_ps,
* fb_rise_ps: the 20-80 % rise times at the PFD's inputs.
* signoff supplies the models, .temp, .params and the cells.
.param tref=3.2n
.csparam vsup={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference into the DTC: its edges are written by the control block
Vref ref 0 pwl(0 0 1n 0)
Xdtc ref ref_d vss vss vss vss vss vss vss vdd vdd vss dtc
* the route from the DTC's output stage to the PFD (the two cells carry their own port wires)
Cw_ref_d ref_d vss {wire_cap_dtc}

* q of the MMD's last cell: rising edge centred at 1.5075 ns, then every tref
Vq q 0 pulse(0 {vdd} 1.5n 15p 15p 1.055n {tref})
Nbp1 qb q  vdd vdd pmos_lvt nfin=2 l=20n   $ as div23's first buffer inverter
Nbn1 qb q  vss vss nmos_lvt nfin=2 l=20n   $ as div23's first buffer inverter
Nbp2 fb qb vdd vdd pmos_lvt nfin=4 l=20n   $ as div23's fb driver
Nbn2 fb qb vss vss nmos_lvt nfin=3 l=20n   $ as div23's fb driver
Cw_q  q  vss {wire_cap}
Cw_qb qb vss {wire_cap}
* fb's wire from the MMD into the PFD's side, as the PFD's net
Cw_fb fb vss {wire_cap_pfd}

Xpfd ref_d fb up upb dn dnb vdd vss pfd
Xsf  up dn fb early fired vdd vss signflop
Xlw  up dn fb outwin vdd vss lockwin
* pump at icp = 28 (icp2, icp3, icp4), clamp off; vctrl held at the window's middle
Xcp up upb dn dnb vss vss vdd vdd vdd vss vss vss iu vss vss vss vbs vctrl vdd vss cp
Vhold vctrl 0 {vdd/2}
Xbias iu vbs vdd vss bias
Cw_upb upb vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_iu  iu  vss {wire_cap}
Cw_vbs vbs vss {wire_cap}

* abstol 100 pA (default 1 pA): the held vctrl's branch stopped a run with "timestep too small"
.options method=trap abstol=1e-10
.save v(vdd) v(ref) v(q) v(ref_d) v(fb) v(up) v(dn) v(early) v(fired) v(outwin) i(vhold)
+ @n.xcp.nmsu[ids] @n.xcp.nmsd[ids] @n.xbias.nmp3[ids]

.control
set num_threads=1
* sweep points, ascending (ps): the targets of the error at the PFD's inputs
compose errs values 0 50 70 80 84 86 88 90 92 94 95 96 97 98 99 100 101 102 103 104 105 106 108 110 112 114 116 120 130 150 200
let errs = errs - 100
let n = length(errs)
* settling cycles before the first point; cycles a point (the last one is measured)
let nset = 2
let reps = 1
* q's first rising edge (centre), the reference period, ref's edge time, the largest step
let tq0 = 1.5075e-9
let tref = 3.2e-9
let tedge = 20e-12
let tmax = 1e-12
let vh = vsup / 2
let v20 = vsup * 0.2
let v80 = vsup * 0.8
* kept across the runs' plots: the DTC's delay, the fb buffer's delay, the second run's error
let cal = vector(3)
let cal[2] = 0
* each point's measured cycle
let ci = vector(n)

* ---- two short runs find the DTC's and the fb buffer's delays from their last cycle (the
* DTC's first edge from the operating point is 107 ps late at tt, and at ss its delay settles
* over about five cycles). The first, of two cycles, centres ref's edges on q's; the second, of
* six, places them for zero error with those delays and corrects the DTC's delay by the error
* it measures.
let pass = 0
while pass < 2
  let ncal = 2 + 4 * pass
  let pw = vector(2 + 8 * ncal)
  let pw[0] = 0
  let pw[1] = 0
  let k = 0
  while k < ncal
    let tr = tq0 + k * tref
    if pass = 1
      let tr = tq0 + k * tref + cal[1] - cal[0]
    end
    let j = 2 + 8 * k
    let pw[j] = tr - tedge / 2
    let pw[j+1] = 0
    let pw[j+2] = tr + tedge / 2
    let pw[j+3] = vsup
    let pw[j+4] = tr + tref / 2 - tedge / 2
    let pw[j+5] = vsup
    let pw[j+6] = tr + tref / 2 + tedge / 2
    let pw[j+7] = 0
    let k = k + 1
  end
  alter @vref[pwl] = pw
  let tcal = tq0 + (ncal - 1) * tref + 1.3e-9
  tran 0.5p $&tcal 0 $&tmax
  meas tran tc_rd when v(ref_d)=$&vh rise=$&ncal
  meas tran tc_fb when v(fb)=$&vh rise=$&ncal
  if pass = 1
    meas tran r20 when v(ref_d)=$&v20 rise=$&ncal
    meas tran r80 when v(ref_d)=$&v80 rise=$&ncal
    meas tran f20 when v(fb)=$&v20 rise=$&ncal
    meas tran f80 when v(fb)=$&v80 rise=$&ncal
    let rr_ps = (r80 - r20) * 1e12
    let fr_ps = (f80 - f20) * 1e12
    echo "ref_d_rise_ps = $&rr_ps"
    echo "fb_rise_ps = $&fr_ps"
  end
  if pass = 0
    let cal[0] = tc_rd - tq0 - (ncal - 1) * tref
    let cal[1] = tc_fb - tq0 - (ncal - 1) * tref
  else
    let cal[2] = tc_fb - tc_rd
    let cal[0] = cal[0] - cal[2]
  end
  let pass = pass + 1
end
let dref = cal[0]
let dfb = cal[1]
let dref_ps = dref * 1e12
let dfb_ps = dfb * 1e12
let ecal_ps = cal[2] * 1e12
echo "dtc_delay_ps = $&dref_ps"
echo "fb_buffer_delay_ps = $&dfb_ps"
echo "calibration_err_ps = $&ecal_ps"

* ---- the sweep: from zero outward, first up to +100 ps, then (after two more cycles at zero)
* down to -100 ps, so that each point follows the smaller errors on its side, as an error
* growing from lock does (lockwin keeps state from cycle to cycle). Cycle k has its ref edge
* centred at tq0 + k*tref + dfb - dref - err_k.
let i0 = -1
let i = 0
while i < n
  if errs[i] = 0
    let i0 = i
  end
  let i = i + 1
end
let m = 2 * nset + n * reps
let ek = vector(m)
let k = 0
while k < nset
  let ek[k] = 0
  let k = k + 1
end
let i = i0
while i < n
  let r = 0
  while r < reps
    let ek[k] = errs[i]
    let k = k + 1
    let r = r + 1
  end
  let ci[i] = k - 1
  let i = i + 1
end
let r = 0
while r < nset
  let ek[k] = 0
  let k = k + 1
  let r = r + 1
end
let i = i0 - 1
while i >= 0
  let r = 0
  while r < reps
    let ek[k] = errs[i]
    let k = k + 1
    let r = r + 1
  end
  let ci[i] = k - 1
  let i = i - 1
end
let pws = vector(2 + 8 * m)
let pws[0] = 0
let pws[1] = 0
let k = 0
while k < m
  let tr = tq0 + k * tref + dfb - dref - ek[k] * 1e-12
  let j = 2 + 8 * k
  let pws[j] = tr - tedge / 2
  let pws[j+1] = 0
  let pws[j+2] = tr + tedge / 2
  let pws[j+3] = vsup
  let pws[j+4] = tr + tref / 2 - tedge / 2
  let pws[j+5] = vsup
  let pws[j+6] = tr + tref / 2 + tedge / 2
  let pws[j+7] = 0
  let k = k + 1
end
if pws[2] < 0.1e-9
  echo "pfd bench: the first ref edge would fall before 0.1 ns (DTC delay $&dref_ps ps): no sweep"
  quit 1
end
alter @vref[pwl] = pws
let tstop = tq0 + (m - 1) * tref + dfb + tref - 50e-12
tran 0.5p $&tstop 0 $&tmax
let dref = cal[0]
let dfb = cal[1]
let iu_ua = abs(@n.xbias.nmp3[ids][0]) * 1e6
echo "iu_ua = $&iu_ua"

* indicators: both above vdd/2, the common level of the two, each above vdd/2
let ov = (v(up) gt vh) * (v(dn) gt vh)
let mn = v(up) - (v(up) - v(dn)) * (v(up) gt v(dn))
let upw = v(up) gt vh
let dnw = v(dn) gt vh
let iun = @n.xcp.nmsu[ids]
let idp = @n.xcp.nmsd[ids]

let emv = errs * 0
let qv = errs * 0
let ovv = errs * 0
let pkv = errs * 0
let eav = errs * 0
let fiv = errs * 0
let owv = errs * 0
let qupv = errs * 0
let qdnv = errs * 0
let wdv = errs * 0
let nbad = 0
let i = 0
while i < n
  let tq = tq0 + ci[i] * tref
  let ws = tq - 1.2e-9
  let we = ws + tref
  let tread = tq + dfb + tref - 100e-12
* a failed measure keeps its old value: each starts from a mark that a success overwrites
  let trd = -1e30
  let tfb = -1e30
  let q = -1e30
  let ovt = -1e30
  let pk = -1e30
  let wu = -1e30
  let wd = -1e30
  let qa = -1e30
  let qb = -1e30
  let ea = -1e30
  let fi = -1e30
  let ow = -1e30
  meas tran trd when v(ref_d)=$&vh rise=1 td=$&ws
  meas tran tfb when v(fb)=$&vh rise=1 td=$&ws
  meas tran q integ i(vhold) from=$&ws to=$&we
  meas tran ovt integ ov from=$&ws to=$&we
  meas tran pk max mn from=$&ws to=$&we
  meas tran wu integ upw from=$&ws to=$&we
  meas tran wd integ dnw from=$&ws to=$&we
  meas tran qa integ iun from=$&ws to=$&we
  meas tran qb integ idp from=$&ws to=$&we
  meas tran ea find v(early) at=$&tread
  meas tran fi find v(fired) at=$&tread
  meas tran ow find v(outwin) at=$&tread
* pulse widths at vdd/2 from the crossings, where a pulse passed vdd/2
  let bad = (trd eq -1e30) + (tfb eq -1e30) + (q eq -1e30) + (ovt eq -1e30) + (pk eq -1e30)
  let bad = bad + (wu eq -1e30) + (wd eq -1e30) + (qa eq -1e30) + (qb eq -1e30)
  let bad = bad + (ea eq -1e30) + (fi eq -1e30) + (ow eq -1e30)
  let wmax = 0
  if wu > 0
    let ur = -1e30
    let uf = -1e30
    meas tran ur when v(up)=$&vh rise=1 td=$&ws
    meas tran uf when v(up)=$&vh fall=1 td=$&ur
    let bad = bad + (ur eq -1e30) + (uf eq -1e30)
    let wmax = uf - ur
  end
  if wd > 0
    let dr = -1e30
    let df = -1e30
    meas tran dr when v(dn)=$&vh rise=1 td=$&ws
    meas tran df when v(dn)=$&vh fall=1 td=$&dr
    let bad = bad + (dr eq -1e30) + (df eq -1e30)
    if df - dr > wmax
      let wmax = df - dr
    end
  end
  let nbad = nbad + bad
  let emv[i] = (tfb - trd) * 1e12
  let qv[i] = -q * 1e15
  let qupv[i] = abs(qa) * 1e15
  let qdnv[i] = abs(qb) * 1e15
  let wdv[i] = wmax * 1e12
  let ovv[i] = ovt * 1e12
  let pkv[i] = pk
  let eav[i] = ea
  let fiv[i] = fi
  let owv[i] = ow
  let et = errs[i]
  let ee = emv[i]
  let ef = ea gt vh
  let ff = fi gt vh
  let wf = ow gt vh
  let qq = qv[i]
  let oo = ovv[i]
  let qa1 = qupv[i]
  let qb1 = qdnv[i]
  let ww1 = wdv[i]
  echo "point target_ps $&et err_ps $&ee q_fc $&qq q_up_fc $&qa1 q_dn_fc $&qb1 width_ps $&ww1 overlap_ps $&oo both_peak_v $&pk early $&ef fired $&ff outwin $&wf"
  let i = i + 1
end

* ---- figures, only from a sweep whose every measure succeeded
if nbad > 0
  echo "pfd bench: $&nbad measures of the sweep failed: no figures"
  quit 1
end
let i0 = -1
let ip1 = -1
let im1 = -1
let ip2 = -1
let im2 = -1
let ip5 = -1
let im5 = -1
let ip10 = -1
let im10 = -1
let ip50 = -1
let im50 = -1
let i = 0
while i < n
  if errs[i] = 0
    let i0 = i
  end
  if errs[i] = 1
    let ip1 = i
  end
  if errs[i] = -1
    let im1 = i
  end
  if errs[i] = 2
    let ip2 = i
  end
  if errs[i] = -2
    let im2 = i
  end
  if errs[i] = 5
    let ip5 = i
  end
  if errs[i] = -5
    let im5 = i
  end
  if errs[i] = 10
    let ip10 = i
  end
  if errs[i] = -10
    let im10 = i
  end
  if errs[i] = 50
    let ip50 = i
  end
  if errs[i] = -50
    let im50 = i
  end
  let i = i + 1
end
* the measured errors must sit near their targets, or the sweep does not mean what it says
let devmax = 0
let i = 0
while i < n
  let d = abs(emv[i] - errs[i])
  if d > devmax
    let devmax = d
  end
  let i = i + 1
end
echo "err_offset_max_ps = $&devmax"
if devmax > 0.5
  echo "pfd bench: a point's measured error is $&devmax ps off its target (the delays moved after the short runs): no figures"
  quit 1
end
let q0 = qv[i0]
let e0 = emv[i0]
let gp50 = (qv[ip50] - q0) / (emv[ip50] - e0)
let gm50 = (qv[im50] - q0) / (emv[im50] - e0)
let gp10 = (qv[ip10] - q0) / (emv[ip10] - e0)
let gm10 = (qv[im10] - q0) / (emv[im10] - e0)
let gain_ratio = gp10 / gp50
if gm10 / gm50 < gain_ratio
  let gain_ratio = gm10 / gm50
end
let gmax50 = gp50
if gm50 > gmax50
  let gmax50 = gm50
end
* least local slope over adjacent points, as a share of the larger +-50 ps gain
let least = 1e9
let i = 1
while i < n
  let sl = (qv[i] - qv[i-1]) / (emv[i] - emv[i-1]) / gmax50
  if sl < least
    let least = sl
  end
  let i = i + 1
end
* small-signal ratios: gain from zero to +-1, 2, 5, 10 ps over the same side's +-50 ps gain
let sr_p1 = (qv[ip1] - q0) / (emv[ip1] - e0) / gp50
let sr_m1 = (qv[im1] - q0) / (emv[im1] - e0) / gm50
let sr_p2 = (qv[ip2] - q0) / (emv[ip2] - e0) / gp50
let sr_m2 = (qv[im2] - q0) / (emv[im2] - e0) / gm50
let sr_p5 = (qv[ip5] - q0) / (emv[ip5] - e0) / gp50
let sr_m5 = (qv[im5] - q0) / (emv[im5] - e0) / gm50
let sr_p10 = gp10 / gp50
let sr_m10 = gm10 / gm50
* the same over every point from 2 to 10 ps
let ssmin = 1e9
let ssmax = -1e9
let i = 0
while i < n
  if abs(errs[i]) >= 2
    if abs(errs[i]) <= 10
      if errs[i] > 0
        let r = (qv[i] - q0) / (emv[i] - e0) / gp50
      else
        let r = (qv[i] - q0) / (emv[i] - e0) / gm50
      end
      if r < ssmin
        let ssmin = r
      end
      if r > ssmax
        let ssmax = r
      end
    end
  end
  let i = i + 1
end
* overlap; sign errors at points of 2 ps or more, measured or targeted (early wrong, or nothing
* recorded)
let ovmax = 0
let pkmax = 0
let serr = 0
let i = 0
while i < n
  if ovv[i] > ovmax
    let ovmax = ovv[i]
  end
  if pkv[i] > pkmax
    let pkmax = pkv[i]
  end
  if abs(emv[i]) >= 2 | abs(errs[i]) >= 2
    let want = emv[i] gt 0
    let got = eav[i] gt vh
    let fired_ok = fiv[i] gt vh
    if got ne want
      let serr = serr + 1
    else
      if fired_ok = 0
        let serr = serr + 1
      end
    end
  end
  let i = i + 1
end
let pk0 = pkv[i0]
let pkmargin = vh - pkmax
* lock window: the widest |err| reached from zero on each side with outwin low at every point
* on the way, and the widest pulse among those points
let wp = 0
let window = 0
let i = i0
let go = 1
while i < n
  if go = 1
    if owv[i] gt vh
      let go = 0
    else
      let wp = emv[i]
      if wdv[i] > window
        let window = wdv[i]
      end
    end
  end
  let i = i + 1
end
let wm = 0
let i = i0
let go = 1
while i >= 0
  if go = 1
    if owv[i] gt vh
      let go = 0
    else
      let wm = -emv[i]
      if wdv[i] > window
        let window = wdv[i]
      end
    end
  end
  let i = i - 1
end
let window_err = wp
if wm > window_err
  let window_err = wm
end
* linearity through zero: the charge across the smallest + and - errors beyond what the
* mean +-50 ps gain explains, in ps of error (a jump > 0, a dead zone < 0); the worst secant from
* zero over the same side's +-50 ps gain at every point from 2 to 50 ps on either side; the
* pulse stretch, the widest pulse less its |err| over the points where a pulse passed vdd/2
let gmean50 = (gp50 + gm50) / 2
let jump = (qv[ip1] - qv[im1]) / gmean50 - (emv[ip1] - emv[im1])
let lindev = 0
let stretch = -1e9
let i = 0
while i < n
  if abs(errs[i]) > 1
    if abs(errs[i]) <= 50
      if errs[i] > 0
        let r = (qv[i] - q0) / (emv[i] - e0) / gp50
      else
        let r = (qv[i] - q0) / (emv[i] - e0) / gm50
      end
      if abs(r - 1) > lindev
        let lindev = abs(r - 1)
      end
    end
  end
  if wdv[i] > 0
    if wdv[i] - abs(emv[i]) > stretch
      let stretch = wdv[i] - abs(emv[i])
    end
  end
  let i = i + 1
end
* charge each half steers at zero error; the both-on share against the +-10 ps charge
let qu0 = qupv[i0]
let qd0 = qdnv[i0]
let both0 = qu0
if qd0 < both0
  let both0 = qd0
end
let q10 = (abs(qv[ip10] - q0) + abs(qv[im10] - q0)) / 2
let both_ratio = both0 / q10
let gain_ua = gmax50 * 1000 / (2 * 3.14159265)
echo "overlap_ps = $&ovmax"
echo "least_slope_ratio = $&least"
echo "gain_ratio = $&gain_ratio"
echo "sign_errors = $&serr"
echo "window_ps = $&window"
echo "window_err_ps = $&window_err"
echo "window_up_err_ps = $&wp"
echo "window_dn_err_ps = $&wm"
echo "slope_ratio_p1 = $&sr_p1"
echo "slope_ratio_m1 = $&sr_m1"
echo "slope_ratio_p2 = $&sr_p2"
echo "slope_ratio_m2 = $&sr_m2"
echo "slope_ratio_p5 = $&sr_p5"
echo "slope_ratio_m5 = $&sr_m5"
echo "slope_ratio_p10 = $&sr_p10"
echo "slope_ratio_m10 = $&sr_m10"
echo "small_signal_ratio = $&ssmin"
echo "small_signal_ratio_max = $&ssmax"
echo "jump_ps = $&jump"
echo "linear_dev_max = $&lindev"
if stretch > -1e8
  echo "stretch_ps = $&stretch"
else
  echo "pfd bench: no pulse passed vdd/2 over the sweep: no stretch_ps"
end
echo "gain_ua_per_rad = $&gain_ua"
echo "q0_fc = $&q0"
echo "both_peak_at_zero_v = $&pk0"
echo "both_peak_max_v = $&pkmax"
echo "both_peak_margin_v = $&pkmargin"
echo "q_up_zero_fc = $&qu0"
echo "q_dn_zero_fc = $&qd0"
echo "both_on_zero_fc = $&both0"
echo "both_on_ratio = $&both_ratio"
rusage time traniter tranpoints
.endc
.end
