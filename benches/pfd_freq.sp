* pfd_freq: the PFD's frequency detection, with the pump, into a held vctrl.
* Signoff supplies the models, .temp, the corner's .params and the library cells.
*
* Stages as in the loop.  ref_d comes through an inverter sized as the DTC's output stage
* (4-fin PMOS, 2-fin NMOS), fed with the DTC's inner edge (15 ps timed fall, 30 ps rise), at
* 312.5 MHz with a 50 % duty cycle.  fb comes through two inverters sized as the MMD's output
* buffer (2 + 2 fins, then 4-fin PMOS and 3-fin NMOS), fed with 20 ps edges: a pulse 1.07 ns
* high (four ck2 periods at 7.5 GHz, as the MMD's output is) at a period 5 % and 10 % shorter
* and longer than the reference's.  up/upb/dn/dnb drive the pump at icp = 128, clamp off, and
* up, dn and fb the sign flop and the lock window, as in the loop; bias gives the pump's iu
* and vbs; vctrl is held at the window's middle by a source that measures the pump's current.
*
* A three-state PFD's mean output must push the oscillator toward the reference: DN (current
* into vctrl) while fb is fast, UP (out of vctrl) while it is slow.  Each case's edge pattern
* repeats exactly after 20 fb periods (5 %) or 10 (10 %), one beat of the two edges; after 4 ns
* of start-up the current into vctrl is averaged over exactly one beat, so that every phase
* of the beat counts once: 60.8, 28.8, 67.2 and 35.2 ns.  Step at most 2 ps.
* The two drives are B sources, not pulse sources: with pulse sources the slow cases stopped
* on 'timestep too small' at a breakpoint of the fb drive (a 1.9 ps step passed, 1 ps and 2 ps
* did not).  Without breakpoints the edges are left to the error control: the 10 % slow case
* at tt gave the same current at a 1 ps step.
* Prints i_fast5_ua, i_fast10_ua, i_slow5_ua, i_slow10_ua (> 0: into vctrl) and
* wrong_sign_cases, the number of the four whose mean current has the wrong sign.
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
  tran 2p $&tstop 0 2p
  meas tran iin avg i(vc) from=4e-9 to=$&tstop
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
