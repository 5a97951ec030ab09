* lpf (behavioural stand-in, the same ideal network as the block): Rz in series with C1
* from vctrl to vss, C2 across; scaled by res_scale and cap_scale.
.subckt lpf vctrl vss rz=5k c1=40p c2=2p
Rz vctrl nz {rz*res_scale}
C1 nz vss {c1*cap_scale}
C2 vctrl vss {c2*cap_scale}
Cw_vctrl vctrl vss {wire_cap}
Cw_nz nz vss {wire_cap}
.ends lpf
