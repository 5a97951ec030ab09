* cp_compliance: the charge pump's compliance, current, leakage, narrow-pulse charge and clamp.
* Signoff supplies the models, .temp, the corner's .params and the library cells (cp, lpf).
*
* 1. DC: vctrl forced by one source and swept 0.05 .. 0.65 V; three pumps (UP on, DN on,
*    both idle) share the icp bits, set in turn to 40, 128 and 250. The window is the
*    contiguous vctrl range about vdd/2 where, at each code, UP and DN each stay within
*    +-10 % of their value at vdd/2 and differ by at most 3 % of their mean; the mismatch
*    and the leakage (both sources steered to the dump) are the worst inside it, over the
*    three codes. The current error is the mean of UP and DN at vdd/2 against icp * 0.5 uA.
*    The same figures over the planned window 0.20 .. vdd-0.20 V are printed as plan_*.
* 2. Transient into vctrl held at vdd/2, icp = 128: the charge of one UP and one DN pulse
*    2 .. 50 ps wide (50 %-50 %, 1 ps edges); the small-pulse gain (2..10 ps) against the
*    20..50 ps gain.
* 3. Transient of the clamp into the filter (lpf, 40 pF) from vctrl = 0.20 V: hold=1 with
*    kmid=1 (to vbs), then kcal=1 (vbs_hi), then kcal=0 (vbs_lo), while 1 ns UP pulses
*    arrive every 32 ns at icp = 250 (the pump must stay off); times for C1's node (behind
*    Rz, so bounded below by Rz*C1) to settle within 2 mV,
*    the clamped errors and the error of the step vbs_hi - vbs_lo that the gain
*    measurement uses (vbs_hi - vbs_lo = 120 mV here, from ideal sources).
* Prints name = number lines.

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vbs vbs 0 {vdd/2}
Vbsl vbs_lo 0 {vdd/2-0.06}
Vbsh vbs_hi 0 {vdd/2+0.06}
Vc vc 0 {vdd/2}
* icp bits of the DC pumps (set by the control block)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 {vdd}

* ---------------------------------------------------------------- DC pumps
Iu_u 0 iu_u 0.5u
Vm_u vc vc_u 0
Xu hi lo lo hi b0 b1 b2 b3 b4 b5 b6 b7 iu_u lo lo lo vbs vbs_lo vbs_hi vc_u vdd 0 cp
Iu_d 0 iu_d 0.5u
Vm_d vc vc_d 0
Xd lo hi hi lo b0 b1 b2 b3 b4 b5 b6 b7 iu_d lo lo lo vbs vbs_lo vbs_hi vc_d vdd 0 cp
Iu_o 0 iu_o 0.5u
Vm_o vc vc_o 0
Xo lo hi lo hi b0 b1 b2 b3 b4 b5 b6 b7 iu_o lo lo lo vbs vbs_lo vbs_hi vc_o vdd 0 cp

* ---------------------------------------------------------------- pulse pumps, icp = 128
Iu_pu 0 iu_pu 0.5u
Vm_pu vc vc_pu 0
Vs_pu s_pu 0 pulse(0 {vdd} 1n 2p 2p 8p 1)
Vsb_pu sb_pu 0 pulse({vdd} 0 1n 2p 2p 8p 1)
Xpu s_pu sb_pu lo hi lo lo lo lo lo lo lo hi iu_pu lo lo lo vbs vbs_lo vbs_hi vc_pu vdd 0 cp
Iu_pd 0 iu_pd 0.5u
Vm_pd vc vc_pd 0
Vs_pd s_pd 0 pulse(0 {vdd} 1n 2p 2p 8p 1)
Vsb_pd sb_pd 0 pulse({vdd} 0 1n 2p 2p 8p 1)
Xpd lo hi s_pd sb_pd lo lo lo lo lo lo lo hi iu_pd lo lo lo vbs vbs_lo vbs_hi vc_pd vdd 0 cp

* ---------------------------------------------------------------- clamp pump, icp = 250
Iu2 0 iu2 0.5u
Vup2 up2 0 pulse(0 {vdd} 100n 20p 20p 1n 32n)
Vupb2 upb2 0 pulse({vdd} 0 100n 20p 20p 1n 32n)
* hold from 100 ns to 4.6 us; kmid until 1.6 us; kcal from 1.6 us to 3.1 us
Vhold hold2 0 pwl(0 0 100n 0 100.02n {vdd} 4.6u {vdd} 4.60002u 0)
Vkmid kmid2 0 pwl(0 {vdd} 1.6u {vdd} 1.60002u 0)
Vkcal kcal2 0 pwl(0 0 1.6u 0 1.60002u {vdd} 3.1u {vdd} 3.10002u 0)
X2 up2 upb2 lo hi lo hi lo hi hi hi hi hi iu2 hold2 kmid2 kcal2 vbs vbs_lo vbs_hi vc2 vdd 0 cp
XL vc2 0 lpf
.ic v(vc2)=0.2 v(xl.nz)=0.2

.control
set noaskquit
op
let vs = v(vdd)
set vsup = "$&vs"
* ---- 1. DC, first pass: per-code windows
set wlo = 0
set whi = 1
set accmax = 0
foreach c 40 128 250
  let cv = $c
  let k = 0
  while k < 8
    let bit = floor(cv/2)
    let bv = cv - 2*bit
    let cv = bit
    if bv > 0.5
      alter vb$&k = $vsup
    else
      alter vb$&k = 0
    end
    let k = k + 1
  end
  dc vc 0.05 0.65 0.005
  let vmid = $vsup/2
  let vcv = v(vc)
  let n = length(vcv)
  let im = 0
  let k = 0
  while k < n
    if abs(vcv[k] - vmid) < abs(vcv[im] - vmid)
      let im = k
    end
    let k = k + 1
  end
  let iupv = i(vm_u)
  let idnv = -i(vm_d)
  let iu_mid = iupv[im]
  let id_mid = idnv[im]
  let imid = 1e6*(iu_mid+id_mid)/2
  let acc = 100*((iu_mid+id_mid)/2/($c*0.5e-6) - 1)
  echo "i_mid_ua_$c = $&imid"
  echo "current_error_pct_$c = $&acc"
  if abs(acc) > $accmax
    let aa = abs(acc)
    set accmax = "$&aa"
  end
  let k = im
  let lo_ok = vcv[im]
  while k >= 0
    let eu = abs(iupv[k]/iu_mid - 1)
    let ed = abs(idnv[k]/id_mid - 1)
    let em = abs(idnv[k]-iupv[k])/((idnv[k]+iupv[k])/2)
    if eu > 0.10 | ed > 0.10 | em > 0.03
      break
    end
    let lo_ok = vcv[k]
    let k = k - 1
  end
  let k = im
  let hi_ok = vcv[im]
  while k < n
    let eu = abs(iupv[k]/iu_mid - 1)
    let ed = abs(idnv[k]/id_mid - 1)
    let em = abs(idnv[k]-iupv[k])/((idnv[k]+iupv[k])/2)
    if eu > 0.10 | ed > 0.10 | em > 0.03
      break
    end
    let hi_ok = vcv[k]
    let k = k + 1
  end
  echo "window_lo_v_$c = $&lo_ok"
  echo "window_hi_v_$c = $&hi_ok"
  if lo_ok > $wlo
    set wlo = "$&lo_ok"
  end
  if hi_ok < $whi
    set whi = "$&hi_ok"
  end
end
* ---- 1. DC, second pass: mismatch and leakage inside the common window
set mmmax = 0
set lkmax = 0
foreach c 40 128 250
  let cv = $c
  let k = 0
  while k < 8
    let bit = floor(cv/2)
    let bv = cv - 2*bit
    let cv = bit
    if bv > 0.5
      alter vb$&k = $vsup
    else
      alter vb$&k = 0
    end
    let k = k + 1
  end
  dc vc $wlo $whi 0.005
  let iupv = i(vm_u)
  let idnv = -i(vm_d)
  let mmv = 100*abs(idnv-iupv)/((idnv+iupv)/2)
  let lkv = abs(i(vm_o))*1e9
  let m1 = vecmax(mmv)
  let l1 = vecmax(lkv)
  if m1 > $mmmax
    set mmmax = "$&m1"
  end
  if l1 > $lkmax
    set lkmax = "$&l1"
  end
end
* ---- 1. DC, third pass: the planned window 0.20 .. vdd - 0.20 V
set pmm = 0
set plk = 0
set pdev = 0
let ptop = $vsup - 0.2
set ptop = "$&ptop"
foreach c 40 128 250
  let cv = $c
  let k = 0
  while k < 8
    let bit = floor(cv/2)
    let bv = cv - 2*bit
    let cv = bit
    if bv > 0.5
      alter vb$&k = $vsup
    else
      alter vb$&k = 0
    end
    let k = k + 1
  end
  dc vc 0.2 $ptop 0.005
  let iupv = i(vm_u)
  let idnv = -i(vm_d)
  let n = length(iupv)
  let im = floor(n/2)
  let dev = 100*abs(iupv/iupv[im] - 1)
  let dev2 = 100*abs(idnv/idnv[im] - 1)
  let d1 = vecmax(dev)
  let d2 = vecmax(dev2)
  let mmv = 100*abs(idnv-iupv)/((idnv+iupv)/2)
  let lkv = abs(i(vm_o))*1e9
  let m1 = vecmax(mmv)
  let l1 = vecmax(lkv)
  if m1 > $pmm
    set pmm = "$&m1"
  end
  if l1 > $plk
    set plk = "$&l1"
  end
  if d1 > $pdev
    set pdev = "$&d1"
  end
  if d2 > $pdev
    set pdev = "$&d2"
  end
end
echo "plan_mismatch_max_pct = $pmm"
echo "plan_leak_na = $plk"
echo "plan_current_dev_max_pct = $pdev"
echo "window_lo_v = $wlo"
echo "window_hi_v = $whi"
echo "mismatch_max_pct = $mmmax"
echo "leak_na = $lkmax"
echo "current_error_max_pct = $accmax"
* margins of the measured window over the planned one (R12): both >= 0 when the pump holds
* its current and match over 0.20 .. vdd-0.20 V
let wlo_margin = 0.2 - $wlo
let whi_margin = $whi - ($vsup - 0.2)
echo "window_lo_margin_v = $&wlo_margin"
echo "window_hi_margin_v = $&whi_margin"
* ---- 2. narrow pulses (the DC pumps idle at icp = 128)
foreach k 0 1 2 3 4 5 6
  alter vb$k = 0
end
alter vb7 = $vsup
foreach w 2 5 10 20 50
  let pw = ($w - 1)*1e-12
  alter @vs_pu[pulse] = [ 0 $vsup 1n 1p 1p $&pw 1 ]
  alter @vsb_pu[pulse] = [ $vsup 0 1n 1p 1p $&pw 1 ]
  alter @vs_pd[pulse] = [ 0 $vsup 1n 1p 1p $&pw 1 ]
  alter @vsb_pd[pulse] = [ $vsup 0 1n 1p 1p $&pw 1 ]
  tran 0.25p 3n
  meas tran qu integ i(vm_pu) from=0.7n to=3n
  meas tran qd integ i(vm_pd) from=0.7n to=3n
  meas tran bu integ i(vm_pu) from=0.1n to=0.7n
  meas tran bd integ i(vm_pd) from=0.1n to=0.7n
  let qufc = 1e15*(qu - bu*2.3/0.6)
  let qdfc = -1e15*(qd - bd*2.3/0.6)
  set qu$w = "$&qufc"
  set qd$w = "$&qdfc"
  echo "q_up_fc_$w = $&qufc"
  echo "q_dn_fc_$w = $&qdfc"
end
let gu = (($qu10 - $qu2)/8)/(($qu50 - $qu20)/30)
let gd = (($qd10 - $qd2)/8)/(($qd50 - $qd20)/30)
let lin_up = 100*(($qu5 - $qu50*5/50)/($qu50*5/50))
let lin_dn = 100*(($qd5 - $qd50*5/50)/($qd50*5/50))
echo "gain_ratio_up = $&gu"
echo "gain_ratio_dn = $&gd"
echo "q5_vs_q50_up_pct = $&lin_up"
echo "q5_vs_q50_dn_pct = $&lin_dn"
* ---- 3. clamp into the filter: settle times of C1's node (behind Rz), to 2 mV of the
* value it holds at the end of each phase; errors of vctrl against the target
tran 1n 5u 0 1n
let e1 = v(vc2) - v(vbs)
let e2 = v(vc2) - v(vbs_hi)
let e3 = v(vc2) - v(vbs_lo)
meas tran vs_mid find e1 at=1.59u
meas tran vs_hi find e2 at=3.09u
meas tran vs_lo find e3 at=4.59u
meas tran f_mid find v(xl.nz) at=1.59u
meas tran f_hi find v(xl.nz) at=3.09u
meas tran f_lo find v(xl.nz) at=4.59u
let s1 = v(xl.nz) - f_mid
let s2 = v(xl.nz) - f_hi
let s3 = v(xl.nz) - f_lo
meas tran t_mid when s1=-0.002 cross=1 td=100n
meas tran t_hi when s2=-0.002 cross=1 td=1.6u
meas tran t_lo when s3=0.002 cross=1 td=3.1u
let ts_mid = (t_mid-100e-9)*1e9
let ts_hi = (t_hi-1.6e-6)*1e9
let ts_lo = (t_lo-3.1e-6)*1e9
let em_mid = vs_mid*1e3
let em_hi = vs_hi*1e3
let em_lo = vs_lo*1e3
let dv_err = (vs_hi-vs_lo)*1e3
echo "clamp_settle_ns_mid = $&ts_mid"
echo "clamp_settle_ns_hi = $&ts_hi"
echo "clamp_settle_ns_lo = $&ts_lo"
echo "clamp_err_mv_mid = $&em_mid"
echo "clamp_err_mv_hi = $&em_hi"
echo "clamp_err_mv_lo = $&em_lo"
echo "clamp_dv_err_mv = $&dv_err"
* the middle clamp state (band search at vbs; second review, case 3) as a magnitude
let em_mid_abs = abs(em_mid)
echo "clamp_err_abs_mv_mid = $&em_mid_abs"
.endc
.end
