* divider bench -- div2 then mmd as in the loop: fmax over every total ratio, power, and the
* timing of p against fb
* One 7.5 GHz transient holds every case (cycle table below; how the bench works: design notes,
* "Divider and frequency-detection benches"), then the search above 7.5 GHz. Stages and loads
* as in the loop; the models, temperature, corner parameters and the library cells come from
* signoff, and mmd, a level above, is included here.
.include analog/mmd.sp

.param fin=7.5g tlate=100n

* supplies: div2 and mmd on their own (their power), the stages around them on vdd
Vdd  vdd 0 {vdd}
Vd2  vd2 0 {vdd}
Vdm  vdm 0 {vdd}

* ---- the ring's output stage
Vrb  rb  0 pulse({vdd} 0 0 18p 18p {0.5/fin-18p} {1/fin})
Nckn ck rb 0   0   nmos_lvt nfin=6 l=20n   $ as the ring's Nr2n
Nckp ck rb vdd vdd pmos_lvt nfin=6 l=20n   $ as the ring's Nr2p
Cw_ck ck 0 {wire_cap}
Xbuf ck clkout vdd 0 outbuf
Cout clkout 0 20f

* ---- the dividers
Xd2  ck ck2 vd2 0 div2
Cw_ck2 ck2 0 {wire_cap}
Xmmd ck2 fb p0 p1 p2 vdm 0 mmd

* ---- fb's loads; ref_d, up and dn of the loads held low
Xpfd 0 fb up upb dn dnb vdd 0 pfd
Xsf  0 0 fb early fired vdd 0 signflop
Xlw  0 0 fb outwin vdd 0 lockwin
Clg  fb lg 1f
Vlg  lg 0 0

* ---- p generator
* win: 1 while fb is between 25 % and 75 % of vdd, 0 below 15 % and above 85 % (so that the
* bumps near the rails count nothing)
Bwin win 0 V = min(max((v(fb) - 0.15*{vdd}) / (0.1*{vdd}), 0), 1)
+              * min(max((0.85*{vdd} - v(fb)) / (0.1*{vdd}), 0), 1)
* cnt: +1 V for each rising edge of fb (Clg's charge inside the window: 0.6*vdd*1 fF an edge);
* outside the window it settles on the nearest integer (20 ps), so that no error builds up
Ccnt cnt 0 1p
Rcnt cnt 0 1t
Bcnt 0 cnt I = max(i(Vlg), 0) * v(win) * 1e-12 / (0.6e-15 * {vdd})
+              + 1e-12 / 20e-12 * (floor(v(cnt) + 0.5) - v(cnt)) * (1 - v(win))
* kk: the cycle index, the count rounded (it steps as fb crosses vdd/2)
Bkk  kk 0 V = floor(v(cnt) + 0.5)
* delayed copies of the count (matched lossless lines): c<d>(t) = cnt(t - d), d in ps; rel and
* abs keep the lines from setting breakpoints at their corners (with them a run at 15 GHz
* stopped on 'timestep too small')
Bcs  cs 0 V = v(cnt)
T30 cs 0 c30 0 z0=1k td=30p rel=1e3 abs=1e3
Rt30 c30 0 1k
T500 cs 0 c500 0 z0=1k td=500p rel=1e3 abs=1e3
Rt500 c500 0 1k
T1000 cs 0 c1000 0 z0=1k td=1000p rel=1e3 abs=1e3
Rt1000 c1000 0 1k
T1800 cs 0 c1800 0 z0=1k td=1800p rel=1e3 abs=1e3
Rt1800 c1800 0 1k
T2000 cs 0 c2000 0 z0=1k td=2000p rel=1e3 abs=1e3
Rt2000 c2000 0 1k
T2200 cs 0 c2200 0 z0=1k td=2200p rel=1e3 abs=1e3
Rt2200 c2200 0 1k
* the table: bit i of p for each cycle 0 ... 19 (cycle k runs from fb's k-th rise to the next and
* must last 2*(8 + p) input periods within a quarter of one; cycle 1 is start-up, not judged):
*   2-11   p = 0 4 1 3 2 4 0 2 3 1: every ratio 16 ... 24 twice, steps of -4 ... +4, every bit
*          both ways (the fmax cases)
*   12-19  p alternates 4, 3 (100 <-> 011: every bit changes each cycle; the p-timing cases)
* flat within 0.2 of each whole count (where the
* count rests: no kink there) and linear between (p moves as the count does)
.func pb0(c) = pwl(c, -1,0, 0.2,0, 0.8,0, 1.2,0, 1.8,0, 2.2,0, 2.8,0, 3.2,0, 3.8,1, 4.2,1,
+   4.8,1, 5.2,1, 5.8,0, 6.2,0, 6.8,0, 7.2,0, 7.8,0, 8.2,0, 8.8,0, 9.2,0, 9.8,1, 10.2,1,
+   10.8,1, 11.2,1, 11.8,0, 12.2,0, 12.8,1, 13.2,1, 13.8,0, 14.2,0, 14.8,1, 15.2,1, 15.8,0,
+   16.2,0, 16.8,1, 17.2,1, 17.8,0, 18.2,0, 18.8,1, 19.2,1, 30,1)
.func pb1(c) = pwl(c, -1,0, 0.2,0, 0.8,0, 1.2,0, 1.8,0, 2.2,0, 2.8,0, 3.2,0, 3.8,0, 4.2,0,
+   4.8,1, 5.2,1, 5.8,1, 6.2,1, 6.8,0, 7.2,0, 7.8,0, 8.2,0, 8.8,1, 9.2,1, 9.8,1, 10.2,1,
+   10.8,0, 11.2,0, 11.8,0, 12.2,0, 12.8,1, 13.2,1, 13.8,0, 14.2,0, 14.8,1, 15.2,1, 15.8,0,
+   16.2,0, 16.8,1, 17.2,1, 17.8,0, 18.2,0, 18.8,1, 19.2,1, 30,1)
.func pb2(c) = pwl(c, -1,0, 0.2,0, 0.8,0, 1.2,0, 1.8,0, 2.2,0, 2.8,1, 3.2,1, 3.8,0, 4.2,0,
+   4.8,0, 5.2,0, 5.8,0, 6.2,0, 6.8,1, 7.2,1, 7.8,0, 8.2,0, 8.8,0, 9.2,0, 9.8,0, 10.2,0,
+   10.8,0, 11.2,0, 11.8,1, 12.2,1, 12.8,0, 13.2,0, 13.8,1, 14.2,1, 14.8,0, 15.2,0, 15.8,1,
+   16.2,1, 16.8,0, 17.2,0, 17.8,1, 18.2,1, 18.8,0, 19.2,0, 30,0)
* write delay of each bit by cycle: cycles 0-11 30 ps; 12-14 1 ns; 15-16 (1 ns, 30 ps, 0.5 ns,
* skewed); 17-19 1.8, 2.0, 2.2 ns, the latest write that still sets its cycle.  p_i is bit i
* of the table at the count delayed by d_i: the new value arrives d_i after fb's rise (all
* delays are shorter than a cycle)
.func cscan(k) = k < 17.5 ? v(c1800) : k < 18.5 ? v(c2000) : v(c2200)
Bp0  p0 0 V = {vdd} * pb0(v(kk) < 11.5 ? v(c30) : v(kk) < 16.5 ? v(c1000) : cscan(v(kk)))
Bp1  p1 0 V = {vdd} * pb1(v(kk) < 11.5 ? v(c30) : v(kk) < 14.5 ? v(c1000) : v(kk) < 16.5 ? v(c30) : cscan(v(kk)))
Bp2  p2 0 V = {vdd} * pb2(v(kk) < 11.5 ? v(c30) : v(kk) < 14.5 ? v(c1000) : v(kk) < 16.5 ? v(c500) : cscan(v(kk)))

* ---- probe: the count up to tlate, then a ramp of 100 a ns, so that every level asked for is
* crossed: a stuck or slow divider shows as a wrong period, never as a failed measurement; fb's
* k-th rise is where the probe passes k - 1/2 (a start-up glitch counts alike for check and table)
Bpr  probe 0 V = time < {tlate} ? v(cnt) : v(cnt) + 1e11*(time - {tlate})

.control
set num_threads=1
let vd = @vdd[dc]
* p of each cycle 0 ... 19, as in the table above
compose ps values 0 0 0 4 1 3 2 4 0 2 3 1 4 3 4 3 4 3 4 3
* the search's state (made here, before any run, so that it outlives each run's vectors)
let ok75 = 0
let lo = 0
let hi = 0
let ftry = 0
let found = 1
let nstep = 0

* ---------------------------------------------------------------- 7.5 GHz: parts 1, 2, 3
* part 1: cycles 2-11 must all be right; part 2: div2's and mmd's power over cycles 2 (N = 16)
* and 3 (N = 24); part 3: ptiming_errors over cycles 12-16, then the latest write delay up to
* which every cycle was right (1.0 from 12-14, then the scan). Step 1/50 of an input period;
* rb is a pulse source, so its breakpoints put time points on ck's edges
let f = 7.5e9
let tl = 438/f
alterparam fin = $&f
alterparam tlate = $&tl
reset
let tstop = tl + 2e-10
let tmax = 1/(50*f)
tran $&tmax $&tstop 0 $&tmax uic
let te = vector(21)
let k = 2
while k < 21
  let lev = k - 0.5
  meas tran tk when v(probe)=$&lev rise=1
  let te[k] = tk
  let k = k + 1
end
let bad = vector(20)
let k = 2
while k < 20
  let k1 = k + 1
  let tn = 2*(8 + ps[k])/f
  let bad[k] = abs(te[k1] - te[k] - tn) gt 0.25/f
  let k = k + 1
end
* part 1 at 7.5 GHz
let ok75 = 1
let k = 2
while k < 12
  if bad[k] = 1
    let ok75 = 0
    let nk = 2*(8 + ps[k])
    echo "divider at 7.5 GHz: cycle $&k (N $&nk) wrong"
  end
  let k = k + 1
end
* part 2
let t2 = te[2]
let t3 = te[3]
let t4 = te[4]
meas tran id2a avg i(vd2) from=$&t2 to=$&t3
meas tran imma avg i(vdm) from=$&t2 to=$&t3
meas tran id2b avg i(vd2) from=$&t3 to=$&t4
meas tran immb avg i(vdm) from=$&t3 to=$&t4
let pd2 = -(id2a + id2b)/2*vd*1e6
let pma = -imma*vd*1e6
let pmb = -immb*vd*1e6
let pta = -(id2a + imma)*vd*1e6
let ptb = -(id2b + immb)*vd*1e6
echo "power_div2_uw_7g5 = $&pd2"
echo "power_mmd_uw_7g5_n16 = $&pma"
echo "power_mmd_uw_7g5_n24 = $&pmb"
echo "power_uw_7g5_n16 = $&pta"
echo "power_uw_7g5_n24 = $&ptb"
* part 3
let errs = 0
let k = 12
while k < 17
  let errs = errs + bad[k]
  let k = k + 1
end
echo "ptiming_errors = $&errs"
if bad[12] + bad[13] + bad[14] gt 0
  echo "ptiming: a write at 1 ns is already late; the latest write is not measured"
else
  let latest = 1.0
  let k = 17
  let going = 1
  while k < 20
    if bad[k] = 1
      let going = 0
    end
    if going = 1
      let latest = 1.8 + 0.2*(k - 17)
    end
    let k = k + 1
  end
  let margin = latest - 1
  echo "ptiming_latest_ns = $&latest"
  echo "ptiming_margin_ns = $&margin"
end
destroy all

* ---------------------------------------------------------------- part 1: the search
* cycles 2-6 (each ratio once) at 15 GHz, the cap (fmax_ghz = 15 means at least 15); if that
* fails, three bisection steps between 7.5 and 15 GHz. If 7.5 GHz failed, the same search runs
* between 3.75 and 7.5 GHz, and fmax_ghz is not printed if 3.75 GHz fails too
if ok75 = 1
  let lo = 7.5e9
  let hi = 15e9
  let ftry = hi
else
  let lo = 3.75e9
  let hi = 7.5e9
  let ftry = lo
end
while nstep < 4
  let f = ftry
  let tl = 130/f
  alterparam fin = $&f
  alterparam tlate = $&tl
  reset
  let tstop = tl + 2e-10
* the 7.5 GHz run's step at every frequency: the edges are as fast at every input frequency (it
* was 1/50 of a period above 7.5 GHz, 1.33 ps at 15 GHz)
  let tmax = 2.67e-12
  tran $&tmax $&tstop 0 $&tmax uic
  let te = vector(8)
  let k = 2
  while k < 8
    let lev = k - 0.5
    meas tran tk when v(probe)=$&lev rise=1
    let te[k] = tk
    let k = k + 1
  end
  let ok = 1
  let k = 2
  while k < 7
    let k1 = k + 1
    let tn = 2*(8 + ps[k])/f
    if abs(te[k1] - te[k] - tn) gt 0.25/f
      let ok = 0
    end
    let k = k + 1
  end
  let fg = f/1e9
  if ok = 1
    echo "divider at $&fg GHz: every cycle right"
  else
    echo "divider at $&fg GHz: wrong cycles"
  end
  if nstep = 0
    if ok = 1
      if ok75 = 1
        let lo = f
        let nstep = 4
      end
    else
      if ok75 = 0
        let found = 0
        let nstep = 4
      end
    end
  else
    if ok = 1
      let lo = f
    else
      let hi = f
    end
  end
  let ftry = (lo + hi)/2
  let nstep = nstep + 1
  destroy all
end
if found = 1
  let fm = lo/1e9
  echo "fmax_ghz = $&fm"
else
  echo "divider wrong at 3.75 GHz as well: fmax not measured"
end
.endc
.end
