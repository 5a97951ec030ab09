* div23: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt div23 ckin ckout modin modout p vdd vss
.ends div23
