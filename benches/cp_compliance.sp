* cp_compliance: the charge pump's compliance, current, leakage, DAC, narrow-pulse charge, clamp
* and gain step, and the filter's Rz bypass (what each part measures: design notes, "What the
* cp bench runs"). Signoff supplies the models, .temp, the corner's .params and the cells cp, lpf.
* Four pumps: Xu, Xd, Xo on vc for the DC figures (Xu and Xd also take the narrow pulses), and
* Xs on a filter for the DAC, the gain step and the clamp transient. Prints name = number lines.

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vbs vbs 0 {vdd/2}
Vc vc 0 {vdd/2}
Rref rref 0 {2.5k*res_scale}
* icp code of the DC pumps
Vcode code 0 128
Bb0 b0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bb1 b1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bb2 b2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bb3 b3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bb4 b4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bb5 b5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bb6 b6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
Bb7 b7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))

* ---------------------------------------------------------------- DC pumps
* Xu's UP and Xd's DN are pulse sources held on (v1 = v2 = vdd) until the narrow-pulse runs,
* which set their pulses: those runs need no pumps of their own
Vsu su 0 pulse({vdd} {vdd} 10u 1p 1p 1p 1)
Vsub sub 0 pulse(0 0 10u 1p 1p 1p 1)
Iu_u 0 iu_u 0.5u
Vm_u vc vc_u 0
Xu su sub lo hi b0 b1 b2 b3 b4 b5 b6 b7 iu_u lo lo lo vbs vc_u vdd 0 cp
Vsd sd 0 pulse({vdd} {vdd} 10u 1p 1p 1p 1)
Vsdb sdb 0 pulse(0 0 10u 1p 1p 1p 1)
Iu_d 0 iu_d 0.5u
Vm_d vc vc_d 0
Xd lo hi sd sdb b0 b1 b2 b3 b4 b5 b6 b7 iu_d lo lo lo vbs vc_d vdd 0 cp
Iu_o 0 iu_o 0.5u
Vm_o vc vc_o 0
Xo lo hi lo hi b0 b1 b2 b3 b4 b5 b6 b7 iu_o lo lo lo vbs vc_o vdd 0 cp

* ---------------------------------------------------------------- gain step and clamp
* Xs: the DAC sweep and the gain step (DC, hold = 1, PFD idle), then the clamp transient.
* Its own code source: a code sweep then moves only this pump (with the DC pumps' code in the
* sweep, every point fell back to gmin stepping: 190 s against a few)
Vcodes codes 0 40
Bc0 c0 0 v = {vdd} * (floor((v(codes) + 0.5) / 1) - 2 * floor((v(codes) + 0.5) / 2))
Bc1 c1 0 v = {vdd} * (floor((v(codes) + 0.5) / 2) - 2 * floor((v(codes) + 0.5) / 4))
Bc2 c2 0 v = {vdd} * (floor((v(codes) + 0.5) / 4) - 2 * floor((v(codes) + 0.5) / 8))
Bc3 c3 0 v = {vdd} * (floor((v(codes) + 0.5) / 8) - 2 * floor((v(codes) + 0.5) / 16))
Bc4 c4 0 v = {vdd} * (floor((v(codes) + 0.5) / 16) - 2 * floor((v(codes) + 0.5) / 32))
Bc5 c5 0 v = {vdd} * (floor((v(codes) + 0.5) / 32) - 2 * floor((v(codes) + 0.5) / 64))
Bc6 c6 0 v = {vdd} * (floor((v(codes) + 0.5) / 64) - 2 * floor((v(codes) + 0.5) / 128))
Bc7 c7 0 v = {vdd} * (floor((v(codes) + 0.5) / 128) - 2 * floor((v(codes) + 0.5) / 256))
* hold = holdd + holdk, kstep = ks + kstk: the DC sources hold (vdd) and step the pump in the DC
* analyses, the PWL sources (0 at t = 0) time the clamp transient, run with holdd = ks = 0
Iu_s 0 iu_s 0.5u
Vholdd holdd 0 {vdd}
Bhold hold 0 v = v(holdd) + v(holdk)
Vks ks 0 0
Bkst kst 0 v = v(ks) + v(kstk)
Xs upk upbk dnk dnbk c0 c1 c2 c3 c4 c5 c6 c7 iu_s hold hold kst vbs vc_s vdd 0 cp
XLs vc_s hold 0 lpf
* clamp transient at code 40: UP pulses and DN steering during hold
Vupp upp 0 pulse(0 {vdd} 100n 20p 20p 1n 32n)
Vdnp dnp 0 pulse(0 {vdd} 116n 20p 20p 16n 32n)
* pulses only while hold is high, none after 3.05 us
Bupk upk 0 v = time < 3.05e-6 ? v(upp) : 0
Bdnk dnk 0 v = time < 3.05e-6 ? v(dnp) : 0
Bupbk upbk 0 v = {vdd} - v(upk)
Bdnbk dnbk 0 v = {vdd} - v(dnk)
Vholdk holdk 0 pwl(0 0 100n 0 100.02n {vdd} 3.1u {vdd} 3.10002u 0)
Vkstk kstk 0 pwl(0 0 1.1u 0 1.10002u {vdd} 2.1u {vdd} 2.10002u 0)
.ic v(vc_s)=0.2 v(xls.nz)=0.2

* ---------------------------------------------------------------- Rz bypass
Vr vr 0 {vdd/2}
XLr vr hi 0 lpf
Ir 0 xlr.nz 1u
Vl vl 0 {vdd/2}
XLl vl lo 0 lpf

.control
set noaskquit
op
let vs = v(vdd)
set vsup = "$&vs"
let vm = $vsup/2
set vmid = "$&vm"
let ptop = $vsup - 0.2
set ptop = "$&ptop"
* ---- 1. DC: one sweep a code; the window, then mismatch, leakage and spread inside it and
* inside the planned window, all from the same sweep
set wlo = 0
set whi = 1
set accmax = 0
set mmmax = 0
set lkmax = 0
set pmm = 0
set plk = 0
set pdev = 0
foreach c 40 128 250
  alter vcode dc = $c
  dc vc 0.05 0.65 0.005
  let vcv = v(vc)
  let n = length(vcv)
  let im = 0
  let k = 0
  while k < n
    if abs(vcv[k] - $vmid) < abs(vcv[im] - $vmid)
      let im = k
    end
    let k = k + 1
  end
  let iupv = i(vm_u)
  let idnv = -i(vm_d)
  let lkv = abs(i(vm_o))*1e9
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
  let eu = abs(iupv/iu_mid - 1)
  let ed = abs(idnv/id_mid - 1)
  let em = abs(idnv-iupv)/((idnv+iupv)/2)
  let k = im
  let klo = im
  while k >= 0
    if eu[k] > 0.10 | ed[k] > 0.10 | em[k] > 0.03
      break
    end
    let klo = k
    let k = k - 1
  end
  let k = im
  let khi = im
  while k < n
    if eu[k] > 0.10 | ed[k] > 0.10 | em[k] > 0.03
      break
    end
    let khi = k
    let k = k + 1
  end
  let lo_ok = vcv[klo]
  let hi_ok = vcv[khi]
  echo "window_lo_v_$c = $&lo_ok"
  echo "window_hi_v_$c = $&hi_ok"
  if lo_ok > $wlo
    set wlo = "$&lo_ok"
  end
  if hi_ok < $whi
    set whi = "$&hi_ok"
  end
  * inside this code's window and inside the planned one
  let k = klo
  while k <= khi
    if 100*em[k] > $mmmax
      let x = 100*em[k]
      set mmmax = "$&x"
    end
    if lkv[k] > $lkmax
      let x = lkv[k]
      set lkmax = "$&x"
    end
    let k = k + 1
  end
  let k = 0
  while k < n
    if vcv[k] > 0.2 - 1e-6 & vcv[k] < $ptop + 1e-6
      if 100*em[k] > $pmm
        let x = 100*em[k]
        set pmm = "$&x"
      end
      if lkv[k] > $plk
        let x = lkv[k]
        set plk = "$&x"
      end
      if 100*eu[k] > $pdev
        let x = 100*eu[k]
        set pdev = "$&x"
      end
      if 100*ed[k] > $pdev
        let x = 100*ed[k]
        set pdev = "$&x"
      end
    end
    let k = k + 1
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
* margins of the measured window over the planned one: both >= 0 when the pump holds its
* current and match over 0.20 .. vdd-0.20 V
let wlo_margin = 0.2 - $wlo
let whi_margin = $whi - $ptop
echo "window_lo_margin_v = $&wlo_margin"
echo "window_hi_margin_v = $&whi_margin"
* ---- 2. DAC, as the gain step sees it: vctrl of the clamped pump with kstep = 1 over the codes
alter vks dc = 0
op
set vref = "$&v(vc_s)"
alter vks dc = $vsup
* one sweep up from code 40 (a sweep's first point is a fresh operating point: at codes 1 and
* 20 it failed at ff, -40 C, and so did a sweep down after the code-255 solution); codes below
* 40 are swept down from 40 in part 7, the last analysis. It stops at code 110, above the
* step's 0.10 V at every corner (codes 62-94; 100 at res_scale = 0.8); a last point still under
* 0.10 V leaves the top code unmeasured, and it is not printed
set minstep = 1e9
set maxrel = 0
set topcode = 0
set lsb = 0
foreach sw 1
  dc vcodes 40 110 1
  let vsv = v(vc_s)
  let stv = abs(vsv - $vref)
  let cdv = v(codes)
  let n = length(stv)
  if stv[n-1] < 0.1
    set topcode = -1
  end
  if $sw = 1
    let lsb = (stv[24] - stv[0])/24
    set lsb = "$&lsb"
  end
  let k = 0
  while k < n - 1
    let st = abs(stv[k+1] - stv[k])/$lsb
    let lo = stv[k]
    let clo = cdv[k]
    if stv[k+1] < stv[k]
      let lo = stv[k+1]
      let clo = cdv[k+1]
    end
    if stv[k+1] < 0.1 & stv[k] < 0.1
      if cdv[k+1] > $topcode & $topcode > -0.5 & $sw = 1
        let tc = cdv[k+1]
        set topcode = "$&tc"
      end
      if $sw = 1
        if st < $minstep & stv[k+1] > stv[k]
          set minstep = "$&st"
        end
        if stv[k+1] <= stv[k]
          set minstep = 0
        end
      else
        if st < $minstep & stv[k+1] < stv[k]
          set minstep = "$&st"
        end
        if stv[k+1] >= stv[k]
          set minstep = 0
        end
      end
    end
    if clo > 24.5 & clo < 59.5
      let rel = 100*abs(stv[k+1] - stv[k])/lo
      if rel > $maxrel
        set maxrel = "$&rel"
      end
    end
    let k = k + 1
  end
end
* least step (in the LSB of codes 40..64) over the codes whose step stays within 0.10 V (the
* table's codes; higher the pump runs out of headroom and the step flattens): > 0 when
* monotonic there
echo "dac_min_step_lsb = $minstep"
if $topcode > -0.5
  echo "dac_top_code_100mv = $topcode"
else
  echo "dac: the step stays under 0.10 V up to code 110; its top code is not measured"
end
* dac_step_max_pct_25_60 reads the steps from codes 40 .. 59 (this sweep starts at 40); the
* steps from 25 .. 39 are part 7's dac_step_max_pct_25_40
echo "dac_step_max_pct_25_60 = $maxrel"
* ---- 3. gain step (DC)
let rc = @rref[resistance]
set rcal = "$&rc"
set gsmax = 0
foreach c 25 40 60
  alter vcode dc = $c
  alter vcodes dc = $c
  alter vks dc = 0
  op
  set v0 = "$&v(vc_s)"
  alter vks dc = $vsup
  op
  set v1 = "$&v(vc_s)"
  alter vc dc = $v1
  op
  let idn1 = -i(vm_d)
  let iup1 = i(vm_u)
  set idn1 = "$&idn1"
  let dv = $v1 - $v0
  let gse = 100*(dv/(idn1*$rcal) - 1)
  let gsm = 100*(dv/((idn1+iup1)/2*$rcal) - 1)
  let dvm = 1000*dv
  let off0 = 1000*($v0 - v(vbs))
  echo "step_mv_$c = $&dvm"
  echo "gain_step_err_pct_$c = $&gse"
  echo "gain_step_err_updn_pct_$c = $&gsm"
  echo "clamp_off_mv_$c = $&off0"
  if abs(gse) > $gsmax
    let x = abs(gse)
    set gsmax = "$&x"
  end
  alter vc dc = $vmid
  op
  let idn0 = -i(vm_d)
  let ich = 100*($idn1/idn0 - 1)
  echo "i_at_step_vs_vbs_pct_$c = $&ich"
end
echo "gain_step_err_max_pct = $gsmax"
* the DC step at code 40 for the transient's comparison
alter vcodes dc = 40
alter vks dc = $vsup
op
set vs40 = "$&v(vc_s)"
alter vks dc = 0
op
let x = $vs40 - v(vc_s)
set dcstep40 = "$&x"
alter vcode dc = 128
* ---- 4. clamp transient: Xs follows holdk and kstk
alter vholdd dc = 0
alter vks dc = 0
tran 1n 3.6u 0 1n
let e1 = v(vc_s) - v(vbs)
meas tran vs_mid find e1 at=1.09u
meas tran vk_mid find v(vc_s) at=1.09u
meas tran vk_step find v(vc_s) at=2.09u
meas tran vk_back find v(vc_s) at=3.09u
meas tran vk_end find v(vc_s) at=3.59u
meas tran nz_mid find v(xls.nz) at=1.09u
meas tran nz_step find v(xls.nz) at=2.09u
meas tran nz_back find v(xls.nz) at=3.09u
meas tran nz_end find v(xls.nz) at=3.59u
meas tran rip_max max v(vc_s) from=1.6u to=2.1u
meas tran rip_min min v(vc_s) from=1.6u to=2.1u
* settling on C1's node (the filter's state; vctrl itself carries the steering's ripple): the
* last time it lies 1 mV or more from its value at the end of the phase; 0 when it never does
let d1 = abs(v(xls.nz) - nz_mid) * (time gt 0.1u) * (time lt 1.1u)
let d2 = abs(v(xls.nz) - nz_step) * (time gt 1.1u) * (time lt 2.1u)
let d3 = abs(v(xls.nz) - nz_back) * (time gt 2.1u) * (time lt 3.1u)
let d4 = abs(v(xls.nz) - nz_end) * (time gt 3.1u)
meas tran dmax1 max d1
let ts1 = 0
if dmax1 > 1e-3
  meas tran tl1 when d1=1e-3 cross=last
  let ts1 = (tl1 - 1.0e-07)*1e9
end
set ts1 = "$&ts1"
meas tran dmax2 max d2
let ts2 = 0
if dmax2 > 1e-3
  meas tran tl2 when d2=1e-3 cross=last
  let ts2 = (tl2 - 1.1e-06)*1e9
end
set ts2 = "$&ts2"
meas tran dmax3 max d3
let ts3 = 0
if dmax3 > 1e-3
  meas tran tl3 when d3=1e-3 cross=last
  let ts3 = (tl3 - 2.1e-06)*1e9
end
set ts3 = "$&ts3"
meas tran dmax4 max d4
let ts4 = 0
if dmax4 > 1e-3
  meas tran tl4 when d4=1e-3 cross=last
  let ts4 = (tl4 - 3.1e-06)*1e9
end
set ts4 = "$&ts4"
echo "clamp_settle_ns_mid = $ts1"
echo "step_settle_ns_on = $ts2"
echo "step_settle_ns_off = $ts3"
echo "release_settle_ns = $ts4"
let em_mid = vs_mid*1e3
let em_mid_abs = abs(em_mid)
echo "clamp_err_mv_mid = $&em_mid"
echo "clamp_err_abs_mv_mid = $&em_mid_abs"
let stp = (vk_step - vk_mid)*1e3
let stp_vs_dc = 100*((vk_step - vk_mid)/$dcstep40 - 1)
let c1_lag = (vk_step - nz_step)*1e3
let rel_mv = (vk_end - vk_back)*1e3
let rip = (rip_max - rip_min)*1e3
echo "step_tran_mv_40 = $&stp"
echo "step_tran_vs_dc_pct = $&stp_vs_dc"
echo "step_c1_lag_mv = $&c1_lag"
echo "step_ripple_mv = $&rip"
echo "release_move_mv = $&rel_mv"
* ---- 5. narrow pulses on Xu (UP) and Xd (DN) at icp = 128, vc = vdd/2: the pulse at 0.25 ns,
* its charge over 0.1 ns before to 0.3 ns after it, less the current before it (0.05-0.15 ns)
foreach w 2 5 10 20 50
  let pw = ($w - 1)*1e-12
  alter @vsu[pulse] = [ 0 $vsup 0.25n 1p 1p $&pw 1 ]
  alter @vsub[pulse] = [ $vsup 0 0.25n 1p 1p $&pw 1 ]
  alter @vsd[pulse] = [ 0 $vsup 0.25n 1p 1p $&pw 1 ]
  alter @vsdb[pulse] = [ $vsup 0 0.25n 1p 1p $&pw 1 ]
  tran 0.5p 0.55n
  meas tran qu integ i(vm_u) from=0.15n to=0.55n
  meas tran qd integ i(vm_d) from=0.15n to=0.55n
  meas tran bu integ i(vm_u) from=0.05n to=0.15n
  meas tran bd integ i(vm_d) from=0.05n to=0.15n
  let qufc = 1e15*(qu - bu*0.4/0.1)
  let qdfc = -1e15*(qd - bd*0.4/0.1)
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
* ---- 6. Rz bypass: on-resistance (Rz parallel to the switch, and the switch alone) and
* the filter's leakage with hold low (Xs held again: no floating node in the operating points)
alter vholdd dc = $vsup
let rz = 5e3*$rcal/2.5e3
set rz = "$&rz"
set ronmax = 0
set lkfmax = 0
let vtop = $vmid + 0.1
foreach vv 0.2 $vmid $&vtop
  alter vr dc = $vv
  alter vl dc = $vv
  op
  let rpar = (v(xlr.nz) - v(vr))/1e-6
  let lkf = abs(i(vl))*1e9
  if rpar > $ronmax
    set ronmax = "$&rpar"
  end
  if lkf > $lkfmax
    set lkfmax = "$&lkf"
  end
end
let rsw = 1/(1/$ronmax - 1/$rz)
let rsw_rz = rsw/$rz
echo "bypass_rpar_max_ohm = $ronmax"
echo "bypass_ron_max_ohm = $&rsw"
echo "bypass_ron_over_rz = $&rsw_rz"
echo "filter_leak_na = $lkfmax"
* ---- 7. DAC at the low codes: Xs's step (kstep = 1) swept down from code 40 to 10, the
* tracking codes (12-17) and the acquisition codes under 40 (24-34). It runs last so that no
* analysis before it moves (every figure above is the same as without it); the DC pumps are
* given back the state of part 2 first (UP and DN held on, the filters' sources at vdd/2).
* A sweep's first point is a fresh operating point: at code 40 it converges at tt, ss and ff,
* and each lower code starts from the last one's solution (a fresh point at code 1 or 20
* failed at ff, -40 C). It stops at code 10, under the tracking codes: down to code 1 it also
* converged (tt, ff) but took 0.2 minutes more a run (design notes, the DAC at the low codes:
* the tracking codes). Steps in the LSB of part 2 (codes 40 .. 64) and in % of the step at the
* lower code, against vref of part 2
alter @vsu[pulse] = [ $vsup $vsup 10u 1p 1p 1p 1 ]
alter @vsub[pulse] = [ 0 0 10u 1p 1p 1p 1 ]
alter @vsd[pulse] = [ $vsup $vsup 10u 1p 1p 1p 1 ]
alter @vsdb[pulse] = [ 0 0 10u 1p 1p 1p 1 ]
alter vr dc = $vmid
alter vl dc = $vmid
alter vks dc = $vsup
dc vcodes 40 10 -1
let vlv = v(vc_s)
let slv = abs(vlv - $vref)
let clv = v(codes)
let nl = length(slv)
if nl = 31
  set lowok = 1
else
  set lowok = 0
end
if $lowok = 1
  set ms1020 = 1e9
  set ms1040 = 1e9
  set mr1020 = 0
  set mr2540 = 0
  let k = 0
  while k < nl - 1
    * from code clv[k+1] up to clv[k] = clv[k+1] + 1
    let d = slv[k] - slv[k+1]
    let dl = d/$lsb
    let rel = 100*abs(d)/slv[k+1]
    let clo = clv[k+1]
    if dl < $ms1040
      set ms1040 = "$&dl"
    end
    if clo < 19.5
      set cl = "$&clo"
      echo "dac_step_pct_$cl = $&rel"
      if dl < $ms1020
        set ms1020 = "$&dl"
      end
      if rel > $mr1020
        set mr1020 = "$&rel"
      end
    end
    if clo > 24.5
      if rel > $mr2540
        set mr2540 = "$&rel"
      end
    end
    let k = k + 1
  end
  let s10 = 1000*slv[nl-1]
  echo "dac_step_mv_10 = $&s10"
  * least step, signed: > 0 when monotonic over the codes
  echo "dac_min_step_lsb_10_20 = $ms1020"
  echo "dac_min_step_lsb_10_40 = $ms1040"
  echo "dac_step_max_pct_10_20 = $mr1020"
  echo "dac_step_max_pct_25_40 = $mr2540"
else
  echo "dac: the sweep from code 40 down to 10 did not finish; no low-code figure"
end
.endc
.end
