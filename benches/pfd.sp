* pfd bench: the no-spike PFD into the pump, with the sign flop and the lock-window detector.
* Rows pfd_no_overlap, pfd_monotonic, pfd_gain_ratio, sign_flop, lock_window (and their _2x).
*
* Ideal ref_d (18 ps edges, 312.5 MHz) and fb (a 120 ps pulse, the narrow end of the MMD's)
* drive pfd; up/upb/dn/dnb drive the library pump cp at icp = 128 (64 uA, iu = 0.5 uA from an
* ideal source), whose vctrl is held at vdd/2 by an ideal source; signflop and lockwin sit on
* up/dn/fb. The phase error err (ps, ref_d earlier = positive) is swept from -100 to +100 ps,
* 1 ps steps within +-12 ps. Each point runs two reference cycles: the first settles the
* PFD's states, the second is measured. q = charge pulled OUT of vctrl in that cycle (UP's
* sense, so that the curve rises with err); q_up, q_dn = the charge each pump half steers
* into vctrl in that cycle (channel currents of the pump's two vctrl switches, Nmsu and Nmsd,
* so that a cycle where both halves conduct shows as min(q_up, q_dn) > 0); overlap = time
* with UP and DN both above vdd/2; both_peak = the highest level both reach together;
* width = the widest UP or DN pulse above vdd/2; early/fired/outwin are read 100 ps before the
* next fb rise. window_ps = the widest pulse that lockwin still counts as in lock (the row's
* definition), window_err_ps = the widest |error| so counted.
* signoff supplies the models, .temp, .params and the cells.
.param tref=3.2n t0=0.5n err=0 tedge=18p fbw=120p

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_d 0 pulse(0 {vdd} {t0-err*1e-12} {tedge} {tedge} {tref/2-tedge} {tref})
Vfb  fb    0 pulse(0 {vdd} {t0} {tedge} {tedge} {fbw} {tref})

* ref_d is the DTC's output net in the loop: its wire load (no effect behind an ideal source)
Cw_ref_d ref_d 0 {wire_cap_dtc}
* fb's wire from the MMD into the PFD's side (likewise no effect behind an ideal source;
* the PFD's own nets carry {wire_cap_pfd} inside the cell)
Cw_fb fb 0 {wire_cap_pfd}

Xpfd ref_d fb up upb dn dnb vdd vss pfd
Xsf  up dn fb early fired vdd vss signflop
Xlw  up dn fb outwin vdd vss lockwin
* pump at icp = 128, no hold; its vctrl held at the window's middle
Xcp up upb dn dnb vss vss vss vss vss vss vss vdd iu vss vss vss vbs vbs vbs vctrl vdd vss cp
Iiu  vdd iu 0.5u
Vbs  vbs 0 {vdd/2}
Vhold vctrl 0 {vdd/2}

* both-above-vdd/2 indicator and the common level of the two outputs
Bov ov 0 V = (v(up) > vdd/2) && (v(dn) > vdd/2) ? 1 : 0
Bmn mn 0 V = min(v(up), v(dn))
* pulse-width indicators
Bupw upw 0 V = v(up) > vdd/2 ? 1 : 0
Bdnw dnw 0 V = v(dn) > vdd/2 ? 1 : 0
* channel currents of the pump's vctrl switches (UP: Nmsu pulls out of vctrl; DN: Nmsd pushes in)
.save all @n.xcp.nmsu[ids] @n.xcp.nmsd[ids]

.options method=trap
.control
set num_threads=1
* sweep points, ascending (ps)
compose errs values 0 20 40 50 60 70 75 80 82 84 86 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 114 116 118 120 125 130 140 150 160 180 200
let errs = errs - 100
let n = length(errs)
let qv = errs * 0
let ovv = errs * 0
let pkv = errs * 0
let eav = errs * 0
let fiv = errs * 0
let owv = errs * 0
let qupv = errs * 0
let qdnv = errs * 0
let wdv = errs * 0
let i = 0
while i < n
  let e = errs[i]
  alterparam err = $&e
  reset
  tran 0.5p 6.85n 0 1p
  let vh = v(vdd)[0] / 2
  meas tran q integ i(vhold) from=3.4n to=6.6n
  meas tran ovt integ v(ov) from=3.4n to=6.6n
  meas tran pk max v(mn) from=3.4n to=6.6n
  meas tran ea find v(early) at=6.8n
  meas tran fi find v(fired) at=6.8n
  meas tran ow find v(outwin) at=6.8n
  meas tran wu integ v(upw) from=3.4n to=6.6n
  meas tran wd integ v(dnw) from=3.4n to=6.6n
  let iun = @n.xcp.nmsu[ids]
  let idp = @n.xcp.nmsd[ids]
  meas tran qa integ iun from=3.4n to=6.6n
  meas tran qb integ idp from=3.4n to=6.6n
  let qupv[i] = abs(qa) * 1e15
  let qdnv[i] = abs(qb) * 1e15
  let wdv[i] = wu * 1e12
  if wd > wu
    let wdv[i] = wd * 1e12
  end
  let qv[i] = -q * 1e15
  let ovv[i] = ovt * 1e12
  let pkv[i] = pk
  let eav[i] = ea
  let fiv[i] = fi
  let owv[i] = ow
  let ef = eav[i] gt vh
  let ff = fiv[i] gt vh
  let wf = owv[i] gt vh
  let qq = qv[i]
  let oo = ovv[i]
  let qa1 = qupv[i]
  let qb1 = qdnv[i]
  let ww1 = wdv[i]
  echo "point err_ps $&e q_fc $&qq q_up_fc $&qa1 q_dn_fc $&qb1 width_ps $&ww1 overlap_ps $&oo both_peak_v $&pk early $&ef fired $&ff outwin $&wf"
  let i = i + 1
end
* ---- figures
let vh = v(vdd)[0] / 2
let i0 = 0
let ip10 = 0
let im10 = 0
let ip50 = 0
let im50 = 0
let i = 0
while i < n
  if errs[i] = 0
    let i0 = i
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
let q0 = qv[i0]
let gp50 = (qv[ip50] - q0) / 50
let gm50 = (qv[im50] - q0) / (-50)
let gp10 = (qv[ip10] - q0) / 10
let gm10 = (qv[im10] - q0) / (-10)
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
  let sl = (qv[i] - qv[i-1]) / (errs[i] - errs[i-1]) / gmax50
  if sl < least
    let least = sl
  end
  let i = i + 1
end
* small-signal ratio (R7): gain at +-2..10 ps over the same side's +-50 ps gain
let ssmin = 1e9
let ssmax = -1e9
let i = 0
while i < n
  let e = errs[i]
  if abs(e) >= 2
    if abs(e) <= 10
      if e > 0
        let r = (qv[i] - q0) / e / gp50
      else
        let r = (qv[i] - q0) / e / gm50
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
* overlap, sign errors (|err| >= 2 ps: early wrong, or nothing recorded), lock window
let ovmax = 0
let pkmax = 0
let serr = 0
let i = 0
while i < n
  if ovv[i] > ovmax
    let ovmax = ovv[i]
  end
  let e = errs[i]
  if abs(e) >= 2
    let want = e gt 0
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
let i = 0
while i < n
  if pkv[i] > pkmax
    let pkmax = pkv[i]
  end
  let i = i + 1
end
let pkmargin = vh - pkmax
* window: widest |err| reached from 0 on each side with outwin low at every point on the way
let wp = 0
let i = i0
let go = 1
while i < n
  if go = 1
    if owv[i] gt vh
      let go = 0
    else
      let wp = errs[i]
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
      let wm = -errs[i]
    end
  end
  let i = i - 1
end
let window_err = wp
if wm > window_err
  let window_err = wm
end
* the widest pulse among the points counted in lock (contiguous from zero, outwin low)
let window = 0
let i = i0
while i < n
  if errs[i] <= wp
    if wdv[i] > window
      let window = wdv[i]
    end
  end
  let i = i + 1
end
let i = i0
while i >= 0
  if errs[i] >= -wm
    if wdv[i] > window
      let window = wdv[i]
    end
  end
  let i = i - 1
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
echo "gain_ua_per_rad = $&gain_ua"
echo "small_signal_ratio = $&ssmin"
echo "small_signal_ratio_max = $&ssmax"
echo "q0_fc = $&q0"
echo "both_peak_at_zero_v = $&pk0"
echo "both_peak_max_v = $&pkmax"
echo "both_peak_margin_v = $&pkmargin"
echo "q_up_zero_fc = $&qu0"
echo "q_dn_zero_fc = $&qd0"
echo "both_on_zero_fc = $&both0"
echo "both_on_ratio = $&both_ratio"
.endc
.end
