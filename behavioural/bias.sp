* bias (behavioural stand-in): iu = 0.5 uA sourced into the pump's iu node; vbs = vdd/2
* (the window's middle); vbs_lo, vbs_hi = vbs -+ dV/2 with dV = iu Rcal, Rcal = 48 Rz.
.subckt bias iu vbs vbs_lo vbs_hi vdd vss iunit=0.5u rcal=240k
Iiu vdd iu {iunit}
Bvbs vbs vss V = 0.5*(v(vdd) - v(vss))
Bvlo vbs_lo vss V = 0.5*(v(vdd) - v(vss)) - 0.5*{iunit*rcal*res_scale}
Bvhi vbs_hi vss V = 0.5*(v(vdd) - v(vss)) + 0.5*{iunit*rcal*res_scale}
Cw_iu iu vss {wire_cap}
Cw_vbs vbs vss {wire_cap}
Cw_vbs_lo vbs_lo vss {wire_cap}
Cw_vbs_hi vbs_hi vss {wire_cap}
.ends bias
