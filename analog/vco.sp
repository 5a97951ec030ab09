* vco: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt vco vctrl band0 band1 band2 band3 ck vdd vss
.ends vco
