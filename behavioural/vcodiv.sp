* vcodiv: behavioural ring oscillator (one band), div2 and 2/3 chain for the settling bench; fb from the ring's phase integral
* Ports: vctrl p0 p1 p2 fb vdd vss. f(vctrl) = c0 + c1 u + c2 u^2 + c3 u^3 + c4 u^4 Hz (u = vctrl - vm) over
* vlo ... vhi, straight on with the end slopes s_lo, s_hi past them; vr: the ring's supply level; td: the
* divider's delay (ck rising to the last cell's q rising); tr: q's 10-90 % rise. The deck sets ph, x, y (.ic).
.subckt vcodiv vctrl p0 p1 p2 fb vdd vss c0=7e9 c1=-8e9 c2=0 c3=0 c4=0 vm=0.35 vlo=0.15
+ vhi=0.55 s_lo=-8e9 s_hi=-8e9 f_lo=8e9 f_hi=6e9 vr=0.4 td=150p tr=15p

* ---- the ring's tuning header as a load on vctrl
Npv nvr vctrl vdd vdd pmos_slvt nfin=49 l=40n   $ as the vco's Npv: the filter sees the same gate
Vvr nvr vss {vr}                                $ the ring's supply node, held at its measured level

* ---- frequency (GHz) and phase (cycles)
Bu u vss V = v(vctrl,vss) - {vm}
Bfr fr vss V = 1e-9*(v(vctrl,vss) < {vlo} ? {f_lo} + {s_lo}*(v(vctrl,vss) - {vlo})
+ : v(vctrl,vss) > {vhi} ? {f_hi} + {s_hi}*(v(vctrl,vss) - {vhi})
+ : {c0} + v(u)*({c1} + v(u)*({c2} + v(u)*({c3} + v(u)*{c4}))))
* 1 pF charged by f * 1 pA: one volt a cycle; off at the operating point, where ph is held
* by the deck's .ic, so the integrator needs no DC path
Bph vss ph I = (time > 0 ? 1e-3*v(fr,vss) : 0)
Cph ph vss 1p

* ---- the edge counts: y = x + 2 (8 + p) tracked while q is high, x = y while q is low.
* Each switch is a smooth conductance (50 mS, tanh of the state qm over 0.02): an ideal
* switch's jump from off to on with 16 cycles across it stopped the run at its first edge.
By ty vss V = v(x,vss) + 2*(8 + (4*v(p2,vss) + 2*v(p1,vss) + v(p0,vss))/v(vdd,vss))
Bsy ty y I = (v(ty,vss) - v(y,vss))*0.025*(1 + tanh((v(qm,vss) - 0.6)/0.02))   $ on above qm = 0.6
Cy y vss 1p
Bx tx vss V = v(y,vss)
Bsx tx x I = (v(tx,vss) - v(x,vss))*0.025*(1 + tanh((0.25 - v(qm,vss))/0.02))  $ on below qm = 0.25
Cx x vss 1p

* ---- q: the window x + d <= ph < x + 8 + d, masked while x travels to y. zr and zf are the
* distances in cycles from the rising and the falling edge's counts.
Bd d vss V = 1e9*v(fr,vss)*{td}                 $ delay in cycles
Bw w vss V = 1e9*v(fr,vss)*{tr}/2.197           $ tanh width in cycles for a 10-90 % edge of tr
Bzr zr vss V = v(ph,vss) - v(x,vss) - v(d,vss)
Bzf zf vss V = v(ph,vss) - v(x,vss) - 8 - v(d,vss)
Bm m vss V = 0.25*(1 + tanh(10*(v(y,vss) - v(x,vss) - 1)))*(1 + tanh(50*(0.35 - v(qm,vss))))
Bqr qr vss V = 0.25*(1 + tanh(v(zr,vss)/v(w,vss)))*(1 - tanh(v(zf,vss)/v(w,vss)))*(1 - v(m,vss))
* the state qm: q lagged by 20 ps, so that the switches and the mask act after each edge of q
* and q depends on no loop of its own; 20 ps is at least half the largest time step
Rqm qr qm 20
Cqm qm vss 1p
Bq q vss V = v(vdd,vss)*v(qr,vss)
* ---- fb: two inverters as the 2/3 cell's output buffer (analog/div23.sp)
Nbp1 qb q  vdd vdd pmos_lvt nfin=2 l=20n        $ first inverter: light, as the cell's
Nbn1 qb q  vss vss nmos_lvt nfin=2 l=20n        $
Nbp2 fb qb vdd vdd pmos_lvt nfin=4 l=20n        $ drives fb into the PFD, sign flop, lock window and logic
Nbn2 fb qb vss vss nmos_lvt nfin=3 l=20n        $ NMOS 3 fins for rise about equal to fall

* ---- wire load of every signal net
Cw_vctrl vctrl vss {wire_cap}
Cw_p0 p0 vss {wire_cap}
Cw_p1 p1 vss {wire_cap}
Cw_p2 p2 vss {wire_cap}
Cw_q q vss {wire_cap}
Cw_qb qb vss {wire_cap}
Cw_fb fb vss {wire_cap}
.ends vcodiv
