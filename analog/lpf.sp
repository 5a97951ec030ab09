* lpf: second-order passive loop filter. Ideal R and C, scaled by the corner's res_scale and
* cap_scale. Rz in series with C1 from vctrl to vss sets the stabilising zero; C2 across
* vctrl sets the pole above crossover. While hold is high (band search) a switch across Rz
* lets C1 follow the clamp at once, so that it holds vbs at release.
.subckt lpf vctrl hold vss rz=5k c1=40p c2=2p
Rz vctrl nz {rz*res_scale}          $ zero fz = 1/(2 pi Rz C1) ~ 0.8 MHz, below the crossover
C1 nz vss {c1*cap_scale}
C2 vctrl vss {c2*cap_scale}         $ pole ~ 21 fz, above the crossover; C2 <= C1/20
Nbyp vctrl hold nz vss nmos_slvt nfin=64 l=20n  $ Rz bypass while hold; 32 fins had 0.4-1.5 kOhm at ss
Cw_vctrl vctrl vss {wire_cap}
Cw_nz nz vss {wire_cap}
Cw_hold hold vss {wire_cap}
.ends lpf
