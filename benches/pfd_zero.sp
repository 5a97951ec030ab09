* pfd_zero bench: the PFD's overlap and sign at a few phase errors each side of zero.
* Row pfd_zero_overlap. Drives and loads as in the pfd bench, but ref_d from a stage sized as
* the DTC's output stage (design notes, the PFD fault on a short bench). Prints, per point, the
* measured error, overlap (time with UP and DN both above vdd/2) and the sign flop's early and
* fired; then overlap_ps (the most over the points), sign_errors (points of |err| >= 2 ps,
* measured or targeted, whose early is wrong or whose fired is low), err_offset_max_ps and
* ref_d_rise_ps. signoff supplies the models, .temp, .params and the cells.
.param tref=3.2n
.csparam vsup={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ref_d: the DTC's output stage D, driven with the timed falling edge of its stage C (n3)
Vn3 n3 0 pwl(0 {vdd} 1n {vdd})
Ndp ref_d n3 vdd vdd pmos_lvt nfin=4 l=20n   $ as the DTC's Ndp
Ndn ref_d n3 vss vss nmos_lvt nfin=2 l=20n   $ as the DTC's Ndn
* the DTC's port wire on ref_d and the route to the PFD
Cw_ref_d ref_d vss {2*wire_cap_dtc}

* q of the MMD's last cell, rising every tref; fb through div23's output buffer
Vq q 0 pulse(0 {vdd} 0.5n 15p 15p 1.055n {tref})
Nbp1 qb q  vdd vdd pmos_lvt nfin=2 l=20n   $ as div23's first buffer inverter
Nbn1 qb q  vss vss nmos_lvt nfin=2 l=20n   $ as div23's first buffer inverter
Nbp2 fb qb vdd vdd pmos_lvt nfin=4 l=20n   $ as div23's fb driver
Nbn2 fb qb vss vss nmos_lvt nfin=3 l=20n   $ as div23's fb driver
Cw_q  q  vss {wire_cap}
Cw_qb qb vss {wire_cap}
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

* abstol 100 pA (default 1 pA): the held vctrl's branch stopped a pfd bench run
.options method=trap abstol=1e-10
.save v(n3) v(q) v(ref_d) v(fb) v(up) v(dn) v(early) v(fired)

.control
set num_threads=1
* the points (ps), in the order run: a settling cycle at zero, zero, then outward on the UP side
* (ref_d leading), a settling cycle at zero, then outward on the DN side (compose takes no
* negative numbers: the DN side's signs are set below)
compose errs values 0 0 1 2 5 20 0 1 2 5 20
let m = length(errs)
let errs[7] = -1
let errs[8] = -2
let errs[9] = -5
let errs[10] = -20
let judged = vector(m) * 0 + 1
let judged[0] = 0
let judged[6] = 0
* kept across the runs' plots: the two drives' delays
let cal = vector(2)
let tq0 = 0.5075e-9
let tref = 3.2e-9
let tfall = 20e-12
let tmax = 2e-12
let vh = vsup / 2
let v20 = vsup * 0.2
let v80 = vsup * 0.8

* ---- a short run measures the delays of the two drives at their first edges: n3 falling to
* ref_d rising, q rising to fb rising (each centred on tq0)
let pw = vector(6)
let pw[0] = 0
let pw[1] = vsup
let pw[2] = tq0 - tfall / 2
let pw[3] = vsup
let pw[4] = tq0 + tfall / 2
let pw[5] = 0
alter @vn3[pwl] = pw
let tcal = tq0 + 0.15e-9
tran 0.5p $&tcal 0 $&tmax
meas tran tc_rd when v(ref_d)=$&vh rise=1
meas tran tc_fb when v(fb)=$&vh rise=1
meas tran r20 when v(ref_d)=$&v20 rise=1
meas tran r80 when v(ref_d)=$&v80 rise=1
let cal[0] = tc_rd - tq0
let cal[1] = tc_fb - tq0
let dref = cal[0]
let dfb = cal[1]
let dref_ps = dref * 1e12
let dfb_ps = dfb * 1e12
let rr_ps = (r80 - r20) * 1e12
echo "ref_d_delay_ps = $&dref_ps"
echo "fb_buffer_delay_ps = $&dfb_ps"
echo "ref_d_rise_ps = $&rr_ps"

* ---- the sweep: cycle k has n3's fall centred at tq0 + k*tref + dfb - dref - err_k, and n3
* back high half a reference period later (its 30 ps rise, as the DTC's stage C)
let pws = vector(2 + 8 * m)
let pws[0] = 0
let pws[1] = vsup
let k = 0
while k < m
  let tr = tq0 + k * tref + dfb - dref - errs[k] * 1e-12
  let j = 2 + 8 * k
  let pws[j] = tr - tfall / 2
  let pws[j+1] = vsup
  let pws[j+2] = tr + tfall / 2
  let pws[j+3] = 0
  let pws[j+4] = tr + tref / 2 - 15e-12
  let pws[j+5] = 0
  let pws[j+6] = tr + tref / 2 + 15e-12
  let pws[j+7] = vsup
  let k = k + 1
end
if pws[2] < 0.05e-9
  echo "pfd_zero bench: the first ref_d edge would fall before 0.05 ns: no sweep"
  quit 1
end
alter @vn3[pwl] = pws
let tstop = tq0 + (m - 1) * tref + dfb + tref - 50e-12
tran 0.5p $&tstop 0 $&tmax
let dref = cal[0]
let dfb = cal[1]

let ov = (v(up) gt vh) * (v(dn) gt vh)
let ovmax = 0
let serr = 0
let devmax = 0
let nbad = 0
let k = 0
while k < m
  if judged[k] = 1
    let tq = tq0 + k * tref
    let ws = tq - 1.2e-9
    let we = ws + tref
    let tread = tq + dfb + tref - 100e-12
* a failed measure keeps its old value: each starts from a mark that a success overwrites
    let trd = -1e30
    let tfb = -1e30
    let ovt = -1e30
    let ea = -1e30
    let fi = -1e30
    meas tran trd when v(ref_d)=$&vh rise=1 td=$&ws
    meas tran tfb when v(fb)=$&vh rise=1 td=$&ws
    meas tran ovt integ ov from=$&ws to=$&we
    meas tran ea find v(early) at=$&tread
    meas tran fi find v(fired) at=$&tread
    let bad = (trd eq -1e30) + (tfb eq -1e30) + (ovt eq -1e30) + (ea eq -1e30) + (fi eq -1e30)
    let nbad = nbad + bad
    let et = errs[k]
    let ee = (tfb - trd) * 1e12
    let oo = ovt * 1e12
    let ef = ea gt vh
    let ff = fi gt vh
    echo "point target_ps $&et err_ps $&ee overlap_ps $&oo early $&ef fired $&ff"
    if oo > ovmax
      let ovmax = oo
    end
    if abs(ee - et) > devmax
      let devmax = abs(ee - et)
    end
    if abs(ee) >= 2 | abs(et) >= 2
      let want = ee gt 0
      if ef ne want
        let serr = serr + 1
      else
        if ff = 0
          let serr = serr + 1
        end
      end
    end
  end
  let k = k + 1
end
if nbad > 0
  echo "pfd_zero bench: $&nbad measures failed: no figures"
  quit 1
end
echo "err_offset_max_ps = $&devmax"
if devmax > 0.5
  echo "pfd_zero bench: a point's measured error is $&devmax ps off its target: no figures"
  quit 1
end
echo "overlap_ps = $&ovmax"
echo "sign_errors = $&serr"
rusage time traniter tranpoints
.endc
.end
