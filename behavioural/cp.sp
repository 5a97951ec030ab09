* cp (behavioural stand-in): ideal current steering, icp x iu, and the band-search clamp.
*   up = 1 pulls icp iu out of vctrl, dn = 1 pushes it in (current follows up and dn in
*   proportion to their level, so a narrow pulse carries its area's charge);
*   while hold = 1 the pump is off and vctrl is tied (10 mS: 4 ns into 40 pF) to vbs, or with
*   kstep = 1 to vbs + icp iu Rcal (the gain step; Rcal = Rz/2, as the block).
* The unit current iu is what the bias sources into the iu port, read across 1 kohm.
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 iu hold kmid kstep vbs
+ vctrl vdd vss rcal=2.5k
Riu iu vss 1k
Bcode code vss V = lv(v(icp0)) + 2*lv(v(icp1)) + 4*lv(v(icp2)) + 8*lv(v(icp3))
+ + 16*lv(v(icp4)) + 32*lv(v(icp5)) + 64*lv(v(icp6)) + 128*lv(v(icp7))
Bhold hs vss V = lv(v(hold))
Btgt tgt vss V = v(vbs) + lv(v(kstep))*v(code)*(v(iu)/1k)*{rcal*res_scale}
Bpump vctrl vss I = (1 - v(hs))*v(code)*(v(iu)/1k)*(lv(v(up)) - lv(v(dn)))
Bclamp vctrl vss I = v(hs)*10e-3*(v(vctrl) - v(tgt))
.func lv(x) = min(max((x - v(vss))/(v(vdd) - v(vss)), 0), 1)
Cw_up up vss {wire_cap}
Cw_upb upb vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_iu iu vss {wire_cap}
Cw_hold hold vss {wire_cap}
Cw_kmid kmid vss {wire_cap}
Cw_kstep kstep vss {wire_cap}
Cw_vbs vbs vss {wire_cap}
Cw_vctrl vctrl vss {wire_cap}
.ends cp
