* dtc: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt dtc ref ref_d dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 vdd vss
.ends dtc
