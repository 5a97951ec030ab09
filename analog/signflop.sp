* signflop: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt signflop up dn fb early fired vdd vss
.ends signflop
