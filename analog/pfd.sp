* pfd: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt pfd ref_d fb up upb dn dnb vdd vss
.ends pfd
