* pfd_freq bench: the PFD's frequency detection, with the pump, into a held vctrl.
* Row pfd_freq_detect. fb 5 % and 10 % fast and slow against ref_d, the current into vctrl
* averaged over one beat of the two edges after 4 ns of start-up; prints i_fast5_ua,
* i_fast10_ua, i_slow5_ua, i_slow10_ua (> 0: into vctrl) and wrong_sign_cases, the number of
* the four whose mean current has the wrong sign. Short steps only in windows around the
* drives' edges (the source Bts below).
* Signoff supplies the models, .temp, the corner's .params and the library cells.
.param tfb=3.04n
* time since the last period began (negative before the first)
.func pfrac(t, td, per) = t < td ? td - 1 : (t - td) - per*floor((t - td)/per)

Vdd vdd 0 {vdd}

* ---- ref_d: the DTC's output stage
Bn3 n3 0 V = {vdd} * (1 - min(max(pfrac(time, 0.5n, 3.2n) / 15p, 0), 1)
+                     + min(max((pfrac(time, 0.5n, 3.2n) - 1.6n) / 30p, 0), 1))
Ndp ref_d n3 vdd vdd pmos_lvt nfin=4 l=20n   $ as the DTC's Ndp
Ndn ref_d n3 0   0   nmos_lvt nfin=2 l=20n   $ as the DTC's Ndn
Cw_ref_d ref_d 0 {wire_cap_dtc}

* ---- fb: the MMD's output buffer
Bq  q  0 V = {vdd} * (min(max(pfrac(time, 0.7n, {tfb}) / 20p, 0), 1)
+                   - min(max((pfrac(time, 0.7n, {tfb}) - 1.07n) / 20p, 0), 1))
Nbp1 qb q  vdd vdd pmos_lvt nfin=2 l=20n     $ as div23's Nbp1
Nbn1 qb q  0   0   nmos_lvt nfin=2 l=20n     $ as div23's Nbn1
Nbp2 fb qb vdd vdd pmos_lvt nfin=4 l=20n     $ as div23's Nbp2
Nbn2 fb qb 0   0   nmos_lvt nfin=3 l=20n     $ as div23's Nbn2
Cw_fb fb 0 {wire_cap}

* ---- PFD with its loads as in the loop: pump at icp = 128 (64 uA at iu = 0.5 uA), sign flop,
* lock window, and 1 fF on fb for the logic's clock input; bias
Xp ref_d fb up upb dn dnb vdd 0 pfd
Xsf up dn fb early fired vdd 0 signflop
Xlw up dn fb outwin vdd 0 lockwin
Clg fb 0 1f
Cw_upb upb 0 {wire_cap}
Cw_dnb dnb 0 {wire_cap}
Vh h 0 {vdd}
Xc up upb dn dnb 0 0 0 0 0 0 0 h iu 0 0 0 vbs vctrl vdd 0 cp
Xb iu vbs vdd 0 bias
Cw_iu iu 0 {wire_cap}
Cw_vbs vbs 0 {wire_cap}
Vc vctrl 0 {vdd/2}

* ---- time points: inside a window around each edge of the drives, a sine burst of period
* 13 ps on 100 fF, whose truncation error holds the step at 0.6-1.9 ps; the largest step, 20 ps,
* holds it elsewhere. Each window starts and ends on a breakpoint of Vwr or Vwq, which cuts the
* step there (a larger step would alias the burst and never see it). Windows, from the start
* of each edge of n3 and q: ref_d's rise -20..+169 ps, its fall -20..+110 ps; fb's rise
* -20..+149 ps, its fall -20..+123 ps; and the start-up up to the first window
.func burst(x, len) = x >= 0 ? (x < len ? sin(6.283185307*x/13p) : 0) : 0
Bts ts 0 V = burst(time, 474.5p) + burst(pfrac(time, 0.48n, 3.2n), 188.5p)
+          + burst(pfrac(time, 0.48n, 3.2n) - 1.6n, 130p)
+          + burst(pfrac(time, 0.68n, {tfb}), 169p) + burst(pfrac(time, 0.68n, {tfb}) - 1.07n, 143p)
Cts ts 0 100f
Vwr wr 0 pulse(0 1 0.48n 188.5p 130p {1.6n - 188.5p} 3.2n)
Vwq wq 0 pulse(0 1 0.68n 169p 143p {1.07n - 169p} {tfb})
Rwr wr 0 1k
Rwq wq 0 1k

* gear: with trap, steps of 5-10 ps between the windows stopped ff runs ("timestep too small"
* at ref_d while it was quiet)
.options method=gear
.save i(vc)

.control
set num_threads=1
let wrong = 0
compose tfbs values 3.04e-9 2.88e-9 3.36e-9 3.52e-9
compose nbeat values 20 10 20 10
let n = 0
while n < 4
  let tf = tfbs[n]
  let tw = nbeat[n]*tf
  let tstop = 4e-9 + tw
  alterparam tfb = $&tf
  reset
  tran 2p $&tstop 0 20p
  meas tran iin avg i(vc) from=4e-9 to=$&tstop
  rusage time traniter tranpoints
  let iua = iin*1e6
  if n = 0
    echo "i_fast5_ua = $&iua"
  end
  if n = 1
    echo "i_fast10_ua = $&iua"
  end
  if n = 2
    echo "i_slow5_ua = $&iua"
  end
  if n = 3
    echo "i_slow10_ua = $&iua"
  end
  let want = 1 - 2*(n gt 1)
  if iua*want le 0
    let wrong = wrong + 1
  end
  destroy all
  let n = n + 1
end
echo "wrong_sign_cases = $&wrong"
.endc
.end
