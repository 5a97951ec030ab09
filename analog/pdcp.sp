* pdcp: the reference path, phase detection and pump, one level above their leaves.
* The settling bench runs this level with stand-ins for the oscillator and dividers; pll adds
* the filter, the ring, the output buffer and the dividers.
* The pump's output is the port vctrl: pll ties the filter and the ring's header to it.
.subckt pdcp ref ref_d fb up dn vctrl early fired outwin
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7
+ hold kmid kstep vdd vss
Xdtc ref ref_d dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 vdd vss dtc
Xpfd ref_d fb up upb dn dnb vdd vss pfd
Xsign up dn fb early fired vdd vss signflop
Xwin up dn fb outwin vdd vss lockwin
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 iu hold kmid kstep vbs vctrl vdd vss cp
Xbias iu vbs vdd vss bias
Cw_upb upb vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_iu iu vss {wire_cap}
Cw_vbs vbs vss {wire_cap}
.ends pdcp
