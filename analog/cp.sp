* cp: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 iu hold kmid kcal vbs vbs_lo vbs_hi vctrl vdd vss
.ends cp
