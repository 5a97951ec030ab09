* vco (behavioural stand-in): a phase integrator with a full-swing square output.
*   f = f0(band) - kvco (vctrl - vdd/2),  f0(band) = f4 (1 - bstep)^(band - 4)
* higher vctrl = lower frequency; higher band code = lower frequency (as the ring).
* Defaults: 7.5 GHz at band 4 and vctrl = vdd/2, 2 GHz/V, 4 % per band step.
.subckt vco vctrl band0 band1 band2 band3 ck vdd vss f4=7.5e9 kvco=2e9 bstep=0.04 sharp=10
* band code from the static band bits
Bband code vss V = u(v(band0)-v(vdd)/2) + 2*u(v(band1)-v(vdd)/2)
+ + 4*u(v(band2)-v(vdd)/2) + 8*u(v(band3)-v(vdd)/2)
* frequency in Hz (vctrl taken within the rails); at least 1 GHz
Bfreq freq vss V = max(1e9, {f4}*pwr(1-{bstep}, v(code)-4)
+ - {kvco}*(min(max(v(vctrl)-v(vss), 0), v(vdd)) - v(vdd)/2))
* phase in cycles: 1 nF charged by f * 1 nA; off at the operating point (time = 0), and
* the phase set to 0 there (.ic), so that the integrator needs no DC path
Bphi vss phi I = (time > 0 ? 1e-9*v(freq) : 0)
Cphi phi vss 1n
.ic v(phi)=0
* full-swing square wave, edges about 5 ps at 7.5 GHz (sharp = 10)
Bck ck vss V = v(vdd)*0.5*(1 + tanh({sharp}*sin(2*pi*v(phi))))
Cw_vctrl vctrl vss {wire_cap}
Cw_ck ck vss {wire_cap}
Cw_band0 band0 vss {wire_cap}
Cw_band1 band1 vss {wire_cap}
Cw_band2 band2 vss {wire_cap}
Cw_band3 band3 vss {wire_cap}
.ends vco
