* outbuf: placeholder until its first-cut transistor netlist lands (see signoff/pending)
.subckt outbuf ck clkout vdd vss
.ends outbuf
