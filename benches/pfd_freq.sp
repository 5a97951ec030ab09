* pfd_freq: the PFD's frequency detection, with the pump, into a held vctrl.
* Signoff supplies the models, .temp, the corner's .params and the library cells (pfd, cp).
*
* ref_d runs at 312.5 MHz with a 50 % duty cycle (as the DTC's output does); fb is a pulse
* 1.07 ns high (four ck2 periods at 7.5 GHz, as the MMD's output is) at a period 5 % and 10 %
* shorter and longer than the reference's. A three-state PFD's mean output must push the
* oscillator toward the reference: DN (current into vctrl) while fb is fast, UP (out of
* vctrl) while it is slow. Each case runs 240 ns (several beat periods at 5 %, many at 10 %)
* and averages the current into the held vctrl over its last 200 ns.
* Prints i_fast5_ua, i_fast10_ua, i_slow5_ua, i_slow10_ua (> 0: into vctrl) and
* wrong_sign_cases, the number of the four whose mean current has the wrong sign.
.param tfb=3.04n
Vdd vdd 0 {vdd}
Vr ref_d 0 pulse(0 {vdd} 0.5n 15p 15p 1.585n 3.2n)
Vf fb 0 pulse(0 {vdd} 0.7n 15p 15p 1.07n {tfb})
Cwr ref_d 0 {wire_cap_pfd}
Cwf fb 0 {wire_cap_dtc}
Xp ref_d fb up upb dn dnb vdd 0 pfd
* the pump at icp = 128 (64 uA with iu = 0.5 uA), clamp off, vctrl held at the window middle
Vc vctrl 0 {vdd/2}
Vs vbs 0 {vdd/2}
Iu 0 iu 0.5u
Vh h 0 {vdd}
Vz z 0 0
Xc up upb dn dnb z z z z z z z h iu z z z vbs vbs vbs vctrl vdd 0 cp
.save i(vc)
.control
let wrong = 0
* fb fast: the mean current must flow into vctrl
alterparam tfb = 3.04n
reset
tran 1p 240n
meas tran iin avg i(vc) from=40n to=240n
let i_fast5 = iin*1e6
echo "i_fast5_ua = $&i_fast5"
if i_fast5 le 0
  let wrong = wrong + 1
end
setplot const
* fb fast: the mean current must flow into vctrl
alterparam tfb = 2.88n
reset
tran 1p 240n
meas tran iin avg i(vc) from=40n to=240n
let i_fast10 = iin*1e6
echo "i_fast10_ua = $&i_fast10"
if i_fast10 le 0
  let wrong = wrong + 1
end
setplot const
* fb slow: the mean current must flow out of vctrl
alterparam tfb = 3.36n
reset
tran 1p 240n
meas tran iin avg i(vc) from=40n to=240n
let i_slow5 = iin*1e6
echo "i_slow5_ua = $&i_slow5"
if i_slow5 ge 0
  let wrong = wrong + 1
end
setplot const
* fb slow: the mean current must flow out of vctrl
alterparam tfb = 3.52n
reset
tran 1p 240n
meas tran iin avg i(vc) from=40n to=240n
let i_slow10 = iin*1e6
echo "i_slow10_ua = $&i_slow10"
if i_slow10 ge 0
  let wrong = wrong + 1
end
setplot const
echo "wrong_sign_cases = $&wrong"
.endc
.end
