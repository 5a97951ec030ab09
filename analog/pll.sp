* pll: the whole loop, one level above pdcp and the oscillator, filter and dividers.
* ref -> dtc -> ref_d -> pfd <- fb; pfd -> cp -> vctrl (lpf) -> vco -> ck;
* ck -> outbuf -> clkout; ck -> div2 -> ck2 -> mmd (8 + p) -> fb. N = 2 (8 + p) = 16 ... 24.
* A deck includes analog/mmd.sp, analog/pdcp.sp and this file.
.subckt pll ref clkout fb ref_d up dn vctrl early fired outwin p0 p1 p2
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 hold kmid kstep vdd vss
Xpdcp ref ref_d fb up dn vctrl early fired outwin dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 hold kmid kstep vdd vss pdcp
Xlpf vctrl hold vss lpf
Xvco vctrl band0 band1 band2 band3 ck vdd vss vco
Xbuf ck clkout vdd vss outbuf
Xdiv2 ck ck2 vdd vss div2
Xmmd ck2 fb p0 p1 p2 vdd vss mmd
Cw_ck ck vss {wire_cap}
Cw_ck2 ck2 vss {wire_cap}
.ends pll
