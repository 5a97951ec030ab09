* pll: the ruftxsynth loop, one level above the leaf blocks (not a library cell).
* First cut: wiring only, as planned in the architecture (sections Loop and Blocks).
* The logic (accumulator, later the rest) sits outside this level and drives p[2:0],
* dtc[7:0], band[3:0], icp[7:0], hold, kmid and kcal; it reads fb, early, fired and outwin.
* The leaves come from the library cells (analog/*.sp) or from their behavioural stand-ins
* (behavioural/*.sp, same names and ports); mmd is the level above three div23 cells
* (analog/mmd.sp) or its behavioural stand-in (behavioural/mmd.sp). A deck includes one of
* each, then this file.
*
* Signal flow: ref -> dtc -> ref_d -> pfd <- fb; pfd -> cp -> vctrl (lpf) -> vco -> ck;
* ck -> outbuf -> clkout; ck -> div2 -> ck2 -> mmd (8 + p) -> fb.
* Total ratio N = 2 (8 + p) = 16 ... 24.
.subckt pll ref clkout fb ref_d up dn vctrl early fired outwin p0 p1 p2
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 hold kmid kcal vdd vss

* reference path: the DTC delays ref by (1 - r) S, as coded by the accumulator
Xdtc ref ref_d dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 vdd vss dtc

* no-spike PFD: up and dn never high together; upb and dnb are their complements
Xpfd ref_d fb up upb dn dnb vdd vss pfd

* which of up or dn fired each cycle (LMS sign) and the lock-window flag
Xsign up dn fb early fired vdd vss signflop
Xwin up dn fb outwin vdd vss lockwin

* pump: up pulls icp*iu out of vctrl, dn pushes it in; hold clamps vctrl for band search
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 iu hold kmid kcal
+ vbs vbs_lo vbs_hi vctrl vdd vss cp

* second-order passive filter, Rz in series with C1, C2 across (values on its subckt line)
Xlpf vctrl vss lpf

* ring oscillator: higher vctrl or higher band code = lower frequency
Xvco vctrl band0 band1 band2 band3 ck vdd vss vco

* output buffer into the user's load; TSPC divide-by-2; 2/3 chain dividing 8 + p
Xbuf ck clkout vdd vss outbuf
Xdiv2 ck ck2 vdd vss div2
Xmmd ck2 fb p0 p1 p2 vdd vss mmd

* pump unit current and the window-middle and band-search control voltages
Xbias iu vbs vbs_lo vbs_hi vdd vss bias

* wire load of the nets local to this level
Cw_upb upb vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_iu iu vss {wire_cap}
Cw_vbs vbs vss {wire_cap}
Cw_vbs_lo vbs_lo vss {wire_cap}
Cw_vbs_hi vbs_hi vss {wire_cap}
Cw_ck ck vss {wire_cap}
Cw_ck2 ck2 vss {wire_cap}
.ends pll
