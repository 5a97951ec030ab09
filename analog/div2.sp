* div2: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt div2 ck ck2 vdd vss
.ends div2
