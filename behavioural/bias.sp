* bias (behavioural stand-in): iu = 0.5 uA sourced into the pump's iu node; vbs = vdd/2
* (the window's middle).
.subckt bias iu vbs vdd vss iunit=0.5u
Iiu vdd iu {iunit}
Bvbs vbs vss V = 0.5*(v(vdd) - v(vss))
Cw_iu iu vss {wire_cap}
Cw_vbs vbs vss {wire_cap}
.ends bias
