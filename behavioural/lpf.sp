* lpf (behavioural stand-in, the same ideal network as the block): Rz in series with C1
* from vctrl to vss, C2 across; scaled by res_scale and cap_scale; Rz bypassed while hold.
.subckt lpf vctrl hold vss rz=5k c1=40p c2=2p
Rz vctrl nz {rz*res_scale}
C1 nz vss {c1*cap_scale}
C2 vctrl vss {c2*cap_scale}
Bbyp vctrl nz I = (v(hold) > 0.35 ? 1e-2 : 0)*(v(vctrl) - v(nz))
Cw_vctrl vctrl vss {wire_cap}
Cw_nz nz vss {wire_cap}
Cw_hold hold vss {wire_cap}
.ends lpf
