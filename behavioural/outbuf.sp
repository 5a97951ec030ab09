* outbuf (behavioural stand-in): an ideal buffer from ck to clkout (no delay), driving the
* user's load from a voltage source.
.subckt outbuf ck clkout vdd vss
Bout clkout vss V = v(ck)
Cw_ck ck vss {wire_cap}
Cw_clkout clkout vss {wire_cap}
.ends outbuf
