* pfd bench: the no-spike PFD between its real neighbours, swept in phase error through zero.
* Rows pfd_no_overlap, pfd_monotonic, pfd_gain_ratio, sign_flop, lock_window (and their _2x).
* ref passes the DTC (code 128) to make ref_d; q passes two inverters sized as the MMD's output
* buffer to make fb; the pump at icp = 28 with vctrl held at vdd/2, the sign flop and the lock
* window load up, dn and fb. One transient walks err = fb's rise - ref_d's rise at vdd/2 (ref_d
* earlier: positive) from zero outward, one reference cycle a point, after two short runs that
* measure the DTC's and the buffer's delays; q per point is the charge pulled out of vctrl.
* Short steps only in windows around each cycle's edges (corners of Vstp), 10 ps between.
* Every figure, and why the steps are what they are: the design notes, PFD bench.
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

* no load: its corners, written by the control block, are the breakpoints of the step windows
Vstp stp 0 pwl(0 0 1n 0)
* the sign flop starts decided (early low): from its symmetric operating point (a = b, fb low)
* its latches resolve at a rate that 10 ps trapezoidal steps turn into a growing oscillation
.ic v(xsf.so1)=0 v(xsf.so2)={vdd} v(early)=0 v(xsf.eb)={vdd}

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
* q's first rising edge (centre), the reference period, ref's edge time, q's fall after its rise
let tq0 = 1.5075e-9
let tref = 3.2e-9
let tedge = 20e-12
let tqf = 1.07e-9
let vh = vsup / 2
let v20 = vsup * 0.2
let v80 = vsup * 0.8
* largest steps: the first short run (its edges not yet known), and the later runs between the
* step windows
let tfine = 1e-12
let tcoarse = 10e-12
let tmax = tfine
* step windows: corners of Vstp, cspi apart where the pump's charge flows and ref_d's last
* stage switches, csp apart elsewhere; after each corner ngspice steps a tenth of the spacing,
* then doubles (2 ps: 0.2, 0.4, 0.8, 0.6 ps; 8 ps: 0.8, 1.6, 3.2, 2.4 ps)
let cspi = 2e-12
let csp = 8e-12
* the windows, from each cycle's edges (s): ref's rise, where the DTC's ramp starts; the PFD's
* inputs, from before the earlier rise (the DTC's output stages) to after the later one
* (pulses, reset, pump: cspi), and on to wi2 (csp); ref_d's fall, the DTC's return (ref_late,
* gb, g, n1's restore); q's fall (fb's fall, the sign flop's decision). The first cycle's
* inputs get more: the DTC's first edge from the operating point comes late.
let wr0 = -20e-12
let wr1 = 100e-12
let wi0 = -60e-12
let wi1 = 60e-12
let wi2 = 180e-12
let wi2first = 500e-12
let wf0 = -80e-12
let wf1 = 100e-12
let wq0 = -20e-12
let wq1 = 170e-12
* kept across the runs' plots: the DTC's delay, the fb buffer's delay, the second run's error,
* ref_d's fall after ref's
let cal = vector(4)
let cal[2] = 0
* each point's measured cycle
let ci = vector(n)

* ---- the sweep's cycles: after two settling cycles at zero the points run from zero outward,
* first up to +100 ps, then (after two more cycles at zero) down to -100 ps, so that each point
* follows the smaller errors on its side, as an error growing from lock does (lockwin and
* signflop keep state from cycle to cycle)
let i0 = -1
let i = 0
while i < n
  if errs[i] = 0
    let i0 = i
  end
  let i = i + 1
end
let msw = 2 * nset + n * reps
let ek = vector(msw)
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

* ---- three runs. Two short ones find the DTC's and the fb buffer's delays from their last
* cycle (the DTC's first edge from the operating point is 107 ps late at tt, and at ss its delay
* settles over about five cycles): the first, of two cycles at a uniform 1 ps step, centres
* ref's edges on q's and times ref_d's first fall after ref's; the second, of six, places them
* for zero error with those delays and corrects the DTC's delay by the error it measures. The
* third is the sweep: cycle k has its ref edge centred at tq0 + k*tref + dfb - dref - err_k.
let mrun = vector(3)
let mrun[0] = 2
let mrun[1] = 6
let mrun[2] = msw
let pass = 0
while pass < 3
  let m = mrun[pass]
  let trv = vector(m)
  let pw = vector(2 + 8 * m)
  let pw[0] = 0
  let pw[1] = 0
  let k = 0
  while k < m
    let tr = tq0 + k * tref
    if pass > 0
      let tr = tr + cal[1] - cal[0]
    end
    if pass = 2
      let tr = tr - ek[k] * 1e-12
    end
    let trv[k] = tr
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
  if pw[2] < 0.1e-9
    let dref_ps = cal[0] * 1e12
    echo "pfd bench: the first ref edge would fall before 0.1 ns (DTC delay $&dref_ps ps): no run"
    quit 1
  end
  alter @vref[pwl] = pw
  let tmax = tfine
  if pass > 0
* the windows' corners in time order: five windows a cycle, sorted; a window that starts
* inside the last one goes on from its last corner
    let tmax = tcoarse
    let cw = vector(2 * m * 600)
    let nc = 0
    let lv = 0
    let tlast = 0
    let slast = 0
    let ws4 = vector(5)
    let we4 = vector(5)
    let sp4 = vector(5)
    let k = 0
    while k < m
      let tq = tq0 + k * tref
      let e = 0
      if pass = 2
        let e = ek[k] * 1e-12
      end
      let tr = trv[k]
      let ws4[0] = tr + wr0
      let we4[0] = tr + wr1
      let sp4[0] = csp
      let ws4[1] = tq + cal[1] + wi0
      let we4[1] = tq + cal[1] + wi1
      let sp4[1] = cspi
      if e > 0
        let ws4[1] = ws4[1] - e
      else
        let we4[1] = we4[1] - e
      end
      let ws4[2] = we4[1]
      let we4[2] = we4[1] - wi1 + wi2
      if k = 0
        let we4[2] = we4[1] - wi1 + wi2first
      end
      let sp4[2] = csp
      let ws4[3] = tr + tref / 2 + cal[3] + wf0
      let we4[3] = tr + tref / 2 + cal[3] + wf1
      let sp4[3] = csp
      let ws4[4] = tq + tqf + wq0
      let we4[4] = tq + tqf + wq1
      let sp4[4] = csp
      let a = 0
      while a < 4
        let b = 0
        while b < 4 - a
          if ws4[b] > ws4[b+1]
            let x = ws4[b]
            let ws4[b] = ws4[b+1]
            let ws4[b+1] = x
            let x = we4[b]
            let we4[b] = we4[b+1]
            let we4[b+1] = x
            let x = sp4[b]
            let sp4[b] = sp4[b+1]
            let sp4[b+1] = x
          end
          let b = b + 1
        end
        let a = a + 1
      end
      let a = 0
      while a < 5
        if ws4[a] < slast
          echo "pfd bench: the step windows of cycle $&k start before the last cycle's: no run"
          quit 1
        end
        if sp4[a] <= cspi
          if ws4[a] < tlast
            echo "pfd bench: the input window of cycle $&k starts inside another window: no run"
            quit 1
          end
        end
        let slast = ws4[a]
        let t = ws4[a]
        if t < tlast + sp4[a]
          let t = tlast + sp4[a]
        end
        while t <= we4[a]
          let cw[2 * nc] = t
          let cw[2 * nc + 1] = lv
          let lv = 1 - lv
          let tlast = t
          let nc = nc + 1
          let t = t + sp4[a]
        end
        let a = a + 1
      end
      if 2 * nc > length(cw) - 1200
        echo "pfd bench: the step windows' corners outgrow their vector at cycle $&k: no run"
        quit 1
      end
      let k = k + 1
    end
    let cw = cw[0, 2 * nc - 1]
    alter @vstp[pwl] = cw
  end
  if pass < 2
    let tstop = tq0 + (m - 1) * tref + 1.3e-9
  else
    let tstop = tq0 + (m - 1) * tref + cal[1] + tref - 50e-12
  end
  tran 0.5p $&tstop 0 $&tmax
  if pass < 2
    meas tran tc_rd when v(ref_d)=$&vh rise=$&m
    meas tran tc_fb when v(fb)=$&vh rise=$&m
    if pass = 0
      meas tran tc_df when v(ref_d)=$&vh fall=1
      let cal[0] = tc_rd - tq0 - (m - 1) * tref
      let cal[1] = tc_fb - tq0 - (m - 1) * tref
      let cal[3] = tc_df - tq0 - tref / 2
    else
      meas tran r20 when v(ref_d)=$&v20 rise=$&m
      meas tran r80 when v(ref_d)=$&v80 rise=$&m
      meas tran f20 when v(fb)=$&v20 rise=$&m
      meas tran f80 when v(fb)=$&v80 rise=$&m
      let rr_ps = (r80 - r20) * 1e12
      let fr_ps = (f80 - f20) * 1e12
      echo "ref_d_rise_ps = $&rr_ps"
      echo "fb_rise_ps = $&fr_ps"
      let cal[2] = tc_fb - tc_rd
      let cal[0] = cal[0] - cal[2]
      let dref_ps = cal[0] * 1e12
      let dfb_ps = cal[1] * 1e12
      let ecal_ps = cal[2] * 1e12
      let dfall_ps = cal[3] * 1e12
      echo "dtc_delay_ps = $&dref_ps"
      echo "fb_buffer_delay_ps = $&dfb_ps"
      echo "calibration_err_ps = $&ecal_ps"
      echo "ref_d_fall_after_ref_ps = $&dfall_ps"
    end
  end
  let pass = pass + 1
end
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
