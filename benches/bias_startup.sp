* bias_startup: the bias from a 0 V supply, at the corner's vdd and temperature.
* Signoff supplies the models, .temp, the corner's .params and the library cells (bias).
* Two copies: one supply ramps from 0 to vdd in 20 ns, the other in 5 us (a slow ramp is
* where a start-up circuit without margin fails). Each iu output feeds a diode like the
* pump's reference (nmos_lvt, 4 fins, l = 40n). After 8 us the bench reads the unit current,
* vbs, the bias's supply current and the time to reach 90 % of iu.
* start_ok = 1 when both copies settle to the same iu within 2 % and iu lies in 0.25..1 uA.
* Prints name = number lines.

Vf vddf 0 pwl(0 0 20n {vdd})
Vs vdds 0 pwl(0 0 5u {vdd})
Vmf iuf iuf_d 0
Vms ius ius_d 0
Ndf iuf_d iuf_d 0 0 nmos_lvt nfin=4 l=40n
Nds ius_d ius_d 0 0 nmos_lvt nfin=4 l=40n
Xf iuf vbsf vddf 0 bias
Xs ius vbss vdds 0 bias

.control
set noaskquit
tran 2n 8u 0 2n
meas tran iu_f find i(vmf) at=7.9u
meas tran iu_s find i(vms) at=7.9u
meas tran vbs_f find v(vbsf) at=7.9u
meas tran vbs_s find v(vbss) at=7.9u
meas tran idd_f find i(vf) at=7.9u
let i90 = 0.9*iu_f
meas tran t_f when i(vmf)=i90 cross=1
let i90s = 0.9*iu_s
meas tran t_s when i(vms)=i90s cross=1
let iu_ua = iu_f*1e6
let iu_slow_ua = iu_s*1e6
let vbs_v = vbs_f
let idd_ua = -idd_f*1e6
let tstart_ns = t_f*1e9
let tstart_slow_us = t_s*1e6
let ok = 0
if abs(iu_s/iu_f - 1) < 0.02 & iu_f > 0.25e-6 & iu_f < 1e-6 & iu_s > 0.25e-6
  let ok = 1
end
echo "iu_ua = $&iu_ua"
echo "iu_slow_ua = $&iu_slow_ua"
echo "vbs_v = $&vbs_v"
echo "vbs_slow_v = $&vbs_s"
echo "idd_ua = $&idd_ua"
echo "tstart_ns = $&tstart_ns"
echo "tstart_slow_us = $&tstart_slow_us"
echo "start_ok = $&ok"
.endc
.end
