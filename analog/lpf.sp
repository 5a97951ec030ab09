* lpf: second-order passive loop filter (the architecture, row lpf; review finding R6).
* Ideal R and C, scaled by the corner's res_scale and cap_scale. Rz in series with C1 from
* vctrl to vss sets the stabilising zero; C2 across vctrl sets the pole above crossover.
* First values: Rz = 5 kOhm, C1 = 40 pF, C2 = 2 pF (C2 <= C1/20 for >= 58 deg of margin);
* they are parameters so that the loop can be resized from the measured oscillator gain.
.subckt lpf vctrl vss rz=5k c1=40p c2=2p
* zero: fz = 1/(2 pi Rz C1) ~ 0.8 MHz, well below the ~3.7 MHz crossover
Rz vctrl nz {rz*res_scale}
C1 nz vss {c1*cap_scale}
* pole: fp ~ (C1+C2)/C2 * fz = 21 fz, ~16.7 MHz, ripple filter at fref
C2 vctrl vss {c2*cap_scale}
Cw_vctrl vctrl vss {wire_cap}
Cw_nz nz vss {wire_cap}
.ends lpf
