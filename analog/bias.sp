* bias: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt bias iu vbs vbs_lo vbs_hi vdd vss
.ends bias
