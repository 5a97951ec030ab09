* lpf: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt lpf vctrl vss
.ends lpf
