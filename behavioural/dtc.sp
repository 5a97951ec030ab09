* dtc (behavioural stand-in): delays ref's rising edge by d0 + code x lsb.
*   the code (as a delay, 1 V per ns) is sampled when ref rises and held while ref is high,
*   so a code change during the high half (the loop changes it ~170 ps after fb's edge)
*   cannot move an edge already in flight; a ramp of 1 V/ns starts when ref crosses vdd/2
*   and ref_d rises when the ramp passes the held delay. ref_d falls when ref falls.
.subckt dtc ref ref_d dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 vdd vss d0=20e-12 lsb=1.7e-12
.func lv(x) = min(max((x - v(vss))/(v(vdd) - v(vss)), 0), 1)
Bhi rh vss V = 0.5*(1 + tanh((v(ref) - v(vdd)/2)/0.01))
Bthr thr vss V = 1e9*({d0} + {lsb}*(lv(v(dtc0)) + 2*lv(v(dtc1)) + 4*lv(v(dtc2))
+ + 8*lv(v(dtc3)) + 16*lv(v(dtc4)) + 32*lv(v(dtc5)) + 64*lv(v(dtc6)) + 128*lv(v(dtc7))))
* track (10 ps) while ref is low, hold while ref is high
Bsh vss hold I = 0.1*(v(thr) - v(hold))*(1 - v(rh))
Chold hold vss 1p
* ramp: 1 mA into 1 pF while ref is high, reset (100 ps) while low
Bramp vss ramp I = 1e-3*v(rh) - 1e-2*v(ramp)*(1 - v(rh))
Cramp ramp vss 1p
* output only while ref is high: a held code that falls while the ramp decays cannot
* make a second edge
Bout ref_d vss V = v(vdd)*v(rh)*0.5*(1 + tanh((v(ramp) - v(hold))/0.004))
Cw_ref ref vss {wire_cap_dtc}
Cw_ref_d ref_d vss {wire_cap_dtc}
Cw_dtc0 dtc0 vss {wire_cap_dtc}
Cw_dtc1 dtc1 vss {wire_cap_dtc}
Cw_dtc2 dtc2 vss {wire_cap_dtc}
Cw_dtc3 dtc3 vss {wire_cap_dtc}
Cw_dtc4 dtc4 vss {wire_cap_dtc}
Cw_dtc5 dtc5 vss {wire_cap_dtc}
Cw_dtc6 dtc6 vss {wire_cap_dtc}
Cw_dtc7 dtc7 vss {wire_cap_dtc}
.ends dtc
