* lockwin: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt lockwin up dn fb outwin vdd vss
.ends lockwin
